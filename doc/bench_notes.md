# Bench notes

## Conversion levels

The conversion bench powers up from zero with PGOOD at 10 us. bias_gen holds its filter shorts for 80 to 130 us after PGOOD, so the first measured code is sampled at 150 us (`RAMP_START` in `tools/code_vectors.py`, and `--start` in the bench's post line). The clock starts nine periods earlier. Reset ends after the first edge, a lead-in code of −15 is held for 8 clocks, and then every code from −16 to +16 is held for exactly 4 clocks. Each level is therefore reached by a one-code step and gets the same time to settle, the first one included.

Each level is taken from three averages over the last three whole clock periods of its code. The last window ends 0.45 period after the next code's sampling edge, just before that code reaches the switches on the falling edge. Every window holds one rising and one falling edge, so the switching glitch adds the same amount to all three. The settled level is then extrapolated with Aitken's delta-squared process. With A1, A2 and A3 the three averages and r = (A3 − A2)/(A2 − A1), the level is A3 + (A3 − A2)·r/(1 − r). A level whose last two averages differ by less than 10 uV counts as settled as it is. A level with |r| above 0.8 is not extrapolated and counts as failing, and `unsettled_levels` says how many there were.

The TIA settles with one dominant pole here, and r is the same for every code: 0.437 at tt and 0.53 to 0.54 at slow_hot. We checked the extrapolation on the previous bench's waveforms, which held +16 for 12 clocks. Extrapolated from its first 4 clocks, +16 lands 0.14 mV (tt) and 0.64 mV (slow_hot) below the average of its twelfth clock, that is 0.001 and 0.005 LSB.

| Run | levels_ok | worst_inl_lsb | fullscale_v | power_mw | CPU (min) |
|---|---|---|---|---|---|
| previous bench, tt | 33 | 0.084 | 1.99846 | 3.185 | 25.6 |
| previous bench, slow_hot | 33 | 0.184 | 1.99707 | 2.484 | 24.6 |
| this bench, tt | 33 | 0.0034 | 1.99825 | 3.182 | 24.8 |
| this bench, slow_hot | 33 | 0.0075 | 1.99676 | 2.476 | 23.3 |

All four are `signoff sim signoff/ibadex.toml conversion --corner CORNER` on the first circuit's bias_gen and a first sample time of 90 us, two at a time, with the other cores of the machine busy. The previous bench's figures come from its own post script, run by hand (see below). The post also prints `unextrapolated_inl_lsb`, the INL of the last-period averages alone (0.149 at tt and 0.323 at slow_hot). It is larger than the previous bench's INL (0.084 and 0.184) because the first level is now reached by a step down and all others by a step up, so their lags point opposite ways.

The step from reset to the lead-in is 15 codes and is slew limited for five to six periods (about 400 mV a period at tt and 315 mV at slow_hot in the previous bench's power-up to −16). The lead-in is 8 clocks long so that the first measured level sees only the small exponential tail of that step.

## Conversion run time

A conversion run costs about 128 time points a clock, and nearly all of them lie within a few nanoseconds of the two clock edges, so the cost follows the number of clocks. The bench plays 141 clocks (154 before) and lets steps grow to 160 ns, which halves the points of the quiet power-up. A run at tt makes 18,956 time points against 19,881.

CPU time per point nearly doubles when every core of the machine is busy. The previous bench took 24.6 to 25.6 minutes in the runs above, against 13 to 15 minutes in the sign-off run recorded under CPU time in the project overview. Run side by side with it, the new bench took 3 to 5 % less (23.3 to 24.8 minutes), so the 15-minute budget was not shown on this machine. `minutes` is 60, more than twice the longest run seen.

## Start-up with the co-simulated selector

The start-up bench runs the selector's RTL in d_cosim. `benches/startup_codes.txt` (made by `tools/code_vectors.py startup`) holds reset low until 12 us, then code +16, and the 16 codes of the burst from 210 us, each set half a period before its edge. The selector's own reset, its first +16 and the burst therefore act in the power-up run.

d_cosim runs Icarus only once in an ngspice process, so the final value comes from a second process. `tools/final_value.py` takes the run's own deck (`run.sp` in the run folder), drops its control blocks and appends `benches/startup_final.ctl`, which holds the select lines at +16 through the bridges and runs the operating point with PGOOD high. It runs in the same folder with signoff's `.spiceinit`, found through `SPICE_USERINIT_DIR`, and fails when that file is missing, when ngspice reports an error or when no final value is written. It prints `final_op_fallback`, which is 1 where the operating point needed ngspice's transient fallback.

| Run | settle_us | vgb_max_v | final_v | final_op_fallback | CPU a run (min) |
|---|---|---|---|---|---|
| tt, PGOOD at 60 us | 16.928 | 4.318 | 2.0001 | 0 | 6.8 |
| tt, PGOOD at 10 us | 16.929 | 4.454 | 2.0001 | 0 | 6.8 |
| slow_cold, PGOOD at 60 us | 22.779 | 4.409 | 1.9998 | 0 | 6.0 |
| slow_cold, PGOOD at 10 us | 22.783 | 4.409 | 1.9998 | 0 | 6.0 |

These are `signoff sim signoff/ibadex.toml startup --corner tt` and `--corner slow_cold` on the first circuit's bias_gen, each of which runs both rows. The CPU column includes the second process (35 to 60 s of it). settle_us and vgb_max_v agree with the project overview's results, which came from the bench that played the selector's modelled outputs.

## Failures and their fixes

**Post script replaced under running benches.** The two runs of the previous conversion bench ended without figures, because their post ran the rewritten `ramp_levels.py`, which no longer takes `--last-clocks` and `--average-clocks`. The post runs from the working tree when the simulation ends. The previous script was taken from the last commit and run by hand on both waveforms. A script that a running bench's post calls is now left alone until the run ends.

**Three simulations at once.** `signoff sim` runs a bench's rows in parallel by default, so the start-up bench at tt ran its two rows beside a conversion run. Use `-j 1` where the number of simulations is limited.

**Singular matrix in the final operating point.** At slow_cold the second process reports a singular matrix at `xdut.xbias.xcore.fp6`, a node of the VGP filter chain. Dynamic gmin stepping fails and true gmin stepping converges, with no transient fallback, and the value agrees with the transient at 205 us within 0.2 %. The bench's check at 205 us would catch a wrong operating point there.

**Final operating point at slow_hot and fast_hot.** With the present bias_gen the second process's operating point failed gmin and source stepping at slow_hot and fast_hot, fell back to a transient operating point and lost the bridges' levels, so every cell dumped and the final value read 0 V; the bench then failed its 205 us check although the output had settled at 2.0000 and 2.0022 V (sign-off run of this revision that was stopped once this showed). The run now writes its node voltages at its end (`wrnodev end_state.ic`), where the burst has left it at +16 with PGOOD high and the filters released, and `tools/final_value.py --start` turns them into nodesets of the final deck. KLU refuses a nodeset on a node whose matrix entry it did not allocate and aborts ("out of memory"), so the final deck drops `.option klu`. Repeated by hand in the run folders, the final values were 2.00239 V (fast_hot) and 2.00011 V (slow_hot) with no fallback, against 2.0022 and 2.0000 V in the transient at 205 us.

