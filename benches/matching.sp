IBADEX unit-current matching, each cell alone at +1
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.control
set num_threads=1
op
let logic_high = v(vddd_in)
set high = "$&logic_high"
let dump_dm = v(OUTP) - v(OUTN)
set zero = "$&dump_dm"
echo "# output step of each cell alone at +1, volts" > units.txt

* NEG low with POS high is +1; CLK is held low, so the driver latches follow
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vneg$cell dc = 0
  op
  let step = v(OUTP) - v(OUTN) - $zero
  echo "unit $cell $&step" >> units.txt
  alter vneg$cell dc = $high
end
.endc
.end
