IBADEX zero-code output noise, 20 Hz to 20 kHz
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc

.control
set num_threads=1
op
let out_dm_mv = 1e3 * (v(OUTP) - v(OUTN))
let out_cm_v = (v(OUTP) + v(OUTN)) / 2
echo "out_dm_mv = $&out_dm_mv"
echo "out_cm_v = $&out_cm_v"

* default sparse solver: KLU breaks .noise
noise v(OUTP,OUTN) vvref dec 25 20 20k
setplot noise2
print all > noise2.txt
.endc
.end
