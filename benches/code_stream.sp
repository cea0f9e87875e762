IBADEX virtual-ground swing under the modulator's own code stream
.include spice/dac_array.sp
.include spice/ibadex.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* stretch 0 plays codes near a zero crossing of the -1 dBFS sine, 1 near its peak
.param stretch=0

* The select sources hold their first state in the operating point, so the run
* starts settled at the stretch's first code. The conversion bench's nodesets alone
* (code 0) sent that operating point through gmin stepping into the false bias state
* with VONP and VONN swapped, so each driver and the TIA get nodesets of their own
* state. The transient fallback would leave the drivers' rings metastable, and the
* state check refuses a run whose log shows it.
.include benches/code_stream_nodesets.inc

* clock and select sources, kit buffers
.include benches/code_stream_selects.inc

vvdda vdda_in 0 dc {vdd}
rvdda vdda_in VDDA 0.5
vvddd vddd_in 0 dc {vddd}
rvddd vddd_in VDDD 0.5

* reference and power-good
vvref vref_in 0 dc 1.2
rvref vref_in VREF 1k
vpgood pgood_in 0 dc {vddd}
rpgood pgood_in PGOOD 1k

* bench clock through a kit clock buffer
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 VDDD VDDD CLK sky130_fd_sc_hd__clkbuf_4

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

.save v(OUTP) v(OUTN) v(xdut.inp) v(xdut.inn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* nodes of benches/state_windows.txt at the operating point
set state_nodes = ( vdda xdut.vgp xdut.vcp xdut.vgn xdut.vcn xdut.vonp xdut.vonn xdut.vcm )
set state_nodes = ( $state_nodes xdut.inp xdut.inn outp outn )
save $state_nodes

* as in the conversion bench: XSPICE's trtol of 1 undone, the trapezoidal rule
* since the run starts powered up, and bypass
set xtrtol=7
option method=trap bypass=1
tran 1n $&stream_stop 0 5n

let vg = v(xdut.inp) - v(xdut.inn)
let vout = v(outp) - v(outn)
wrdata stream.txt vg vout

echo "state mixed" > state_start.txt
foreach node $state_nodes
  let node_wave = v($node)
  let node_start = node_wave[0]
  echo "$node = $&node_start" >> state_start.txt
end
.endc

* every res_xhigh_po net stays between the rails over the whole run
.include benches/rail_nodes.inc
.end
