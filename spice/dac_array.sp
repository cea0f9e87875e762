* dac_array: 16 unit cells on shared bias and output buses

.subckt dac_array INP INN DUMP VDDA VSSA VGP VCP VGN VCN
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
+ SPP15 SPN15 SPD15 SNP15 SNN15 SND15
+ rdeg_scale=1

* cells
xcell0 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP0 SPN0 SPD0 SNP0 SNN0 SND0 dac_cell rdeg_scale={rdeg_scale}
xcell1 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP1 SPN1 SPD1 SNP1 SNN1 SND1 dac_cell rdeg_scale={rdeg_scale}
xcell2 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP2 SPN2 SPD2 SNP2 SNN2 SND2 dac_cell rdeg_scale={rdeg_scale}
xcell3 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP3 SPN3 SPD3 SNP3 SNN3 SND3 dac_cell rdeg_scale={rdeg_scale}
xcell4 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP4 SPN4 SPD4 SNP4 SNN4 SND4 dac_cell rdeg_scale={rdeg_scale}
xcell5 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP5 SPN5 SPD5 SNP5 SNN5 SND5 dac_cell rdeg_scale={rdeg_scale}
xcell6 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP6 SPN6 SPD6 SNP6 SNN6 SND6 dac_cell rdeg_scale={rdeg_scale}
xcell7 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP7 SPN7 SPD7 SNP7 SNN7 SND7 dac_cell rdeg_scale={rdeg_scale}
xcell8 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP8 SPN8 SPD8 SNP8 SNN8 SND8 dac_cell rdeg_scale={rdeg_scale}
xcell9 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP9 SPN9 SPD9 SNP9 SNN9 SND9 dac_cell rdeg_scale={rdeg_scale}
xcell10 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP10 SPN10 SPD10 SNP10 SNN10 SND10 dac_cell rdeg_scale={rdeg_scale}
xcell11 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP11 SPN11 SPD11 SNP11 SNN11 SND11 dac_cell rdeg_scale={rdeg_scale}
xcell12 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP12 SPN12 SPD12 SNP12 SNN12 SND12 dac_cell rdeg_scale={rdeg_scale}
xcell13 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP13 SPN13 SPD13 SNP13 SNN13 SND13 dac_cell rdeg_scale={rdeg_scale}
xcell14 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP14 SPN14 SPD14 SNP14 SNN14 SND14 dac_cell rdeg_scale={rdeg_scale}
xcell15 INP INN DUMP VDDA VSSA VGP VCP VGN VCN
+ SPP15 SPN15 SPD15 SNP15 SNN15 SND15 dac_cell rdeg_scale={rdeg_scale}

.ends dac_array
