* IBADEX model: the TIA's large-signal law, at the corner
* (model/bench.py adds the title, header, netlist, the bias values that the unit deck read
* at code 0 as parameters, the cells' current steps and the control block)

* supply, dump node and the TIA's bias current as the whole circuit has them at code 0
vvdda vdda_in 0 dc {vdd}
rvdda vdda_in VDDA 0.5
vvcm VCM 0 dc {tia_vcm}
iibt IBT 0 dc {tia_ibt}

xtia INP INN OUTP OUTN VCM IBT VDDA 0 tia

* next stage: 100 pF and 100 kOhm to its own mid-supply
vload_cm load_cm 0 dc {vdd/2}
rloadp OUTP load_cm 100k
rloadn OUTN load_cm 100k
cloadp OUTP 0 100p
cloadn OUTN 0 100p

* the array's output impedance: a cell at +1, one at -1 and one dumped, each on the bias
* lines of the whole circuit and with copies of its bus currents for the other cells in
* its state (4, 4 and 8 cells in all); the +1 and -1 cells' currents cancel
vgp VGP 0 dc {tia_vgp}
vcp VCP 0 dc {tia_vcp}
vgn VGN 0 dc {tia_vgn}
vcn VCN 0 dc {tia_vcn}
vgate_on_p gate_on_p 0 dc {tia_vonp}
vgate_on_n gate_on_n 0 dc {tia_vonn}
xcell_pos pos_inp pos_inn VCM VDDA 0 VGP VCP VGN VCN gate_on_p VDDA VDDA 0 gate_on_n 0 dac_cell
xcell_neg neg_inp neg_inn VCM VDDA 0 VGP VCP VGN VCN VDDA gate_on_p VDDA gate_on_n 0 0 dac_cell
xcell_dump dump_inp dump_inn VCM VDDA 0 VGP VCP VGN VCN VDDA VDDA gate_on_p 0 0 gate_on_n dac_cell
vpos_inp pos_inp INP 0
vpos_inn pos_inn INN 0
vneg_inp neg_inp INP 0
vneg_inn neg_inn INN 0
vdump_inp dump_inp INP 0
vdump_inn dump_inn INN 0
bpos_inp 0 INP i = 3 * i(vpos_inp)
bpos_inn 0 INN i = 3 * i(vpos_inn)
bneg_inp 0 INP i = 3 * i(vneg_inp)
bneg_inn 0 INN i = 3 * i(vneg_inn)
bdump_inp 0 INP i = 7 * i(vdump_inp)
bdump_inn 0 INN i = 7 * i(vdump_inn)
