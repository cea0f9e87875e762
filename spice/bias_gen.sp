* bias_gen: reference current, cell bias lines, switch-on rails and VCM

* Every amplifier loop of bias_gen closes through a pair of ports of
* bias_gen_core (sense and gate), which the wrapper at the end joins. The
* stability bench instantiates the core and opens one pair at a time.
*
* The res_xhigh_po model has false operating points with about 1 kV across a
* unit resistor, and the default gmin stepping lands on one at some corners.
* Run this block with .options gmin=1e-10 and check that every node of it
* stays between the rails.
.subckt bias_gen_core VREF PGOOD VDDA VSSA VDDD VGP VCP VGN VCN VONP VONN VCM IBT
+ RSENSE RGATE VCMGATE PSENSE PGATE NSENSE NGATE VGPR GPSET VGNR GNSET rdeg_scale=1

* amplifier bias
xbp nbp nbp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb nbp nbn VSSA sky130_fd_pr__res_xhigh_po w=0.69 l=444
xbn nbn nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
xrrbias1 RSENSE rbias1 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias2 rbias1 rbias2 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias3 rbias2 rbias3 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias4 rbias3 rbias4 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias5 rbias4 rbias5 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias6 rbias5 rbias6 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias7 rbias6 rbias7 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias8 rbias7 rbias8 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias9 rbias8 rbias9 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias10 rbias9 rbias10 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias11 rbias10 rbias11 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias12 rbias11 rbias12 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias13 rbias12 rbias13 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias14 rbias13 rbias14 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias15 rbias14 rbias15 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias16 rbias15 rbias16 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias17 rbias16 rbias17 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias18 rbias17 rbias18 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias19 rbias18 rbias19 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias20 rbias19 rbias20 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias21 rbias20 rbias21 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias22 rbias21 rbias22 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias23 rbias22 rbias23 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrbias24 rbias23 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
* R_bias = 4.8 R_fb = 96.0 kOhm, 24 units of the feedback resistor

* followers for the sink side and for VCP
xf2 gpa gref rb2top VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrrcopy1 rb2top rcopy1 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy2 rcopy1 rcopy2 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy3 rcopy2 rcopy3 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy4 rcopy3 rcopy4 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy5 rcopy4 rcopy5 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy6 rcopy5 rcopy6 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy7 rcopy6 rcopy7 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy8 rcopy7 rcopy8 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy9 rcopy8 rcopy9 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy10 rcopy9 rcopy10 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy11 rcopy10 rcopy11 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy12 rcopy11 rcopy12 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy13 rcopy12 rcopy13 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy14 rcopy13 rcopy14 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy15 rcopy14 rcopy15 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy16 rcopy15 rcopy16 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy17 rcopy16 rcopy17 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy18 rcopy17 rcopy18 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy19 rcopy18 rcopy19 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy20 rcopy19 rcopy20 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy21 rcopy20 rcopy21 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy22 rcopy21 rcopy22 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy23 rcopy22 rcopy23 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcopy24 rcopy23 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xf3 VCP gref rb3top VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrrcasc1 rb3top rcasc1 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc2 rcasc1 rcasc2 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc3 rcasc2 rcasc3 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc4 rcasc3 rcasc4 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc5 rcasc4 rcasc5 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc6 rcasc5 rcasc6 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc7 rcasc6 rcasc7 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc8 rcasc7 rcasc8 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc9 rcasc8 rcasc9 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc10 rcasc9 rcasc10 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc11 rcasc10 rcasc11 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc12 rcasc11 rcasc12 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc13 rcasc12 rcasc13 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc14 rcasc13 rcasc14 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc15 rcasc14 rcasc15 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc16 rcasc15 rcasc16 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc17 rcasc16 rcasc17 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc18 rcasc17 rcasc18 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc19 rcasc18 rcasc19 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc20 rcasc19 rcasc20 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc21 rcasc20 rcasc21 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc22 rcasc21 rcasc22 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc23 rcasc22 rcasc23 VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16
xrrcasc24 rcasc23 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=16.16

* source replica, four unit sources, sets VGP
xrrp0 VDDA srp0 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrp0 drp0 VGPR srp0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcrp0 VGPR VCP drp0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrrp1 VDDA srp1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrp1 drp1 VGPR srp1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcrp1 VGPR VCP drp1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrrp2 VDDA srp2 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrp2 drp2 VGPR srp2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcrp2 VGPR VCP drp2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrrp3 VDDA srp3 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrp3 drp3 VGPR srp3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcrp3 VGPR VCP drp3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source copy, diode
xrpa0 VDDA spa0 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpa0 dpa0 gpa spa0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpa0 gpa VCP dpa0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpa1 VDDA spa1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpa1 dpa1 gpa spa1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpa1 gpa VCP dpa1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpa2 VDDA spa2 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpa2 dpa2 gpa spa2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpa2 gpa VCP dpa2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpa3 VDDA spa3 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpa3 dpa3 gpa spa3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpa3 gpa VCP dpa3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source copy, output into the sink replica
xrpb0 VDDA spb0 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpb0 dpb0 gpa spb0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpb0 VGNR VCP dpb0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpb1 VDDA spb1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpb1 dpb1 gpa spb1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpb1 VGNR VCP dpb1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpb2 VDDA spb2 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpb2 dpb2 gpa spb2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpb2 VGNR VCP dpb2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpb3 VDDA spb3 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpb3 dpb3 gpa spb3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpb3 VGNR VCP dpb3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink replica, four unit sinks, sets VGN
xrrn0 VSSA srn0 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrn0 drn0 VGNR srn0 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcrn0 VGNR VCN drn0 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrrn1 VSSA srn1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrn1 drn1 VGNR srn1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcrn1 VGNR VCN drn1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrrn2 VSSA srn2 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrn2 drn2 VGNR srn2 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcrn2 VGNR VCN drn2 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrrn3 VSSA srn3 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmrn3 drn3 VGNR srn3 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcrn3 VGNR VCN drn3 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* VCN
xrpc0 VDDA spc0 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpc0 dpc0 gpa spc0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpc0 VCN VCP dpc0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpc1 VDDA spc1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpc1 dpc1 gpa spc1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpc1 VCN VCP dpc1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpc2 VDDA spc2 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpc2 dpc2 gpa spc2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpc2 VCN VCP dpc2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpc3 VDDA spc3 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpc3 dpc3 gpa spc3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpc3 VCN VCP dpc3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcnd VCN VCN cns VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrscn cnt cns VSSA sky130_fd_pr__res_high_po w=1.41 l=95.9
xrcn0 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcn1 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcn2 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xrcn3 VSSA cnt VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}

* noise filters
xrfp0 VGPR fp1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfp1 fp1 fp2 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfp2 fp2 fp3 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfp3 fp3 fp4 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfp4 fp4 fp5 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfp5 fp5 fp6 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfp6 fp6 fp7 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfp7 fp7 VGP VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn0 VGNR fn1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn1 fn1 fn2 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn2 fn2 fn3 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn3 fn3 fn4 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn4 fn4 fn5 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn5 fn5 fn6 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn6 fn6 fn7 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
xrfn7 fn7 VGN VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=3000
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
* 177 MOhm and 100 pF a side, corner near 9 Hz. What is left in band is the
* resistor's own thermal noise, at most about 5 uVrms (125 C, low corner, with
* the silicon temperature coefficient that ngspice drops).

* filter shorts, each in its own n-well on the replica side
xshp VGP shortp VGPR VGPR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshn VGN shortn VGNR VGNR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Every NMOS below that is on at DC with VONN on its gate sits in triode at
* a high overdrive. It uses L 4 because the kit's model returns NaN thermal
* noise there at L 0.5 and, at slow_cold, also at L 2.

* PGOOD inverter, VDDD domain
xip pgoodb PGOOD VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin pgoodb PGOOD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shifter into VSSA..VONN
xla lna PGOOD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb lnb pgoodb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc lna lnb VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld lnb lna VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release sequence
* The settling amplifiers stay on for 8 to 14 us after PGOOD rises and the
* shorts open 16 to 28 us later, once the replicas have absorbed the amplifier
* offset. PGOOD may therefore rise as soon as VDDA has reached its final value.
xrdl1 lnb dly1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=270
xcdl1 dly1 VSSA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xd1ap settle dly1 VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1an settle dly1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1bp settled settle VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1bn settled settle VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdl2 settled dly2 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=540
xcdl2 dly2 VSSA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xd2ap dlyb dly2 VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2an dlyb dly2 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2bp shortn dlyb VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2bn shortn dlyb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shifter into VONP..VDDA, clamped at VONP
xha hya shortn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhb hyb dlyb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhc hya VONP hua VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd hyb VONP hub VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhe hua hub VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhf hub hua VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split-rail stage for the VGP short
xsu shortp hua VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd shortp dlyb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* settling amplifiers
* While the filters are shorted, each amplifier forces its replica line to a
* lightly loaded copy of it, so the filter capacitor charges in microseconds
* instead of through the replica (time constant about 8 us). Their tails come
* from the amplifier bias branch, not from I_ref.
xgptail gptail nbn gpen VSSA sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xgpen gpen settle VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgp1 gpmir gpa gptail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgp2 GPSET VGPR gptail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gm/ID 9.1 at L 2 (gm/ID table, ID/W 1e-6)
xgp3 gpmir gpmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp4 GPSET gpmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 2.4 at L 2 (gm/ID table, ID/W 5e-6), so the diode sits near VDDA - VGP
* and the offset from unequal drain voltages stays near 1 mV

xgnref gnbias nbn gnen VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgnen gnen settle VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgnd gnbias gnbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgntail gntail gnbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xgn1 gnmir gna gntail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgn2 GNSET VGNR gntail VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gm/ID 5.7 at L 2 (gm/ID table, ID/W 1e-6)
xgn3 gnmir gnmir VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn4 GNSET gnmir VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 2.8 at L 2 (gm/ID table, ID/W 1e-5), diode near VGN

* half-size copy of the sink replica for its settling amplifier
xrpd0 VDDA spd0 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpd0 dpd0 gpa spd0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpd0 gna VCP dpd0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpd1 VDDA spd1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmpd1 dpd1 gpa spd1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcpd1 gna VCP dpd1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrna0 VSSA sna0 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmna0 dna0 gna sna0 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcna0 gna VCN dna0 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrna1 VSSA sna1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmna1 dna1 gna sna1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcna1 gna VCN dna1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mid-supply divider, taps at 0.6, 0.5 and 0.4 VDDA
xrd0 VDDA dv1 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd1 dv1 dv2 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd2 dv2 dv3 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd3 dv3 tgtp VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd4 tgtp vcmref VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd5 vcmref tgtn VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd6 tgtn dv4 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd7 dv4 dv5 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd8 dv5 dv6 VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4
xrd9 dv6 VSSA VSSA sky130_fd_pr__res_xhigh_po w=1.41 l=135.4

* VCM buffer
xvtail vtail nbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xv1 vmir vcmref vtail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xv2 VCM VCMGATE vtail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gm/ID 17.8 at L 2 (gm/ID table, ID/W 9e-8)
xv3 vmir vmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xv4 VCM vmir VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcvcm VCM VSSA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 4 uA a side takes the dump current of the idle cells and slews faster than
* the supply ramp

* switch-on sensing cell
* One unit with a switch of each kind held on into VCM. The regulators below
* set VONP and VONN so that these switch sources sit at 0.6 and 0.4 VDDA,
* midway in the headroom of the cells.
xrwp VDDA swp VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmwp dwp VGPR swp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcwp PSENSE VCP dwp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsenp VCM VONP PSENSE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrwn VSSA swn VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmwn dwn VGNR swn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcwn NSENSE VCN dwn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsenn VCM VONN NSENSE VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* TIA bias, 3.2 unit sinks
xrt VSSA st VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={57.53*rdeg_scale}
xmt dt VGNR st VSSA sky130_fd_pr__nfet_g5v0d10v5 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
xct IBT VCN dt VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends bias_gen_core

.subckt bias_gen VREF PGOOD VDDA VSSA VDDD VGP VCP VGN VCN VONP VONN VCM IBT rdeg_scale=1
xcore VREF PGOOD VDDA VSSA VDDD VGP VCP VGN VCN VONP VONN VCM IBT
+ rsense rsense VCM psense psense nsense nsense vgpr vgpr vgnr vgnr bias_gen_core rdeg_scale={rdeg_scale}
.ends bias_gen
