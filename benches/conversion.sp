IBADEX 33-level ramp through the whole circuit, selector in d_cosim
.include spice/dac_array.sp
.include spice/ibadex.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The run starts from the operating point with the supplies up and PGOOD high, so
* the bias filters are already released and power-up is left to its own benches.
* The nodesets let that operating point converge directly at every corner. The
* transient fallback would cost the XSPICE sources their first events, so the post
* script refuses a run whose log shows it.
.include benches/conversion_nodesets.inc

vvdda vdda_in 0 dc {vdd}
rvdda vdda_in VDDA 0.5
vvddd vddd_in 0 dc {vddd}
rvddd vddd_in VDDD 0.5

* reference and power-good
vvref vref_in 0 dc 1.2
rvref vref_in VREF 1k
vpgood pgood_in 0 dc {vddd}
rpgood pgood_in PGOOD 1k

* bench clock, 3.072 MHz, through a kit clock buffer; it stops low after the edge
* that samples code 0 behind the ramp
vclk clk_src 0 pulse(0 {vddd} 1.069812500e-06 1n 1n 161.760417n 325.520833n 142)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 VDDD VDDD CLK sky130_fd_sc_hd__clkbuf_4

* selector, co-simulated in Icarus
* d_cosim gives its outputs only from the first time point, so the operating point
* sees every select line low, which the drivers decode as dump like the reset state.
aclk [CLK] [clk_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
acode [rst_n c5 c4 c3 c2 c1 c0] code_source
.model code_source d_source(input_file="$ROOT/benches/ramp_codes.txt")
aselector [rst_n clk_d c5 c4 c3 c2 c1 c0] [negd15 negd14 negd13 negd12 negd11 negd10 negd9 negd8 negd7 negd6 negd5 negd4 negd3 negd2 negd1 negd0 posd15 posd14 posd13 posd12 posd11 posd10 posd9 posd8 posd7 posd6 posd5 posd4 posd3 posd2 posd1 posd0] selector
.model selector d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/selector_cosim.vvp"])

* selector outputs through kit buffers
abridge [posd0 negd0 posd1 negd1 posd2 negd2 posd3 negd3 posd4 negd4 posd5 negd5 posd6 negd6 posd7 negd7 posd8 negd8 posd9 negd9 posd10 negd10 posd11 negd11 posd12 negd12 posd13 negd13 posd14 negd14 posd15 negd15] [posa0 nega0 posa1 nega1 posa2 nega2 posa3 nega3 posa4 nega4 posa5 nega5 posa6 nega6 posa7 nega7 posa8 nega8 posa9 nega9 posa10 nega10 posa11 nega11 posa12 nega12 posa13 nega13 posa14 nega14 posa15 nega15] select_bridge
.model select_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=150p t_fall=150p)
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
vload_cm load_cm 0 dc {vdd/2}
rloadp OUTP load_cm 100k
rloadn OUTN load_cm 100k
cloadp OUTP 0 100p
cloadn OUTN 0 100p

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.option klu

.save v(OUTP) v(OUTN) i(vvdda) i(vvddd) v(vdda_in) v(vddd_in)

.control
set num_threads=1

* nodes of benches/state_windows.txt, at the operating point and at the end
set state_nodes = ( vdda xdut.vgp xdut.vcp xdut.vgn xdut.vcn xdut.vonp xdut.vonn xdut.vcm )
set state_nodes = ( $state_nodes xdut.inp xdut.inn outp outn )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set state_nodes = ( $state_nodes xdut.xcore.spp{$cell} xdut.xcore.spn{$cell} xdut.xcore.spd{$cell} )
  set state_nodes = ( $state_nodes xdut.xcore.snp{$cell} xdut.xcore.snn{$cell} xdut.xcore.snd{$cell} )
end
save $state_nodes

* XSPICE forces trtol to 1 in every analysis and ignores "option trtol", which nearly
* doubles the time points; xtrtol keeps the SPICE default.
set xtrtol=7

* The trapezoidal rule is used here, not the project's Gear: Gear guards power-up runs
* against res_xhigh_po's false branch, and this run starts powered up. It needs a quarter
* fewer Newton iterations for the same levels. Bypass skips devices whose terminals
* have not moved beyond the Newton tolerances.
* chgtol is raised from 1e-14 to 1e-13 C. The default sets the truncation limit of
* every femtofarad gate charge and keeps the clock edges at about 26 time points each;
* at 1e-13 C a run needs a fifth fewer Newton iterations, and the worst INL moves by
* 0.002 LSB and full scale by 0.45 mV at most.
option method=trap bypass=1 chgtol=1e-13
tran 5n 5.011523437e-05 0 160n
let vdiff = v(OUTP) - v(OUTN)
wrdata ramp.txt vdiff

* power over the ramp, both supplies
let supply_power = -(v(vdda_in) * i(vvdda) + v(vddd_in) * i(vvddd))
meas tran average_power avg supply_power from=4.000000000e-06 to=4.711523437e-05
let power_mw = 1e3 * average_power
echo "power_mw = $&power_mw"

* start and settled end, both in dump; the end is also the start of the next nodeset file
echo "state dump" > state_start.txt
echo "state dump" > state_end.txt
foreach node $state_nodes
  let node_wave = v($node)
  let node_start = node_wave[0]
  let node_end = node_wave[length(node_wave) - 1]
  echo "$node = $&node_start" >> state_start.txt
  echo "$node = $&node_end" >> state_end.txt
end
wrnodev opstate_end.ic
.endc

* every res_xhigh_po net stays between the rails over the whole run
.include benches/rail_nodes.inc
.end
