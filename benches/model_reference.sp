* IBADEX model: the transistors' zero-code noise, whole circuit
* (model/bench.py adds the title, header, netlist, top and nodesets)
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc

* the noise bench's nodesets (model/bench.py adds them, less those that cost more than they
* save) and its state windows
.option keepopinfo

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.control
set num_threads=1
set state_nodes = ( vdda xdut.vgp xdut.vcp xdut.vgn xdut.vcn xdut.vonp xdut.vonn xdut.vcm )
set state_nodes = ( $state_nodes xdut.inp xdut.inn outp outn )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set state_nodes = ( $state_nodes xdut.xcore.spp{$cell} xdut.xcore.spn{$cell} xdut.xcore.spd{$cell} )
  set state_nodes = ( $state_nodes xdut.xcore.snp{$cell} xdut.xcore.snn{$cell} xdut.xcore.snd{$cell} )
end

* default sparse solver: KLU breaks .noise
alter vvref acmag=1
noise v(OUTP,OUTN) vvref dec 25 20 20k 1
print all > reference_noise.txt

* the analysis's own operating point, two plots back
setplot previous
setplot previous
echo "state dump" > reference_state.txt
print $state_nodes >> reference_state.txt
.endc
