IBADEX start-up: supply ramp, reset, PGOOD release and a full-scale burst
.include spice/dac_array.sp
.include spice/ibadex.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies ramp from 0 in 10 us; the operating point takes the dc values
vvdda vdda_in 0 dc {vdd} pwl(0 0 10u {vdd})
rvdda vdda_in VDDA 0.5
vvddd vddd_in 0 dc {vddd} pwl(0 0 10u {vddd})
rvddd vddd_in VDDD 0.5
vvref vref_in 0 dc 1.2 pwl(0 0 10u 1.2)
rvref vref_in VREF 1k

* PGOOD rises at 60 us unless a row asks for another time
.param pgood_us=60
vpgood pgood_in 0 dc {vddd} pwl(0 0 {pgood_us*1e-6} 0 {pgood_us*1e-6+1e-9} {vddd})
rpgood pgood_in PGOOD 1k

* clock: a few cycles around the end of reset, stopped once +16 is in, then 16 cycles from 210 us
vclk_start clk_mid 0 pulse(0 {vddd} 1.0860177e-05 1n 1n 1.617604e-07 3.255208e-07 8)
vclk_burst clk_src clk_mid pulse(0 {vddd} 2.099995e-04 1n 1n 1.617604e-07 3.255208e-07 16)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 VDDD VDDD CLK sky130_fd_sc_hd__clkbuf_4

* selector, co-simulated in Icarus: reset until 12 us, then +16, then the burst
aclk [CLK] [clk_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
acode [rst_n c5 c4 c3 c2 c1 c0] code_source
.model code_source d_source(input_file="$ROOT/benches/startup_codes.txt")
aselector [rst_n clk_d c5 c4 c3 c2 c1 c0] [negd15 negd14 negd13 negd12 negd11 negd10 negd9 negd8 negd7 negd6 negd5 negd4 negd3 negd2 negd1 negd0 posd15 posd14 posd13 posd12 posd11 posd10 posd9 posd8 posd7 posd6 posd5 posd4 posd3 posd2 posd1 posd0] selector
.model selector d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/selector_cosim.vvp"])

* select lines through kit buffers; the NEG bridge is separate so that the final operating point can hold +16
abridge_pos [posd0 posd1 posd2 posd3 posd4 posd5 posd6 posd7 posd8 posd9 posd10 posd11 posd12 posd13 posd14 posd15] [posa0 posa1 posa2 posa3 posa4 posa5 posa6 posa7 posa8 posa9 posa10 posa11 posa12 posa13 posa14 posa15] pos_bridge
abridge_neg [negd0 negd1 negd2 negd3 negd4 negd5 negd6 negd7 negd8 negd9 negd10 negd11 negd12 negd13 negd14 negd15] [nega0 nega1 nega2 nega3 nega4 nega5 nega6 nega7 nega8 nega9 nega10 nega11 nega12 nega13 nega14 nega15] neg_bridge
.model pos_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=150p t_fall=150p)
.model neg_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=150p t_fall=150p)
xbufp0 posa0 0 0 VDDD VDDD POS0 sky130_fd_sc_hd__buf_2
xbufn0 nega0 0 0 VDDD VDDD NEG0 sky130_fd_sc_hd__buf_2
xbufp1 posa1 0 0 VDDD VDDD POS1 sky130_fd_sc_hd__buf_2
xbufn1 nega1 0 0 VDDD VDDD NEG1 sky130_fd_sc_hd__buf_2
xbufp2 posa2 0 0 VDDD VDDD POS2 sky130_fd_sc_hd__buf_2
xbufn2 nega2 0 0 VDDD VDDD NEG2 sky130_fd_sc_hd__buf_2
xbufp3 posa3 0 0 VDDD VDDD POS3 sky130_fd_sc_hd__buf_2
xbufn3 nega3 0 0 VDDD VDDD NEG3 sky130_fd_sc_hd__buf_2
xbufp4 posa4 0 0 VDDD VDDD POS4 sky130_fd_sc_hd__buf_2
xbufn4 nega4 0 0 VDDD VDDD NEG4 sky130_fd_sc_hd__buf_2
xbufp5 posa5 0 0 VDDD VDDD POS5 sky130_fd_sc_hd__buf_2
xbufn5 nega5 0 0 VDDD VDDD NEG5 sky130_fd_sc_hd__buf_2
xbufp6 posa6 0 0 VDDD VDDD POS6 sky130_fd_sc_hd__buf_2
xbufn6 nega6 0 0 VDDD VDDD NEG6 sky130_fd_sc_hd__buf_2
xbufp7 posa7 0 0 VDDD VDDD POS7 sky130_fd_sc_hd__buf_2
xbufn7 nega7 0 0 VDDD VDDD NEG7 sky130_fd_sc_hd__buf_2
xbufp8 posa8 0 0 VDDD VDDD POS8 sky130_fd_sc_hd__buf_2
xbufn8 nega8 0 0 VDDD VDDD NEG8 sky130_fd_sc_hd__buf_2
xbufp9 posa9 0 0 VDDD VDDD POS9 sky130_fd_sc_hd__buf_2
xbufn9 nega9 0 0 VDDD VDDD NEG9 sky130_fd_sc_hd__buf_2
xbufp10 posa10 0 0 VDDD VDDD POS10 sky130_fd_sc_hd__buf_2
xbufn10 nega10 0 0 VDDD VDDD NEG10 sky130_fd_sc_hd__buf_2
xbufp11 posa11 0 0 VDDD VDDD POS11 sky130_fd_sc_hd__buf_2
xbufn11 nega11 0 0 VDDD VDDD NEG11 sky130_fd_sc_hd__buf_2
xbufp12 posa12 0 0 VDDD VDDD POS12 sky130_fd_sc_hd__buf_2
xbufn12 nega12 0 0 VDDD VDDD NEG12 sky130_fd_sc_hd__buf_2
xbufp13 posa13 0 0 VDDD VDDD POS13 sky130_fd_sc_hd__buf_2
xbufn13 nega13 0 0 VDDD VDDD NEG13 sky130_fd_sc_hd__buf_2
xbufp14 posa14 0 0 VDDD VDDD POS14 sky130_fd_sc_hd__buf_2
xbufn14 nega14 0 0 VDDD VDDD NEG14 sky130_fd_sc_hd__buf_2
xbufp15 posa15 0 0 VDDD VDDD POS15 sky130_fd_sc_hd__buf_2
xbufn15 nega15 0 0 VDDD VDDD NEG15 sky130_fd_sc_hd__buf_2

* next stage: 100 pF and 100 kOhm to its own mid-supply
vload_cm load_cm 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
rloadp OUTP load_cm 100k
rloadn OUTN load_cm 100k
cloadp OUTP 0 100p
cloadn OUTN 0 100p

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.save v(OUTP) v(OUTN)
.option klu

* The final value is the operating point of this deck with PGOOD high at +16. d_cosim runs Icarus only
* once in an ngspice process, so tools/final_value.py takes it from a second process after this run,
* with the control block of startup_final.ctl, whose bridges need the logic level.
.csparam logic_level={vddd}

.control
set num_threads=1

* power-up from zero; XSPICE forces trtol to 1 and ignores "option trtol", and
* xtrtol keeps the SPICE default that the powerup bench runs with
set xtrtol=7

* chgtol 1e-13 C spends fewer time points on the clock edges, and the 200 ns step
* limit halves the points of the quiet stretches, where it binds. At 1 us a
* degeneration node fell 57 V below VSSA for a point at slow_cold, so the limit
* stays at 200 ns.
option chgtol=1e-13
tran 10n 217.5u 0 200n uic
let vdiff = v(OUTP) - v(OUTN)
wrdata startup.txt vdiff

* The run ends at +16, the burst's last code, with PGOOD high and the filters released:
* its node voltages start the final operating point, which at slow_hot and fast_hot
* otherwise needs the transient fallback and loses the bridges' levels
wrnodev end_state.ic
.endc

* gate-bulk of every MOSFET over the run, after the transient
.include benches/startup_vgb.inc

* every res_xhigh_po net stays between the rails over the whole run
.include benches/rail_nodes.inc
.end
