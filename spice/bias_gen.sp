* bias_gen: reference current, cell bias lines, switch-on rails and VCM

* Repeated units: one cell's source or sink stack, and 24 feedback-resistor
* units in series.
.subckt source_stack VDDA VSSA G C OUT rdeg_scale=1
xr VDDA s VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xm d G s VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xc OUT C d VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xg s VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends source_stack

.subckt sink_stack VDDA VSSA G C OUT rdeg_scale=1
xr VSSA s VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xm d G s VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc OUT C d VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg s VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sink_stack

.subckt unit_string24 TOP VSSA
xr1 TOP n1 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr2 n1 n2 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr3 n2 n3 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr4 n3 n4 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr5 n4 n5 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr6 n5 n6 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr7 n6 n7 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr8 n7 n8 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr9 n8 n9 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr10 n9 n10 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr11 n10 n11 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr12 n11 n12 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr13 n12 n13 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr14 n13 n14 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr15 n14 n15 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr16 n15 n16 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr17 n16 n17 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr18 n17 n18 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr19 n18 n19 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr20 n19 n20 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr21 n20 n21 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr22 n21 n22 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr23 n22 n23 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xr24 n23 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
.ends unit_string24

* Every amplifier loop of bias_gen closes through a pair of ports of
* bias_gen_core (sense and gate), which the wrapper at the end joins. The
* stability bench instantiates the core and opens one pair at a time.
*
* res_xhigh_po has a false branch near 1 kV across a unit, which a power-up
* transient can reach, at a resistor-only node and also at a MOSFET source that
* can conduct backwards. It is used only where R_deg must be tracked, and every
* node it touches holds a junction that keeps it between the rails: a drain
* diffusion, or the drain of a small off MOSFET (xg...) on the rail.
.subckt bias_gen_core VREF PGOOD VDDA VSSA VDDD VGP VCP VGN VCN VONP VONN VCM IBT
+ RSENSE RGATE VCMGATE PSENSE PGATE NSENSE NGATE rdeg_scale=1

* amplifier bias
xbp nbp nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb nbp nbn VSSA sky130_fd_pr__res_xhigh_po w=0.69 l=444
xbn nbn nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbp nbp VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgbn nbn VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1.4 MOhm between two diodes, about 2 uA at 5.0 V and nothing taken from I_ref,
* so no loop has to start itself

* V-to-I amplifier, first stage
xatail atail nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1 amir RGATE atail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xa2 afirst VREF atail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 14.7 at L 4 (gm/ID table, ID/W 5e-8), sigma offset 1.3 mV, 0.11 % of VREF
xa3 amir amir VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4 afirst amir VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 9.7 at L 8 (gm/ID table, ID/W 2.1e-7)

* V-to-I amplifier, second stage
xa5 gref afirst VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* twice the mirror width at twice its current, so no systematic offset
xa6 gref nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrz afirst azero VSSA sky130_fd_pr__res_high_po w=1.41 l=123
xcc azero gref sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* reference current, 12.5 uA into the source replica
xf1 VGPR gref RSENSE VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 10.9 at L 4 (gm/ID table, ID/W 3.4e-7)
xrbias RSENSE VSSA unit_string24
* R_bias = 4.8 R_fb = 96.0 kOhm, 24 units of the feedback resistor

* followers for the sink side and for VCP
xf2 gpa gref rb2top VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrcopy rb2top VSSA unit_string24
xf3 VCP gref rb3top VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrcasc rb3top VSSA unit_string24

* source replica, four units, sets VGP
xrp0 VDDA VSSA VGPR VCP VGPR source_stack rdeg_scale={rdeg_scale}
xrp1 VDDA VSSA VGPR VCP VGPR source_stack rdeg_scale={rdeg_scale}
xrp2 VDDA VSSA VGPR VCP VGPR source_stack rdeg_scale={rdeg_scale}
xrp3 VDDA VSSA VGPR VCP VGPR source_stack rdeg_scale={rdeg_scale}

* source copy, diode
xpa0 VDDA VSSA gpa VCP gpa source_stack rdeg_scale={rdeg_scale}
xpa1 VDDA VSSA gpa VCP gpa source_stack rdeg_scale={rdeg_scale}
xpa2 VDDA VSSA gpa VCP gpa source_stack rdeg_scale={rdeg_scale}
xpa3 VDDA VSSA gpa VCP gpa source_stack rdeg_scale={rdeg_scale}

* source copy into the sink replica
xpb0 VDDA VSSA gpa VCP VGNR source_stack rdeg_scale={rdeg_scale}
xpb1 VDDA VSSA gpa VCP VGNR source_stack rdeg_scale={rdeg_scale}
xpb2 VDDA VSSA gpa VCP VGNR source_stack rdeg_scale={rdeg_scale}
xpb3 VDDA VSSA gpa VCP VGNR source_stack rdeg_scale={rdeg_scale}

* sink replica, four units, sets VGN
xrn0 VDDA VSSA VGNR VCN VGNR sink_stack rdeg_scale={rdeg_scale}
xrn1 VDDA VSSA VGNR VCN VGNR sink_stack rdeg_scale={rdeg_scale}
xrn2 VDDA VSSA VGNR VCN VGNR sink_stack rdeg_scale={rdeg_scale}
xrn3 VDDA VSSA VGNR VCN VGNR sink_stack rdeg_scale={rdeg_scale}

* VCP
xrcp0 VDDA cpt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcp1 VDDA cpt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcp2 VDDA cpt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcp3 VDDA cpt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrscp cpt cps VSSA sky130_fd_pr__res_high_po w=1.41 l=95.9
* 22.4 kOhm of the R_bias type drops 0.28 V at every corner, which the main
* devices keep as V_DS while the unit resistors track R_deg
xcpd VCP VCP cps VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* four cascodes at four times their current
xgcpn cpt VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgcpp cpt VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCN
xpc0 VDDA VSSA gpa VCP VCN source_stack rdeg_scale={rdeg_scale}
xpc1 VDDA VSSA gpa VCP VCN source_stack rdeg_scale={rdeg_scale}
xpc2 VDDA VSSA gpa VCP VCN source_stack rdeg_scale={rdeg_scale}
xpc3 VDDA VSSA gpa VCP VCN source_stack rdeg_scale={rdeg_scale}
xcnd VCN VCN cns VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrscn cnt cns VSSA sky130_fd_pr__res_high_po w=1.41 l=95.9
xrcn0 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcn1 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcn2 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcn3 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xgcnn cnt VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgcnp cnt VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* noise filters
* One straight device a side, so no inner node is joined only by res_xhigh_po.
* 177 MOhm and 100 pF, corner near 9 Hz. What is left in band is the
* resistor's own thermal noise, at most about 5 uVrms (125 C, low corner, with
* the silicon temperature coefficient that ngspice drops).
xrfp VGPR VGP VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=24000
xrfn VGNR VGN VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=24000
xcfp0 VGP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfp1 VGP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfp2 VGP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfp3 VGP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfp4 VGP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfn0 VGN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfn1 VGN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfn2 VGN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfn3 VGN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcfn4 VGN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* filter shorts, each in its own n-well on the replica side
xshp VGP shortp VGPR VGPR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshn VGN shortn VGNR VGNR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* release rails
* The release logic runs between VSSA and rail60 (0.6 VDDA) and between rail40
* (0.4 VDDA) and VDDA. Both rails come from a divider on VDDA, so, while PGOOD
* is low, the shorts are held from the first volt of the ramp, whatever the bias
* is doing.
xrr1 VDDA rail80 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xrr2 rail80 rail60 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xrr3 rail60 rail40 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xrr4 rail40 rail20 VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xrr5 rail20 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=80
* 5 x 80 kOhm, 12 uA at 5.0 V
xcr60 rail60 VSSA sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcr40 rail40 VDDA sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Every NMOS below that is on in the released state has L 4: its gate sits at
* rail60, and the kit's thermal noise goes nan there at shorter L at ss -40 C.

* PGOOD into the lower domain
* Ratioed, so a missing VDDD or a low PGOOD both read as hold.
xpgd pgn PGOOD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgl pgn VSSA rail60 rail60 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 1 uA against 10 uA or more from the NMOS at 1.62 V and ss -40 C

* hold-off timer
* The shorts open a fixed time after PGOOD, timed by res_high_po and MIM from
* rail60, so the bias lines have settled to 2 mV of their replicas first.
xchgp chg pgn rail60 rail60 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchgn chg pgn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtm chg tmr VSSA sky130_fd_pr__res_high_po w=0.35 l=5500
xctm tmr VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xtrs tmr pgn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5.5 MOhm and 20 pF, about 95 us at tt

* Schmitt trigger, high while holding
xstp1 stp tmr rail60 rail60 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp2 hold tmr stp rail60 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp3 stp hold VSSA rail60 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn1 stn tmr VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn2 hold tmr stn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn3 stn hold rail60 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release, and a buffered hold for the pull-downs
xrelp release hold rail60 rail60 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreln release hold VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp holdbuf release rail60 rail60 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdn holdbuf release VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VGN short: VSSA to short, rail60 to release
xdrnp shortn holdbuf rail60 rail60 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrnn shortn holdbuf VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shifter into rail40..VDDA, clamped at rail40
xha hya release VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhb hyb holdbuf VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhc hya rail40 hua VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd hyb rail40 hub VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhe hua hub VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhf hub hua VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VGP short: split-rail stage, VSSA to short, VDDA to release
xsu shortp hua VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd shortp holdbuf VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-supply divider, taps at 0.6, 0.5 and 0.4 VDDA
* res_high_po: the taps need a ratio, not R_deg's tracking.
xrd0 VDDA dv1 VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd1 dv1 dv2 VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd2 dv2 dv3 VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd3 dv3 tgtp VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd4 tgtp vcmref VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd5 vcmref tgtn VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd6 tgtn dv4 VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd7 dv4 dv5 VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd8 dv5 dv6 VSSA sky130_fd_pr__res_high_po w=0.35 l=196
xrd9 dv6 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=196
* about 1.9 MOhm

* switch-on sensing cell
* One unit with a switch of each kind held on. The regulators below set VONP
* and VONN so that these switch sources sit at 0.6 and 0.4 VDDA, midway in the
* headroom of the cells. The switches drain into the rails, not into VCM, so
* the regulators do not depend on the dump node.
xsp VDDA VSSA VGPR VCP PSENSE source_stack rdeg_scale={rdeg_scale}
xsenp VSSA VONP PSENSE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn VDDA VSSA VGNR VCN NSENSE sink_stack rdeg_scale={rdeg_scale}
xsenn VDDA VONN NSENSE VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-AB bias for the VONP and VONN output stages
* Each output stage is a PMOS and an NMOS common source with a floating pair
* between their gates (xpabn/xpabp, xnabn/xnabp). The stacks below close the
* translinear loops, so every output device idles at three stack currents
* (about 6.5 uA at tt) and either side can still drive tens of microamps.
xabp1 abp1 abp1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xabp2 abp abp abp1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xabpi abp nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xabni abn nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xabn2 abn abn abn1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xabn1 abn1 abn1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VONP regulator
xptail ptail nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 pmir PGATE ptail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2 pfirst tgtp ptail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 16.6 at L 4 (gm/ID table, ID/W 2.7e-8)
* The input pair and the floating PMOS see up to 3.9 V V_DS. They use L 4
* because the kit's L 2 PMOS bin sends about a quarter of its current into the
* well at that V_DS and 125 C, which the amplifier would read as 40 mV offset.
xp3 pmir pmir VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 pfirst pmir VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* push-pull output
xpsink VONP pfirst VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* gm/ID 16.9 at L 1 (gm/ID table, ID/W 3.5e-7)
xpsource VONP pup VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* gm/ID 16.6 at L 1 (gm/ID table, ID/W 1.6e-7)
* The gate feeds are two unit devices each. One double-width device mirrors
* about 10 % off, and the amplifier has to supply the difference.
xpupfeed0 pup nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpupfeed1 pup nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdnfeed0 pfirst nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdnfeed1 pfirst nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpabn pup abn pfirst VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 11.8 at L 2 (gm/ID table, ID/W 5.3e-7)
xpabp pfirst abp pup VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* compensation and decoupling
* The zero resistors are res_high_po. Their node sees only the resistor and a
* capacitor, and res_xhigh_po made the matrix singular there in gmin stepping.
xrzp pfirst pzero VSSA sky130_fd_pr__res_high_po w=1.41 l=246
xccp pzero VONP sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdp0 VONP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdp1 VONP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdp2 VONP VDDA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* 60 pF a side takes the 0.4 pC switch-gate pulses with about 7 mV of step

* VONN regulator
xntail ntail nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 nmir NGATE ntail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 nfirst tgtn ntail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 17.8 at L 2 (gm/ID table, ID/W 9e-8)
xn3 nmir nmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 nfirst nmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* push-pull output
xnsource VONN nfirst VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xnsink VONN ndn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnupfeed0 nfirst nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnupfeed1 nfirst nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndnfeed0 ndn nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndnfeed1 ndn nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnabn nfirst abn ndn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnabp ndn abp nfirst VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* compensation and decoupling
xrzn nfirst nzero VSSA sky130_fd_pr__res_high_po w=1.41 l=246
xccn nzero VONN sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdn0 VONN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdn1 VONN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdn2 VONN VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* VCM buffer
* Same class-AB stage as the VONN regulator. The dump node carries the
* difference between 16 sources and 16 sinks while they come up, up to
* 50 uA either way, and the output stage sinks and sources that.
xvtail vtail nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv1 vmir VCMGATE vtail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xv2 vfirst vcmref vtail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xv3 vmir vmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xv4 vfirst vmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvsource VCM vfirst VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xvsink VCM vdn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xvupfeed0 vfirst nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvupfeed1 vfirst nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvdnfeed0 vdn nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvdnfeed1 vdn nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvabn vfirst abn vdn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvabp vdn abp vfirst VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrzv vfirst vzero VSSA sky130_fd_pr__res_high_po w=1.41 l=246
xccv vzero VCM sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrzvn vdn vzeron VSSA sky130_fd_pr__res_high_po w=1.41 l=246
xccvn vzeron VCM sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* A Miller capacitor on each output gate. With the first alone the sink path was
* uncompensated, and the loop oscillated near 6 MHz once VCM sank 30 to 50 uA.
xcdv0 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdv1 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdv2 VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* TIA bias, 3.2 unit sinks
xrt VSSA st VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={57.53*rdeg_scale}
xgt st VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt dt VGNR st VSSA sky130_fd_pr__nfet_g5v0d10v5 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xct IBT VCN dt VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends bias_gen_core

.subckt bias_gen VREF PGOOD VDDA VSSA VDDD VGP VCP VGN VCN VONP VONN VCM IBT rdeg_scale=1
xcore VREF PGOOD VDDA VSSA VDDD VGP VCP VGN VCN VONP VONN VCM IBT
+ rsense rsense VCM psense psense nsense nsense bias_gen_core rdeg_scale={rdeg_scale}
.ends bias_gen
