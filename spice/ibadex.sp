* IBADEX top: bias, 16 switch drivers, cell array and TIA

* drivers and cells between the bias lines and the virtual grounds
.subckt ibadex_core VDDA VSSA VDDD CLK INP INN VCM VGP VCP VGN VCN VONP VONN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15

* clock spine to the drivers, estimated
rclk CLK CLKD 50
cclk CLKD VSSA 150f

* switch drivers
xdrv0 POS0 NEG0 CLKD VDDD VDDA VSSA VONP VONN SPP0 SPN0 SPD0 SNP0 SNN0 SND0 switch_driver
xdrv1 POS1 NEG1 CLKD VDDD VDDA VSSA VONP VONN SPP1 SPN1 SPD1 SNP1 SNN1 SND1 switch_driver
xdrv2 POS2 NEG2 CLKD VDDD VDDA VSSA VONP VONN SPP2 SPN2 SPD2 SNP2 SNN2 SND2 switch_driver
xdrv3 POS3 NEG3 CLKD VDDD VDDA VSSA VONP VONN SPP3 SPN3 SPD3 SNP3 SNN3 SND3 switch_driver
xdrv4 POS4 NEG4 CLKD VDDD VDDA VSSA VONP VONN SPP4 SPN4 SPD4 SNP4 SNN4 SND4 switch_driver
xdrv5 POS5 NEG5 CLKD VDDD VDDA VSSA VONP VONN SPP5 SPN5 SPD5 SNP5 SNN5 SND5 switch_driver
xdrv6 POS6 NEG6 CLKD VDDD VDDA VSSA VONP VONN SPP6 SPN6 SPD6 SNP6 SNN6 SND6 switch_driver
xdrv7 POS7 NEG7 CLKD VDDD VDDA VSSA VONP VONN SPP7 SPN7 SPD7 SNP7 SNN7 SND7 switch_driver
xdrv8 POS8 NEG8 CLKD VDDD VDDA VSSA VONP VONN SPP8 SPN8 SPD8 SNP8 SNN8 SND8 switch_driver
xdrv9 POS9 NEG9 CLKD VDDD VDDA VSSA VONP VONN SPP9 SPN9 SPD9 SNP9 SNN9 SND9 switch_driver
xdrv10 POS10 NEG10 CLKD VDDD VDDA VSSA VONP VONN SPP10 SPN10 SPD10 SNP10 SNN10 SND10 switch_driver
xdrv11 POS11 NEG11 CLKD VDDD VDDA VSSA VONP VONN SPP11 SPN11 SPD11 SNP11 SNN11 SND11 switch_driver
xdrv12 POS12 NEG12 CLKD VDDD VDDA VSSA VONP VONN SPP12 SPN12 SPD12 SNP12 SNN12 SND12 switch_driver
xdrv13 POS13 NEG13 CLKD VDDD VDDA VSSA VONP VONN SPP13 SPN13 SPD13 SNP13 SNN13 SND13 switch_driver
xdrv14 POS14 NEG14 CLKD VDDD VDDA VSSA VONP VONN SPP14 SPN14 SPD14 SNP14 SNN14 SND14 switch_driver
xdrv15 POS15 NEG15 CLKD VDDD VDDA VSSA VONP VONN SPP15 SPN15 SPD15 SNP15 SNN15 SND15 switch_driver

* cell array, dump node on VCM
xarray INP INN VCM VDDA VSSA VGP VCP VGN VCN
+ SPP0 SPN0 SPD0 SNP0 SNN0 SND0
+ SPP1 SPN1 SPD1 SNP1 SNN1 SND1
+ SPP2 SPN2 SPD2 SNP2 SNN2 SND2
+ SPP3 SPN3 SPD3 SNP3 SNN3 SND3
+ SPP4 SPN4 SPD4 SNP4 SNN4 SND4
+ SPP5 SPN5 SPD5 SNP5 SNN5 SND5
+ SPP6 SPN6 SPD6 SNP6 SNN6 SND6
+ SPP7 SPN7 SPD7 SNP7 SNN7 SND7
+ SPP8 SPN8 SPD8 SNP8 SNN8 SND8
+ SPP9 SPN9 SPD9 SNP9 SNN9 SND9
+ SPP10 SPN10 SPD10 SNP10 SNN10 SND10
+ SPP11 SPN11 SPD11 SNP11 SNN11 SND11
+ SPP12 SPN12 SPD12 SNP12 SNN12 SND12
+ SPP13 SPN13 SPD13 SNP13 SNN13 SND13
+ SPP14 SPN14 SPD14 SNP14 SNN14 SND14
+ SPP15 SPN15 SPD15 SNP15 SNN15 SND15 dac_array
.ends ibadex_core

.subckt ibadex VDDA VSSA VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15
+ rdeg_scale=1
xbias VREF PGOOD VDDA VSSA VDDD VGP VCP VGN VCN VONP VONN VCM IBT bias_gen rdeg_scale={rdeg_scale}
xcore VDDA VSSA VDDD CLK INP INN VCM VGP VCP VGN VCN VONP VONN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex_core
xtia INP INN OUTP OUTN VCM IBT VDDA VSSA tia
.ends ibadex
