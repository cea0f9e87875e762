IBADEX zero-code output noise, 20 Hz to 20 kHz
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc

* The noise analysis solves the operating point again. From these nodesets it
* takes about ten Newton steps, against 3,000 steps of gmin stepping without them.
.include benches/noise_nodesets.inc
.option keepopinfo

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.control
set num_threads=1

* nodes of benches/state_windows.txt, written after every operating point
set state_nodes = ( vdda xdut.vgp xdut.vcp xdut.vgn xdut.vcn xdut.vonp xdut.vonn xdut.vcm )
set state_nodes = ( $state_nodes xdut.inp xdut.inn outp outn )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set state_nodes = ( $state_nodes xdut.xcore.spp{$cell} xdut.xcore.spn{$cell} xdut.xcore.spd{$cell} )
  set state_nodes = ( $state_nodes xdut.xcore.snp{$cell} xdut.xcore.snn{$cell} xdut.xcore.snd{$cell} )
end

* code 0, also the start of the next nodeset file
op
wrnodev opstate_dump.ic
echo "state dump" > state_op.txt
print $state_nodes >> state_op.txt
let out_dm_mv = 1e3 * (v(OUTP) - v(OUTN))
let out_cm_v = (v(OUTP) + v(OUTN)) / 2
echo "out_dm_mv = $&out_dm_mv"
echo "out_cm_v = $&out_cm_v"

* default sparse solver: KLU breaks .noise; the input needs an AC value, the last
* argument lists every device's contribution
alter vvref acmag=1
noise v(OUTP,OUTN) vvref dec 25 20 20k 1
print all > noise2.txt

* density for the datasheet, then the analysis's own operating point
setplot previous
wrdata noise_density.txt onoise_spectrum
setplot previous
echo "state dump" > state_noise.txt
print $state_nodes >> state_noise.txt
.endc
.end
