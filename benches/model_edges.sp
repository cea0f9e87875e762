* IBADEX model: bias generator, the TIA and sixteen switch drivers, each with its cell
* (model/bench.py adds the title, header, netlist with its shadow resistors, the
* nodesets, the clock, select and guide sources, the drivers and cells, and the analysis)

* supplies, reference and power-good through their wiring
vvdda vdda_in 0 dc {vdd}
rvdda vdda_in VDDA 0.5
vvddd vddd_in 0 dc {vddd}
rvddd vddd_in VDDD 0.5
vvref vref_in 0 dc 1.2
rvref vref_in VREF 1k
vpgood pgood_in 0 dc {vddd}
rpgood pgood_in PGOOD 1k

xbias VREF PGOOD VDDA 0 VDDD VGP VCP VGN VCN VONP VONN VCM IBT bias_gen

* clock through a kit buffer and the clock spine of ibadex_core
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 VDDD VDDD CLKB sky130_fd_sc_hd__clkbuf_4
rspine CLKB CLKD 50
cspine CLKD 0 150f

xtia INP INN OUTP OUTN VCM IBT VDDA 0 tia

* next stage: 100 pF and 100 kOhm to its own mid-supply
vload_cm load_cm 0 dc {vdd/2}
rloadp OUTP load_cm 100k
rloadn OUTN load_cm 100k
cloadp OUTP 0 100p
cloadn OUTN 0 100p
