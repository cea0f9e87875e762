IBADEX unit-current matching, each cell alone at +1
.include spice/dac_array.sp
.include spice/ibadex.sp

* A sample's mismatch can leave the bias generator with a false operating point, so this
* bench powers up from zero instead: supplies ramp in 10 us, PGOOD rises at 10 us, and the
* cells are stepped from 120 us, after bias_gen has opened its filter shorts (about 106 us
* at tt with PGOOD at 10 us).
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

* select lines: every cell dumps, then cell K alone is at +1 from 120 + 4K us to 124 + 4K us;
* CLK stays low, so the driver latches follow
vpos0 pos0_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos0 pos0_in POS0 1k
vneg0 neg0_in 0 dc {vddd} pwl(0 0 10u {vddd} 120u {vddd} 120.002u 0 124u 0 124.002u {vddd})
rneg0 neg0_in NEG0 1k
vpos1 pos1_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos1 pos1_in POS1 1k
vneg1 neg1_in 0 dc {vddd} pwl(0 0 10u {vddd} 124u {vddd} 124.002u 0 128u 0 128.002u {vddd})
rneg1 neg1_in NEG1 1k
vpos2 pos2_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos2 pos2_in POS2 1k
vneg2 neg2_in 0 dc {vddd} pwl(0 0 10u {vddd} 128u {vddd} 128.002u 0 132u 0 132.002u {vddd})
rneg2 neg2_in NEG2 1k
vpos3 pos3_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos3 pos3_in POS3 1k
vneg3 neg3_in 0 dc {vddd} pwl(0 0 10u {vddd} 132u {vddd} 132.002u 0 136u 0 136.002u {vddd})
rneg3 neg3_in NEG3 1k
vpos4 pos4_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos4 pos4_in POS4 1k
vneg4 neg4_in 0 dc {vddd} pwl(0 0 10u {vddd} 136u {vddd} 136.002u 0 140u 0 140.002u {vddd})
rneg4 neg4_in NEG4 1k
vpos5 pos5_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos5 pos5_in POS5 1k
vneg5 neg5_in 0 dc {vddd} pwl(0 0 10u {vddd} 140u {vddd} 140.002u 0 144u 0 144.002u {vddd})
rneg5 neg5_in NEG5 1k
vpos6 pos6_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos6 pos6_in POS6 1k
vneg6 neg6_in 0 dc {vddd} pwl(0 0 10u {vddd} 144u {vddd} 144.002u 0 148u 0 148.002u {vddd})
rneg6 neg6_in NEG6 1k
vpos7 pos7_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos7 pos7_in POS7 1k
vneg7 neg7_in 0 dc {vddd} pwl(0 0 10u {vddd} 148u {vddd} 148.002u 0 152u 0 152.002u {vddd})
rneg7 neg7_in NEG7 1k
vpos8 pos8_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos8 pos8_in POS8 1k
vneg8 neg8_in 0 dc {vddd} pwl(0 0 10u {vddd} 152u {vddd} 152.002u 0 156u 0 156.002u {vddd})
rneg8 neg8_in NEG8 1k
vpos9 pos9_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos9 pos9_in POS9 1k
vneg9 neg9_in 0 dc {vddd} pwl(0 0 10u {vddd} 156u {vddd} 156.002u 0 160u 0 160.002u {vddd})
rneg9 neg9_in NEG9 1k
vpos10 pos10_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos10 pos10_in POS10 1k
vneg10 neg10_in 0 dc {vddd} pwl(0 0 10u {vddd} 160u {vddd} 160.002u 0 164u 0 164.002u {vddd})
rneg10 neg10_in NEG10 1k
vpos11 pos11_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos11 pos11_in POS11 1k
vneg11 neg11_in 0 dc {vddd} pwl(0 0 10u {vddd} 164u {vddd} 164.002u 0 168u 0 168.002u {vddd})
rneg11 neg11_in NEG11 1k
vpos12 pos12_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos12 pos12_in POS12 1k
vneg12 neg12_in 0 dc {vddd} pwl(0 0 10u {vddd} 168u {vddd} 168.002u 0 172u 0 172.002u {vddd})
rneg12 neg12_in NEG12 1k
vpos13 pos13_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos13 pos13_in POS13 1k
vneg13 neg13_in 0 dc {vddd} pwl(0 0 10u {vddd} 172u {vddd} 172.002u 0 176u 0 176.002u {vddd})
rneg13 neg13_in NEG13 1k
vpos14 pos14_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos14 pos14_in POS14 1k
vneg14 neg14_in 0 dc {vddd} pwl(0 0 10u {vddd} 176u {vddd} 176.002u 0 180u 0 180.002u {vddd})
rneg14 neg14_in NEG14 1k
vpos15 pos15_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos15 pos15_in POS15 1k
vneg15 neg15_in 0 dc {vddd} pwl(0 0 10u {vddd} 180u {vddd} 180.002u 0 184u 0 184.002u {vddd})
rneg15 neg15_in NEG15 1k

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.save v(OUTP) v(OUTN)
.option klu

.control
set num_threads=1
* chgtol 1e-13 C needs a quarter fewer Newton iterations, mostly at the select edges and
* the filter release, and moves a unit step by about 1 uV
option chgtol=1e-13
tran 20n 184.2u 0 200n uic
let vdiff = v(OUTP) - v(OUTN)
meas tran zero avg vdiff from=119u to=120u
echo "# output step of each cell alone at +1, volts" > units.txt
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let window_end = 124e-6 + $cell * 4e-6
  let window_start = window_end - 1e-6
  meas tran level avg vdiff from=$&window_start to=$&window_end
  let step = level - zero
  echo "unit $cell $&step" >> units.txt
end
.endc

* every res_xhigh_po net stays between the rails over the whole run
.include benches/rail_nodes.inc
.end
