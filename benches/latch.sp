IBADEX TIA release from outputs at VDDA, code 0
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc
xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

* both outputs and virtual grounds start at the rail, the latched state
.ic v(OUTP)={vdd} v(OUTN)={vdd} v(xdut.INP)={vdd} v(xdut.INN)={vdd}

.control
set num_threads=1
save v(OUTP) v(OUTN) v(xdut.VCM)
tran 20n 30u
let error_p = abs(v(OUTP) - v(xdut.VCM))
let error_n = abs(v(OUTN) - v(xdut.VCM))
meas tran end_error_p find error_p at=29u
meas tran end_error_n find error_n at=29u
let out_error_mv = 1e3 * ((end_error_p + end_error_n + abs(end_error_p - end_error_n)) / 2)
let start_v = v(OUTP)[0]
echo "start_outp_v = $&start_v"
echo "out_error_mv = $&out_error_mv"
.endc
.end
