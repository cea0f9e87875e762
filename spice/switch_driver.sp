* switch_driver: POS/NEG to the six switch gates of one dac_cell

* The sink side holds the state in a ring of three NAND gates (snp_on, snn_on,
* snd_on, the low one is the switch that is on), written while CLK is low, so
* selector and routing skew never reach the switches. The source gates follow
* the sink gates without state of their own, so no source-side node is ever
* pulled below VONP.
*
* Every thick NMOS that is fully on at DC has L 2, or L 1 where its gate drive
* stays under 2.1 V, or L 0.6 at the VDDD drive of the write stacks, because the
* kit's thermal-noise model goes negative in triode above that drive at -40 C
* and .noise then reads nan. L 0.5 read nan at ff, -40 C even at 1.98 V.
.subckt switch_driver POS NEG CLK VDDD VDDA VSSA VONP VONN SPP SPN SPD SNP SNN SND

* decode
xposb_p posb POS VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xposb_n posb POS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xnegb_p negb NEG VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xnegb_n negb NEG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xplus_pa plus_x posb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xplus_pb plus NEG plus_x VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xplus_na plus posb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xplus_nb plus NEG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xminus_pa minus_x negb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xminus_pb minus POS minus_x VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xminus_na minus negb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xminus_nb minus POS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdump_pa dump_x plus VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xdump_pb dump minus dump_x VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xdump_na dump plus VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdump_nb dump minus VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* write enable
* The ring follows the decode for the whole low phase of CLK, so a stopped clock
* (held low) still sets every switch from POS and NEG. The switches move on the
* falling edge, half a period after the selector, and the ring closes on the
* rising edge one inverter delay before the selector's new outputs arrive.
xwrite_p write CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54  $ drives the three write gates, about 12 fF
xwrite_n write CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* sink ring, VSSA..VONN
xsnp_ring_pa snp_on snn_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 46 uA at 3.0 V (gm/ID table, tt, L 0.5, ID/W 9.2e-5), weak enough for the writes
xsnp_ring_pb snp_on snd_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsnp_ring_na snp_on snn_on snp_ring VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ on at DC, L 2 for .noise; 43 uA at 3.0 V (gm/ID table, ss -40 C, L 2, ID/W 1.0e-4)
xsnp_ring_nb snp_ring snd_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnn_ring_pa snn_on snp_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsnn_ring_pb snn_on snd_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsnn_ring_na snn_on snp_on snn_ring VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnn_ring_nb snn_ring snd_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The three ring pull-ups are equal, so a dump switch turns off as fast as an
* INP or INN switch and the overlaps into and out of dump match. The dump
* stack is W 0.53 against 0.42 to trim the rest of the on/off asymmetry.
* Nothing sets the state while CLK is high, and an operating point taken then
* can land at a metastable point of the ring, where each driver draws about
* 47 uA from VONN. Every bench takes its operating point with CLK low.
xsnd_ring_pa snd_on snp_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsnd_ring_pb snd_on snn_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsnd_ring_na snd_on snp_on snd_ring VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xsnd_ring_nb snd_ring snn_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64

* ring writes
* WRITE sits next to the ring node so that decode changes between windows
* never reach the ring.
xsnp_write snp_on write snp_write VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.6 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ stack of two at 1.6 V, 200 uA (gm/ID table, ss -40 C, ID/W 6.8e-5 at L 0.5, W/L kept); L 0.5 reads nan thermal noise fully on at ff -40 C
xsnp_data snp_write minus VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.6 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsnn_write snn_on write snn_write VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.6 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsnn_data snn_write plus VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.6 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsnd_write snd_on write snd_write VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.6 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsnd_data snd_write dump VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.6 ad=1.044 as=1.044 pd=7.78 ps=7.78

* sink gates
xsnp_out_p SNP snp_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wp 2.0 at 2.3 V: 177 ps into 10 fF (delay table, tt)
xsnp_out_n SNP snp_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on at DC, L 2 for .noise
xsnn_out_p SNN snn_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn_out_n SNN snn_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnd_out_p SND snd_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnd_out_n SND snd_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail decoupling
* All 16 drivers switch on the same edge, taking charge from VONN into their sink
* gates and returning it to VONP from their source gates. Without this capacitor
* VONN - VONP fell by 90 mV at fast_hot with every cell switching, and the source
* turn-on moved with the number of cells that switch.
xcdec VONN VONP sky130_fd_pr__cap_mim_m3_1 w=79 l=79  $ 12.5 pF, 200 pF over the 16 drivers

* source gates, VONP..VDDA
* Each gate is pulled to VONP by an NMOS driven from the sink gate of the same
* code (SPP with SNN, SPN with SNP), so its current only ever flows into VONP.
* These NMOS sit in a p-well on VONP inside a deep n-well, to keep their full
* VONN - VONP drive (1.26 V at fast_hot) free of body effect. No NMOS gate
* reaches VDDA. The pull-ups are
* the other two gates, so the new gate falls before the old one rises.
xspp_down SPP SNN VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 82 uA at 1.26 V (gm/ID table, ff 125 C, L 1, ID/W 1.4e-5), five times the pull-up
xspp_up_a SPP SPN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 16 uA at 3.0 V (gm/ID table, ff 125 C, L 1, ID/W 3.9e-5)
xspp_up_b SPP SPD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspn_down SPN SNP VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspn_up_a SPN SPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspn_up_b SPN SPD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspd_down SPD SND VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspd_up_a SPD SPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspd_up_b SPD SPN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends switch_driver
