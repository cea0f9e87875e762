IBADEX loop gains: TIA differential and common mode, bias generator loops
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/latch_states_open.inc
.include benches/static_fixture.inc

* whole circuit with the TIA loop opened between its output devices and every load
xdac VDDA 0 VDDD VREF PGOOD CLK INP INN VCM IBT
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex_dac
xamplifier INP INN DRVP DRVN OUTP OUTN VCM IBT VDDA 0 tia_amplifier
xfeedback INP INN OUTP OUTN 0 tia_feedback

* Tian probes
vprobep OUTP DRVP dc 0 ac 0
vproben OUTN DRVN dc 0 ac 0
iprobep 0 OUTP dc 0 ac 0
iproben 0 OUTN dc 0 ac 0

.control
set num_threads=1
let pm_min = 1000
let cm_pm_min = 1000
let ugf_min = 1e12
let cm_ugf_min = 1e12

foreach code 0 16
  if $code = 16
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alterparam cell$cell = 1
    end
    reset
  end
  op

  * differential then common-mode voltage injection
  alter vprobep acmag=1
  alter vproben acmag=1
  alter vproben acphase=180
  ac dec 40 10 1g
  set vdm = $curplot
  alter vproben acphase=0
  ac dec 40 10 1g
  set vcm = $curplot
  alter vprobep acmag=0
  alter vproben acmag=0

  * differential then common-mode current injection
  alter iprobep acmag=1
  alter iproben acmag=1
  alter iproben acphase=180
  ac dec 40 10 1g
  set idm = $curplot
  alter iproben acphase=0
  ac dec 40 10 1g
  set icm = $curplot
  alter iprobep acmag=0
  alter iproben acmag=0

  * T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv_dm = -({$vdm}.v(drvp)-{$vdm}.v(drvn))/({$vdm}.v(outp)-{$vdm}.v(outn))
  let tv_cm = -({$vcm}.v(drvp)+{$vcm}.v(drvn))/({$vcm}.v(outp)+{$vcm}.v(outn))
  let ix_dm = {$idm}.i(vprobep)-{$idm}.i(vproben)
  let ix_cm = {$icm}.i(vprobep)+{$icm}.i(vproben)
  let ti_dm = ix_dm/(2-ix_dm)
  let ti_cm = ix_cm/(2-ix_cm)
  let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
  let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
  let tdb_dm = db(t_dm)
  let tdb_cm = db(t_cm)
  let tph_dm = 180/pi*cph(t_dm)
  let tph_cm = 180/pi*cph(t_cm)

  * a failed measure leaves these, so the figure fails instead of keeping an old value
  let ugf = 0
  let cm_ugf = 0
  let ph_ugf = -180
  let cm_ph_ugf = -180
  meas ac ugf when tdb_dm=0 cross=last
  meas ac cm_ugf when tdb_cm=0 cross=last
  meas ac ph_ugf find tph_dm at=ugf
  meas ac cm_ph_ugf find tph_cm at=cm_ugf
  meas ac a0_db find tdb_dm at=10
  meas ac cm_a0_db find tdb_cm at=10
  let pm = 180+ph_ugf
  let cm_pm = 180+cm_ph_ugf
  echo "code $code: pm $&pm deg at $&ugf Hz, cm_pm $&cm_pm deg at $&cm_ugf Hz, dc loop gain $&a0_db dB, cm $&cm_a0_db dB"
  if pm < pm_min
    let pm_min = pm
  end
  if cm_pm < cm_pm_min
    let cm_pm_min = cm_pm
  end
  if ugf < ugf_min
    let ugf_min = ugf
  end
  if cm_ugf < cm_ugf_min
    let cm_ugf_min = cm_ugf
  end
end
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_pm_min"
echo "ugf_hz = $&ugf_min"
echo "cm_ugf_hz = $&cm_ugf_min"
.endc
.end
