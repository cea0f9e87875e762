IBADEX unit-current matching, each cell alone at +1
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc

* select lines: every cell dumps, then cell K alone is at +1 from (K+1)*4 us to (K+2)*4 us;
* CLK stays low, so the driver latches follow, and each step starts from the last solution
vpos0 pos0_in 0 dc {vddd}
rpos0 pos0_in POS0 1k
vneg0 neg0_in 0 dc {vddd} pwl(0 {vddd} 4e-06 {vddd} 4.002e-06 0 8e-06 0 8.002e-06 {vddd})
rneg0 neg0_in NEG0 1k
vpos1 pos1_in 0 dc {vddd}
rpos1 pos1_in POS1 1k
vneg1 neg1_in 0 dc {vddd} pwl(0 {vddd} 8e-06 {vddd} 8.002e-06 0 1.2e-05 0 1.2002e-05 {vddd})
rneg1 neg1_in NEG1 1k
vpos2 pos2_in 0 dc {vddd}
rpos2 pos2_in POS2 1k
vneg2 neg2_in 0 dc {vddd} pwl(0 {vddd} 1.2e-05 {vddd} 1.2002e-05 0 1.6e-05 0 1.6002e-05 {vddd})
rneg2 neg2_in NEG2 1k
vpos3 pos3_in 0 dc {vddd}
rpos3 pos3_in POS3 1k
vneg3 neg3_in 0 dc {vddd} pwl(0 {vddd} 1.6e-05 {vddd} 1.6002e-05 0 2e-05 0 2.0002e-05 {vddd})
rneg3 neg3_in NEG3 1k
vpos4 pos4_in 0 dc {vddd}
rpos4 pos4_in POS4 1k
vneg4 neg4_in 0 dc {vddd} pwl(0 {vddd} 2e-05 {vddd} 2.0002e-05 0 2.4e-05 0 2.4002e-05 {vddd})
rneg4 neg4_in NEG4 1k
vpos5 pos5_in 0 dc {vddd}
rpos5 pos5_in POS5 1k
vneg5 neg5_in 0 dc {vddd} pwl(0 {vddd} 2.4e-05 {vddd} 2.4002e-05 0 2.8e-05 0 2.8002e-05 {vddd})
rneg5 neg5_in NEG5 1k
vpos6 pos6_in 0 dc {vddd}
rpos6 pos6_in POS6 1k
vneg6 neg6_in 0 dc {vddd} pwl(0 {vddd} 2.8e-05 {vddd} 2.8002e-05 0 3.2e-05 0 3.2002e-05 {vddd})
rneg6 neg6_in NEG6 1k
vpos7 pos7_in 0 dc {vddd}
rpos7 pos7_in POS7 1k
vneg7 neg7_in 0 dc {vddd} pwl(0 {vddd} 3.2e-05 {vddd} 3.2002e-05 0 3.6e-05 0 3.6002e-05 {vddd})
rneg7 neg7_in NEG7 1k
vpos8 pos8_in 0 dc {vddd}
rpos8 pos8_in POS8 1k
vneg8 neg8_in 0 dc {vddd} pwl(0 {vddd} 3.6e-05 {vddd} 3.6002e-05 0 4e-05 0 4.0002e-05 {vddd})
rneg8 neg8_in NEG8 1k
vpos9 pos9_in 0 dc {vddd}
rpos9 pos9_in POS9 1k
vneg9 neg9_in 0 dc {vddd} pwl(0 {vddd} 4e-05 {vddd} 4.0002e-05 0 4.4e-05 0 4.4002e-05 {vddd})
rneg9 neg9_in NEG9 1k
vpos10 pos10_in 0 dc {vddd}
rpos10 pos10_in POS10 1k
vneg10 neg10_in 0 dc {vddd} pwl(0 {vddd} 4.4e-05 {vddd} 4.4002e-05 0 4.8e-05 0 4.8002e-05 {vddd})
rneg10 neg10_in NEG10 1k
vpos11 pos11_in 0 dc {vddd}
rpos11 pos11_in POS11 1k
vneg11 neg11_in 0 dc {vddd} pwl(0 {vddd} 4.8e-05 {vddd} 4.8002e-05 0 5.2e-05 0 5.2002e-05 {vddd})
rneg11 neg11_in NEG11 1k
vpos12 pos12_in 0 dc {vddd}
rpos12 pos12_in POS12 1k
vneg12 neg12_in 0 dc {vddd} pwl(0 {vddd} 5.2e-05 {vddd} 5.2002e-05 0 5.6e-05 0 5.6002e-05 {vddd})
rneg12 neg12_in NEG12 1k
vpos13 pos13_in 0 dc {vddd}
rpos13 pos13_in POS13 1k
vneg13 neg13_in 0 dc {vddd} pwl(0 {vddd} 5.6e-05 {vddd} 5.6002e-05 0 6e-05 0 6.0002e-05 {vddd})
rneg13 neg13_in NEG13 1k
vpos14 pos14_in 0 dc {vddd}
rpos14 pos14_in POS14 1k
vneg14 neg14_in 0 dc {vddd} pwl(0 {vddd} 6e-05 {vddd} 6.0002e-05 0 6.4e-05 0 6.4002e-05 {vddd})
rneg14 neg14_in NEG14 1k
vpos15 pos15_in 0 dc {vddd}
rpos15 pos15_in POS15 1k
vneg15 neg15_in 0 dc {vddd} pwl(0 {vddd} 6.4e-05 {vddd} 6.4002e-05 0 6.8e-05 0 6.8002e-05 {vddd})
rneg15 neg15_in NEG15 1k

xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex

.control
set num_threads=1
save v(OUTP) v(OUTN)
tran 20n 68.2u 0 200n
let vdiff = v(OUTP) - v(OUTN)
meas tran zero avg vdiff from=3u to=4u
echo "# output step of each cell alone at +1, volts" > units.txt
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let window_end = ($cell + 2) * 4e-6
  let window_start = window_end - 1e-6
  meas tran level avg vdiff from=$&window_start to=$&window_end
  let step = level - zero
  echo "unit $cell $&step" >> units.txt
end
.endc
.end
