# dac_array layout notes

The array is one row of 18 columns at a 17 um pitch: a dummy column at each end and the 16 unit cells between them, all drawn from the same cell in the same orientation. Every column has its PMOS half on the left and its NMOS half on the right, so each cell sees the same neighbours and a gradient along the row gives a linear, code-independent error that the DWA moves out of band.

The devices come from the kit's own Magic generators (`layout/array_devices.tcl`), which write one GDS per device into build/layout/devices. `tools/array_layout.py` reads them with gdstk, finds each device's strips, gate pads and guard-ring metal from its met1, and places and wires them. `make layout` runs both and writes build/layout/dac_array.gds; `make layout-png` draws doc/dac_array.png from it with KLayout.

## Floorplan

From the bottom edge up, a column holds:

| Height (um) | Contents |
|---|---|
| 1.0 to 3.0 | VDDA rail (met2) |
| 4.0 to 6.0 | VSSA rail (met1) |
| 7.5 to 196.2 | source and sink resistors, side by side, 8.5 um apart along the whole row |
| 188.1 to 191.2 | guard PMOS (xgsn), between the resistors |
| 189.5 | xgsn's drain to the sink resistor and its ring to VDDA (met1) |
| 192.2 to 194.9 | guard NMOS (xgsp), between the resistors |
| 193.4 | xgsp's drain to the source resistor and its ring to VSSA (met1) |
| 199.0 to 226.6 | main devices (xmp, xmn) |
| 228.2, 231.2 | VGP and VGN (met3) |
| 233.6 to 241.2 | cascodes (xcp, xcn) |
| 242.8, 245.3 | VCP and VCN (met3) |
| 247.8 | grounded shield (VSSA, met3, 1 um wide) |
| 250.3, 252.8, 255.3 | INP, INN and DUMP (met3) |
| 257.2 to 263.9 | switches |
| 264.9 to 267.2 | select lines (met2), labelled at the top edge |

Each degeneration resistor is one straight res_xhigh_po_1p41 device, 184.1 um between its contacts. Its upper end is wired to the main device's source strap, so the extracted array has exactly the schematic's nodes and no node that only res_xhigh_po reaches. The seven signal lines and the shield run the full 306 um of the row, over the dummies too, so they all have the same length. The shield lies between the bias lines and the switches' gates, whose select lines leave upwards and cross no bias line.

The two degeneration nodes are guarded by off MOSFETs, whose drain junctions keep sp from going below VSSA and sn from going above VDDA during power-up. xgsp is an NMOS with its drain on sp and gate, source and body on VSSA. xgsn is a PMOS with its drain on sn and gate, source and body on VDDA, in its own n-well on VDDA. Both are the kit generator's single-finger w=0.42 l=1 devices with their own guard rings, centred halfway between the resistors and stacked one above the other. xgsp sits just below the upper pads, and xgsn 1 um further down, measured between their HVI boxes. Each tap ring is 2.085 um from the nearer resistor poly, where poly.9 asks for 0.48 um.

Each device's source strip and gate pad are joined to its ring metal in met1. xgsp's drain runs left to the source resistor and up into its pad, and its ring is tied right to the VSSA strap by a met1 line 0.3 um below the sink resistor's pad. xgsn's drain runs right to the sink resistor and rises in met2 to that resistor's pad via, so it passes under xgsp's VSSA tie. Its ring is tied left to the VDDA strap in met1. Both ties cross the other resistor's body.

The first layout had the kit's diodes here (diode_pw2nd_05v5 and diode_pd2nw_05v5, 1 x 1 um each), as the schematic did. The diode model's series resistance is a nanohm, and with it a whole-circuit power-up run of the schematic took four times the CPU time it takes with the MOSFETs. That comparison was made on the schematic, and no layout run repeats it. The MOSFET drain junctions clamp the two nodes in the same way, so the schematic and the layout both use them now.

| Device | Generator settings | Total W/L (um) |
|---|---|---|
| xmp | pfet_g5v0d10v5, 2 fingers of 25 | 50 / 2 |
| xcp | pfet_g5v0d10v5, 4 fingers of 5 | 20 / 1 |
| xspp, xspn, xspd | pfet_g5v0d10v5, 1 finger each, guard-ring sides shared | 4 / 0.5 |
| xmn | nfet_g5v0d10v5, 4 fingers of 10 | 40 / 1 |
| xcn | nfet_g5v0d10v5, 2 fingers of 5 | 10 / 1 |
| xsnp, xsnn, xsnd | nfet_g5v0d10v5, 1 finger each, own guard rings | 2 / 0.5 |
| xrp, xrn | res_xhigh_po_1p41 | 1.41 / 184.1 |
| xgsp | nfet_g5v0d10v5, 1 finger | 0.42 / 1 |
| xgsn | pfet_g5v0d10v5, 1 finger | 0.42 / 1 |

Every PMOS guard ring is tied to a met1 VDDA strap on the column's left edge and every NMOS ring to a VSSA strap on its right edge. The straps run down to the rails, and the VSSA strap also feeds the shield. The substrate has one ground, VSSA.

## Dummy columns

A dummy column has the same devices as a unit cell, with every terminal of each device on one rail: the PMOS devices on VDDA, the NMOS devices on VSSA, the source resistor with both ends on VDDA and the sink resistor with both ends on VSSA. The drains of xgsp and xgsn are joined to their own rings too. The LVS drops devices whose terminals are all on one net, so the schematic stays as it is and no simulation of the array carries the dummies' 28 devices. The extracted netlist keeps the dummies, shorted on the rails, where they only add junction capacitance between rails.

## Nets of the extracted array

The extracted netlist is flat and takes the schematic's names, so the inner nodes of cell k are:

| Schematic node | Extracted net | Meaning |
|---|---|---|
| xcell0.sp | xcell0_sp | source resistor to xmp source |
| xcell0.dp | xcell0_dp | xmp drain, xcp source |
| xcell0.cp | xcell0_cp | xcp drain, PMOS switch sources |
| xcell0.sn | xcell0_sn | sink resistor to xmn source |
| xcell0.dn | xcell0_dn | xmn drain, xcn source |
| xcell0.cn | xcell0_cn | xcn drain, NMOS switch sources |

Magic extracts xgsp as a `sky130_fd_pr__nfet_g5v0d10v5` on xcellk_sp with its gate, body and other terminal on VSSA, and xgsn as a `sky130_fd_pr__pfet_g5v0d10v5` with its drain on xcellk_sn and the rest on VDDA. Note that Magic lists xgsp's drain on VSSA and its source on xcellk_sp, which is the same symmetric device. All 32 have w=0.42 and l=1, with ad and as of 0.1218 um2 and pd and ps of 1.42 um, against the schematic's 0.122 um2 and 1.42 um. Their drains are not on a rail, so the LVS keeps and matches every one of them. The dummies' four come out with every terminal on one rail and are dropped.

Cell k sits in column k + 1 from the left, between x = 17(k + 1) and 17(k + 2) um.

## Results

These come from `signoff run signoff/dac_array.toml` on the revision that drew the guard MOSFETs, which took 40 s on two cores. `make layout` took 2 s from an empty build folder, and doc/dac_array.png was drawn from the same GDS.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no errors |
| LVS | unique match of 224 devices, the dummies' 40 MOSFET fingers and 4 resistors dropped |
| Area | 306.0 x 266.2 um, 81,457 um2 |
| Capacitance on INP, INN, DUMP, VGP, VCP, VGN and VCN | 665 fF, against 680 fF of estimated wire load |
| All extracted capacitance (dac_array.wiring_fF) | 2,369 fF |
| Planted fault (PMOS drains swapped between INP and INN) | caught by the LVS |

Per net, the capacitance is 94 fF on INP, 84 fF on INN, 76 fF on DUMP, 164 fF on VGP, 98 fF on VCP, 130 fF on VGN and 76 fF on VCN. Each output bus stays under the 120 fF that the schematic assumed. VGP, VCP and VGN carry more than their 80 fF, mostly through the main devices' own contact strips beside the gates, so they see a larger filter capacitance than the schematic gave them.

The row sums every capacitor that has one of those seven nets on either side, each once. signoff's own dac_array.wiring_fF sums every capacitor in the array, and 1.19 pF of it lies between VDDA and VSSA, so it cannot stand for the estimate that the noise and settling figures rested on. A `[[spec]]` row takes only a bench figure or a cell's area anyway, so the command bench `wiring` runs `tools/bus_load.py` on the extracted netlist.

## Design failures met

**HVNTM spacing between NMOS switches (Magic, hvntm.2, 72 errors).** The three NMOS switches first shared guard-ring sides, as the PMOS ones do. Magic redraws HVNTM around every MV n-diffusion and cuts it back 0.185 um from p+ tap, so a shared 0.29 um tap leaves 0.68 um between two implants. A drawn HVNTM box satisfied KLayout but not Magic, which rebuilds the layer from the devices for its check. Each NMOS switch now has its own ring. The rings abut, their PSDM is joined across the 0.12 um gap, and a met1 bar under the trio ties them to the VSSA strap.

**HVI spacing between the switch trios (KLayout, hvi.2a, 18 errors).** The PMOS and NMOS switches' own HVI boxes were 0.6 um apart. One HVI box now spans the gap.

**HVI spacing across the column edge (KLayout, hvi.2a, 51 errors).** At a 17 um pitch the NMOS half's HVI ended 0.695 um from the next column's PMOS HVI. The PMOS half was moved 50 nm to the right.

**Bus capacitance over the estimate (729 fF against 680).** The first row, at an 18 um pitch with lines 1.6 um apart, put 187 fF on VGP and 151 fF on VGN. About 120 fF and 80 fF of that lay between the gate lines and the main devices' own sources and drains, through the full-length li and met1 contact strips beside 100 um of xmp gate edge and 80 um of xmn gate edge in every cell. Every line also has 20 to 50 fF to the supplies, mostly through the substrate and the wells. Lower diffusion-contact coverage (diffcov 40) changed nothing, because it thins the licons and keeps li and met1 at full length. Lines 2.5 to 3 um apart and 0.4 um wide gave 713 fF. Met1 over only the middle fifth of each long contact strip (viasrc and viadrn 20, and 40 on the 5 um fingers) gave 674 fF. A 17 um pitch gave 665 fF. The li strips still run the full finger, and we estimate that they add about 0.1 kOhm to a 272 kOhm source, which the capacitance-only extraction does not show.
