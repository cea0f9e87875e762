* excerpt in the form of benches/noise_nodesets.inc, for tests/test_model_bench.py
.nodeset v(vdda) = 4.49971
.nodeset v(pos3) = 1.62
.nodeset v(neg3_in) = 1.62
.nodeset v(xdut.vgp) = 2.14425
.nodeset v(xdut.xbias.xcore.nbp) = 3.11427
.nodeset v(xdut.xtia.xamplifier.tail) = 3.5
.nodeset v(xdut.xcore.xdrv0.snp_on) = 3.07161
.nodeset v(xdut.xcore.xarray.xcell0_sp) = 3.61129
.nodeset v(xdut.xcore.xarray.xcell1_sp) = 3.61
.nodeset v(xdut.xcore.clkd) = 0
.nodeset v(xdut.xcore.spd4) = 4.5
.nodeset v(xdut.xbias.xcore.xrbias.n7) = 0.85
.nodeset v(xdut.xtia.xfeedback.fbp2) = 2.2
.nodeset v(xdut.xcore.xdrv4.snd_on) = 0.01
