* dac_cell: tri-level unit cell, 3.125 uA degenerated source and sink

* rdeg_scale lengthens both degeneration resistors. ngspice drops the
* temperature coefficient of res_xhigh_po, so the headroom check at -40 C
* runs with rdeg_scale=1.18 to stand for the silicon value.
.subckt dac_cell INP INN DUMP VDDA VSSA VGP VCP VGN VCN SPP SPN SPD SNP SNN SND rdeg_scale=1

* source
xrp VDDA sp VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
* 272 kOhm, 0.85 V at 3.125 uA and 27 C, sigma 0.29 % from the kit mismatch
xmp dp VGP sp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* gm/ID 15.5 at L 2 (gm/ID table, ID/W 6.9e-8), sigma V_T 1.2 mV
xcp cp VCP dp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gm/ID 16.6 at L 1 (gm/ID table, ID/W 1.6e-7)
xgsp sp VSSA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* res_xhigh_po's false branch near -1 kV once caught sp in a power-up run, with
* the main device conducting backwards. This off NMOS holds sp above VSSA with its
* drain junction. A kit diode did the same but slowed every transient fourfold
* (its series resistance is a nanohm).
xspp INP SPP cp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn INN SPN cp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspd DUMP SPD cp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 13 at L 0.5 (gm/ID table, ID/W 8.7e-7), saturated as a second cascode

* sink
xrn VSSA sn VSSA sky130_fd_pr__res_xhigh_po w=1.41 l={184.1*rdeg_scale}
xmn dn VGN sn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gm/ID 18.8 at L 1 (gm/ID table, ID/W 8.3e-8), sigma V_T 1.3 mV
xcn cn VCN dn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 16.9 at L 1 (gm/ID table, ID/W 3.5e-7)
xgsn sn VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the same guard for sn, below VDDA, from an off PMOS
xsnp INP SNP cn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn INN SNN cn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnd DUMP SND cn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 14.9 at L 0.5 (gm/ID table, ID/W 1.7e-6)

.ends dac_cell
