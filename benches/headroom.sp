IBADEX cell headroom with R_deg at its silicon value, code +16
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc

* ngspice drops res_xhigh_po's temperature coefficient; lengthen R_deg by the kit's
* tc1 and tc2 (body, high sheet) from 25 C to -40 C, the slow_cold temperature
.param rdeg_silicon=1.1817
xdut VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex rdeg_scale={rdeg_silicon}

.control
set num_threads=1
op
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vneg$cell dc = 0
end
op
echo "# V_DS - V_DSAT of the conducting devices of every cell at +16, volts" > margins.txt
set margin_min = 100
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach device xmp xcp xspp
    let margin = abs(@m.xdut.xcore.xarray.xcell{$cell}.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xarray.xcell{$cell}.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    echo "cell$cell $device $&margin" >> margins.txt
    if margin < $margin_min
      set margin_min = "$&margin"
    end
  end
  foreach device xmn xcn xsnn
    let margin = abs(@m.xdut.xcore.xarray.xcell{$cell}.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xarray.xcell{$cell}.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    echo "cell$cell $device $&margin" >> margins.txt
    if margin < $margin_min
      set margin_min = "$&margin"
    end
  end
end
shell cat margins.txt
let unit_ua = 1e6 * (v(OUTP) - v(OUTN)) / 32 / 20e3
echo "unit_current_ua = $&unit_ua"
echo "vds_margin_min_v = $margin_min"
.endc
.end
