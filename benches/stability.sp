IBADEX loop gains: TIA differential and common mode, every bias generator loop
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc

* the whole circuit, each loop closed through a Tian probe pair (series source, shunt current)
xbias VREF PGOOD VDDA 0 VDDD VGP VCP VGN VCN VONP VONN VCM IBT
+ ly1 lx1 lx2 ly3 lx3 ly4 lx4 lx5 ly5 lx6 ly6 bias_gen_core
vcm_tap ly2 VCM dc 0
xcore VDDA 0 VDDD CLK INP INN VCM VGP VCP VGN VCN VONP VONN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex_core
xamplifier INP INN DRVP DRVN OUTP OUTN VCM IBT VDDA 0 tia_amplifier
xfeedback INP INN OUTP OUTN 0 tia_feedback

* TIA probes between the output devices and every load
vprobep OUTP DRVP dc 0 ac 0
vproben OUTN DRVN dc 0 ac 0
iprobep 0 OUTP dc 0 ac 0
iproben 0 OUTN dc 0 ac 0

* bias loops: V-to-I, VCM buffer, VONP, VONN, VGP and VGN settling amplifiers
vloop1 lx1 ly1 dc 0 ac 0
iloop1 0 lx1 dc 0 ac 0
vloop2 lx2 ly2 dc 0 ac 0
iloop2 0 lx2 dc 0 ac 0
vloop3 lx3 ly3 dc 0 ac 0
iloop3 0 lx3 dc 0 ac 0
vloop4 lx4 ly4 dc 0 ac 0
iloop4 0 lx4 dc 0 ac 0
vloop5 lx5 ly5 dc 0 ac 0
iloop5 0 lx5 dc 0 ac 0
vloop6 lx6 ly6 dc 0 ac 0
iloop6 0 lx6 dc 0 ac 0

.control
set num_threads=1
set pm_min = 1000
set cm_pm_min = 1000
set bias_pm_min = 1000

* TIA loops at code 0 and +16
foreach code 0 16
  if $code = 16
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alter vneg$cell dc = 0
    end
  end
  op
  if $code = 0
    let logic_high = v(vddd_in)
    set high = "$&logic_high"
  end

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
  let pm = 180+ph_ugf
  let cm_pm = 180+cm_ph_ugf
  echo "code $code: pm $&pm deg at $&ugf Hz, cm_pm $&cm_pm deg at $&cm_ugf Hz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  if cm_pm < $cm_pm_min
    set cm_pm_min = "$&cm_pm"
  end
end

* bias loops at code 0; the settling amplifiers run only while PGOOD is low
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vneg$cell dc = $high
end
foreach loop 1 2 3 4 5 6
  if $loop = 5
    alter vpgood dc = 0
  end
  op
  alter vloop$loop acmag=1
  ac dec 20 10 200meg
  set vrun = $curplot
  alter vloop$loop acmag=0
  alter iloop$loop acmag=1
  ac dec 20 10 200meg
  set irun = $curplot
  alter iloop$loop acmag=0
  let tv = -{$vrun}.v(ly$loop)/{$vrun}.v(lx$loop)
  let ti = {$irun}.i(vloop$loop)/(1-{$irun}.i(vloop$loop))
  let t_bias = (tv*ti-1)/(tv+ti+2)
  let tdb_bias = db(t_bias)
  let tph_bias = 180/pi*cph(t_bias)
  let bias_ugf = 0
  let bias_ph = -180
  meas ac bias_ugf when tdb_bias=0 cross=last
  meas ac bias_ph find tph_bias at=bias_ugf
  let bias_pm = 180+bias_ph
  echo "bias loop $loop: pm $&bias_pm deg at $&bias_ugf Hz"
  if bias_pm < $bias_pm_min
    set bias_pm_min = "$&bias_pm"
  end
end

echo "pm_deg = $pm_min"
echo "cm_pm_deg = $cm_pm_min"
echo "bias_pm_deg = $bias_pm_min"
.endc
.end
