# Design notes

## Budgets reached

The plan's budgets against what the circuit reached. Sign-off figures are from the `.ci/run` of this revision on a clean clone (array extracted, other blocks schematic); block figures marked scratch come from block decks run while designing, at tt unless a corner is named.

| Budget | Plan | Reached |
|---|---|---|
| Cell headroom margin at slow_cold, R_deg at silicon value | 0.31 V | 0.216 V smallest V_DS - V_DSAT of a conducting cell device (headroom bench, powered up, extracted array) |
| Zero-code noise, slow_hot | 8.5 uVrms | 5.41 uVrms (noise bench); TIA alone 2.88 uVrms (scratch, ideal bias) |
| Unit-current sigma | 0.24 % | 0.216 % mean of 10 samples, 0.17 to 0.28 % a sample (matching bench) |
| Power at 5.0 V, 27 C | 4.6 mW | 3.25 mW whole circuit (conversion bench) |
| Full-scale accuracy | 2 % | 0.05 % worst at a corner, 1.9990 V at slow_hot (conversion bench); 0.6 % worst sample (matching bench, 124.26 mV) |
| Gate-bulk | 5.5 V | 5.09 V at fast_hot (startup bench), the VGP short held at the end of the ramp |
| TIA phase margin, differential and common mode | 55 and 45 deg | 69.5 and 75.8 deg at fast_hot (stability bench) |
| bias_gen loop margins | 45 deg | 77.3 deg, V-to-I loop at slow_hot; VCM driver 91 to 98 deg (stability bench) |
| Lines within 1 % while shorted, after VDDA reaches 4.5 V | 40 us | 37 to 72 us (scratch bias_gen decks); the hold-off covers it |
| Released line against its replica | 2 mV | 0.73 mV at most (scratch bias_gen decks, four corners) |
| CPU a run | conversion 15, stability 3, noise 2 min | conversion 36 to 41, startup 7 to 10, matching 3.5 to 4.5, stability 1.1, noise 0.4 to 0.5 min; `.ci/run` 44 min on 8 cores |

## Power-up sweep

`make powerup-sweep` powers up 40 mismatch samples at each corner with every select line at +16 (`sweeps/powerup.toml`, bench `powerup`, seeds 1 to 40) and counts a sample as right when full scale is within 2 % of 2.00 V, VCM within 2 % of VDDA/2 and the shorts open at 160 us, and the run is not voided by the rail check.

| Run | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| trapezoidal integration, full sweep | 38 of 40 | 38 of 40 | 40 of 40 | 38 of 40 |
| Gear integration, the six voided samples repeated from their run folders | 2 of 2 | 2 of 2 | | 2 of 2 |
| Gear integration, rerun of the full sweep (stopped) | 16 of 16 | not reached | not reached | not reached |

In the first run all 160 samples came up right at the end; the six misses are runs voided by one-point excursions to several hundred volts during the ramp (see Power-up under mismatch). The full rerun under Gear integration is still to be made, so the sweep stands in `signoff/pending`.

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
| ff, -40 C, 5.5 V, passives high | 2.0016 / 2.0010 | 1.70 | fails | 82.7 / 81.1 / 97.5 | 0.223 |

Every power-up came up right with the start-up pairs skewed 4 sigma either way, VCM within 0.72 % and no res_xhigh_po net off the rails. The headroom bench lengthens R_deg by the -40 C coefficient at every corner, which is pessimistic at 125 C.

**Noise bench at ff, -40 C, 5.5 V.** The kit's thermal noise of the write stack of every switch driver (xsnd_write and xsnd_data, L 0.5, fully on in triode with the gate at VDDD = 1.98 V) reads nan, 64 contributions in all, and the bench fails as it should. Without them the total is 4.15 uVrms. Lengthening the stack to L 1 at twice the width would keep the drive and should read finite, but it doubles the load on the write line and moves the driver's overlap timing, which the conversion bench would have to show again. It is listed in `signoff/pending` instead.

### Switch driver

**Static level shifter into the floating domain.** A PMOS-cascode latch and a PMOS-only shifter followed by a NAND stage both failed, because the switch-gate domains are only a little wider than two PMOS thresholds, so the cascode floor is no valid low. The first working driver held each of the six gates in a latch written in a short window after each falling clock edge.

**Overlap too small.** That first driver overlapped the source-side switches by only 0.335 ns at tt because the latch PMOS was too strong (L 1). L 2 on the source side and L 1.5 on the sink side gave 0.93 and 1.22 ns.

**Current out of VONP.** The first driver wrote its source-side latches below VONP, and the p-well junction then drew about 8 uA on average and 150 uA peaks out of VONP, which bias_gen can only sink. The driver now holds its state on the sink side alone, in a ring of three NAND gates, and pulls each source gate down to VONP with an NMOS driven by the sink gate of the same code, so current only ever flows into VONP. The new source gate falls before the old one rises, which gives make-before-break. The driver went from 98 to 55 devices, and the 16-driver scratch bench went from 3.1 to 2.0 s of CPU a clock.

**Clamped write into a source-side ring.** A first try at the new driver wrote a source-side ring through a clamp PMOS, whose threshold with its bulk on VDDA is about 1.7 V, so the node stopped near VONP + 1.7 V and the ring never flipped. The source side has no state now.

**Weak source pull-down.** With the pull-down at W 4 and VONP at 1.98 V, 16 simultaneous pulls bounced VONP and one source turn-on took 6.7 ns. It is W 6, five times the pull-up.

**Metastable ring.** With symmetric pull-ups the ring's operating point sat at mid-rail and drew 40 to 70 uA a driver from VONN. The three pull-ups now differ, so a ring that is not written settles in dump.

**Latches undefined at DC.** Written only in a window after the falling edge, the latches had no defined state in an operating point with the clock stopped, and the whole-circuit operating point put every switch gate at its metastable level (source gates at 4.40 V, sink gates at 0.29 V at tt), which made the static benches meaningless. A `.nodeset` from the bench cannot help because ngspice rejects a top-level `.nodeset` on a hierarchical node. The ring is now written for the whole low phase of CLK, so a clock held low sets every gate from POS and NEG. The switches still move on the falling edge, and the ring closes on the rising edge one inverter delay before the selector's new outputs arrive.

### TIA

**Flicker of the first-stage loads.** With loads at L 8 each load gave 2.54 uVrms at slow_hot and the TIA's own noise was 4.1 uVrms. At L 16 each gives 1.45 uVrms and the TIA 2.88 uVrms (scratch `.noise`, ideal bias).

**Common-mode margin after the longer loads.** The longer loads added gate capacitance on the 2:1 CMFB mirror node, and the CM margin fell to 57 degrees at fast_hot. A 1:1 mirror at 10 uA a branch, with the error pair at gm/ID 8, gives 76 degrees or more.

**Outputs latched at VDDA.** With both outputs started at VDDA and no start-up device, they were still at 4.98 V (tt) and 4.48 V (slow_cold) after 20 us. Two PMOS devices from the tail into the first-stage outputs, gated by the bias diode, now pull the outputs back within 3.1 to 4.8 us at every corner and carry no current in normal operation.

**Settling against the 2.5 us target.** Settling to 0.1 % takes 6.9 R_fb C_f, 2.77 us at tt with the planned 20 pF. C_f stays at the plan's value, and the conversion bench averages each level late enough for 0.1 LSB.

**Impact ionisation at fast_hot.** The PMOS devices pass about 20 % extra drain current from the well at 3 V of V_SD, differently in the input and CMFB pairs, so the output common mode sits 22 mV below VCM. This moves the virtual grounds 22 mV away from DUMP, which changes a cell's current negligibly, so it is left.

### Benches and simulation

**Noise of fully-on thick-oxide NMOS.** The whole-circuit `.noise` at code 0 (tt) listed 177 nfet_g5v0d10v5 devices with a NaN contribution, and ngspice's total of 4.44 uVrms silently left them out. The kit's thermal noise for this device goes negative in triode at high gate overdrive: at V_DS 50 mV and tt it is NaN for L 0.5 from V_GS 3.2 V (2.3 V for W 5) and for L 1 at 5.0 V, and at ss and -40 C from about 2.0 V at L 0.5, 2.5 V at L 1 and 3.3 V at L 2. The devices were the latch, buffer and output NMOS of every switch driver and a few switches in bias_gen, all on at DC with V_GS of 3 V or more. Every NMOS that is on at DC now has a length for which its gate drive stays inside the finite region at every corner (L 4 in bias_gen, L 2 or L 1 in the driver), and the bench at tt lists no bad contribution.

**Noise analysis without an AC input.** ngspice aborts `.noise` with "Too many iterations without convergence" when its input source has no AC value, which looked like a convergence failure. The bench sets the AC value of the reference source just before the analysis, so that no loop-gain run sees it.

**Transient cost of the whole circuit.** About 2,300 MOSFETs cost about 70 ms a time point, so a clock period with its two bursts of edges costs about 7 s, and XSPICE lowers trtol to 1, which triples the time points. The conversion bench restores trtol 7, lets steps grow to 50 ns between edges, uses KLU, and plays 4 clocks a code instead of 8. Each level is averaged over the last clock before the next code reaches the switches, 2.95 to 3.95 periods after its own switching (2.4 to 3.2 time constants of the TIA), so every level lags by about 0.1 LSB, and the end codes are held longer so that full scale is taken settled. The worst INL of the sign-off run is 0.18 LSB.

**Loop-breaking views hidden from the sign-off.** The stability bench instantiates bias_gen_core, tia_amplifier and tia_feedback, which live inside the listed cells' files, and the sign-off supplied only the cells it could trace. They are listed as their own cells with the same schematic files.

**The co-simulated selector runs once.** Icarus through d_cosim cannot restart in the same ngspice process ("This VVP simulation has already run"), so a deck that needs an operating point after its transient cannot keep the selector in the loop. The start-up bench therefore plays the selector's outputs for its sequence from the selector's Python model (`tools/dwa_model.py`), and its final operating point holds the select lines with the bridges.

**XSPICE sources lost after the transient fallback.** At fast_hot the whole-circuit operating point fails gmin and source stepping and ngspice falls back to a transient operating point. After that the code source of the conversion bench never produced an event, the selector stayed unknown, every cell dumped, and the ramp read 2 levels and 0 V of full scale (first full sign-off run). The conversion bench now powers up from zero (supplies ramp in 10 us, PGOOD at 10 us, clock from 40 us) and needs no operating point.

**`altermod` takes one parameter at a time.** With three parameters on one line ngspice changed none of them and said nothing, so the start-up bench's final operating point at fast_hot still dumped every cell and read 0 V. Each parameter now has its own line.

**Matching samples with a broken bias.** The matching bench first took 17 operating points per sample; with mismatch some of them met a numeric overflow in the res_xhigh_po body expression during gmin stepping ("out of range for ^"), which voids the run, and one (sample 7) settled into a wrong state. Powering up from zero instead removed the overflow, but in 4 of 10 samples at tt bias_gen came up wrong: in sample 8, 20 us into the run, VONP sat at 4 mV, VONN at 2.0 V, VGN at 4.07 V and VCP at -1.14 V, and the cells hardly steered. The other six samples give 0.15 to 0.23 % (same run). A start-up that holds under mismatch is still to be found, so the matching row stays open.

**Stability run time.** Every `ac` in ngspice solves the operating point again, and the whole circuit needs 20 to 40 s of gmin stepping for each. The bench runs 20 loop-gain sweeps (8 for the TIA, 12 for bias_gen), about 10 minutes of CPU, far over the 1 minute planned. Its time-out is 30 minutes.

**Gate-bulk probe ran before the transient.** The generated gate-bulk probe of the start-up bench carries its own `.control` block, and included above the bench's block it ran first, on no data. It is now included after the bench's block and selects the transient plot.

**First time point after a `uic` start.** The settling script refused the start-up waveform because ngspice's first point after a `uic` start lies 0.1 ns in, not at 0. It now accepts a first point within the first microsecond and still refuses a waveform that starts later.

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

Every operating point converged without stepping, in 18 to 23 Newton iterations, and every state check passed. The time-out is 30 minutes.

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
