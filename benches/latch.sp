IBADEX TIA release from outputs at VDDA, code 0
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc
xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

* starting points of the operating point, shared with the noise bench
.include benches/noise_nodesets.inc

* both outputs and virtual grounds start at the rail, the latched state
.ic v(OUTP)={vdd} v(OUTN)={vdd} v(xdut.INP)={vdd} v(xdut.INN)={vdd}

* The operating point with the outputs held at the rail is far from the nodesets and
* needs gmin stepping. KLU takes it in about a tenth of the time of the default solver.
.option klu

* nodes of benches/state_windows.txt, written at the end of the run
.control
set num_threads=1
set state_nodes = ( vdda xdut.vgp xdut.vcp xdut.vgn xdut.vcn xdut.vonp xdut.vonn xdut.vcm )
set state_nodes = ( $state_nodes xdut.inp xdut.inn outp outn )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set state_nodes = ( $state_nodes xdut.xcore.spp{$cell} xdut.xcore.spn{$cell} xdut.xcore.spd{$cell} )
  set state_nodes = ( $state_nodes xdut.xcore.snp{$cell} xdut.xcore.snn{$cell} xdut.xcore.snd{$cell} )
end
save $state_nodes
* without a step limit ngspice takes the 20 ns print step as one, 1,500 points
tran 20n 30u 0 200n
let error_p = abs(v(OUTP) - v(xdut.VCM))
let error_n = abs(v(OUTN) - v(xdut.VCM))
meas tran end_error_p find error_p at=29u
meas tran end_error_n find error_n at=29u
let out_error_mv = 1e3 * ((end_error_p + end_error_n + abs(end_error_p - end_error_n)) / 2)
let start_v = v(OUTP)[0]
echo "start_outp_v = $&start_v"
echo "out_error_mv = $&out_error_mv"
echo "state dump" > state_end.txt
foreach node $state_nodes
  let node_wave = v($node)
  let node_end = node_wave[length(node_wave) - 1]
  echo "$node = $&node_end" >> state_end.txt
end
.endc
.end
