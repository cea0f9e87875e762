* tia: two-stage Miller fully differential transimpedance amplifier

* The amplifier and its feedback network are kept apart so that the stability
* bench can break the loop between the output devices and every load. DRVP and
* DRVN are the output-stage drains, SENP and SENN the common-mode sense inputs.
.subckt tia_amplifier INP INN DRVP DRVN SENP SENN VCM IBT VDDA VSSA

* bias
xmbias IBT IBT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at gm/ID 6 at L 2 (gm/ID table), mirror unit
xmtail tail IBT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 uA, twice the pair gm of the first design against the code steps

* input pair
xm1p first_p INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58 $ 20 uA near weak inversion (gm/ID table, L 2), area for flicker
xm1n first_n INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58 $ as xm1p

* start-up
* With both inputs near VDDA the pair is off and nothing lifts the first stage,
* so the outputs can stay at VDDA. These devices then carry the tail current into
* both first-stage outputs and turn the output devices on. In normal operation
* their gates sit 0.8 V or more above the inputs and they carry no current.
xmstartp first_p IBT tail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide, so the tail keeps its headroom while they conduct
xmstartn first_n IBT tail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as xmstartp

* first-stage loads, set by common-mode feedback
xm3p first_p cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA at low gm/ID (gm/ID table), long L for flicker
xm3n first_n cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xm3p

* output stage
xm6p DRVP first_p VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=220 l=1 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ 200 uA at gm/ID 13.6 at L 1 (gm/ID table), second pole against 100 pF
xm6n DRVN first_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=220 l=1 ad=63.8 as=63.8 pd=440.58 ps=440.58 $ as xm6p
xm7p DRVP IBT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ 20 mirror units, sources 60 uA of load and feedback current with margin
xm7n DRVN IBT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ as xm7p

* Miller compensation
xrzp first_p zero_p VSSA sky130_fd_pr__res_high_po w=1.41 l=85 $ 24 kOhm, zero near 1.4 MHz lends phase at the crossover; 30 kOhm left 35 deg of common-mode margin at slow_cold
xrzn first_n zero_n VSSA sky130_fd_pr__res_high_po w=1.41 l=85 $ as xrzp
xccp zero_p DRVP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, with the doubled pair current six times the first design's gm/Cc, which sets the virtual-ground step
xccn zero_n DRVN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ as xccp

* common-mode sense
xrsp SENP sense VSSA sky130_fd_pr__res_high_po w=1.41 l=867 $ 200 kOhm, 5 uA at full scale
xrsn SENN sense VSSA sky130_fd_pr__res_high_po w=1.41 l=867 $ as xrsp
xcsp SENP sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, zero at 800 kHz for common-mode phase
xcsn SENN sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xcsp

* common-mode error amplifier
xmcmtail cmtail IBT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 uA, so that xm11 carries what each first-stage load carries
xm8 cmfb sense cmtail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA at W 20, low gm for a slow common-mode loop; W 40 left 35 deg of common-mode margin at slow_cold with the 5 pF C_c
xm9 cmdump VCM cmtail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xm8
xm11 cmfb cmfb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one first-stage load, 1:1 mirror keeps the mirror pole high
xm12 cmdump cmdump VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ balances xm11

.ends tia_amplifier

* Each side is five 4.0 kOhm units in series, so that R_bias can be built from the same unit.
.subckt tia_feedback INP INN OUTP OUTN VSSA

* R_fb and C_f, INP to OUTN
xrfp1 INP fbp1 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4.0 kOhm at 27 C
xrfp2 fbp1 fbp2 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrfp3 fbp2 fbp3 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrfp4 fbp3 fbp4 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrfp5 fbp4 OUTN VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xcfp INP OUTN sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, pole at 400 kHz with R_fb

* R_fb and C_f, INN to OUTP
xrfn1 INN fbn1 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrfn2 fbn1 fbn2 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrfn3 fbn2 fbn3 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrfn4 fbn3 fbn4 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrfn5 fbn4 OUTP VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xcfn INN OUTP sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* virtual-ground capacitor
* The code steps reach the virtual grounds faster than the loop can follow. This
* capacitor holds them above the loop's crossover and lowers the feedback factor,
* which keeps the crossover near 2 MHz with the faster first stage. More of it
* makes the closed loop ring, because the feedback factor's pole falls under R_fb C_f.
xcx INP INN sky130_fd_pr__cap_mim_m3_1 w=173 l=173 $ 60 pF, INP - INN of 8 to 16 mV pp under the code stream (TIA alone, every corner); 120 pF rang enough to spoil the ramp's extrapolated levels

.ends tia_feedback

.subckt tia INP INN OUTP OUTN VCM IBT VDDA VSSA
xamplifier INP INN OUTP OUTN OUTP OUTN VCM IBT VDDA VSSA tia_amplifier
xfeedback INP INN OUTP OUTN VSSA tia_feedback
.ends tia
