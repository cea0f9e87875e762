IBADEX zero-code output noise, 20 Hz to 20 kHz
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc
xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.control
set num_threads=1
op
let out_dm_mv = 1e3 * (v(OUTP) - v(OUTN))
let out_cm_v = (v(OUTP) + v(OUTN)) / 2
echo "out_dm_mv = $&out_dm_mv"
echo "out_cm_v = $&out_cm_v"

* default sparse solver: KLU breaks .noise; the input needs an AC value, the last
* argument lists every device's contribution
alter vvref acmag=1
noise v(OUTP,OUTN) vvref dec 25 20 20k 1
setplot noise2
print all > noise2.txt
.endc
.end
