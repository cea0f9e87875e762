* IBADEX model: bias generator, one switch driver, one unit cell and the TIA
* (model/bench.py adds the title, header, netlist with its shadow resistors, the
* nodesets, the clock, select and guide sources, the stop time $edges_stop, the largest
* step $tran_max and the truncation tolerance $tran_trtol)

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

* clock through a kit buffer and the clock spine of ibadex_core, from the source the script adds
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 VDDD VDDD CLKB sky130_fd_sc_hd__clkbuf_4
rspine CLKB CLKD 50
cspine CLKD 0 150f

* select lines through kit buffers, from the sources the script adds
xbufp pos_src 0 0 VDDD VDDD POS sky130_fd_sc_hd__buf_2
xbufn neg_src 0 0 VDDD VDDD NEG sky130_fd_sc_hd__buf_2

* the driver and its cell, every shared line through an ammeter
xdrv POS NEG drv_clk drv_vddd drv_vdda 0 drv_vonp drv_vonn SPP SPN SPD SNP SNN SND switch_driver
vd_clk CLKD drv_clk 0
vd_vddd VDDD drv_vddd 0
vd_vdda VDDA drv_vdda 0
vd_vonp VONP drv_vonp 0
vd_vonn VONN drv_vonn 0
xcell cell_inp cell_inn cell_dump cell_vdda 0 cell_vgp cell_vcp cell_vgn cell_vcn SPP SPN SPD SNP SNN SND dac_cell
vcell_inp cell_inp INP 0
vcell_inn cell_inn INN 0
vcell_dump cell_dump VCM 0
vc_vdda VDDA cell_vdda 0
vc_vgp VGP cell_vgp 0
vc_vcp VCP cell_vcp 0
vc_vgn VGN cell_vgn 0
vc_vcn VCN cell_vcn 0

* the other drivers and cells, switching with this one: v(others) copies of its
* currents on every shared line. Their differential currents cancel in pairs, so
* the virtual grounds take the common-mode part alone.
vothers others 0 dc 0
rothers others 0 1meg
bo_clk CLKD 0 i = v(others) * i(vd_clk)
bo_vddd VDDD 0 i = v(others) * i(vd_vddd)
bo_vdda VDDA 0 i = v(others) * (i(vd_vdda) + i(vc_vdda))
bo_vonp VONP 0 i = v(others) * i(vd_vonp)
bo_vonn VONN 0 i = v(others) * i(vd_vonn)
bo_vgp VGP 0 i = v(others) * i(vc_vgp)
bo_vcp VCP 0 i = v(others) * i(vc_vcp)
bo_vgn VGN 0 i = v(others) * i(vc_vgn)
bo_vcn VCN 0 i = v(others) * i(vc_vcn)
bo_dump 0 VCM i = v(others) * i(vcell_dump)
bo_inp 0 INP i = v(others) * 0.5 * (i(vcell_inp) + i(vcell_inn))
bo_inn 0 INN i = v(others) * 0.5 * (i(vcell_inp) + i(vcell_inn))

xtia INP INN OUTP OUTN VCM IBT VDDA 0 tia

* noise input and transimpedance probe, no current in the operating point
iin INP INN dc 0 ac 0

* next stage: 100 pF and 100 kOhm to its own mid-supply
vload_cm load_cm 0 dc {vdd/2}
rloadp OUTP load_cm 100k
rloadn OUTN load_cm 100k
cloadp OUTP 0 100p
cloadn OUTN 0 100p

.option keepopinfo

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
set state_nodes = ( vdda vgp vcp vgn vcn vonp vonn vcm inp inn outp outn spp spn spd snp snn snd )
set state_nodes = ( $state_nodes i(vcell_inp) i(vcell_inn) i(vcell_dump) )

* the driver switching alone, then with the others' currents
option trtol=$tran_trtol
tran 10p $edges_stop 0 $tran_max
wrdata blocks_alone.txt v(clkd) v(spp) v(spn) v(spd) v(snp) v(snn) v(snd) i(vcell_inp) i(vcell_inn) i(vcell_dump)
alter vothers dc = 15
tran 10p $edges_stop 0 $tran_max
wrdata blocks_all.txt v(clkd) v(spp) v(spn) v(spd) v(snp) v(snn) v(snd) i(vcell_inp) i(vcell_inn) i(vcell_dump)
alter vothers dc = 0

* the cell dumped, then at +1; each noise analysis solves its own operating point
alter iin acmag=1
noise v(OUTP,OUTN) iin dec 25 2 20k 1
let total_dump = onoise_total
print total_dump
setplot previous
write blocks_noise_dump.raw all
setplot previous
echo "state dump" > blocks_state_dump.txt
print $state_nodes >> blocks_state_dump.txt

alter vneg_off dc = 1
noise v(OUTP,OUTN) iin dec 25 2 20k 1
let total_positive = onoise_total
print total_positive
setplot previous
write blocks_noise_plus.raw all
setplot previous
echo "state positive" > blocks_state_plus.txt
print $state_nodes >> blocks_state_plus.txt

* transimpedance and the TIA's pole, cell at +1
ac dec 20 10k 100meg
let transimpedance = mag(v(OUTP) - v(OUTN))
wrdata blocks_ac.txt transimpedance
.endc
