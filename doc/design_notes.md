# Design notes

## Budgets reached

The plan's budgets against what the circuit reached. Sign-off figures are from the `.ci/run` of revision 2c798f3 on a clean clone (array extracted, other blocks schematic), unless a row says otherwise; block figures marked scratch come from block decks run while designing, at tt unless a corner is named.

| Budget | Plan | Reached |
|---|---|---|
| Cell headroom margin at slow_cold, R_deg at silicon value | 0.31 V | 0.216 V smallest V_DS - V_DSAT of a conducting cell device (headroom bench, powered up, extracted array) |
| Zero-code noise, slow_hot | 8.5 uVrms | 5.13 uVrms (noise bench); the first TIA alone 2.88 uVrms (scratch, ideal bias) |
| Unit-current sigma | 0.24 % | 0.207 % mean of 10 samples (matching bench) |
| Power at 5.0 V, 27 C | 4.6 mW | 3.45 mW whole circuit (conversion bench) |
| Full-scale accuracy | 2 % | 0.49 % worst at a corner, 2.0097 V at slow_hot (conversion bench, with the lag its extrapolation leaves); 0.56 % worst sample (matching bench, 125.7 mV) |
| Gate-bulk | 5.5 V | 5.09 V at fast_hot (startup bench), the VGP short held at the end of the ramp |
| TIA phase margin, differential and common mode | 55 and 45 deg | 79.0 deg at fast_hot and 67.6 deg at slow_cold (stability bench) |
| bias_gen loop margins | 45 deg | 64.0 deg at slow_hot with the drivers' capacitors across VONN and VONP (77.3 deg before them); VCM driver 91 to 98 deg (stability bench) |
| Virtual-ground swing under the code stream | 20 mV pp | 16.3 mV at fast_hot near the peak, 8.7 mV at least (code_stream bench); 63 to 119 mV before the TIA repair |
| Dynamic range at -60 dBFS, with the TIA's law | 102 dB | 103.2 dB at slow_hot sample 3 (model, three samples a corner) |
| Lines within 1 % while shorted, after VDDA reaches 4.5 V | 40 us | 37 to 72 us (scratch bias_gen decks); the hold-off covers it |
| Released line against its replica | 2 mV | 0.73 mV at most (scratch bias_gen decks, four corners) |
| CPU a run | conversion 15, stability 3, noise 2 min, model 2 min | wall times in the six-core sign-off run: conversion 7.4 to 9.0, startup 3.0 to 3.6, matching 1.3 to 1.7, stability 1.0 to 1.1, noise 0.4 to 0.5, code_stream 3.2 to 3.5 (plan 5), model 2.8 to 3.4 min; `.ci/run` 36.1 min on six cores, 94.3 min on two (aim 85) |

## Power-up sweep

`make powerup-sweep` powers up 40 mismatch samples at each corner with every select line at +16 (`sweeps/powerup.toml`, bench `powerup`, seeds 1 to 40) and counts a sample as right when full scale is within 2 % of 2.00 V, VCM within 2 % of VDDA/2 and the shorts open at 160 us, and the run is not voided by the rail check.

| Run | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| trapezoidal integration, full sweep | 38 of 40 | 38 of 40 | 40 of 40 | 38 of 40 |
| Gear integration, the six voided samples repeated from their run folders | 2 of 2 | 2 of 2 | | 2 of 2 |
| Gear integration, rerun of the full sweep (stopped) | 16 of 16 | not reached | not reached | not reached |
| Gear integration, full sweep | 39 of 40 | 39 of 40 | 40 of 40 | 35 of 40 |
| Gear integration, full sweep, final drivers | 40 of 40 | 40 of 40 | 40 of 40 | 38 of 40 |

In the first run all 160 samples came up right at the end; the six misses are runs voided by one-point excursions to several hundred volts during the ramp (see Power-up under mismatch).

The full sweep under Gear integration (`make powerup-sweep SWEEP_CORES=2`, run `build/powerup_sweep`, 160 minutes on two cores) ran on the netlist before the switch drivers' write stacks went to L 0.6 and their ring was evened out. Every one of the 157 runs that finished came up right. Four were voided by the rail check, each at one cell's degeneration node (700 to 870 V for a single point, tt 34 and fast_hot 14, 16 and 18), so Gear integration does not remove the excursions, it only moves them to other samples. Three runs stopped with "timestep too small" during the ramp (slow_cold 17 at 15 us, fast_hot 39 at 8 us and fast_hot 30 at 90 us), which neither rule showed before. The sweep therefore still stands in `signoff/pending`. The excursions are of the kit's res_xhigh_po model, whose body resistance turns negative near 1 kV, but a sweep that counts them as misses cannot tell them from a real fault, so the count stays as it is.

The sweep was run again on the final netlist, with the capacitor across VONN and VONP in every driver (`make powerup-sweep SWEEP_CORES=8`, run `build/powerup_sweep`, 44 minutes on eight cores with nothing else running). Every run that finished came up right, 159 of 160. Two were voided at fast_hot. Sample 10 came up right (full scale 1.985 V) but the rail check caught one point 690.9 V below VSSA on the degeneration node of the bias generator's replica stack xpa3, and sample 5 went to 139.4 V above the supply on cell 15's degeneration node and then stopped with "timestep too small" at 90.9 us. `make` stops on those two runs before its count, and `tools/sweep_count.py` then finds no row values to count, so the counts in the table were read from the run logs (`powerup_ok` in 159 runs, the rail check in both voided ones). An earlier version of this note put sample 10's excursion on a cell. A rerun of samples 1 to 10 at fast_hot for the review of the built specification (row D9) named the node, xpa3's, and found the other eight samples right.

## Failures, causes and fixes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that made them. Scratch runs were plain ngspice decks at the named corner; bench runs are `signoff sim signoff/ibadex.toml BENCH --corner CORNER`.

### Unit cell and array

**VGP short over its gate-bulk budget.** With the PMOS main device at W 100 / L 1, VGP sat at 3.73 V at fast_hot, above the 3.7 V the plan allows the released short. The main device is now W 50 / L 2 and VGP is 3.62 V (operating point of bias_gen with one cell, fast_hot).

**Headroom at slow_cold.** ngspice drops the temperature coefficient of res_xhigh_po, so every bench underestimates R_deg at -40 C. The cell takes `rdeg_scale`, and the headroom run lengthens both degeneration resistors by 1.1817, the kit's coefficient from 25 C to -40 C. There every cell device keeps at least 0.19 V above its saturation voltage (main 0.275 V with V_dsat 0.077 V, cascode 0.475 V, switch 0.448 V).

### Bias generator

**False operating points.** The res_xhigh_po model has operating points with about 1 kV across a unit resistor, and ngspice's default gmin stepping settled on one at slow_cold (-1262 V and +1302 V on two nodes, sink current 3.69 uA instead of 2.85 uA) and gave a fake 27 degree margin at fast_hot. Every run now uses `gmin=1e-10` (set for all simulations in `signoff/ibadex.toml`), with which 36 of 36 scratch operating points over process, temperature, supply and PGOOD came out right.

**Slow filter settling.** Through the replica alone the shorted lines settled with a time constant of about 7.7 us, 42 us after the ramp at tt. Two settling amplifiers then forced the filtered lines to fast copies of the replicas while PGOOD was low. Their offset and their release froze errors under mismatch (see Power-up under mismatch), and they are gone again: the hold-off timer gives the replicas the time instead.

**Settling amplifier offset.** Unequal drain voltages on L 1 mirrors gave 6 to 10 mV of offset, up to 0.9 % of the cell current. Narrow strong-inversion mirrors at L 2 and a PMOS input pair on the VGN side brought it to 0.46 % at most, before the amplifiers were removed.

**Starved sink copy.** A PMOS enable switch driven from the clamped shifter pushed the copy's cascodes into triode (2.36 uA instead of 2.85 uA at slow_cold). The switch was removed and the copy made half size and always on; the copy went with the settling amplifiers.

**PGOOD raised early.** With PGOOD at 10 us the assists switched off at once and the shorts opened too early, leaving the output 21 % low. The release became two steps, the settling amplifiers first and the shorts 16 to 28 us later; the hold-off timer of the present circuit replaces both.

**VONN railing during the ramp.** VONN reached 4.99 V at tt because VCM slewed too slowly (4 uA into 20 pF). The VCM buffer tail became 8 uA with 10 pF, and VCM now has a class-AB driver with 60 pF.

**Flat loop gain in the V-to-I loop.** A 59 kOhm nulling resistor against 1/gm of 20 kOhm flattened the gain near crossover. It is now 30 kOhm with 7.5 pF.

**Filter noise.** The first filter (130 MOhm, 80 pF) left 6.6 uVrms in band at fast_hot once the resistor's own noise, which `.noise` leaves out, was added by hand with the silicon temperature coefficient. 177 MOhm with 100 pF gives 5.0 uVrms.

**Shorted resistor.** A sense node first had the name of a unit stack's inner node, which shorted that resistor. It was renamed.

### Power-up under mismatch

**First circuit's failing samples, reproduced.** `signoff sim signoff/ibadex.toml matching --corner tt --samples 10` on the first circuit gave unit steps of 125.14, 106.81, 83.10, 124.81, 125.11, 89.03, 117.54 and 133.14 mV for samples 1 to 7 and 9, and sample 8 did not steer at all (mean step -5.5 mV). Samples 2, 3, 6, 7, 8 and 9 fail as the design review of the first circuit describes; sample 10 was not run.

**Sensing through the dump node.** The VONP and VONN regulators sensed a switch that drained into VCM, so a VCM at 0.7 V or at 4 V railed them, and the release logic ran from VONN. The sensing switches now drain into VSSA and VDDA, and the release logic runs between VSSA and rail60 (0.6 VDDA) and between rail40 (0.4 VDDA) and VDDA, both from a res_high_po divider on VDDA.

**Dump node driver.** The class-A VCM buffer (8 uA tail) could not take the source-to-sink imbalance of 16 cells while they come up. VCM now has the class-AB output stage of the VONN regulator, which idles at about 6.5 uA and drives tens of microamps either way, and 60 pF of decoupling.

**Resistor-only nodes.** The VCM divider and the shorted filter chains were strings of res_xhigh_po. The divider is res_high_po now, each filter is one straight res_xhigh_po of 24,000 um, and cpt and cnt carry junction guards.

**False branch at a cell's source node.** With all that in place, the new rail check of the matching bench still failed 3 of the first 4 samples at tt: xcell11.sp and xcell13.sp jumped in one time step, at 5.59 us into the ramp, from 2.79 V to -1,152 V and stayed near -1,545 V. The node is a MOSFET source, not a resistor-only node: on the false branch the main device conducts backwards and feeds the resistor's negative resistance. Every node on a res_xhigh_po now has a junction that keeps it between the rails, the drain of a small off MOSFET where nothing else is there (xgsp, xgsn in each cell).

**Kit diodes as guards.** The first guards were kit diodes (diode_pw2nd_05v5, diode_pd2nw_05v5, 1 um^2). The first 15 us of a matching sample then took 167 s instead of 42 s, because the diode model's series resistance is about a nanohm. Off MOSFETs, whose drain junctions clamp the same way, took 25 s for the same run.

**VCM driver oscillating while it sinks.** The class-AB VCM driver first had one Miller capacitor, on the source gate. With 16 cells on VCM and a load current drawn into it, its loop margin at slow_cold fell from 97 degrees at 0 uA to 23 degrees at 20 uA and below zero from 30 uA, and it oscillated near 6 MHz with 50 to 64 mV on VCM (a scratch loop-gain deck of bias_gen and 16 dac_cell instances). The sink path, from the first stage through the floating PMOS to the output NMOS gate, was uncompensated. A second Miller capacitor with its zero resistor on that gate gives 97 to 120 degrees from 0 to 50 uA either way at tt and slow_cold in the same deck.

**Headroom from an operating point.** With the drawn array the cells no longer take `rdeg_scale`, so the headroom bench became a command that lengthens every R_deg of the extracted netlist. Its first form took two operating points, and at slow_cold the second (code +16) failed gmin and source stepping; the transient fallback ran 10 us, far short of the hold-off, and left the shorts held, VGPR at 2.51 V instead of 2.14 V and the unit current at 1.73 uA, while every cell device still showed margin. The bench now powers up from zero to 160 us like the power-up bench and fails unless the shorts are open and the unit current is within 2 % of 3.125 uA (0.216 V margin and 3.123 uA at slow_cold).

**One-point excursions under the trapezoidal rule.** The first power-up sweep (`make powerup-sweep`, trapezoidal integration) brought every one of the 160 samples up right at its end, but the rail check voided 6 runs: tt samples 24 and 35, slow_cold 33 and 35, fast_hot 32 and 38. In tt sample 24, at 3.97 us into the ramp, one accepted time point put xcell12_sp at -644 V, VGP at 3.17 V and VDDA itself at 3.28 V while its source stood at 1.99 V; the next points were back near the rails. No junction can hold a node against a Newton step that lands on the resistor's false branch for the whole circuit at once. With Gear integration (`method=gear` in the sign-off options) the six runs repeated from their own run folders showed no excursion (below 0.1 mV) and the same full scale to five digits, at about 1.5 minutes of CPU each. The same run with a 20 ns step limit or reltol 1e-4 also stayed on the rails but took 2.8 and 4.8 times the time points.

**Hold-off against line settling.** Without the settling amplifiers the lines settle through the replicas, with a time constant of about 9.5 us at tt and 12 us at slow_cold after a slew of about 20 us. Three hold-off timers were tried in a bias_gen power-up deck (bias_gen alone, PGOOD at 10 us), each judged by the difference between the released line and its replica 10 us after the opening:

| Timer | Release after the ramp starts | Frozen VGP and VGN error, worst corner |
|---|---|---|
| 3.3 MOhm, 20 pF | 68 us at tt | 5.7 mV at tt (the lines were still settling) |
| 4.6 MOhm, 20 pF | 77 to 119 us | 1.7 mV at slow_cold |
| 5.5 MOhm, 20 pF | 91 to 140 us | 0.73 mV at tt, 0.37 mV at slow_cold |

The last one stays. With PGOOD at 60 us the shorts open at 190 us at slow_hot, still before the start-up bench's 205 us check. The opening itself kicks VGPR by about 47 mV through the short's gate-to-well capacitance, but VGPR is a fast node and VGP does not move.

### Crossed corners

`make crossed` ran the power-up, latch, noise, stability and headroom benches once at four crossed corners (`sweeps/crossed.toml`, every row of the sign-off configuration; run `build/crossed` of this revision). VDDD sat at the end of its range that matches VDDA.

| Corner | Power-up full scale (V), skew +1 / -1 | TIA release (mV) | Noise (uVrms) | PM / CM PM / bias PM (deg) | Headroom, R_deg x 1.18 (V) |
|---|---|---|---|---|---|
| ss, -40 C, 5.5 V, passives high | 1.9996 / 1.9990 | 6.25 | 4.02 | 83.0 / 81.0 / 95.6 | 0.219 |
| ff, 125 C, 4.5 V, passives low | 2.0020 / 2.0016 | 4.64 | 4.86 | 69.3 / 75.7 / 72.9 | 0.175 |
| ss, 125 C, 4.5 V, passives low | 1.9997 / 1.9994 | 13.9 | 4.75 | 69.1 / 76.1 / 71.8 | 0.170 |
| ff, -40 C, 5.5 V, passives high | 2.0016 / 2.0010 | 1.70 | 4.15 (after the fix below; nan before) | 82.7 / 81.1 / 97.5 | 0.223 |

Every power-up came up right with the start-up pairs skewed 4 sigma either way, VCM within 0.72 % and no res_xhigh_po net off the rails. The headroom bench lengthens R_deg by the -40 C coefficient at every corner, which is pessimistic at 125 C.

**Noise bench at ff, -40 C, 5.5 V.** The kit's thermal noise of the write stack of every switch driver (xsnd_write and xsnd_data, L 0.5, fully on in triode with the gate at VDDD = 1.98 V) reads nan, 64 contributions in all, and the bench fails as it should. Without them the total is 4.15 uVrms. Lengthening the stack to L 1 at twice the width would keep the drive and should read finite, but it doubles the load on the write line and moves the driver's overlap timing, which the conversion bench would have to show again. It was listed in `signoff/pending` at first.

Three attempts followed, each a scratch run of the noise bench at that corner (runs in /tmp, not kept):

1. CLK held high, so that the write devices are off. The 32 contributions of xsnd_data, whose gate is the dump select at 1.98 V and whose drain sits at VSSA through it, still read nan, so the state of the clock cannot avoid the fault.
2. The six write and data devices at L 1 and W 6 (same W/L). Every contribution is finite and the total is 4.15 uVrms, but the write line carries four times the gate area.
3. The same devices at L 0.6 and W 3.6 (same W/L), also finite at 4.15 uVrms, with 44 % more gate area on the write line. An L 0.8 run was finite too.

The drivers now use L 0.6. With it the noise and latch benches were run at the four sign-off corners and at the other three crossed corners: noise 4.07 to 5.41 uVrms and TIA release 2.5 to 13.9 mV, the same as before to three digits.

`make crossed` was run again with the final drivers (equal ring pull-ups, L 0.6 write stacks and the capacitor across VONN and VONP, run `build/crossed`). Every row was met. Noise read 4.02 to 4.86 uVrms, the TIA margins at least 69.1 and 75.7 deg, bias_gen's smallest margin 62.6 deg (ss, 125 C, 4.5 V, against 71.8 before the capacitor), TIA release at most 13.9 mV and the headroom margin at least 0.170 V, and both skewed power-ups came up right at every corner. The model at the crossed corners (`signoff sim sweeps/crossed.toml model --samples 0`, run `build/crossed_model`, no mismatch) gave THD+N of -102.2 dB (ss, -40 C, 5.5 V), -94.1 dB (ff, 125 C, 4.5 V), -101.3 dB (ss, 125 C, 4.5 V) and -101.4 dB (ff, -40 C, 5.5 V).

`make crossed` was run once more after the TIA's virtual-ground repair (run folders `build/crossed` and `build/crossed_model`, three runs at a time). Now the model runs with three mismatch samples at each crossed corner as well.

| Corner | Power-up full scale (V), skew +1 / -1 | TIA release (mV) | Noise (uVrms) | PM / CM PM / bias PM (deg) | Headroom (V) | THD+N nominal, samples (dB) | Dynamic range nominal, samples (dB) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 5.5 V, passives high | 1.9996 / 1.9991 | 13.7 | 3.83 | 99.9 / 61.9 / 76.7 | 0.219 | -99.2, -99.1 to -103.1 | 106.6, 106.0 to 106.6 |
| ff, 125 C, 4.5 V, passives low | 2.0016 / 2.0011 | 13.3 | 4.58 | 78.2 / 70.4 / 64.4 | 0.175 | -95.2, -93.9 to -95.4 | 106.2, 105.6 in all three |
| ss, 125 C, 4.5 V, passives low | 1.9994 / 1.9989 | 34.2 | 4.49 | 79.4 / 72.6 / 62.6 | 0.170 | -101.7, -97.8 to -101.1 | 103.8, 103.0 to 103.7 |
| ff, -40 C, 5.5 V, passives high | 2.0016 / 2.0010 | 3.1 | 3.95 | 103.5 / 66.8 / 79.0 | 0.223 | -101.8, none (below) | 107.4, none (below) |

Every bench row was met. THD+N stays inside -90 dB at ff, 125 C and 4.5 V with 3.9 dB to spare (-93.85 dB worst, sample 2), where the stretch of -100 dB is missed, and the dynamic range is 103.0 dB at worst (ss, 125 C, 4.5 V, sample 3). The TIA now releases more slowly from the rails at ss and 125 C (34.2 mV after 29 us, against 13.9 before the repair and 100 allowed), because its Miller capacitors are smaller.

**Mismatch samples at ff, -40 C, 5.5 V.** All three samples of the model failed in their reference `.noise` run, which refuses negative or undefined contributions: 6 to 8 of them read nan, the first of each on a switch driver's xsnd_data device (sample 1 on driver 11). That is the kit's thermal noise of a fully-on nfet_g5v0d10v5 in triode again, as in the noise bench's note above, now reached with the devices' mismatch draws at L 0.6. The nominal run at that corner is finite. No fix was tried, and the two rows stand in `signoff/pending` under the crossed configuration. A longer write stack (L 0.8 or L 1, which read finite on the nominal netlist) is the likely repair, and it must then be shown again on the conversion bench and the model's edge timing.

### Switch driver

**Static level shifter into the floating domain.** A PMOS-cascode latch and a PMOS-only shifter followed by a NAND stage both failed, because the switch-gate domains are only a little wider than two PMOS thresholds, so the cascode floor is no valid low. The first working driver held each of the six gates in a latch written in a short window after each falling clock edge.

**Overlap too small.** That first driver overlapped the source-side switches by only 0.335 ns at tt because the latch PMOS was too strong (L 1). L 2 on the source side and L 1.5 on the sink side gave 0.93 and 1.22 ns.

**Current out of VONP.** The first driver wrote its source-side latches below VONP, and the p-well junction then drew about 8 uA on average and 150 uA peaks out of VONP, which bias_gen can only sink. The driver now holds its state on the sink side alone, in a ring of three NAND gates, and pulls each source gate down to VONP with an NMOS driven by the sink gate of the same code, so current only ever flows into VONP. The new source gate falls before the old one rises, which gives make-before-break. The driver went from 98 to 55 devices, and the 16-driver scratch bench went from 3.1 to 2.0 s of CPU a clock.

**Clamped write into a source-side ring.** A first try at the new driver wrote a source-side ring through a clamp PMOS, whose threshold with its bulk on VDDA is about 1.7 V, so the node stopped near VONP + 1.7 V and the ring never flipped. The source side has no state now.

**Weak source pull-down.** With the pull-down at W 4 and VONP at 1.98 V, 16 simultaneous pulls bounced VONP and one source turn-on took 6.7 ns. It is W 6, five times the pull-up.

**Metastable ring.** With symmetric pull-ups the ring's operating point sat at mid-rail and drew 40 to 70 uA a driver from VONN. The three pull-ups were then made unequal, so that a ring that is not written settled in dump, but the weak dump pull-up made the dump switch turn off late and cost THD+N (see Drivers' edge asymmetry). The pull-ups are equal again, and every bench takes its operating point with CLK low, where the ring follows POS and NEG. A ring that powers up with CLK held high can still start at its metastable point until the first low phase writes it.

**Latches undefined at DC.** Written only in a window after the falling edge, the latches had no defined state in an operating point with the clock stopped, and the whole-circuit operating point put every switch gate at its metastable level (source gates at 4.40 V, sink gates at 0.29 V at tt), which made the static benches meaningless. A `.nodeset` from the bench cannot help because ngspice rejects a top-level `.nodeset` on a hierarchical node. The ring is now written for the whole low phase of CLK, so a clock held low sets every gate from POS and NEG. The switches still move on the falling edge, and the ring closes on the rising edge one inverter delay before the selector's new outputs arrive.

### TIA

**Flicker of the first-stage loads.** With loads at L 8 each load gave 2.54 uVrms at slow_hot and the TIA's own noise was 4.1 uVrms. At L 16 each gives 1.45 uVrms and the TIA 2.88 uVrms (scratch `.noise`, ideal bias).

**Common-mode margin after the longer loads.** The longer loads added gate capacitance on the 2:1 CMFB mirror node, and the CM margin fell to 57 degrees at fast_hot. A 1:1 mirror at 10 uA a branch, with the error pair at gm/ID 8, gives 76 degrees or more.

**Outputs latched at VDDA.** With both outputs started at VDDA and no start-up device, they were still at 4.98 V (tt) and 4.48 V (slow_cold) after 20 us. Two PMOS devices from the tail into the first-stage outputs, gated by the bias diode, now pull the outputs back within 3.1 to 4.8 us at every corner and carry no current in normal operation.

**Settling against the 2.5 us target.** Settling to 0.1 % takes 6.9 R_fb C_f, 2.77 us at tt with the planned 20 pF. C_f stays at the plan's value, and the conversion bench averages each level late enough for 0.1 LSB.

**Impact ionisation at fast_hot.** The PMOS devices pass about 20 % extra drain current from the well at 3 V of V_SD, differently in the input and CMFB pairs, so the output common mode sits 22 mV below VCM. This moves the virtual grounds 22 mV away from DUMP, which changes a cell's current negligibly, so it is left.

### TIA under the code stream

The `code_stream` bench plays the modulator's own codes for a -1 dBFS, 1 kHz sine through the whole circuit and prints the peak-to-peak of INP - INN over 20 clocks. Its select sources, code table and nodesets come from `tools/code_stream.py` (`make stream`). Stretch 0 plays samples 3076 to 3099 of `modulate(sine(-1, 1000, N))`, just after the rising zero crossing at sample 3072, where the codes move between -1 and +2. Stretch 1 plays samples 3804 to 3827, 86 to 88 degrees into the period, where they move between 13 and 16. The first four clocks of each are lead-in, and the cells follow the selector's DWA (`model/dwa.py`) from sample 0, with no dither. The row `code_stream_swing` allows 20 mV, a sixth of the first design's worst swing, since a cubic error falls with the cube of the swing.

**Operating point in the false bias state.** With the conversion bench's nodesets alone (code 0) the bench's operating point went through gmin stepping and settled with VONP at 4.61 V, VONN at 0.085 V and VDDA pulled down to 4.80 V through its 0.5 Ohm wiring (tt, both stretches, run `build/cs_tt_0`). The nodesets of a driver disagreed with its select lines wherever the first code put its cell at +1. The bench now has nodesets of its own: each driver and its gates from the stability bench's dump or +16 operating point (mirrored for a cell at -1), and the TIA between those two points in proportion to the code. The operating point now converges directly at every corner.

**The first TIA's swing.** The first design swung as the review found:

| Corner | Stretch 0 (mV pp / mV rms) | Stretch 1 (mV pp / mV rms) | Run |
|---|---|---|---|
| tt | 82.4 / 16.3 | 88.1 / 21.8 | `build/cs_tt_1` |
| slow_cold | 63.0 / 12.6 | 66.0 / 16.8 | `build/cs_old` |
| slow_hot | 83.1 / 16.2 | 87.4 / 21.7 | `build/cs_old` |
| fast_hot | 107.5 / 20.5 | 119.4 / 27.9 | `build/cs_old` |

Within a clock the output must ramp at I/C_f to carry a code step I, so the first stage must drive C_c I/C_f into the Miller capacitor, and the virtual grounds sit near I C_c/(g_m1 C_f) until R_fb takes over. A step of 3 units at tt is 9.4 uA a side, and with C_c = 16 pF and g_m1 = 180 uS this is 42 mV a side, as the bench shows. A capacitor across the virtual grounds only smooths the edges, and it puts a pole of the feedback factor near 1/(2 pi R_fb (C_f + C_T)), under its zero at 400 kHz. With 100 pF across INP and INN and the first amplifier, the TIA alone (ideal bias and cell currents, tt) swung 21 and 18 mV, but a linear model of the same loop read 39 degrees of differential margin and a closed-loop response that rang. So the capacitor alone was not taken.

**Fix.** The repair raises g_m1/C_c about sixfold, and a capacitor across the virtual grounds keeps the loop's crossover near 2 MHz:

| Device | Before | After | Why |
|---|---|---|---|
| xmtail | W 20, 20 uA | W 40, 40 uA | twice the pair's g_m |
| xccp, xccn (C_c) | 16 pF | 5 pF | g_m1/C_c sets the step above |
| xrzp, xrzn | 1.5 kOhm | 24 kOhm | zero near 1.4 MHz, phase at the crossover |
| xcx, INP to INN | none | 60 pF | holds the edges and lowers the feedback factor |
| xmcmtail | W 20, 20 uA | W 40, 40 uA | xm11 carries what each first-stage load carries |
| xm8, xm9 | W 20 at 10 uA | W 20 at 20 uA | common-mode loop no faster than before |

The sizes were chosen on the TIA alone, with the sign-off's model corners, ideal cell currents of 62.5 mV/R_fb and the real load, and then checked on the whole circuit. Other candidates failed on the TIA alone: 30 kOhm zero resistors left 35 to 40 degrees of common-mode margin at slow_cold, and so did the error pair at W 40 with C_c = 5 pF. Three times the pair current read the output common mode 0.11 to 0.24 V below VCM at fast_hot, because the input pair's impact ionisation grows with its current while the error pair had to be slowed further. The chosen TIA alone swung 8.6 mV at slow_cold, 10.5 at slow_hot, 11.6 at tt and 15.6 at fast_hot.

**One side left at the old compensation.** The first whole-circuit run of the repair had the zero resistor and Miller capacitor changed on one side only. It swung 23.2 and 24.2 mV at fast_hot (run `build/cs_f1_fh`) with 61.2 degrees of differential margin (run `build/stab_f1_fh`), against 16 mV and 77 degrees for the TIA alone. The TIA alone built from that run's own netlist reproduced the bench and showed the mismatch, and both sides now carry the same devices.

**Ringing with 120 pF.** With 120 pF across the virtual grounds, the conversion bench at slow_cold (the conversion run of the first `make nodesets` after the repair) read 32 of 33 levels. Every level's three-period extrapolation overshot by 0.175 LSB, code -16 (reached by a 2 V step) by -0.21 LSB, and code -15 ended 0.282 LSB off the end-point line, while the unextrapolated worst INL was 0.134 LSB. A capacitor C_T much larger than C_f at each virtual ground gives the closed loop the denominator s^2 R_fb (C_f + C_T)/w_u + s (R_fb C_f + 1/w_u) + 1, whose damping fell to about 0.8, so each level approaches its final value with an overshoot that the extrapolation over-reads. With 60 pF the TIA alone reads +0.035 LSB of extrapolation error at slow_cold, against +0.114 LSB with 120 pF, for 2 mV more swing at fast_hot.

**Results.** Each figure is one run a corner, `signoff sim signoff/ibadex.toml BENCH --corner CORNER`, before the repair (the last sign-off run for the locked rows, this section's runs for the code stream) and after it:

| Figure | Corner | Before | After (run) |
|---|---|---|---|
| INP - INN, stretch 0 / 1 (mV pp) | tt | 82.4 / 88.1 | 11.5 / 11.8 (`build/cs_new`) |
| | slow_cold | 63.0 / 66.0 | 8.6 / 8.9 (`build/cs_new`) |
| | slow_hot | 83.1 / 87.4 | 11.2 / 11.8 (`build/cs_new`) |
| | fast_hot | 107.5 / 119.4 | 15.6 / 16.4 (`build/cs_new`) |
| INP - INN, stretch 0 / 1 (mV rms) | fast_hot | 20.5 / 27.9 | 3.1 / 4.2 (`build/cs_new`) |
| Differential / common-mode / bias margin (deg) | tt | 76.1 / 78.7 / 69.1 | 93.2 / 80.2 / 69.1 (`build/stab_new_tt`) |
| | slow_cold | 82.4 / 81.0 / 65.7 | 102.3 / 67.6 / 65.7 (`build/stab_new_slow_cold`) |
| | slow_hot | 75.0 / 78.7 / 64.0 | 89.8 / 83.4 / 64.0 (`build/stab_new_slow_hot`) |
| | fast_hot | 69.5 / 75.8 / 70.5 | 79.0 / 70.9 / 70.5 (`build/stab_new_fast_hot`) |
| Zero-code noise (uVrms) | tt | 4.44 | 4.21 (`build/noise_new_tt`) |
| | slow_cold | 4.07 | 3.87 (`build/noise_new_slow_cold`) |
| | slow_hot | 5.41 | 5.13 (`build/noise_new_slow_hot`) |
| | fast_hot | 4.84 | 4.57 (`build/noise_new_fast_hot`) |
| Levels / worst INL (LSB) / full scale (V) | tt | 33 / 0.0021 / 2.0009 | 33 / 0.046 / 2.0040 (`build/conv_new_tt`) |
| | slow_cold | 33 / 0.0018 / 1.9999 | 33 / 0.073 / 2.0044 (`build/conv_new_slow_cold`) |
| | fast_hot | 33 / 0.0036 / 2.0026 | 33 / 0.026 / 2.0038 (`build/conv_new_fast_hot`) |
| Power at 5.0 V (mW) | tt | 3.25 | 3.45 (`build/conv_new_tt`) |
| Start-up settling, PGOOD at 60 and at 10 us (us) / gate-bulk (V) | slow_cold | 81.3 and 81.3 / 4.46 | 81.2 and 81.2 / 4.46 (`build/startup_new_sc`) |

The crossovers moved up with the faster first stage: the differential loop now crosses at 1.2 to 3.2 MHz and the common-mode loop at 1.4 to 4.4 MHz, with the last falling crossing taken. The worst INL grew because the closed loop still overshoots slightly. At slow_cold the extrapolation moves every level by about +0.12 LSB, but code -16, reached by a 2 V step, by -0.12 LSB, which tilts the end-point line (unextrapolated worst INL 0.158 LSB). The noise fell at every corner because the input pair runs at twice the current. The model's block decks, the model bench and the other benches were not rerun here.

**Conversion margin at slow_hot.** The sign-off run of the repaired circuit (`.ci/run` on a clean clone, pinned to six cores) read a worst INL of 0.155 LSB at slow_hot, against 0.0076 before the repair and 0.25 allowed, with every level lagging its settled value by about 0.17 LSB (0.19 LSB worst before extrapolation) and full scale at 2.0097 V. The TIA's closed loop now settles with a slow tail that is not one exponential, so the bench's three-window extrapolation leaves part of the lag in. The INL curve of that run (`doc/datasheet_inl.png`) jumps after code -16 and then falls in a straight line to +16 at every corner, which is the signature of a slow tail left from the lead-in step from code 0 to -15, not of a static nonlinearity. The row holds, but with a third of its margin. A cleaner settling (a larger phase margin in the differential loop at slow_hot, or a feedback zero that cancels the slow pole) is the repair, and it was not tried.

**Output common mode and the planted cell fault.** The repaired TIA holds its outputs' common mode 24.8 mV below VCM at slow_hot (code 0, model unit deck of the same run), against 10.7 mV with the first TIA (`build/law_slow_hot` of the model's own runs). The start-up devices carry no current there (9.5e-15 A in a copy of the noise bench's operating point at slow_hot). The same operating point shows where it comes from. The error pair's xm8 carries 17.42 uA and xm9 15.23 uA, because the first-stage loads xm3 sit at about 1.0 V of V_DS against the V_GS of their mirror diode xm11 and need 16.55 uA, the pair's share, from a gate that gives xm11 17.42 uA, and the common-mode tail carries 0.4 uA less than the pair's tail at its lower V_DS. The error pair runs at a low gm/ID for a slow loop, so the 2.2 uA imbalance costs 25 mV at its inputs. A diode and loads at equal V_DS (a level shift under xm11, or cascoded loads) would remove it, but that was not tried in the time left. The state windows hold INP and INN within 50 mV of VCM. The planted fault `tests/faults/cell_not_off.patch` removes one source from the +16 state as well, which pulls both virtual grounds down by a further 27 mV, so at slow_hot the model's unit deck stops on its state check (INP at 2.199 V against a window from 2.204 V) and gives no model_noise figure. signoff counts a run that gives no figure as an error, not as a caught fault, so the fault check fails, while the other three corners read the fault as before. The fault is not changed to one that avoids the window, and the window is not widened. The fault stands in `signoff/pending` until the common-mode offset is removed.

### Benches and simulation

**Noise of fully-on thick-oxide NMOS.** The whole-circuit `.noise` at code 0 (tt) listed 177 nfet_g5v0d10v5 devices with a NaN contribution, and ngspice's total of 4.44 uVrms silently left them out. The kit's thermal noise for this device goes negative in triode at high gate overdrive: at V_DS 50 mV and tt it is NaN for L 0.5 from V_GS 3.2 V (2.3 V for W 5) and for L 1 at 5.0 V, and at ss and -40 C from about 2.0 V at L 0.5, 2.5 V at L 1 and 3.3 V at L 2. The devices were the latch, buffer and output NMOS of every switch driver and a few switches in bias_gen, all on at DC with V_GS of 3 V or more. Every NMOS that is on at DC now has a length for which its gate drive stays inside the finite region at every corner (L 4 in bias_gen, L 2 or L 1 in the driver), and the bench at tt lists no bad contribution.

**Noise analysis without an AC input.** ngspice aborts `.noise` with "Too many iterations without convergence" when its input source has no AC value, which looked like a convergence failure. The bench sets the AC value of the reference source just before the analysis, so that no loop-gain run sees it.

**Transient cost of the whole circuit.** About 2,300 MOSFETs cost about 70 ms a time point, so a clock period with its two bursts of edges costs about 7 s, and XSPICE lowers trtol to 1, which triples the time points. The conversion bench meant to restore trtol 7 with `option trtol`, which XSPICE ignores (see Conversion bench run time; only `set xtrtol` takes effect), lets steps grow to 50 ns between edges, uses KLU, and plays 4 clocks a code instead of 8. Each level is averaged over the last clock before the next code reaches the switches, 2.95 to 3.95 periods after its own switching (2.4 to 3.2 time constants of the TIA), so every level lags by about 0.1 LSB, and the end codes are held longer so that full scale is taken settled. The worst INL of the sign-off run is 0.18 LSB.

**Loop-breaking views hidden from the sign-off.** The stability bench instantiates bias_gen_core, tia_amplifier and tia_feedback, which live inside the listed cells' files, and the sign-off supplied only the cells it could trace. They are listed as their own cells with the same schematic files.

**The co-simulated selector runs once.** Icarus through d_cosim cannot restart in the same ngspice process ("This VVP simulation has already run"), so a deck that needs an operating point after its transient cannot keep the selector in the loop. The start-up bench therefore plays the selector's outputs for its sequence from the selector's Python model (`tools/dwa_model.py`), and its final operating point holds the select lines with the bridges.

**XSPICE sources lost after the transient fallback.** At fast_hot the whole-circuit operating point fails gmin and source stepping and ngspice falls back to a transient operating point. After that the code source of the conversion bench never produced an event, the selector stayed unknown, every cell dumped, and the ramp read 2 levels and 0 V of full scale (first full sign-off run). The conversion bench now powers up from zero (supplies ramp in 10 us, PGOOD at 10 us, clock from 40 us) and needs no operating point.

**`altermod` takes one parameter at a time.** With three parameters on one line ngspice changed none of them and said nothing, so the start-up bench's final operating point at fast_hot still dumped every cell and read 0 V. Each parameter now has its own line.

**Matching samples with a broken bias.** The matching bench first took 17 operating points per sample; with mismatch some of them met a numeric overflow in the res_xhigh_po body expression during gmin stepping ("out of range for ^"), which voids the run, and one (sample 7) settled into a wrong state. Powering up from zero instead removed the overflow, but in 4 of 10 samples at tt bias_gen came up wrong: in sample 8, 20 us into the run, VONP sat at 4 mV, VONN at 2.0 V, VGN at 4.07 V and VCP at -1.14 V, and the cells hardly steered. The other six samples give 0.15 to 0.23 % (same run). The rework of the start-up in Power-up under mismatch fixed it, and every sample now comes up right.

**Stability run time.** Every `ac` in ngspice solves the operating point again, and the whole circuit needs 20 to 40 s of gmin stepping for each. The bench runs 20 loop-gain sweeps (8 for the TIA, 12 for bias_gen), about 10 minutes of CPU, far over the 1 minute planned. Its time-out is 30 minutes.

**Gate-bulk probe ran before the transient.** The generated gate-bulk probe of the start-up bench carries its own `.control` block, and included above the bench's block it ran first, on no data. It is now included after the bench's block and selects the transient plot.

**First time point after a `uic` start.** The settling script refused the start-up waveform because ngspice's first point after a `uic` start lies 0.1 ns in, not at 0. It now accepts a first point within the first microsecond and still refuses a waveform that starts later.

### Model

**Run time of the model bench.** A model run took 465 to 507 s of CPU, against 2 minutes planned (`signoff sim signoff/ibadex.toml model --corner tt,fast_hot --samples 3 -j 8`, run folder `build/base`, eight runs beside other work). The decks' own counts (`rusage all` in copies of their run folders) showed where it went:

| Deck | CPU | What costs |
|---|---|---|
| lone resistors | 0.5 s | |
| reference `.noise` | 21 s | 8 s reading and expanding the whole circuit, 9 s for its operating point (13 Newton iterations), 3 s for the noise sweep |
| unit deck | 27 s | 9 s reading, 3 s operating point, 18 s for 257 time points of 2,300 devices |
| block deck | 85 s | two transients of 2,937 points each (3.0 Newton iterations a point), the noise and AC runs 5 s |
| edge deck | 320 to 363 s | 2,912 points at about 0.11 s each (8,066 equations, 3.8 iterations a point, 64 % device evaluation and 36 % sparse factor and solve), and a 26 s operating point of 56 iterations |
| the model itself | about 12 s | two records of 1,047,552 samples |

Three causes stood out. The time-step guide was a PWL source with a corner every 0.1 or 0.3 ns, and every corner is a breakpoint, after which ngspice restarts at first order with a tenth of the next interval, so the guide took four or five steps of 0.01 to 0.04 ns between corners (about 170 time points in the 11 ns after each switching edge). The select lines' PWL corners did the same at the rising edges, which held 19 % of the points. And each `.nodeset` is held in the first Newton iterations by a search over every node of the circuit, so with the sparse solver the whole-circuit operating point cost 0.6 s an iteration with the noise bench's 767 nodesets against 15 ms without any, and the edge deck, whose drivers had none, needed 56 iterations.

The decks now work as follows:

- The guide is two sinusoids in quadrature (1 GHz, 10 mV) on 1 pF each, switched on by tanh windows from 0.3 to 10.5 ns after each switching edge. The truncation error control then keeps the step at 0.05 to 0.16 ns there without any breakpoint.
- The select lines are tanh steps of 0.3 ns, so they set no breakpoint either. They change while CLK is high and the rings hold.
- The largest step is 25 ns and trtol is 30 in the edge deck and in the block deck's transients. The guide sets the steps where the charges are made, and elsewhere the charge integrals moved by less than 0.001 I_u ns between runs (cumulative charge compared point by point).
- The transients stop 0.97 periods after the last measured edge, which drops one falling edge that measured nothing.
- The edge deck takes the drivers' nodesets too (the block deck no longer does, see Gmin stepping in the block deck), and every deck leaves out the nodesets of resistor strings, the select lines and the switch gates, which did not change the number of iterations. The edge deck's operating point takes 16 iterations.

Each run of `signoff sim signoff/ibadex.toml model --corner tt,fast_hot --samples 3 -j 8` (run folder `build/new2`, the same eight runs beside other work) then took 190 to 195 s of CPU: reference 15 to 17 s, unit deck 22 to 24 s, block deck 44 to 51 s, edge deck 92 to 99 s (903 points at tt sample 1) and the model 12 s. Run with one other model run beside it (`build/law_slow_hot`, slow_hot) the decks took 13, 18, 38 and 81 s. The 2 minutes of the plan are not reached. The edge deck alone still needs about 900 time points of 16 drivers and cells, each evaluated about four times, and reading and expanding the whole circuit costs 8 s in each of three decks.

**Gmin stepping in the block deck.** The block deck's counts (`rusage all` in a copy of tt sample 1, `build/exp/st_blocks`) showed 11,961 Newton iterations, of which only 6,768 were in its two transients. The operating points of the +1 state, for its noise run and for its AC run, each took 2,574 iterations, because direct Newton and dynamic gmin stepping failed and true gmin stepping was needed. The driver's nodesets hold its latches in the dump state, which the +1 state contradicts. The block deck now leaves the driver's nodesets out (`build/exp/bk_nodrv`). Its dump-state operating points still converge directly, each +1 operating point takes 43 iterations, the deck 6,940 in all, and its elapsed time fell from 38.9 to 23.7 s. Both transients' charges agree with the earlier deck's within 1e-8 I_u ns, and the +1 noise total within 1e-10.

The model's two records now look each cell's current and charge up in one table of nine entries indexed by its previous and present state, shape the cells' noise once for all 16 cells, and run the TIA's step response as one FIR filter a phase. The random draws come in the same order, so THD+N and the dynamic range are the same to 1e-12 dB, and the two records take 9.4 s of CPU instead of 11.5 s (fast_hot sample 1, beside two ngspice runs).

The edge deck is now the largest share. Its counts at tt sample 1 (`build/exp/st_edges`) are 8,074 equations, 903 accepted and 175 rejected time points and 3,656 Newton iterations in the transient, with 53 s of device evaluation, 21 s of sparse factoring and 8 s of solving in 90 s of analysis. Its operating point takes 16 iterations and about 5 s, nearly all of it the nodesets' search (`build/exp/eop_all`).

Before and after on the same netlists and mismatch draws (`signoff sim signoff/ibadex.toml model --corner tt --samples 3 -j 2`, run folder `build/before_tt`, and the fast_hot runs of `build/law_fast_hot_s3`, on the same revision before these changes, against `--corner tt,fast_hot --samples 3 -j 2`, run folder `build/after`, two runs at a time beside other work on the machine):

| Run | Reference before / after (s) | Unit deck (s) | Block deck (s) | Edge deck (s) | cpu_s |
|---|---|---|---|---|---|
| tt | 19.7 / 10.9 | 27.2 / 18.6 | 52.4 / 19.9 | 100.7 / 89.1 | 220.5 / 157.1 |
| tt sample 1 | 12.4 / 12.7 | 25.2 / 18.0 | 36.9 / 22.6 | 123.7 / 89.1 | 223.0 / 158.1 |
| tt sample 2 | 18.6 / 11.3 | 23.2 / 17.7 | 52.2 / 23.9 | 116.1 / 94.6 | 234.8 / 163.8 |
| tt sample 3 | 17.5 / 13.3 | 21.5 / 19.2 | 46.8 / 21.0 | 97.2 / 85.7 | 203.8 / 155.9 |
| fast_hot | 10.9 / 10.4 | 18.0 / 17.6 | 28.4 / 22.0 | 93.2 / 82.7 | 170.3 / 149.5 |
| fast_hot sample 1 | 12.6 / 13.3 | 21.4 / 19.9 | 35.1 / 25.4 | 87.9 / 85.6 | 177.8 / 159.3 |
| fast_hot sample 2 | 11.6 / 10.4 | 25.5 / 18.5 | 34.2 / 20.1 | 93.9 / 85.3 | 184.6 / 152.5 |
| fast_hot sample 3 | 10.0 / 9.6 | 20.6 / 19.8 | 29.0 / 19.7 | 95.1 / 89.2 | 172.7 / 154.1 |

thdn_db, dr_db, every edge_asymmetry figure, noise_error_db, fullscale_v and vg_pp_mv_model are the same to the last printed digit in every run. The CPU time of one deck moves by up to a third with the load of the machine (the edge deck, unchanged, took 85.7 to 123.7 s at tt), so the decks' own counts are the better measure of what changed. At the slow corners (`signoff sim signoff/ibadex.toml model --corner slow_cold,slow_hot --samples 3 -j 2`, run folder `build/after_slow`) no block deck needed gmin stepping, and the block deck took 17 to 29 s. At slow_hot every figure is again the same as in `build/law_slow_hot_s3` and `build/law_slow_hot` (block deck 33 to 38 s before, 21 to 28 s after), but the runs took 135 to 185 s of CPU on a busier machine, the unchanged edge deck alone 74 to 112 s. A model run now takes 150 to 164 s at tt and fast_hot and 135 to 185 s at the slow corners. The 120 s of the plan are not reached, and the attempts below did not get closer.

Options that did not work, each tried on the edge deck of tt sample 1 (on the netlists of `build/base`, folders under `build/scratch`), and the operating-point attempts on the decks of tt sample 1 of `build/before_tt` (folders under `build/exp`):

| Change | Points | Mean asymmetry against the fine Gear run (I_u ns) | Why it was dropped |
|---|---|---|---|
| no guide, Gear, 5 ns | 1,518 | -0.032 | under-resolved edges |
| no guide, trapezoidal | 1,296 | +0.019 | under-resolved edges |
| PWL guide, trapezoidal | 2,779 | +0.005 | delay 0.08 ns longer, and no cheaper |
| KLU | | | slower than the sparse solver, both as a deck option and set before the transient |
| bypass | 1,363 | +0.026 | moves the charges |
| sinusoid guide at 0.5 GHz | 747 | +0.036 | too few points at the edges |
| trtol 100 | 543 | +0.022 | the guide loses hold of the step |
| select lines without the kit buffers | 1,515 | | 15 % faster, but the buffers' devices draw mismatch, and without them every later device draws another sample |
| reference `.noise` and unit transient in one process | | | the `.noise` needs the sparse solver, under which the transient's own operating point costs the 7 s of nodeset search that reading the circuit once saves |
| reference deck under KLU | | | ngspice-45 refuses it ("Noise simulation is not (yet) supported with 'option KLU'", `build/exp/refk`) |
| reference deck without the drivers' nodesets | | | 47 iterations instead of 14, 20.5 s of CPU instead of 14.9 s (`build/exp/ref1`, `build/exp/ref0`) |
| reference deck without the cells' and supplies' nodesets | | | 21 iterations, no cheaper (`build/exp/ref_a`, `build/exp/ref_b`) |
| no nodesets at all | | | direct Newton and dynamic gmin stepping fail: 2,466 iterations and 56 s for the reference operating point, 2,950 and 59 s for the edge deck's (`build/exp/ref_none`, `build/exp/eop_none`) |

**How precise the charges are.** The per-cell asymmetry depends on the integration at the level of 0.01 I_u ns, and THD+N on that by several dB. Two fine runs of the same edge deck without guide, with trtol 0.5 and steps of at most 2 ns, one with Gear integration (3,630 points) and one trapezoidal (3,168 points), differ by 0.0067 I_u ns in their mean asymmetry. At tt sample 1 the same model parameters give the following THD+N with each run's charges in place of the bench's:

| Charges from | Points | Mean asymmetry (I_u ns) | Largest cell against the fine Gear run | THD+N (dB) |
|---|---|---|---|---|
| fine run, Gear | 3,630 | -0.0096 | | -99.17 |
| fine run, trapezoidal | 3,168 | -0.0029 | 0.0079 | -100.99 |
| before: PWL guide, 5 ns | 2,939 | -0.0143 | 0.0060 | -96.90 |
| now | 903 | -0.0057 | 0.0062 | -100.60 |

The earlier deck lay 0.005 I_u ns below the fine Gear run and 0.011 below the trapezoidal one, and read 2.3 to 4.1 dB worse than either. The present one lies between them. A THD+N figure of one mismatch sample is therefore uncertain by about 2 dB from the integration alone, and a change of the deck moves it within that.

Before and after, same netlists and mismatch draws (`build/base` and `build/new2`):

| Run | THD+N before / after (dB) | Asymmetry before / after (I_u ns) | Sigma before / after | Min before / after | Max before / after | CPU before / after (s) |
|---|---|---|---|---|---|---|
| tt | -101.12 / -101.33 | -0.0055 / -0.0043 | 0.0000 / 0.0001 | -0.0055 / -0.0043 | -0.0055 / -0.0042 | 465 / 195 |
| tt sample 1 | -96.90 / -100.08 | -0.0143 / -0.0057 | 0.0304 / 0.0305 | -0.0685 / -0.0606 | +0.0505 / +0.0586 | 486 / 191 |
| tt sample 2 | -102.04 / -101.68 | +0.0022 / +0.0020 | 0.0130 / 0.0133 | -0.0215 / -0.0245 | +0.0254 / +0.0262 | 477 / 192 |
| tt sample 3 | -99.57 / -99.13 | -0.0093 / -0.0095 | 0.0249 / 0.0242 | -0.0577 / -0.0554 | +0.0392 / +0.0363 | 474 / 190 |
| fast_hot | -99.60 / -99.69 | +0.0071 / -0.0081 | 0.0007 / 0.0019 | +0.0065 / -0.0099 | +0.0078 / -0.0062 | 490 / 190 |
| fast_hot sample 1 | -100.11 / -95.62 | -0.0059 / -0.0192 | 0.0559 / 0.0546 | -0.0976 / -0.1078 | +0.1102 / +0.0973 | 501 / 190 |
| fast_hot sample 2 | -95.39 / -98.80 | +0.0199 / +0.0092 | 0.0432 / 0.0440 | -0.0491 / -0.0614 | +0.1163 / +0.1056 | 507 / 191 |
| fast_hot sample 3 | -95.53 / -96.32 | +0.0179 / -0.0150 | 0.0510 / 0.0501 | -0.0574 / -0.0902 | +0.1010 / +0.0674 | 488 / 190 |

The cells' spread under mismatch (sigma 0.013 to 0.056 I_u ns) and the worst sample (-95.4 dB before, -95.6 dB after) are kept. noise_error_db (0.0001 to 0.0645 dB) and fullscale_v (1.99342 to 2.00754 V) are the same to the last digit, because the reference and unit decks converge to the same operating points. The alone and copied asymmetries of the block deck move by up to 0.014 I_u ns, as its one driver's charges do. At fast_hot the mean asymmetry is 0.011 to 0.033 I_u ns lower than before.
At fast_hot sample 1, where THD+N moved most, a fine Gear run of the same kind (3,526 points, `build/scratch/F1_fast_hot_sample_1`, on the netlists of `build/base`) puts the mean asymmetry at -0.0256 I_u ns, against -0.0059 before and -0.0192 now. Its cells lie up to 0.024 I_u ns from the earlier deck's and up to 0.009 from the present one's. With its charges in the earlier run's parameters the model reads -93.2 dB, against -100.1 dB with the earlier deck's charges and -95.2 dB with the present ones, so there the earlier deck was 7 dB optimistic and the present one is 2 dB optimistic. The trapezoidal fine run of that sample was stopped before it finished. The fine runs at tt sample 1 are `build/scratch/R1` (Gear) and `build/scratch/R2` (trapezoidal), the present deck's `build/scratch/n1`.

**The TIA's large-signal law.** The model had the TIA as a transimpedance with one pole, but under the modulator's own code stream the virtual grounds swing by some 80 mV peak to peak, where the input pair is no longer linear. The TIA's loop crosses over near 1 MHz, so a code step first charges the feedback capacitors, and the output takes over only after 150 to 200 ns. The TIA deck (`benches/model_tia.sp`) measures this at the corner. It holds the TIA with its feedback network and its 100 pF and 100 kOhm loads, and a cell at +1, one at -1 and one dumped, each with copies of its bus currents for the other cells in its state, so that the virtual grounds see the cascoded outputs and switch capacitance of 16 cells. VCM, the cells' bias lines, the switch-gate levels and the TIA's bias current (through its mirror diode) take the values of the unit deck's operating point at code 0. The cells' current enters as Norton steps of one code each (the mean of the cells' +1 and -1 currents), 2.5 ns after each clock edge with tanh edges of 0.5 ns. The deck plays the code-stream bench's two stretches of the -1 dBFS sine (near a zero crossing and near the peak, four lead-in and 20 measured clocks each, from ten clocks at the first code), a one-code step held twelve periods, and +8 and -8 codes held six clocks each.

The input pair's differential drain current against INP - INN fits i1 = a tanh((v - v0)/w) + c within 0.5 % of a (rms) at every corner run, with w = 110.4 mV and a = 20.1 uA at tt, 129.0 mV and 16.9 uA at slow_hot and 131.5 mV and 22.5 uA at fast_hot. Behind the pair the TIA is linear, so the linear-equivalent input u = (i1 - c) w / a answers the cells' current linearly, and the one-code step gives its response (20 mV at its peak, 0.6 of a period after the edge, then falling with the feedback pole). The model adds the responses to every current step of its record at 14 phases of each period, and the virtual grounds sit at v - v0 = w atanh(u/w) = u + d(u). Because the feedback resistors carry what the DAC gives, the output in the band falls short by d(u), and the record loses the period average of d(u). For the deck's own stretches the model's swing agrees with the deck's within 3.5 %.

The model prints its swing for the code-stream bench's two stretches (`vg_pp_mv_model_zero`, `vg_pp_mv_model_peak`) and the TIA deck's own (`vg_pp_mv_tia_zero`, `vg_pp_mv_tia_peak`). Against the whole-circuit code-stream figures of an earlier review of this circuit (71 and 87 mV at tt, 92 and 118 mV at fast_hot):

| Corner | Model, zero crossing / peak (mV) | TIA deck (mV) | Whole circuit, review (mV) | THD+N (dB) | DR (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 83.4 / 86.5 | 82.5 / 88.6 | 71 / 87 | -96.17 | 97.01 | 168 |
| slow_hot | 83.9 / 85.0 | 83.5 / 88.2 | | -97.42 | 101.45 | 172 |
| fast_hot | 110.3 / 119.1 | 108.1 / 119.5 | 92 / 118 | -94.29 | 91.89 | 160 |

Runs: `signoff sim signoff/ibadex.toml model --corner tt,fast_hot --samples 0` (run folder `build/law_tt_fh`) and the slow_hot runs above. The peaks agree, and near the zero crossing the model reads 17 to 20 % more than the whole circuit. The deck's cells step in 1 ns, and the real cells' make-before-break edges were not modelled here, which is the first place to look for that difference. With the law, THD+N still meets the -90 dB row (-92.8 to -94.8 dB at fast_hot with three samples, `build/law_fast_hot_s3`), but the dynamic range misses the 102 dB row at every corner run, by 5 dB at tt and by 9.4 to 10.1 dB at fast_hot (91.9 to 92.6 dB in nominal and three samples), where the swing is largest. d(u) grows with the cube of the swing, so a TIA that holds its virtual grounds to a sixth of this swing leaves about a two-hundredth of the error. The TIA deck costs about 3 s of CPU, and a model run now takes 160 to 185 s (`build/law_tt_fh`, `build/law_slow_hot_s3`, `build/law_fast_hot_s3`, two runs at a time).

### Bench run times

Two runs of `.ci/run` no longer fitted a two-core machine, so every transistor bench except the model's was timed again and its options trimmed. The time goes into device evaluation: in a whole-circuit transient about three quarters of the analysis is spent loading the 2,300 MOSFETs, and the matrix work and the truncation check share the rest. A run therefore costs what its Newton iterations cost, and the changes below either cut iterations, cut time points where a step limit and not the circuit set them, or make each iteration cheaper. Parsing and subcircuit expansion take about 6 s a run, the conversion bench's operating point 22 iterations and the start-up bench's final operating point 9 to 14 s, so none of them is worth touching.

Where the time went before the changes, from hand runs of copies of the benches' own run folders with `rusage all` added (the conversion bench stopped after 26 clocks, at 9.5 us):

| Bench, corner | Accepted / rejected points | Newton iterations | Where the points are |
|---|---|---|---|
| conversion, tt, first 26 clocks | 1,695 / 342 | 8,209 | 62 a clock, 53 of them within 16 ns after the two clock edges |
| startup, slow_cold | 4,080 / 597 | 15,600 | 1,990 in the quiet stretches at the 100 ns step limit, 1,394 in the 16-clock burst, 500 around reset |
| matching, tt, sample 1 | 1,855 / 300 | 8,150 | power-up, filter release and the 16 select edges |
| latch, slow_hot | 1,523 / 3 | 3,085, and 2,854 for the operating point | every 20 ns: with no step limit given, ngspice takes the print step as one |
| powerup, slow_cold, skew 1 | 986 / 94 | 4,029 | ramp and filter release, on the default sparse solver |

The operating point of the latch bench, with both outputs held at the rail by `.ic`, failed dynamic gmin stepping and needed true gmin stepping on the default sparse solver, which took 163 s of the run's 244 s.

The changes:

- The charge tolerance `chgtol` goes from 1e-14 to 1e-13 C in the conversion, startup, matching, powerup and headroom benches. At the default it is the truncation limit of every femtofarad gate charge, so every clock or select edge costs about 26 time points. At 1e-13 C the first 26 clocks of the conversion bench need 6,464 iterations instead of 8,209, and their clock-period averages move by at most 0.0012 LSB. Larger values were tried on the same copy: 3e-13 C gave 5,864 iterations, 1e-12 C gave 6,239, and 1e-13 C with `xtrtol=10` gave 6,097, each with averages off by up to 0.0025 LSB, so 1e-13 C was kept.
- The start-up bench's step limit goes from 100 to 200 ns, which halves the points of its quiet stretches. With a limit of 1 us the run needed 8,273 iterations instead of 9,649, but the degeneration node of cell 12 fell 57.3 V below VSSA for one point and the rail check voided the run, so the limit stays at 200 ns.
- The latch bench uses KLU, which takes its stepped operating point in 1,453 iterations and 24 s, and a step limit of 200 ns.
- The powerup and headroom benches use KLU, as the startup and matching benches already did. It brings an iteration from 24 to 15 ms.

Runs before and after, each `signoff sim signoff/ibadex.toml BENCH --corner CORNER` unless marked as a hand run of a copied run folder. CPU seconds are those of the ngspice process (the start-up bench adds 9 to 14 s for its final operating point) and varied by up to a quarter with the machine's load, which other work shared, so the iteration counts are the firmer comparison. The runs before the changes are in `build/conv_base`, `build/conv_base_sc`, `build/start_base_sc`, `build/start_base_fh`, `build/match_base`, `build/latch_base`, `build/pu_base` and `build/hr_base`, those after in `build/conv_new_tt`, `build/conv_new_sh`, `build/conv_new_sc`, `build/conv_new_fh`, `build/start_new_sc`, `build/start_new_fh`, `build/match_new`, `build/latch_new`, `build/pu_new`, `build/pu_new_fh` and `build/hr_new`, and the hand runs in `build/exp`.

| Bench, corner | Iterations before, after | CPU before | CPU after | Figures before | Figures after |
|---|---|---|---|---|---|
| conversion, tt | 8,209, 6,464 (first 26 clocks) | 786 s (wall) | 558 s | 33 levels, worst INL 0.0021 LSB, 2.00092 V, 3.2535 mW | 33, 0.0020 LSB, 2.00107 V, 3.2540 mW |
| conversion, slow_hot | | 717 s (wall) | 528 s | 33, 0.0076 LSB, 1.99960 V, 2.5233 mW | 33, 0.0081 LSB, 2.00002 V, 2.5242 mW |
| conversion, slow_cold | | 620 s | 422 s | 33, 0.0018 LSB, 1.99991 V, 2.6866 mW | 33, 0.0038 LSB, 2.00036 V, 2.6872 mW |
| conversion, fast_hot | | | 493 s | | 33, 0.0040 LSB, 2.00259 V, 4.0931 mW |
| startup, slow_cold | 15,600, 9,649 | 246 s (hand run) | 158 s | settling 81.276 us, gate-bulk 4.4606 V | 81.318 us, 4.4605 V |
| startup, slow_cold, PGOOD at 10 us | | | 152 s | | 81.287 us, 4.4607 V |
| startup, fast_hot | | 332 s | 172 s | 48.140 us, 5.0911 V | 48.128 us, 5.0901 V |
| matching, tt, samples 1 to 3 | 8,150, 6,016 (sample 1, hand runs) | 126, 128, 118 s | 86, 76, 77 s | sigma 0.17119, 0.19428, 0.20525 %, steps 125.36994, 124.92006, 125.11681 mV | 0.17119, 0.19430, 0.20517 %, 125.37100, 124.92306, 125.11862 mV |
| latch, slow_hot | 5,939, 1,851 (hand runs) | 235 s | 31 s | 10.6214 mV | 10.6214 mV |
| powerup, slow_cold, skew 1 and -1 | 4,029, 3,492 (skew 1, hand runs) | 87, 88 s | 50, 41 s | right, full scale 1.9996 and 1.9991 V, VCM -0.637 and +0.663 % | the same |
| headroom, slow_cold | | 108 s | 48 s | 0.21613 V, 3.1229 uA | 0.21613 V, 3.1229 uA |

All ten matching samples at tt came up right with the change (`build/match_new10`, 68 to 101 s a sample), with a mean sigma of 0.203 % and unit steps of 124.62 to 125.37 mV, the figures of the last sign-off run. The start-up bench at tt and slow_hot (`build/start_new_rest`) settles in 63.134 and 79.586 us with gate-bulk maxima of 4.8836 and 4.4188 V, in 190 and 176 s. The latch bench at its other corners reads 2.5204 mV (tt, 8 s), 5.4925 mV (slow_cold, 12 s) and 4.1853 mV (fast_hot, 80 s), the figures of the last sign-off run, and the powerup bench at fast_hot comes up right with both skews in 42 and 39 s. The conversion bench's full scale moves by up to 0.45 mV and its worst INL by up to 0.002 LSB (0.25 mV), inside the Newton tolerance on a 2 V output, as bypass did before. The gate-bulk maximum at fast_hot is 1 mV lower because the longer steps sample the end of the ramp more coarsely. The planted hold-off fault still fails every run of its row with the changed powerup bench: full scale 0.325 and 0.328 V at slow_cold and 1.099 and 1.098 V at fast_hot.

**Three clocks a code.** The ramp was also tried with three clocks a code and the three windows half a period apart, so that every level keeps the same 0.95 periods of settling before its first window. On the waveforms of the runs above, analysed with those windows, the worst INL read 0.0072 LSB at tt and 0.0124 LSB at slow_hot instead of 0.0021 and 0.0076, and full scale moved by up to 1.1 mV. The quarter-period ratio of the window averages falls from 0.866 to 0.855 over the first period after a switch at slow_hot, so the settling is not yet a single exponential there, and Aitken's extrapolation over two periods magnifies that by about three. The bench keeps four clocks a code.

**Selector flow.** A run of the flow took 400 s of CPU on two threads (308 s of wall time): about 95 s for the detailed router's pin access, which the stock flow runs twice (before global routing and again in detailed routing), 140 s for the routing iterations, which work on a single region of this small die and so on one thread, 17 s for KLayout's DRC and about 45 s for everything else. A core utilization of 30 % and a placement density of 0.45 instead of 40 % and 0.60 cut the routing iterations to 100 s but left the run at 390 s and grew the cell area to 3,875 um^2, so the settings stay as they were.

## Selector testbench, reset test and flow

### Testbench against the model's vectors

The selector bench (`tools/selector_bench.py`, command bench `selector`) writes its vectors into the run folder, compiles `tb/selector_tb.sv` with the RTL in Icarus (`-g2012`), and plays one code a clock. A code goes in on the falling edge of CLK, the rising edge registers it, and POS and NEG are compared with the expected pair on the next falling edge, just before the next code goes in. The codes come from the model's modulator (`model/modulator.py`) and the expected outputs from the DWA reference (`tools/dwa_model.py`), which restarts both pointers at cell 0 like the reset. Every output of every clock is compared with `!==`, so an unknown bit counts as a mismatch.

| Stretch | Clocks | Codes |
|---|---|---|
| zeros | 16 | 0, straight after reset |
| sine, first half | 6,144 | modulator output for a 1 kHz sine at -1 dBFS, which reaches +16 and -16 |
| clamp, high | 36 | +14 up to +31 and back |
| zeros | 48 | 0 |
| clamp, low | 38 | -14 down to -32 and back |
| alternation | 144 | +16 and -16 (64 clocks), +31 and -32 (16), -16 and +16 (64) |
| sine, second half | 6,144 | the rest of the same modulator run |
| every code | 128 | -32 up to +31 and back |
| zeros | 48 | 0 |
| random | 1,024 | uniform over all 64 six-bit codes, seed 1 |

That is 13,770 clocks. The bench prints `failures` (clocks with a wrong output, plus the reset test's wrong outputs) and `checked` (clocks compared). The script fails when a compile or a simulation fails, when a count is missing or garbled, or when fewer clocks were checked than vectors were written.

### Reset test

`tb/selector_reset_tb.sv` runs in the same bench. It samples POS and NEG every nanosecond from the first assertion of RST_N on, and 1 ps after every change, and prints `unknown_outputs`, the number of samples with an x or z bit. RST_N is driven low with a nonblocking assignment at time 0, so the register process sees the x-to-0 edge. The clock runs throughout. Each event checks that POS and NEG are all ones 1 ns after the assertion, at each rising edge inside the reset and 1 ns after the release, and that the first positive and the first negative code after the release both take cells from 0.

| Event | Asserted | Held over | First codes |
|---|---|---|---|
| power-up | at time 0, CODE unknown | 4 rising edges, CODE unknown and then +20 | +3, -2 |
| held reset | 60 ns into a high phase, CODE changing in the same step | 2 rising edges, CODE unknown and then -9 | +7, -4 |
| low-phase pulse | 40 ns into a low phase | 30 ns, no edge | +16, -16 |
| high-phase pulse | 20 ns into a high phase, after +11 was registered | 80 ns, no edge | +1, -15 |
| pulse before the edge | 25 ns after -6 went in | 1 rising edge, so -6 is never registered | +9, -13 |

Before each mid-stream event the bench plays random codes and, where needed, one more code, so that both pointers are away from cell 0. The first code is applied together with the release, so the next rising edge registers it. A synchronous reset, a pointer kept over reset and NEG left out of the reset are each caught, both as wrong outputs and as unknown outputs (`tests/test_selector_bench.py` runs these slips on copies of the RTL).

### Logic fault

`tests/faults/selector_clamp.patch` moves the positive clamp from `CODE > 16` to `CODE > 17`. Code +17 then passes unclamped, still turns on all 16 cells, and moves the positive pointer by one, so every later positive code lands one cell off. Applied to a copy and run through `tools/selector_bench.py` it gave 3,217 wrong clocks of 13,770, all in the vector testbench. The sine, zero and alternation stretches alone would not catch it, because none of them contains +17.

### OpenROAD flow

`tools/selector_flow.py` (command bench `flow`, `make flow`) runs the stock OpenROAD-flow-scripts on sky130hd with `flow/config.mk` and `flow/selector.sdc`, in a work folder inside the run folder, on two cores. It runs the flow to the final layout, then the flow's KLayout DRC, and then `flow/report.tcl` in OpenROAD on the final database with the extracted SPEF. The figures are the worst setup (and recovery) slack and the worst hold (and removal) slack over the two corners, with `set_timing_derate -early 0.95 -late 1.05`, and the sum of every violation the flow reports.

The floorplan is sized by a core utilization of 40 %, which gives a die of 91.3 by 91.3 um. The flow repairs at both corners with a hold margin of 0.1 ns. The corners are the nearest libraries to the VDDD range of 1.62 to 1.98 V. At 1.60 V the cold ss library is slower than the 100 C one (setup slack 92.27 against 93.35 ns, scratch report on the first layout), so the slow corner is ss at -40 C and 1.60 V. For hold the cold ff library at 1.95 V is the faster one (0.106 against 0.180 ns on the same layout). Note that the fast library stops 30 mV short of 1.98 V and the slow libraries at 100 C, short of 125 C, and that both corners read the same SPEF from the platform's single nominal OpenRCX rule set, where a block sign-off would use maximum and minimum RC. None of these was checked further.

| Port | Budget |
|---|---|
| CLK | driven by a clkbuf_4, 0.25 ns setup and 0.10 ns hold uncertainty |
| CODE, RST_N | driven by a buf_2, from registers on the same rising edge, at most 225.5 ns and at least 0 ns after it |
| POS, NEG | 50 fF each, settled 10 ns before the falling edge (output delay 172.76 ns) because the switch drivers move the switches on that edge, and unchanged for 0.5 ns after the rising edge, where the drivers' latches close |

Results of `make flow` (`signoff sim signoff/ibadex.toml flow --corner tt --out build/sim_flow`) on this revision, run twice with the same figures:

| Figure | slow (ss, -40 C, 1.60 V) | fast (ff, -40 C, 1.95 V) |
|---|---|---|
| setup slack | 92.572 ns | 97.899 ns |
| hold slack | 0.745 ns | 0.106 ns |

The worst setup path runs from CODE through the clamp and the pointer adder to `positive_pointer[2]`, about 7.5 ns of logic behind the 225.5 ns input budget. The worst hold path is the output `POS[10]` against the 0.5 ns the drivers need. Routing DRC, KLayout DRC, antenna, slew, capacitance, fanout, placement and unrouted nets all count 0. The cells cover 3,806 um^2 (52 % of the core) with 40 registers. A run takes about 7 minutes and 8.4 minutes of CPU, and the selector bench about 2 s.

### Failures met

**Unknown check on a wide concatenation.** Icarus 13 returns 1 for `$isunknown` of a concatenation wider than 32 bits even when every bit is known, so the testbench rejected a good vector after its first mismatch. Each field is now tested alone.

**Garbled vector read as data.** A line `zz` in the vector file was read by `$fscanf` as code z, and the next line's fields were taken for its expected outputs, which shifted every later vector. The testbench now reads one line at a time and stops on a line with fewer than three fields or an unknown value.

**Fanout count crashes OpenSTA.** In OpenROAD 26Q2, `sta::max_fanout_violation_count` crashed with a segmentation fault in `CheckFanouts::check` when it came before `report_check_types -max_fanout` in the session, or after the slack queries. The report runs `report_check_types` first and takes the counts before the slack.

**Inverted constraint check.** `check_setup` returns 1 when nothing is missing, and the first report read that as one problem on a clean design. The report now inverts it, and a case with missing output delays (32 unconstrained outputs) was read as a problem.

## Behavioural model

The model in `model/` plays a 1 kHz sine at -1 dBFS through the whole signal path one clock period at a time. The second-order modulator (`model/modulator.py`) quantizes the input to 33 levels at 3.072 MHz with the noise transfer function (1 - z^-1)^2. The selector model (`model/dwa.py`) spreads each code over the 16 cells as `rtl/selector.sv` does, with one rotation pointer per polarity, and a test holds it equal to `tools/dwa_model.py`, the selector's reference, code for code. Each cell in state +1, -1 or 0 then gives the TIA its own measured differential current, and every period in which a cell changes state (or holds it through the clock edges) adds that transition's measured charge error. The bias lines multiply the sum of the cells in use by a relative gain noise, and each cell in use adds its own current noise with the sign of its state, so a cell that moves from +1 to -1 also moves its flicker. The TIA turns the current into volts with its measured transimpedance and a single pole, and the zero-code noise of the output is added last. THD+N is the power between 20 Hz and 20 kHz outside the fundamental's five bins, against the fundamental, over 341 whole periods of the tone (1,047,552 samples) with a periodic Hann window. With equal cells, no transition error and no noise the record reads -112.7 dB, which is the modulator's own quantization noise.

### Where each parameter comes from

The command bench `model` (`model/bench.py`) runs six decks of its own at the corner and mismatch sample it is given, through the sign-off's header and netlist, and prints the figures. The block decks are `benches/model_units.sp`, `benches/model_blocks.sp`, `benches/model_edges.sp` and `benches/model_tia.sp`, and the script adds their sources and control lines.

| Parameter | Deck | How it is taken |
|---|---|---|
| Current of every cell in +1, -1 and dump | units: the whole circuit with the extracted array, select lines from dump to +16, dump and -16, CLK low | the drain currents of the 96 switch devices of the array, averaged over the last 0.38 us of each 3 us state |
| Transimpedance and pole | blocks: bias_gen, one switch driver, one dac_cell and the TIA with its 100 pF and 100 kOhm loads | one cell's output step over its current step, and the -3 dB point of an AC sweep |
| Charge of every transition of every cell, drivers' edge timing | edges, transient: bias_gen, the TIA and all 16 drivers and cells, the clock through a kit clkbuf_4 and the spine of ibadex_core, each driver's select lines through its own kit buf_2, ten states that make every pair of states, even cells in that order and odd cells mirrored | each cell's differential current (ammeters at its outputs) beyond an ideal step at the clock source's falling edge, over one period, and the mid-swing crossings of its six switch gates |
| Charge added by the shared lines' bounce | blocks, two transients of the same ten states: the driver alone, then with 15 copies of its own and its cell's currents on every shared line | the difference of the two sets of charges over 15, for each cell that switches fewer than all 16 |
| Zero-code noise density | blocks, `.noise` with the cell dumped | every device except the cell and its driver, plus 16 times the cell and its driver |
| Current noise of a cell in use | blocks, `.noise` with the cell at +1 | the rise of the cell's and driver's contributions from the dumped run, over the transimpedance squared |
| Relative gain noise | the same two runs | the rise of bias_gen's contributions, over the cell's output step squared |
| 4kT/R of silent resistors | lone: every kit resistor geometry of the netlist once, in series, AC and noise at 1 Hz | see below |
| Transistor reference | whole circuit, `.noise` at code 0 with the noise bench's nodesets and state windows | ngspice's integral from 20 Hz to 20 kHz |
| The TIA's large-signal law and its virtual grounds' step response | tia: the TIA with its loads, three cells with copies for the array's output impedance, the unit deck's bias at code 0, Norton steps of one code | the input pair's drain currents against INP - INN, fitted with a tanh, and its linear-equivalent input after a one-code step (see The TIA's large-signal law) |

res_xhigh_po reads between 0.0000 and 0.0016 of 4kT/R in the lone deck at every corner (only its two heads make noise), and res_high_po reads 1.0000. Every res_xhigh_po in the block deck therefore gets a plain resistor of 10^6 times its resistance in parallel, which sees the same transfer to the output, and its contribution times 10^6 is the 4kT/R that the kit resistor lacks, at the corner's temperature. At tt one cell at +1 then carries 60 pA of current noise in the band, 38 pA of it from the transistors (mostly the main devices' flicker) and 47 pA from the two degeneration resistors, and its white floor at 20 kHz is 1.27e-25 A^2/Hz against 1.22e-25 for two 272 kOhm resistors. The bias lines give 2.2 ppm of gain noise in the band, 2.1 ppm of it from the filter resistors. At code 0 the added resistors give less than 1e-5 uVrms, so the model and the transistors see the same TIA and differ only in how the cells are counted.

Every deck of the circuit checks its operating points against `benches/state_windows.txt` (the -16 state with its node names mirrored onto the +16 windows, the block deck with its one driver as cell 0), fails on ngspice's transient fallback, and the script checks its own integral of the block deck's noise against ngspice's within 0.1 %.

### Results

Each run is `signoff sim signoff/ibadex.toml model --corner CORNER --samples 0 -j 1` of this revision (run folders `build/final_CORNER`), two corners at a time while four more simulations ran on the machine. CPU is the bench's own count (Python and its ngspice processes).

| Corner | Transistor noise (uVrms) | Model noise (uVrms) | noise_error_db | THD+N (dB) | Asymmetry (I_u ns) | Source-to-sink skew (ns) | Overlap (ns) | Turn-off spread (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.4383 | 4.4383 | 0.0001 | -75.98 | -0.185 | 0.47 | 0.99 to 1.78 | 1.13 | 90.4 |
| slow_cold | 4.0710 | 4.0710 | 0.0001 | -73.46 | -0.226 | 0.53 | 1.01 to 1.97 | 1.22 | 86.5 |
| slow_hot | 5.4072 | 5.4072 | 0.0000 | -69.18 | -0.342 | 0.75 | 1.58 to 2.91 | 1.84 | 95.8 |
| fast_hot | 4.8390 | 4.8390 | 0.0001 | -76.64 | +0.187 | 1.85 | 1.01 to 1.88 | 1.99 | 100.7 |

With `--samples 3 -j 2` at slow_hot (`build/final_slow_hot_s3`) the three mismatch samples gave THD+N of -68.66, -68.03 and -68.37 dB, noise_error_db of 0.025, 0.010 and 0.018, a unit sigma of 0.24, 0.24 and 0.18 % (sources and sinks together) and 94.0, 96.0 and 98.1 s of CPU. Of a run's CPU, the lone deck takes under 1 s, the reference 16 to 19 s, the unit deck 23 to 28 s, the block deck 39 to 47 s and the model itself about 10 s, so every run stays under the plan's 2 minutes. An earlier revision of the bench, with a denser time-step guide, took 77 to 85 s a run when fewer simulations shared the machine.

The model meets model_noise at every corner, because the zero-code noise is the TIA's and its feedback resistors' in both. It misses the THD+N row (-90 dB) by 13 to 22 dB, and the cause is the edge asymmetry of the switch drivers (next section). With the transition charges replaced by the fitted delay alone, the same parameters give -104.5 dB at tt and -103.4 dB at slow_hot, inside the stretch of -100 dB.

### Edge asymmetry budget

The drivers hold the selector's rise and fall skew off the switches, because every switch moves on the falling CLK edge. What is left is the drivers' own timing. We fit the six transition charges with a half cell that switches a common delay late and turns off a time A later than it turns on, which gives q(a, b) = -2 I_u delay (b - a) + I_u A (a + b). A common delay is a linear filter and costs nothing, while A acts only on transitions into and out of dump and follows how many cells change, which with data-weighted averaging depends on the code. The budget is the model at the tt parameters (`python3 model/budget.py build/final_tt/spec/model/tt/parameters.json --limits -90 -100`) with the measured transition charges replaced by the fitted delay and a chosen A.

| A (I_u ns) | 0 | 0.005 | 0.01 | 0.02 | 0.05 | 0.1 | 0.2 |
|---|---|---|---|---|---|---|---|
| THD+N at tt parameters (dB) | -104.5 | -102.7 | -99.7 | -94.9 | -87.4 | -81.5 | -75.5 |

The -90 dB row takes an asymmetry of at most 0.037 I_u ns at tt and 0.031 I_u ns at slow_hot (the same script on `build/final_slow_hot`), and the -100 dB stretch 0.0095 I_u ns at tt. In time that is 31 to 37 ps between a half cell's turn-on and turn-off delays. The block deck measures -0.185 I_u ns at tt and -0.342 at slow_hot, five to eleven times the budget, and the fit reproduces the measured THD+N within 0.2 dB.

The dump switches are the slow ones. At tt a half cell that leaves dump turns its dump switch off 1.7 to 1.8 ns after its new switch turns on, and one that returns to dump turns its INP or INN switch off 1.1 to 1.3 ns after, on both halves, while every turn-on lands within 0.45 ns of the others. At slow_hot the two overlaps are 2.7 to 2.9 ns and 1.6 to 2.1 ns. At fast_hot the source half switches 1.3 ns after the sink half (the skew in the table), only the sink half keeps the late dump turn-off, and the fitted asymmetry comes out positive. The source gates follow the sink gates, and the sink ring's dump pull-up is its weakest (L 0.8 against 0.5), which was chosen so that a ring that is not written settles in dump. That pointed to the ring as the place to equalize the turn-off, which the next section does.

### Planted fault

`tests/faults/cell_not_off.patch` wires cell 7's INP source-switch port of the array to the cell's dump gate SPD7, a slip in the list of 96 switch-gate ports of `spice/ibadex.sp`. At code 0 that cell's INP and dump switches share its source current, its outputs stay 13 and 18 mV from VCM (inside their windows), and the transistors' zero-code noise rises to 8.43 uVrms while the block decks still predict 4.44. The model bench on a copy of this revision with the patch applied gave noise_error_db = 5.57 at tt (`signoff sim ... --corner tt`, the other corners were not run).

### Failures, causes and fixes

**Whole-circuit operating points at +16 and -16.** A first unit deck (scratch) took the operating points of the whole circuit at +16 and -16 after the one at code 0. From the dump nodesets the +16 point failed gmin stepping and took 121 s of source stepping. The unit deck is now a transient from the dump point, with KLU, in which the drivers follow the select lines while CLK is low (about 21 s).

**Unit currents read while the TIA slews.** The TIA takes about 2 us to slew a 2 V step, and meanwhile its virtual grounds part by up to 0.9 V, which squeezes the switches. Read 1.4 to 2 us after each step, every cell gave 75 ppm more current at -16 than at +16, and the model turned that into -95.7 dB of even harmonics. Each state is now held 3 us, and the difference is 3 ppm at most.

**Transition charges under-resolved.** With ngspice's own step control and a largest step of 0.5 to 2 ns, the asymmetry came out 0.02 to 0.04 I_u ns larger than with 0.1 ns steps throughout (scratch runs of the block deck at tt). Steps of 0.25 and 0.1 ns agree within 0.003 I_u ns, so a time-step guide (a PWL source loaded by a resistor) now puts a corner every 0.1 ns from 0.5 to 4.5 ns after each switching edge and every 0.3 ns from there to 10.2 ns. A guide that stopped at 6 ns still read -0.382 at slow_hot against -0.343 for 0.1 ns steps throughout, because the current there settles to 1 % only 9.8 ns after the edge. The present guide reads -0.342. A stricter reltol (1e-4) was also tried in a scratch deck, and its bias came up with the cell at a quarter of its current; that run had no state check and the cause was not followed up.

**The ideal step on the simulator's grid.** The charge was first taken as the integral of the current less an ideal step sampled on the same time points, which spreads the step over the interval before the edge and gave errors of up to 0.1 I_u ns where that interval was long. The ideal step is now integrated exactly. The edge is also the clock source's own (not the buffered clock's crossing on a coarse grid, which was off by up to 70 ps), so the clock buffer's delay counts as common delay.

**Noise input counted once.** The noise input of the block deck is a current source from INP to INN, which is a differential current of twice its value, so the first cell current noise read four times too small in power. The transimpedance of the noise input is now halved, and a test holds it.

**A symmetric Hann window.** `np.hanning` is symmetric and leaks a coherent tone into the band at about -121 dB, a floor close to the stretch limit. The THD+N measurement now uses the periodic window, which puts a pure tone below -200 dB.

### Drivers' edge asymmetry

The sink ring of the switch driver now has three equal pull-ups (W 0.5, L 0.5), and its dump stack is W 0.53 against 0.42 for the other two. Before, the dump pull-up was the weakest (W 0.42, L 0.8), so a half cell that left dump turned its dump switch off about 0.5 ns later than one that returned to dump turned its INP or INN switch off. Three changes were measured, each with the model bench (`signoff sim signoff/ibadex.toml model --corner CORNER --samples 0`, run folders `build/sim_a1_CORNER`, `build/sim_sym_fast_hot` and `build/sim_a3_CORNER`) or with the block deck's transient alone. The block-deck runs were scratch copies of `blocks.sp` from `build/sim_a1_CORNER` with the driver swapped and the noise and AC analyses removed, in /tmp and not kept. They give the asymmetry and the edge figures but no THD+N, and they reproduce the bench's asymmetry to four digits for the same driver.

| Driver | Corner | Run | Asymmetry (I_u ns) | Overlap (ns) | THD+N (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| before (results above) | tt | bench | -0.185 | 0.99 to 1.78 | -75.99 | 78.8 |
| 1: equal pull-ups, dump stack W 0.84 | tt | bench | -0.0435 | 1.07 to 1.36 | -88.00 | 96.1 |
| 1 | slow_hot | bench | -0.0726 | 1.70 to 2.21 | -82.47 | 102.1 |
| 2: pull-ups W 1, every stack W 0.42 | tt | block deck | +0.0222 | 0.72 to 0.92 | | 45 |
| equal pull-ups, every stack W 0.42 | tt | block deck | +0.0129 | 1.02 to 1.21 | | 45 |
| the same | slow_hot | block deck | +0.0271 | 1.62 to 1.98 | | 45 |
| the same | fast_hot | bench | +0.0041 | 1.04 to 1.35 | -102.85 | 103.2 |
| 3: equal pull-ups, dump stack W 0.53 | tt | bench | -0.0042 | 1.03 to 1.25 | -99.98 | 93.2 |
| 3 | slow_cold | bench | -0.0128 | 1.06 to 1.48 | -94.56 | 94.8 |
| 3 | slow_hot | bench | -0.0003 | 1.64 to 2.04 | -100.43 | 95.6 |
| 3 | fast_hot | bench | -0.0060 | 1.05 to 1.38 | -99.81 | 118.2 |

The first attempt kept a preference for dump at a held-high clock in the ring's NMOS stacks, with the dump stack twice as wide as the other two. It cut the asymmetry four to five times, but the wide stack still slows the dump node's rise while the written node falls, and the asymmetry stayed negative. With the three stacks equal as well the sign turns over (+0.013 at tt), so the dump stack width is a fine trim, about -0.015 I_u ns for each 0.1 um at tt and -0.024 at slow_hot.

The second attempt doubled the three pull-ups to speed up every turn-off. The overlaps shrank by about 0.3 ns and the common delay grew by the same amount, because the writes now fight a stronger pull-up, but the asymmetry did not fall (+0.022 against +0.013). The overlaps shrink together and their difference does not, so this attempt was dropped.

The third attempt is the equal ring with the dump stack at W 0.53, set from the two trim slopes so that tt and slow_hot land near zero. It meets the -90 dB row at the four corners, and the -100 dB stretch at slow_hot only, within 0.2 dB at tt and fast_hot. Slow_cold is the worst corner at -94.6 dB. Every turn-on still leads its turn-off by 1.03 ns or more (make-before-break), and no NMOS changed its size apart from the dump stack's width, so the header's rules for thick NMOS still hold.

The price is the operating point with CLK held high. Nothing writes the ring then, and with equal pull-ups an operating point can land at the ring's metastable point, where each driver draws about 47 uA from VONN. In scratch operating points of one driver with CLK at VDDD (VONN 3.0 V, VONP 2.0 V), the old driver settled in a valid state at tt, ss and ff for every select input, and dump in all but one. The new one sat at the metastable point for two of the three inputs at tt and for the dump input at ss. Every bench takes its operating point with CLK low (the static fixture's `clk_level` is 0 and the clocked benches start low), where the ring follows POS and NEG, so none of them meets this point.

With `--samples 3 -j 1` at slow_cold, the worst corner (`build/sim_a3_slow_cold_s3`), the three mismatch samples gave an asymmetry of -0.011, -0.042 and -0.028 I_u ns and THD+N of -97.0, -87.6 and -90.8 dB (90 to 97 s of CPU each). The budget script on the nominal slow_cold run gives 0.034 I_u ns for -90 dB, so the second sample misses the row, and `signoff/pending` keeps it. With `--samples 3 -j 2` at slow_hot (`build/sim_a3_slow_hot_s3`) the same three samples gave -0.008, -0.032 and -0.021 I_u ns and -95.8, -89.1 and -92.4 dB (88 to 89 s of CPU each), so the second sample misses there too. The trim puts the nominal asymmetry near zero, but mismatch of the small ring devices moves it by up to 0.03 I_u ns, about as much as the budget. All six samples moved it the negative way, which three samples cannot tell from chance. tt and fast_hot were not run with samples.

The rest of the circuit was checked at this revision with `--samples 0`: the latch bench at tt (TIA release 2.52 mV), the noise bench at tt and slow_cold (4.4383 and 4.0710 uVrms, no nan contributions, every operating point inside its window) and the start-up bench at tt (settling 63.1 us in both runs, gate-bulk at most 4.884 V). The probe and rail checks of `make test` were not stale, so the generated files were left as they were. The conversion bench was not run.

In the sign-off run of revision 477a4b9 (`.ci/run`, three samples a corner) the model gave -84.5 to -97.0 dB over the 12 samples, and 6 of them missed -90 dB: tt -96.5, -89.3 and -92.9, slow_cold -97.0, -87.6 and -90.8, slow_hot -95.8, -89.1 and -92.4, fast_hot -84.5, -89.3 and -87.3 dB. Every sample moved the asymmetry the negative way, from -0.008 to -0.074 I_u ns, with fast_hot the widest. Twelve samples all on one side suggest a systematic shift under mismatch rather than spread about the trim, for example the slowest of several turn-off paths setting the edge, which the next section shows to be chance, together with a fault of the model and a second effect in the drivers.

### Drivers switching together

**One driver stood for all 16.** The sign-off run of revision 477a4b9 gave all 12 mismatch samples a negative asymmetry, which looked systematic. It is not. The sign-off draws samples 1 to 3 with the same seeds at every corner, so its 12 samples were three draws seen four times. Twenty seeds of the old block deck at fast_hot (scratch copies of its transient, run with the sign-off's `.spiceinit`) gave an asymmetry from -0.074 to +0.067 I_u ns, mean -0.005 and standard deviation 0.041, against -0.006 without mismatch. The fault was in the model, which took the one driver of its block deck for every cell, so one driver's mismatch moved all 16 cells the same way. With sixteen of those draws given one to each cell the same parameters read -101.6 dB, against -84.5 dB with the first draw everywhere.

**Bounce of VONN and VONP.** An edge deck with all 16 drivers and cells (bias_gen, the TIA, every cell with its own driver and select buffers, even cells playing the sequence and odd cells its mirror so that the TIA sees no step) showed what the single driver could not. At fast_hot without mismatch, with every cell switching, VONN fell by 54 mV and VONP rose by 39 mV for a few nanoseconds on each edge. The source gates are pulled down by an NMOS whose drive is VONN - VONP, about 1.06 V, so every source turn-on came 1.6 to 2.6 ns late and the asymmetry moved from -0.011 I_u ns with one cell switching to -0.214 with all 16. With data-weighted averaging the number of cells that switch follows the code (from 0 to 16, 8 on average for the -1 dBFS tone), so this is a distortion, and a scratch estimate that interpolates the charges between one and 16 cells switching gave -75 dB. The cells' cascode lines moved as well (VCP by 30 mV), but decoupling them alone changed nothing.

The charge loop runs from VONN into the sink gates and out of the source gates into VONP, so a capacitor between the two lines closes it where it starts. Each trial below is the scratch 16-driver deck at fast_hot without mismatch (about 5 minutes of CPU each); the estimate takes cell 0's charges for every cell.

| Decoupling added | Asymmetry, all switching (I_u ns) | Delay (ns) | Estimate (dB) |
|---|---|---|---|
| none (one cell switching: -0.011, 3.50 ns) | -0.214 | 3.82 | -75.2 |
| 100 pF from VCP to VDDA and from VCN to VSSA, ideal | -0.203 | 3.77 | -75.8 |
| 100 pF from VONN to VONP, ideal | -0.022 | 3.62 | -91.9 |
| 200 pF from VONN to VONP, MIM | +0.005 | 3.61 | -92.0 |
| the same and 100 pF MIM on VCP and on VCN | +0.003 | 3.57 | -92.6 |
| the same 200 pF and 200 pF MIM from VONN to VSSA and from VONP to VDDA | +0.014 | 3.57 | -90.7 |
| 400 pF from VONN to VONP, MIM | +0.021 | 3.59 | -90.1 |

Ideal capacitors of 1 nF from VONN to VONP, or of 200 pF with the cascode lines decoupled too, stopped the transient at the first guided edge with "timestep too small", and the MIM devices of the same values did not. More than about 200 pF turns the asymmetry positive, so 200 pF was kept, as 12.5 pF of MIM inside each driver next to its own gates. It takes the bias generator's smallest loop margin from 77.3 to 64.0 degrees (slow_hot), and the start-up at slow_cold (81.3 us) and the power-up with skewed start-up pairs at slow_cold are unchanged (`signoff sim ... stability`, `startup --corner slow_cold`, `powerup --corner slow_cold`).

**The model now.** The edge deck (`benches/model_edges.sp`) is the 16-driver deck, and every cell takes the charges of its own driver with all 16 switching. The block deck times its one driver twice, alone and with 15 copies of its own and its cell's currents put on every shared line (behavioural current sources driven by the ammeters at its pins), and the model adds the difference, per transition and per cell that switches fewer than 16, to each switching cell. At fast_hot without mismatch the copies give +0.0022 I_u ns against +0.0038 for the 16 real drivers. The same transition reads up to 0.1 I_u ns apart in the even and the odd cells, after the fit, because the cells came to it through different earlier states. Half the cells take each, so that difference averages as it would over the codes. With cell 0's charges for every cell the 200 pF trial reads -92.2 dB, with cell 1's -93.6 dB, and with each cell its own -103.1 dB.

The edge deck costs 4 to 6 minutes of CPU, nearly all of it device evaluation at about 0.1 s a time point for some 3,000 points. KLU did not shorten it, and bypass saved 15 % (scratch runs at fast_hot). A model run therefore takes 6 to 8 minutes of CPU, not the 2 minutes of the plan. Its time-out is 20 minutes, about twice the longest run of the loaded sign-off run (8.8 minutes).

The edge deck solves its own operating point, so it is checked like the others. Its bias lines, virtual grounds, outputs and the 96 switch gates are read 50 ns into the run, before the first clock edge, and must sit in the dump windows of `benches/state_windows.txt`; the first version of the deck had no such check and would have read the charges of a wrong bias state.

With the capacitor and this model every run of `signoff sim signoff/ibadex.toml model --samples 3 -j 7` (run folder `build/sim_all`, seven runs at a time on eight cores) meets the -90 dB row, and the `.ci/run` of revision cd0a3c6 gave the same THD+N to the last digit. The matching bench's figures moved as well (sigma 0.203 % against 0.216 %), most likely because the sixteen new capacitors draw mismatch of their own and so change the draws of the devices after them in the netlist. That cause was not checked. Asymmetry is the mean over the 16 cells, sigma their spread, and "alone" and "copied" are the block deck's one driver without and with the copies.

| Run | THD+N (dB) | Asymmetry (I_u ns) | Sigma (I_u ns) | Alone | Copied | Skew (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -101.1 | -0.0055 | 0.0000 | -0.0020 | -0.0067 | 0.46 | 407 |
| tt sample 1 | -96.9 | -0.0143 | 0.0304 | +0.0122 | +0.0073 | 0.48 | 377 |
| tt sample 2 | -102.0 | +0.0022 | 0.0129 | +0.0230 | +0.0188 | 0.48 | 388 |
| tt sample 3 | -99.6 | -0.0093 | 0.0249 | +0.0253 | +0.0232 | 0.48 | 375 |
| slow_cold | -98.5 | -0.0014 | 0.0000 | -0.0104 | -0.0022 | 0.52 | 405 |
| slow_cold sample 1 | -96.6 | +0.0007 | 0.0358 | +0.0193 | +0.0063 | 0.55 | 387 |
| slow_cold sample 2 | -95.9 | +0.0005 | 0.0204 | +0.0469 | +0.0244 | 0.55 | 394 |
| slow_cold sample 3 | -96.9 | -0.0062 | 0.0378 | +0.0475 | +0.0294 | 0.55 | 380 |
| slow_hot | -100.0 | +0.0030 | 0.0001 | +0.0008 | +0.0017 | 0.73 | 405 |
| slow_hot sample 1 | -98.1 | +0.0042 | 0.0356 | +0.0291 | +0.0166 | 0.76 | 463 |
| slow_hot sample 2 | -99.1 | -0.0011 | 0.0203 | +0.0421 | +0.0426 | 0.77 | 430 |
| slow_hot sample 3 | -99.8 | -0.0034 | 0.0358 | +0.0351 | +0.0341 | 0.77 | 444 |
| fast_hot | -99.6 | +0.0071 | 0.0007 | -0.0101 | +0.0052 | 2.12 | 408 |
| fast_hot sample 1 | -100.1 | -0.0059 | 0.0559 | -0.0439 | -0.0412 | 2.49 | 449 |
| fast_hot sample 2 | -95.4 | +0.0199 | 0.0432 | +0.0793 | +0.0963 | 1.95 | 442 |
| fast_hot sample 3 | -95.5 | +0.0179 | 0.0510 | -0.0281 | -0.0202 | 2.49 | 433 |

The worst is -95.4 dB at fast_hot, sample 2, and the stretch of -100 dB is met at tt without mismatch and in two samples (tt sample 2, fast_hot sample 1). The cells' own asymmetries spread by 0.013 to 0.056 I_u ns in a sample, as the twenty draws above did, and their mean stays within 0.02 I_u ns. model_noise is unchanged (0.0001 dB at most).

A shorter edge deck was tried for run time, with the six changes alone (the holds taken from the block deck) and a largest step of 20 ns instead of 5 ns. At fast_hot without mismatch its edge deck took 217 s against 327 s, but the mean asymmetry moved from +0.0038 to +0.0248 I_u ns and THD+N from -100.4 to -94.8 dB (`signoff sim ... model --corner fast_hot` on a copy, run folder not kept). The earlier states of each transition and the coarser step were not told apart, so the deck keeps its ten states and 5 ns.

**Guide corners on the clock's corners.** With the copied currents, the block deck's second transient stopped at every corner with "timestep too small" at 914.802 ns, and so had the 16-driver deck with some of the ideal capacitors above. That instant is both the end of the clock source's falling edge and the first corner of the time-step guide, which the script wrote to ten digits, so ngspice met two breakpoints a few femtoseconds apart. The guide now starts 0.55 ns after the middle of the edge, 0.05 ns off the clock's corners, and a test keeps every guide corner at least 0.04 ns from them.

## Dynamic range, contributor by contributor

The model bench prints the dynamic range as it is measured at the part (`dr_db`, row `dynamic_range`, at least 102 dB at every corner with three mismatch samples). A 1 kHz tone at -60 dBFS goes from the modulator through the same model and parameters as the THD+N record, and the noise and distortion between 20 Hz and 20 kHz, without the tone's five bins, are set against the power of a sine of 2 V differential peak. The bins are scaled by the Hann window's power, so that a white floor and the tone each read their own power. The tests hold a white floor of known power within 0.2 dB, the same figure for a tone at -60, -40 and -6 dBFS, and 110.1 dB for the ideal model, which is the modulator's quantization noise left in the band.

`python3 model/breakdown.py PARAMETERS.json` adds the model's parts to the ideal model one at a time, each with the run's own figures. At slow_hot, the corner with the most noise, nominal (`signoff sim signoff/ibadex.toml model --corner slow_hot --samples 0`, run folder `build/law_slow_hot`) and sample 3 (`--samples 3`, run folder `build/law_slow_hot_s3`):

| Model | DR nominal (dB) | DR sample 3 (dB) | THD+N nominal (dB) | THD+N sample 3 (dB) |
|---|---|---|---|---|
| modulator alone | 110.11 | 110.11 | -112.68 | -112.68 |
| + zero-code noise (TIA and feedback resistors) | 106.11 | 106.11 | -106.25 | -106.24 |
| + cell current noise and bias-line gain noise | 106.03 | 106.03 | -103.76 | -103.75 |
| + the cells' own levels, transimpedance and pole | 106.02 | 105.39 | -103.39 | -103.08 |
| + transition charges (edge asymmetry) | 104.21 | 103.49 | -101.14 | -99.09 |
| + bounce of the shared lines | 103.83 | 103.01 | -100.96 | -99.20 |
| + the TIA's large-signal law | 101.45 | 101.11 | -97.42 | -96.50 |

The zero-code noise is the largest single loss. Its 5.41 uVrms alone would give 108.3 dB, and beside the modulator's own noise it leaves 106.1 dB. The cells' noise adds little, because at -60 dBFS few cells are in use. The transition charges cost 1.8 to 2.5 dB and the bounce another 0.4 to 0.5 dB, and the TIA's law takes a further 1.9 to 2.4 dB, so that nominal and all three samples at slow_hot (101.11 to 101.60 dB) miss the 102 dB row by 0.4 to 0.9 dB. Without the law the same runs read 103.0 and 103.8 dB, against 103.3 dB worst and 110.1 dB for the modulator alone from an earlier replay of the last sign-off run's model, which took its charges from the earlier edge deck.

## Conversion bench run time

The conversion bench used to power up from zero (150 us) and then play 141 clocks. At tt it took 2,145 s of CPU (`signoff sim signoff/ibadex.toml conversion --corner tt`, one other run beside it on the machine). A copy of that run folder stopped at 150 us took 226 s, so the power-up cost about a tenth and the clocks the rest, about 13.6 s a clock. Each clock had about 175 accepted time points, 80 of them around each clock edge, and the run needed 4.6 Newton iterations a point at about 13 ms an iteration, nearly all of it device evaluation.

Most of that was a setting that never took effect. In any analysis with XSPICE devices ngspice forces trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices" in every log) and ignores `option trtol`, so the deck's `option trtol=7` did nothing and the bench ran at trtol 1. Only `set xtrtol=7` reaches the analysis. In a 15-clock hand run it halved the time points (1,309 against 2,501), and the clock-period averages moved by at most 0.015 LSB during the 15-code lead-in step and 0.001 LSB after it.

The bench now works as follows:

- The run starts from the operating point with the supplies up and PGOOD high, so the filters are released and fully settled. Power-up is judged by the startup, powerup and matching benches.
- The operating point starts from `benches/conversion_nodesets.inc`, made by `make nodesets` from the settled end of the bench's own run at slow_cold. After the ramp one clock edge samples code 0, the clock stops low and the run goes on for 3 us, so its last point is the dump state of the start.
- The post script checks the bias lines, outputs and all 96 switch gates against `benches/state_windows.txt` at the first and the last point (dump in both), and `tools/ramp_levels.py --log` refuses a run whose operating point came from the transient fallback.
- Reset is held until the first clock edge at 1.07 us, the lead-in code -15 takes 8 clocks and the first measured code is sampled at 4 us. The levels, clocks per code and windows are unchanged.
- The deck sets `xtrtol=7`, uses the trapezoidal rule instead of the project's Gear integration, and turns on device bypass. Gear guards power-up runs against the false branch of res_xhigh_po, and this run no longer powers up; the rail check still covers every res_xhigh_po net.

Runs at tt, each beside one other run. The old bench and the row marked went through `signoff sim`, the others are hand runs of one run folder of the new bench:

| Run at tt | Newton iterations | CPU | Worst INL (LSB) | Full scale (V) | Power (mW) |
|---|---|---|---|---|---|
| old bench: power-up from zero, Gear, trtol 1 (`signoff sim`) | | 2,145 s | 0.0035 | 2.00047 | 3.2542 |
| operating point, Gear, xtrtol 7 | 64,696 | 1,032 s | 0.0036 | 2.00079 | 3.2545 |
| the same with bypass (through `signoff sim`) | | 897 s | 0.0070 | 2.00142 | 3.2546 |
| operating point, trapezoidal, xtrtol 7 | 47,869 | 847 s | 0.0037 | 2.00082 | 3.2538 |
| the same with bypass | 47,963 | 726 s | 0.0038 | 2.00109 | 3.2536 |

CPU times on this machine vary by about 15 % with its load, so the iteration counts are the firmer comparison. Starting from the operating point alone, with the old solver settings, raised full scale at slow_cold by 0.4 mV (1.9992 V in the last sign-off run, 1.99964 V here), most likely because the filters no longer hold the error they froze at their release (up to 0.7 mV on the lines, see Hold-off against line settling). Bypass adds another 0.3 to 0.6 mV, well inside the Newton tolerance on a 2 V output.

The final bench at the four corners (`signoff sim signoff/ibadex.toml conversion --corner CORNER`, two runs at a time, extracted array and schematic blocks):

| Corner | CPU | Levels | Worst INL (LSB) | Full scale (V) | Power (mW) |
|---|---|---|---|---|---|
| tt | 790 s | 33 | 0.0050 | 2.00114 | 3.2536 |
| slow_cold | 816 s | 33 | 0.0050 | 2.00003 | 2.6858 |
| slow_hot | 681 s | 33 | 0.0069 | 1.99965 | 2.5227 |
| fast_hot | 789 s | 33 | 0.0050 | 2.00255 | 4.0926 |

Every operating point converged without stepping, in 18 to 23 Newton iterations, and every state check passed. In the sign-off run of revision 477a4b9, with ten runs on eight cores, a run took 17.7 to 19.9 minutes of wall time, so the time-out is 40 minutes. The same run set the time-outs of startup (25 minutes against 12.1), matching (18 against 8.6), latch (10 against 5.0) and model (7 against 3.2).

### Start-up and matching benches

The start-up bench had the same ineffective `option trtol=7` and now sets `xtrtol=7`; it keeps Gear integration and its power-up from zero. The matching bench, which has no XSPICE devices and so already ran at trtol 7, now uses KLU like the other whole-circuit benches; it keeps its power-up from zero. Both were run before and after the change with `signoff sim`, each run beside one other:

| Run | CPU before | CPU after | Figures before | Figures after |
|---|---|---|---|---|
| startup at tt, PGOOD at 60 and 10 us | 1,003 s | 633 s | settling 63.141 us, gate-bulk 4.8840 V, final 2.001 V | 63.141 us, 4.8839 V, 2.001 V |
| startup at fast_hot, PGOOD at 60 and 10 us | 978 s | 666 s | 48.142 us, 5.0914 V, 2.0024 V | 48.140 us, 5.0912 V, 2.0024 V |
| matching at tt, samples 1 and 2 | 552 s | 341 s | sigma 0.24538 and 0.24023 %, steps 125.15 and 124.26 mV | 0.24556 and 0.24020 %, 125.15 and 124.25 mV |
| matching at slow_cold, samples 1 and 2 | 488 s | 298 s | sigma 0.2462 and 0.24052 %, steps 125.07 and 124.16 mV | 0.24634 and 0.24044 %, 125.07 and 124.16 mV |

A start-up run now takes about 5.3 to 5.6 minutes of CPU with its final operating point, and a matching sample about 2.5 to 2.8 minutes.

### Failures met

**Select lines low at the operating point.** d_cosim gives its outputs only from the first time point, so the operating point sees every select line low, which the drivers decode as dump like the selector's reset. The first nodesets came from the end of the run, where the lines are high, and with them the operating point at tt needed about 40 s of gmin stepping. Without the select lines' nodesets tt and slow_cold converged directly, but those of the drivers' inverted inputs (posb, negb), also the wrong way round, still sent slow_hot and fast_hot into gmin stepping, which ended in the false bias state (VONP 4.16 V, VONN 0.08 V, both outputs near 0.25 V at slow_hot). The state check refused both runs. `make nodesets` now leaves out both groups.

**Writing the operating point from inside the run.** A `stop after 1` breakpoint with `wrnodev` and `resume` would have written the operating point itself, but in a small deck the resumed run lost the reset that d_source gives at time zero, and the co-simulated selector came out unknown. The bench takes its nodesets from the end of the run instead.

**A fallback passed the state check.** `tools/state_check.py --log` counted operating points that came from the transient fallback but did not fail on them, so the static benches relied on their windows alone to catch one. It now fails on any fallback and on a log with no analysis. Run on the logs of the sign-off run of revision 477a4b9 (noise, latch, stability and conversion at every corner), it passes all 16, none of which had a fallback.
