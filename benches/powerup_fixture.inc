* power-up fixture at +16: supplies from zero, PGOOD at the end of the ramp, 100 pF loads

* Supplies ramp in 10 us and PGOOD rises with them, the earliest the port table allows.
* Every select line is held at +16 and CLK stays low, so the driver latches follow.
vvdda vdda_in 0 dc {vdd} pwl(0 0 10u {vdd})
rvdda vdda_in VDDA 0.5
vvddd vddd_in 0 dc {vddd} pwl(0 0 10u {vddd})
rvddd vddd_in VDDD 0.5
vvref vref_in 0 dc 1.2 pwl(0 0 10u 1.2)
rvref vref_in VREF 1k
vpgood pgood_in 0 dc {vddd} pwl(0 0 10u 0 10.001u {vddd})
rpgood pgood_in PGOOD 1k
vclk clk_in 0 dc 0
rclk clk_in CLK 50

* next stage: 100 pF and 100 kOhm to its own mid-supply
vload_cm load_cm 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
rloadp OUTP load_cm 100k
rloadn OUTN load_cm 100k
cloadp OUTP 0 100p
cloadn OUTN 0 100p

.include benches/plus16_selects.inc
