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

* estimated wire loads for a 16-cell row about 500 um long, until extracted
rwinp INP inp_bus 20
cwinp inp_bus VSSA 120f
rwinn INN inn_bus 20
cwinn inn_bus VSSA 120f
rwdump DUMP dump_bus 20
cwdump dump_bus VSSA 120f
rwvgp VGP vgp_bus 200
cwvgp vgp_bus VSSA 80f
rwvcp VCP vcp_bus 200
cwvcp vcp_bus VSSA 80f
rwvgn VGN vgn_bus 200
cwvgn vgn_bus VSSA 80f
rwvcn VCN vcn_bus 200
cwvcn vcn_bus VSSA 80f

* cells
xcell0 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP0 SPN0 SPD0 SNP0 SNN0 SND0 dac_cell rdeg_scale={rdeg_scale}
xcell1 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP1 SPN1 SPD1 SNP1 SNN1 SND1 dac_cell rdeg_scale={rdeg_scale}
xcell2 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP2 SPN2 SPD2 SNP2 SNN2 SND2 dac_cell rdeg_scale={rdeg_scale}
xcell3 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP3 SPN3 SPD3 SNP3 SNN3 SND3 dac_cell rdeg_scale={rdeg_scale}
xcell4 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP4 SPN4 SPD4 SNP4 SNN4 SND4 dac_cell rdeg_scale={rdeg_scale}
xcell5 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP5 SPN5 SPD5 SNP5 SNN5 SND5 dac_cell rdeg_scale={rdeg_scale}
xcell6 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP6 SPN6 SPD6 SNP6 SNN6 SND6 dac_cell rdeg_scale={rdeg_scale}
xcell7 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP7 SPN7 SPD7 SNP7 SNN7 SND7 dac_cell rdeg_scale={rdeg_scale}
xcell8 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP8 SPN8 SPD8 SNP8 SNN8 SND8 dac_cell rdeg_scale={rdeg_scale}
xcell9 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP9 SPN9 SPD9 SNP9 SNN9 SND9 dac_cell rdeg_scale={rdeg_scale}
xcell10 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP10 SPN10 SPD10 SNP10 SNN10 SND10 dac_cell rdeg_scale={rdeg_scale}
xcell11 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP11 SPN11 SPD11 SNP11 SNN11 SND11 dac_cell rdeg_scale={rdeg_scale}
xcell12 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP12 SPN12 SPD12 SNP12 SNN12 SND12 dac_cell rdeg_scale={rdeg_scale}
xcell13 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP13 SPN13 SPD13 SNP13 SNN13 SND13 dac_cell rdeg_scale={rdeg_scale}
xcell14 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP14 SPN14 SPD14 SNP14 SNN14 SND14 dac_cell rdeg_scale={rdeg_scale}
xcell15 inp_bus inn_bus dump_bus VDDA VSSA vgp_bus vcp_bus vgn_bus vcn_bus
+ SPP15 SPN15 SPD15 SNP15 SNN15 SND15 dac_cell rdeg_scale={rdeg_scale}

.ends dac_array
