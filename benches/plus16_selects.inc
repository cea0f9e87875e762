* select lines held at +16: every POS high, every NEG low
vpos0 pos0_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos0 pos0_in POS0 1k
vneg0 neg0_in 0 dc 0
rneg0 neg0_in NEG0 1k
vpos1 pos1_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos1 pos1_in POS1 1k
vneg1 neg1_in 0 dc 0
rneg1 neg1_in NEG1 1k
vpos2 pos2_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos2 pos2_in POS2 1k
vneg2 neg2_in 0 dc 0
rneg2 neg2_in NEG2 1k
vpos3 pos3_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos3 pos3_in POS3 1k
vneg3 neg3_in 0 dc 0
rneg3 neg3_in NEG3 1k
vpos4 pos4_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos4 pos4_in POS4 1k
vneg4 neg4_in 0 dc 0
rneg4 neg4_in NEG4 1k
vpos5 pos5_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos5 pos5_in POS5 1k
vneg5 neg5_in 0 dc 0
rneg5 neg5_in NEG5 1k
vpos6 pos6_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos6 pos6_in POS6 1k
vneg6 neg6_in 0 dc 0
rneg6 neg6_in NEG6 1k
vpos7 pos7_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos7 pos7_in POS7 1k
vneg7 neg7_in 0 dc 0
rneg7 neg7_in NEG7 1k
vpos8 pos8_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos8 pos8_in POS8 1k
vneg8 neg8_in 0 dc 0
rneg8 neg8_in NEG8 1k
vpos9 pos9_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos9 pos9_in POS9 1k
vneg9 neg9_in 0 dc 0
rneg9 neg9_in NEG9 1k
vpos10 pos10_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos10 pos10_in POS10 1k
vneg10 neg10_in 0 dc 0
rneg10 neg10_in NEG10 1k
vpos11 pos11_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos11 pos11_in POS11 1k
vneg11 neg11_in 0 dc 0
rneg11 neg11_in NEG11 1k
vpos12 pos12_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos12 pos12_in POS12 1k
vneg12 neg12_in 0 dc 0
rneg12 neg12_in NEG12 1k
vpos13 pos13_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos13 pos13_in POS13 1k
vneg13 neg13_in 0 dc 0
rneg13 neg13_in NEG13 1k
vpos14 pos14_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos14 pos14_in POS14 1k
vneg14 neg14_in 0 dc 0
rneg14 neg14_in NEG14 1k
vpos15 pos15_in 0 dc {vddd} pwl(0 0 10u {vddd})
rpos15 pos15_in POS15 1k
vneg15 neg15_in 0 dc 0
rneg15 neg15_in NEG15 1k
