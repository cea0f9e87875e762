IBADEX power-up at code +16: supplies from zero, PGOOD at the end of the ramp
.include spice/dac_array.sp
.include spice/ibadex.sp

.include benches/powerup_fixture.inc

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

* pairs that decide start-up, skewed by skew times 4 sigma of their threshold (0 leaves them)
.param skew=0
vskew skew_level 0 dc {skew}

.save v(OUTP) v(OUTN) v(load_cm) v(xdut.VCM) v(xdut.VONP) v(xdut.VONN) v(xdut.xbias.xcore.hold)
.option klu

.control
set num_threads=1
let skew = @vskew[dc]
if skew <> 0
  * VCM buffer and VONN regulator pairs (NMOS W 10 L 2, 4 sigma 7.3 mV), VONP regulator pair
  * (PMOS W 40 L 4, 3.8 mV): skew = +1 pulls VCM and VONP down and pushes VONN up, the
  * directions of the first circuit's failures; -1 the other way
  let d = @m.xdut.xbias.xcore.xv1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
  alter @m.xdut.xbias.xcore.xv1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = d - 0.0073 * skew
  let d = @m.xdut.xbias.xcore.xv2.msky130_fd_pr__nfet_g5v0d10v5[delvto]
  alter @m.xdut.xbias.xcore.xv2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = d + 0.0073 * skew
  let d = @m.xdut.xbias.xcore.xn1.msky130_fd_pr__nfet_g5v0d10v5[delvto]
  alter @m.xdut.xbias.xcore.xn1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = d + 0.0073 * skew
  let d = @m.xdut.xbias.xcore.xn2.msky130_fd_pr__nfet_g5v0d10v5[delvto]
  alter @m.xdut.xbias.xcore.xn2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = d - 0.0073 * skew
  let d = @m.xdut.xbias.xcore.xp1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
  alter @m.xdut.xbias.xcore.xp1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = d - 0.0038 * skew
  let d = @m.xdut.xbias.xcore.xp2.msky130_fd_pr__pfet_g5v0d10v5[delvto]
  alter @m.xdut.xbias.xcore.xp2.msky130_fd_pr__pfet_g5v0d10v5[delvto] = d + 0.0038 * skew
  * source replica against sink replica (main devices, 4 sigma 4.8 and 5.2 mV): skew = +1
  * makes the cells' sources weaker and their sinks stronger, so the dump node is pulled down
  foreach unit 0 1 2 3
    let d = @m.xdut.xbias.xcore.xrp{$unit}.xm.msky130_fd_pr__pfet_g5v0d10v5[delvto]
    alter @m.xdut.xbias.xcore.xrp{$unit}.xm.msky130_fd_pr__pfet_g5v0d10v5[delvto] = d + 0.0048 * skew
    let d = @m.xdut.xbias.xcore.xrn{$unit}.xm.msky130_fd_pr__nfet_g5v0d10v5[delvto]
    alter @m.xdut.xbias.xcore.xrn{$unit}.xm.msky130_fd_pr__nfet_g5v0d10v5[delvto] = d + 0.0052 * skew
  end
end

* chgtol 1e-13 C: fewer time points on the ramp and the release, same full scale and VCM
option chgtol=1e-13
tran 20n 160u 0 200n uic
let vdiff = v(OUTP) - v(OUTN)
meas tran fullscale_v avg vdiff from=155u to=160u
meas tran vcm_v avg v(xdut.VCM) from=155u to=160u
meas tran hold_end find v(xdut.xbias.xcore.hold) at=160u
meas tran vcm_target avg v(load_cm) from=155u to=160u
let vcm_error_pct = 100 * (vcm_v - vcm_target) / vcm_target
echo "vcm_error_pct = $&vcm_error_pct"
* right: full scale within the specification's 2 %, VCM within 2 % and the shorts open
let right = 1
if abs(fullscale_v - 2) > 0.04
  let right = 0
end
if abs(vcm_error_pct) > 2
  let right = 0
end
if hold_end > 0.5
  let right = 0
end
echo "powerup_ok = $&right"
.endc

* every res_xhigh_po net stays between the rails over the whole run
.include benches/rail_nodes.inc
.end
