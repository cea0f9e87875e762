Design review findings
======================

The plan was reviewed before any circuit was drawn, and a second reading of the plan added three cases.
The first circuit was then reviewed as built (R1 to R7), the changed plan once more (P1 to P5), and the
changed bias generator once more, against the requirements alone (V1 to V3). The behavioural model then
found two more cases in the switch drivers (M1, M3) and one in itself (M2). Last, the built specification was
reviewed as a whole (D1 to D10), against the inputs that a car gives it rather than those that are easy to
simulate. D1, D3, D5, D7 and D8 stand open below with the repair they need.
Each row gives the failing case, its severity, what was done about it and the run that covers it.
Runs named here are benches of ``signoff/ibadex.toml`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filters were released before VGP and VGN settled, and the start-up bench took its final value from its own end, so a 13 % low output read as settled.
     - high
     - PGOOD rises at 60 us, the shorted lines settle within 40 us of VDDA reaching 4.5 V, the final value is an operating point of the same deck with PGOOD high, and the bench fails when the output at 205 us is outside the 1 % band.
     - ``startup`` at every corner (``settle_us``, ``check_in_band``)
   * - 2
     - PGOOD at VDDD levels could not turn the filter shorts off at fast_hot, and a rail-to-rail gate would have put 5.5 V across the short's gate and bulk.
     - high
     - Each short has its own n-well on its replica-side terminal; its gate is driven by a split-rail stage between VSSA and VONN or VDDA.
     - ``startup`` (``settle_us``, ``vgb_max_v``) at slow_cold and fast_hot
   * - 3
     - A 400 us start-up run with the clock running cost about 14 minutes, and CI did not fit on two cores.
     - high on 2 cores
     - The clock stops once +16 is registered and restarts for a 16-clock burst at 210 us; each bench sets ``minutes``; the planted faults are aimed at the short benches (power-up, model, selector).
     - the CPU time of each bench, recorded in the README
   * - 4
     - ngspice drops res_xhigh_po's temperature coefficient, so at -40 C the degeneration drop is 18 % larger on silicon than in any bench.
     - medium
     - V_RD is 0.85 V at 27 C, sized for 1.04 V at slow_cold; an own operating-point run lengthens R_deg by the kit's coefficient and lists the V_DS margin of every cell device.
     - ``headroom`` at slow_cold (``make headroom``)
   * - 5
     - At code +16 the positive pointer does not move, so no switch edge happened at full supply.
     - medium
     - A 16-clock burst alternating +16 and -16 closes the start-up run; ``vgb_max_v`` covers the whole run.
     - ``startup`` at fast_hot
   * - 6
     - Only one loop of bias_gen had a stability figure.
     - medium
     - Every amplifier loop of bias_gen is broken with its real load; ``bias_pm_deg`` is the smallest margin.
     - ``stability`` at every corner
   * - 7
     - res_xhigh_po makes no thermal noise in ``.noise``, so a model fed by it would be 0.7 dB optimistic.
     - medium
     - The model adds 4kT/R where a lone kit resistor reads less than half of it.
     - ``model``, whose lone-resistor deck finds res_xhigh_po at under 0.2 % of 4kT/R at every corner
   * - 8
     - A fully-on nfet_g5v0d10v5 in triode reads negative or undefined noise, which would lower the noise figure unseen.
     - medium
     - The noise bench fails on any negative or non-finite contribution and prints its five largest. The case did occur (177 devices at tt), and every NMOS that is on at DC was lengthened until its noise reads finite at every corner.
     - ``noise`` at every corner; ``tests/test_noise_report.py``
   * - 9
     - With no DC path at the virtual grounds except R_fb, both TIA outputs can latch at VDDA with the input pair off, and the start-up bench hides it because +16 frees the pair.
     - high
     - A start-up device in the TIA restores the first stage when both inputs are near VDDA.
     - ``latch`` at every corner (code 0, outputs started at VDDA)
   * - 10
     - A rise/fall delay difference of the select lines changes every switching cell's on-time, and the number of switching cells is nonlinear in the code; 38 ps already gives -90 dB of HD3.
     - medium
     - Each switch driver holds its gates in a latch that follows the decode only while CLK is low, so the switches move on the falling clock edge, half a period after the selector's own edges, and the selector's rise/fall difference no longer reaches them.
     - not simulated yet: its effect on THD+N needs the model, and the driver's remaining edge timing stands in the pending list for it
   * - 11
     - PGOOD raised like an ordinary power-good about 10 us into the ramp releases the filters long before VGP and VGN settle, and they then settle through the filter RC for milliseconds.
     - high
     - bias_gen releases the filters in two steps after PGOOD rises: its settling amplifiers run on for 8 to 14 us and the shorts open 16 to 28 us after PGOOD, so PGOOD may rise as soon as VDDA is up. The port table says so.
     - ``startup_early_pgood`` (PGOOD at 10 us, slow_cold) and ``startup`` (PGOOD at 60 us)
   * - R1
     - res_xhigh_po's false branch near 1 kV caught resistor-only nodes in power-up (cnt at -1,268 V, the VCM divider taps at -3 kV).
     - high
     - The VCM divider and the release rails are res_high_po, each noise filter is one straight device, and every node on a res_xhigh_po has a junction that keeps it between the rails. The same check then found a cell's source node at -1,545 V, so the cells and the bias stacks carry a small off MOSFET on each degeneration node.
     - ``rail_nodes.inc`` in every power-up bench (``matching``, ``powerup``, ``startup``, ``conversion``) voids the run when a res_xhigh_po net leaves the rails by 0.5 V; ``tests/test_rail_nodes.py``
   * - R2
     - The dump node ran away in power-up (VCM at 0.7 V or 4 V), and the regulators and the release sequence hung on it.
     - high
     - VCM has a class-AB driver; the VONP and VONN sensing switches drain into the rails; the release logic runs from rail60 and rail40, made from VDDA alone.
     - ``powerup_skew`` (slow_cold and fast_hot, start-up pairs 4 sigma either way), ``matching_fullscale`` in every sample, ``make powerup-sweep``
   * - R3
     - The filter release froze 6 % errors of VGP in two samples.
     - high
     - The settling amplifiers are gone; the lines settle through the replicas, and a hold-off of 80 to 130 us after PGOOD (res_high_po and MIM from rail60) opens the shorts once they are within 1 mV. A bias_gen deck read at most 0.73 mV between released line and replica.
     - ``matching_fullscale`` (10 of 10 samples within 2 %), ``startup_early_pgood``, ``make powerup-sweep``
   * - R4
     - The conversion bench held the end codes longer than the others, so the middle levels lagged 0.1 to 0.17 LSB.
     - medium
     - Every code is held 4 clocks, the first reached by a one-code step like every other, and each level is extrapolated from three whole-period averages.
     - ``conversion`` (worst INL 0.003 LSB at tt and 0.008 at slow_hot on the first circuit's bias); ``tests/test_ramp_levels.py``
   * - R5
     - CI did not fit two cores: stability 10.5 to 22.9 and conversion 13 to 15 minutes a run.
     - high on 2 cores
     - Stability and noise start every operating point from nodesets and converge directly (1.1 to 1.2 and 0.3 minutes a run). Conversion was not brought under its 15 minutes (23 to 25 on a busy machine).
     - CPU table in the README; ``.ci/run`` timing on eight cores; the two-core time is estimated, not measured
   * - R6
     - Static benches accepted any operating point.
     - medium
     - Noise and stability write the state of every operating point and ``tools/state_check.py`` checks it against ``benches/state_windows.txt``, bias-line windows included; headroom now powers up and fails unless the shorts are open and the unit current is within 2 %.
     - ``noise``, ``stability``, ``headroom``; ``tests/test_state_check.py``, ``tests/test_headroom.py``
   * - R7
     - The start-up bench played modelled selector outputs.
     - low
     - The start-up bench runs the selector in d_cosim and takes its final value from a second ngspice process of the same deck.
     - ``startup``, ``startup_early_pgood``; ``tests/test_final_value.py``
   * - P1
     - No hold-off between PGOOD and the opening of the shorts.
     - high
     - The hold-off timer above, from rail60, which the bias does not set.
     - ``startup_early_pgood``
   * - P2
     - Folded degeneration resistors would bring back resistor-only nodes.
     - high
     - Each R_deg is one straight device in the drawn array, with its guard MOSFET beside it.
     - ``signoff/dac_array.toml`` (LVS); the rail check names the extracted array's nets
   * - P3
     - The short drivers ran from VONN, which the bias sets.
     - medium
     - The VGN short is driven from rail60, the VGP short by a split-rail stage between rail40 and VDDA.
     - ``powerup``, ``gate_bulk``
   * - P4
     - The CPU column understated conversion, stability and noise.
     - medium
     - As R5.
     - CPU table in the README
   * - P5
     - A count such as 38 of 40 stopped nothing.
     - medium
     - ``make powerup-sweep`` counts 40 samples at each corner and exits non-zero on a miss, and CI powers up with the start-up pairs skewed.
     - ``make powerup-sweep`` (counts in ``doc/design_notes.md``), ``powerup_skew``
   * - V1
     - The class-AB VCM driver oscillated near 6 MHz once it sank 30 to 50 uA (phase margin -34 degrees at 50 uA, slow_cold).
     - medium
     - A second Miller capacitor with its zero resistor on the sink gate. The loop keeps 97 to 120 degrees from 0 to 50 uA of sink at tt and slow_cold in a loop-gain deck of bias_gen with 16 cells and a load current on VCM.
     - that deck, not a bench; ``stability`` measures the VCM loop at the balanced load only
   * - V2
     - VCM runs to about 0.63 VDDA during the supply ramp (3.39 V peak at fast_hot) before the cells carry current.
     - low
     - None: the cells are off while it happens and VCM is within 25 mV 5 us after the ramp.
     - ``powerup`` (VCM within 2 % at the end), ``startup``
   * - V3
     - The shorted lines reach 1 % 37 to 72 us after VDDA reaches 4.5 V, not within the plan's 40 us.
     - low
     - None in the circuit: the hold-off covers it. The plan's value for this settling is out of date.
     - ``startup_early_pgood``
   * - M1
     - The switch drivers turned a dump switch off about 0.5 ns later than an INP or INN switch, because the sink ring's dump pull-up was its weakest. Transitions into and out of dump then move unequal charge, their number follows the code, and the model read THD+N of -69 to -77 dB against -90 dB.
     - high
     - Equal ring pull-ups, and the preference for dump at a held-high clock moved to a slightly wider dump stack, trimmed so that the asymmetry is near zero at tt and slow_hot (three attempts in the design notes).
     - ``model`` (``thdn_db``, ``edge_asymmetry_iu_ns``) at every corner with three samples
   * - M2
     - The model's block deck had one switch driver, and its mismatch stood for all 16 cells, so one unlucky driver moved every cell's edges the same way. Six of the twelve mismatch samples of the sign-off read -84.5 to -89.3 dB, though twenty draws of that driver average -0.005 I_u ns of asymmetry with a spread of 0.041.
     - medium
     - The edge deck holds all 16 drivers and cells, and each cell takes its own driver's charges.
     - ``model`` (``edge_asymmetry_sigma_iu_ns``, ``thdn_db``) at every corner with three samples
   * - M3
     - All 16 drivers switch on one clock edge and take their gate charge from VONN and return it into VONP. At fast_hot VONN - VONP fell by 90 mV with every cell switching, every source switch turned on 1.6 to 2.6 ns late, and the asymmetry moved from -0.011 to -0.214 I_u ns. The number of cells that switch follows the code, and an estimate gave -75 dB.
     - high
     - A 12.5 pF MIM capacitor across VONN and VONP in every driver (200 pF in all). The model times one driver alone and with the other 15 drivers' currents copied onto the shared lines, and adds the difference for every cell that does not switch.
     - ``model`` (``thdn_db``, ``edge_asymmetry_alone_iu_ns``, ``edge_asymmetry_copied_iu_ns``) at every corner with three samples; ``stability`` for the bias loops with the larger load
   * - D1
     - VDDA ripple reaches the output once cells are in use: at +16 it moves the differential output by 4.35 mV per volt at 1 kHz and 20 kHz (47 dB of rejection, 124 dB at code 0). Source-side res_xhigh_po bodies on VSSA and the VGP bus's capacitance to the substrate couple VDDA into I_u.
     - high
     - Open. Source-side resistors (R_deg, replicas, the VGP filter) get their bodies on VDDA in the schematic and the drawn array, the VGP line a shield to VDDA, and an own PSRR row at codes 0, +16 and -16, 1 and 20 kHz.
     - open; no bench puts ripple on a supply yet
   * - D2
     - Under the modulator's own code stream the virtual grounds swing 71 to 118 mV peak to peak (tt to fast_hot), where the PMOS input pair compresses by several percent, and no row saw it.
     - high
     - The TIA's input pair runs at 40 uA with 5 pF Miller capacitors and 24 kOhm zero resistors, and 60 pF of MIM sits across INP and INN, so the code steps are held about six times better. A new code-stream bench plays the modulator's own codes through the whole circuit near a zero crossing and near the peak (8.6 to 16.4 mV peak to peak at the four corners in the runs that chose the sizes), and the model takes the input pair's tanh law and the virtual grounds' step response from a TIA deck of its own, with its predicted swing printed beside the bench's.
     - ``code_stream`` at every corner (``code_stream_swing``); the model's TIA law and ``vg_pp_mv_model``
   * - D3
     - A stopped clock (high or low), a lost VDDD or RST_N with CLK high leaves the last code at the output: +16 stays at +2.001 V 19 us after the clock stops high and the selects ask for dump.
     - high
     - Open. A clock-loss detector from VDDA and the fixed release rails, needing neither VDDD nor the bias lines, forces every cell to dump within 10 us, with a bench for each case.
     - open
   * - D4
     - THD+N at ff, 125 C and 4.5 V, a point no sign-off corner takes, reads -93.9 to -94.4 dB with three mismatch samples, 3.9 dB inside the limit.
     - medium
     - None in the circuit: the limit holds. ``make crossed`` runs the model with three samples at the four crossed corners and the results are recorded; an ISI-resilient selector mode is the lever for the stretch.
     - ``make crossed`` (README, crossed corners)
   * - D5
     - The VCM driver's stability is shown only at balanced load, and the power-up benches judge VCM by an average that hides an oscillation.
     - medium
     - Open. The VCM loop opened at +50 and -50 uA of load at every corner inside ``bias_pm_deg``, and VCM's peak-to-peak checked in the power-up benches.
     - open; V1's scratch deck at tt and slow_cold only
   * - D6
     - The proof cost about 305 CPU-minutes, 134.8 minutes on two cores, past CI's 120-minute limit.
     - high on 2 cores
     - Faster model (150 to 199 s of CPU a run), conversion, start-up and matching benches; about 178 CPU-minutes with the code-stream bench. ``.ci/run`` took 94.3 minutes pinned to two cores and 36.1 on six, so the two-core aim of 85 minutes and the model's 2 minutes are still open.
     - CPU table and both timings in the README
   * - D7
     - The model's noise row compares two ``.noise`` runs of the same TIA at code 0, so it agrees by construction; the per-cell noise that sets THD+N's floor is not compared with the transistors in CI.
     - low
     - Open. An own row comparing the model's noise at code +8 with a whole-circuit ``.noise`` at +8 plus 4kT/R for the silent resistors, within 1 dB.
     - open; the review's own run at +8 read 0.80 against 0.76 uVrms a cell
   * - D8
     - The datasheet called its source the extracted array while its status said schematic, and gave no dynamic range in dB.
     - low
     - Partly: the datasheet gives the dynamic range at -60 dBFS beside the zero-code noise. Open: Source naming what is drawn and what is schematic, PSRR and the clock-loss behaviour.
     - open
   * - D9
     - The power-up sweep counts 158 of 160, both misses voided by one-point res_xhigh_po excursions at fast_hot; sample 10's was on the bias generator's replica stack xpa3, not on a cell as the pending list said.
     - low
     - The pending row names the node rightly and keeps the best count.
     - ``make powerup-sweep``; ``signoff/pending``
   * - D10
     - The dynamic range a user measures (-60 dBFS tone, tone removed, referred to 2 V peak) read 103.3 dB worst in the model against 102 dB, before the TIA's large-signal law, while the zero-code noise alone reads as 108.3 dB.
     - high
     - The model prints ``dr_db`` with the TIA's law, an own row holds it at 102 dB wherever THD+N runs, and the design notes list where the dynamic range goes, contributor by contributor.
     - ``model`` (``dynamic_range``) at every corner with three samples
