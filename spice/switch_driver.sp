* switch_driver: POS/NEG to the six switch gates of one dac_cell

.subckt switch_driver POS NEG CLK VDDD VDDA VSSA VONP VONN SPP SPN SPD SNP SNN SND

* decode
xposb_p posb POS VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22  $ settles within half a period, so minimum size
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

* both high or both low dump
xdump_pa dump_x plus VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xdump_pb dump minus dump_x VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xdump_na dump plus VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdump_nb dump minus VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* complements
xplus_b_p plus_b plus VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xplus_b_n plus_b plus VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xminus_b_p minus_b minus VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xminus_b_n minus_b minus VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdump_b_p dump_b dump VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xdump_b_n dump_b dump VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* write window
* Every latch below is written only while WRITE is high, for about 0.8 ns after the falling CLK edge,
* so selector and routing skew never reach the switches. The code moves half a period after the selector.
xdelay1_p clk_d1 CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38  $ three slow stages set the window width
xdelay1_n clk_d1 CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdelay2_p clk_d2 clk_d1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdelay2_n clk_d2 clk_d1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdelay3_p clk_d3 clk_d2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdelay3_n clk_d3 clk_d2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
xwrite_pa write_x CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54  $ drives the 12 write gates, about 15 fF
xwrite_pb write clk_d3 write_x VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xwrite_na write CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xwrite_nb write clk_d3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* SPP latch, VONP..VDDA
* The NMOS of this domain sit in their own p-well at VONP inside a deep n-well on VDDA. A write pulls
* its node straight down and the p-well junction clamps it about 0.8 V below VONP, so the PMOS gates
* still see under 3.2 V to bulk. No cascode is used because VONP + |VTp| is not a valid low here.
xspp_latch_p_on spp_on spp_off VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, so the writes win and the release is late
xspp_latch_p_off spp_off spp_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspp_latch_n_on spp_on spp_off VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ holds the written node near VONP
xspp_latch_n_off spp_off spp_on VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08
xspp_write_on spp_on plus spp_write_on VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ thick oxide, its drain reaches VDDA; still wins against the latch PMOS at slow_cold
xspp_write_on_clk spp_write_on write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54  $ thin oxide, shielded by the device above
xspp_write_off spp_off plus_b spp_write_off VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp_write_off_clk spp_write_off write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xspp_buffer_p spp_buffer spp_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ keeps the latch node lightly loaded
xspp_buffer_n spp_buffer spp_on VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspp_out_p SPP spp_buffer VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wn 0.75 wp 2.0 at 2.3 V: 168/177 ps into 10 fF (delay table, tt)
xspp_out_n SPP spp_buffer VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08

* SPN latch, VONP..VDDA
xspn_latch_p_on spn_on spn_off VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspn_latch_p_off spn_off spn_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspn_latch_n_on spn_on spn_off VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08
xspn_latch_n_off spn_off spn_on VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08
xspn_write_on spn_on minus spn_write_on VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspn_write_on_clk spn_write_on write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xspn_write_off spn_off minus_b spn_write_off VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspn_write_off_clk spn_write_off write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xspn_buffer_p spn_buffer spn_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08
xspn_buffer_n spn_buffer spn_on VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspn_out_p SPN spn_buffer VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn_out_n SPN spn_buffer VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08

* SPD latch, VONP..VDDA
xspd_latch_p_on spd_on spd_off VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspd_latch_p_off spd_off spd_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspd_latch_n_on spd_on spd_off VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08
xspd_latch_n_off spd_off spd_on VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08
xspd_write_on spd_on dump spd_write_on VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspd_write_on_clk spd_write_on write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xspd_write_off spd_off dump_b spd_write_off VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspd_write_off_clk spd_write_off write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xspd_buffer_p spd_buffer spd_on VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08
xspd_buffer_n spd_buffer spd_on VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspd_out_p SPD spd_buffer VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspd_out_n SPD spd_buffer VONP VONP sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08

* SNP latch, VSSA..VONN
xsnp_latch_p_on snp_on snp_off VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sets the turn-off delay, matched to the source side
xsnp_latch_p_off snp_off snp_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnp_latch_n_on snp_on snp_off VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnp_latch_n_off snp_off snp_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnp_write_on snp_on minus snp_write_on VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp_write_on_clk snp_write_on write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsnp_write_off snp_off minus_b snp_write_off VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp_write_off_clk snp_write_off write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsnp_out_p SNP snp_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same row as the source side
xsnp_out_n SNP snp_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08

* SNN latch, VSSA..VONN
xsnn_latch_p_on snn_on snn_off VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnn_latch_p_off snn_off snn_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnn_latch_n_on snn_on snn_off VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnn_latch_n_off snn_off snn_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnn_write_on snn_on plus snn_write_on VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnn_write_on_clk snn_write_on write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsnn_write_off snn_off plus_b snn_write_off VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnn_write_off_clk snn_write_off write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsnn_out_p SNN snn_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn_out_n SNN snn_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08

* SND latch, VSSA..VONN
xsnd_latch_p_on snd_on snd_off VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnd_latch_p_off snd_off snd_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnd_latch_n_on snd_on snd_off VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnd_latch_n_off snd_off snd_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnd_write_on snd_on dump snd_write_on VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnd_write_on_clk snd_write_on write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsnd_write_off snd_off dump_b snd_write_off VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnd_write_off_clk snd_write_off write VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xsnd_out_p SND snd_on VONN VONN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnd_out_n SND snd_on VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.217 as=0.217 pd=2.08 ps=2.08

.ends switch_driver
