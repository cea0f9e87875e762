* static fixture: supplies, reference, output load and held select lines

* supplies through their wiring
vvdda vdda_in 0 dc {vdd}
rvdda vdda_in VDDA 0.5
vvddd vddd_in 0 dc {vddd}
rvddd vddd_in VDDD 0.5

* reference and control pins
vvref vref_in 0 dc 1.2
rvref vref_in VREF 1k
vpgood pgood_in 0 dc {vddd}
rpgood pgood_in PGOOD 1k
vclk clk_in 0 dc {clk_level}
rclk clk_in CLK 50

* next stage: 100 pF and 100 kOhm to its own mid-supply
vload_cm load_cm 0 dc {vdd/2}
rloadp OUTP load_cm 100k
rloadn OUTN load_cm 100k
cloadp OUTP 0 100p
cloadn OUTN 0 100p
