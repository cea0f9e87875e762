# Stability and noise benches

## How the benches work

The stability bench measures every loop on the whole circuit, because the TIA loops need the array, the drivers and bias_gen as their loads and the bias loops need the array, the drivers and the TIA. Each loop is closed through a probe, which is a series voltage source from the load side (x) to the driving side (y) and a current source into x. One AC sweep with each source excited gives Middlebrook's voltage and current return ratios, and `tools/loop_gain.py` combines them into the loop gain T = (Tv·Ti − 1)/(Tv + Ti + 2) and takes the phase margin at its last 0 dB crossing. The TIA probes are swept four times at each code, with voltage and current injection in differential and in common mode.

| Loops | State | Sweeps | Band, 20 points a decade |
|---|---|---|---|
| TIA differential and common mode | code 0 (dump) and +16 (positive) | 4 a code | 10 kHz to 100 MHz |
| V-to-I, VCM buffer, VONP and VONN regulators | code 0 | 2 a loop | 1 kHz to 100 MHz |

The crossovers lie between 110 kHz and 1.7 MHz at the four corners. `loop_gain.py` fails when a loop gain does not start above 0 dB and end below it, so a crossover that leaves the band cannot pass unseen.

Every AC sweep in ngspice solves the operating point again. Without help the whole circuit needs about 3,100 Newton steps of gmin stepping (40 to 60 s of CPU), and at fast_hot both steppings fail and ngspice falls back to a transient operating point. Both benches therefore include a nodeset for every node except the inner nodes of the kit's poly resistors (`benches/stability_nodesets.inc`, `benches/noise_nodesets.inc`), and from these every operating point converges directly in 7 to 16 Newton steps at all four corners. `make nodesets` writes the files from the benches' own operating points at slow_cold, the one corner whose values start every other corner directly. Nodes that the +16 code moves follow the parameter `nodeset_positive`. The stability bench measures those states after `alterparam` and `reset`, which rebuild the circuit with the switched nodesets and also restore every source.

After every operating point, both its own and that of each sweep (kept by the option `keepopinfo`), the benches write VDDA, the bias lines, the virtual grounds, the TIA outputs and the six switch gates of every cell to a `state_*.txt` file in the run folder. `tools/state_check.py` compares them with `benches/state_windows.txt` and fails on any value outside its window and on any missing or garbled line. It also counts the operating points in the ngspice log that needed gmin or source stepping or the transient fallback. The post of each bench runs the state check first, and a post that exits non-zero voids the run, so a wrong state leaves the rows without a figure.

## Keeping the benches current

Nodesets only choose where Newton starts. A stale file costs time, and a start that leads into another solution of the circuit is caught by the state check. After a change to any netlist, run `make nodesets`. With stale nodesets each operating point falls back to gmin stepping, and the stability bench would take 15 to 25 minutes, well over its limit of 8.

The settling amplifiers have left bias_gen, and with them the PGOOD-low state and its two loops.

The windows of VGP, VCP, VGN, VCN, VONP and VONN hold the values of the four corners (bias_gen power-up decks) with about 0.3 V to spare either side. A railed regulator or an unbiased replica falls outside them. They do not see the release sequence, whose wrong state (shorts held with PGOOD high) leaves the DC bias as it is; the static benches converge directly from their nodesets, so they never reach the transient fallback that left the timer short of its end.

## Results

Figures from `signoff sim signoff/ibadex.toml BENCH --corner CORNER` with the committed decks. CPU is the user and system time of the whole `signoff sim`, post included.

| Corner | pm_deg | cm_pm_deg | bias_pm_deg (loop) | Stability CPU | vout_uvrms | Noise CPU |
|---|---|---|---|---|---|---|
| tt | 76.115 | 78.657 | 83.747 (V-to-I) | 1.2 min | 4.4384 | 0.31 min |
| slow_cold | 82.351 | 80.958 | 84.664 (VCM buffer) | about 1.0 min | 4.071 | 0.32 min |
| slow_hot | 74.938 | 78.682 | 77.247 (V-to-I) | 1.2 min | 5.4073 | 0.29 min |
| fast_hot | 69.497 | 75.767 | 78.094 (V-to-I) | 1.1 min | 4.8391 | 0.30 min |

Every run converged 23 (stability) or 2 (noise) operating points directly and kept all of them inside their windows. The phase margins agree with the previous bench to its printed digit. The noise at fast_hot is 4.8391 uVrms against 4.8408 from the transient fallback of the previous bench.

The time of the stability bench at tt, from ngspice's own counters in a copy of the run folder, 57 s in all:

| Part | Before | Now |
|---|---|---|
| Operating points | 28, 20 of them in the sweeps, each through gmin stepping (3,136 Newton steps and 40 to 60 s for one at tt) | 23, 299 Newton steps in all, 30 s |
| Sweeps | 8 of 321 points and 12 of 147 | 20 of 81 or 101 points, 10 s |
| Reading the deck and two resets | 6 s | 10 s |
| State files and the other commands | none | 7 s |

A profile puts most of an operating point's 1.3 s into ngspice's handling of 800 nodesets in the first Newton steps, whose cost grows with the number of nodesets times the number of nodes. The previous noise bench took 3.8 min at tt and 5.2 min at fast_hot (one run each). About 1.5 min of it went into the noise report, which compared each of 34,000 vector names with every other, and the rest mostly into two operating points through gmin stepping, or through the transient fallback at fast_hot.

Not run with these decks: the whole `signoff run` and `.ci/run`, crossed corners (`--at`), and the headroom and latch benches, which are static too but have no state check yet.

## Failures, causes and fixes

**Partial nodesets.** Nodesets on the ports alone (87 nodes), on the ports and switch gates (183) or on everything but bias_gen (670) still needed 3,066 to 3,145 steps of gmin stepping at tt. bias_gen's inner nodes with the ports converged in 27 steps, but each operating point then took 4.4 s against 2.5 to 3 s with the full set (scratch decks at tt). The benches set every node but the resistor inner nodes.

**Nodesets from tt fail at slow_cold.** From tt values the slow_cold operating point hit a singular matrix in the VGN filter chain (node fn6) and went to gmin stepping (about 3,000 steps), and `gshunt=1e-12` did not help and moved VCM by 7 mV. Values from slow_cold start all four corners directly, so the files come from slow_cold.

**KLU refused a nodeset.** With KLU, a nodeset on a node joined only to two voltage sources (the 0 V tap of the VCM loop) stopped the operating point with "KLU mode cannot create a new element". The tap was removed, and `loop_gain.py` takes the driving side as v(x) − 1 in the voltage run.

**+16 from the nodesets of code 0.** The operating points at +16 went to gmin stepping (3,336 steps). Leaving the nodes that the code moves free converged at slow_cold but not at tt. Those nodes now follow `nodeset_positive`.

**PGOOD low.** With PGOOD low the settling loops needed source stepping, and the next sweep with PGOOD high again needed gmin stepping, because nodes without a nodeset start from the previous solution. The PGOOD-low state has its own nodesets and runs on a fresh circuit.

**Words compared as vectors.** In ngspice `if $run = vdm` compares vectors, so a draft quietly measured the settling loops with PGOOD high. The bench compares words with `strcmp`.

**`wrnodev` after a sweep.** After an AC sweep it writes the real part of the last frequency point, not the operating point. Each state has its own `op` for the nodeset file.

**Shared sweeps for the TIA.** Exciting differential voltage with common-mode current in one sweep, and the reverse in another, was tried by superposing the four sweeps of the tt run, which is what the shared sweeps would measure. At code 0, where the circuit is symmetric, the margins match to 0.001 deg. At +16 the common-mode current drives the outputs apart (1.64 and 0.44 V/A at 10 Hz), the differential loop gain reads below 0 dB over the whole band and the common-mode margin reads 136 deg instead of 78.7. The bench keeps four sweeps a code.

**Voltage injection alone.** For the V-to-I, VCM and VONN loops it comes within 0.07 to 0.29 deg of the full result (tt), but VONP's voltage return ratio never falls below 10.9 dB and the settling loops need the current run. Every loop keeps both sweeps.

**The transient fallback at fast_hot.** The previous noise deck's operating point at fast_hot, dumped in a scratch run, had both filter shorts on with PGOOD high (shortp and shortn near 0 V), the release delay half charged (dly2 0.92 V instead of 3.31 V), filter taps far from their line (fp4 2.15 V against VGP 3.62 V), VONN 16 mV high and VGN 6 mV low. It passes `state_windows.txt`, which does not look at the release sequence. The benches no longer fall back. Windows on the release state belong with bias_gen's own windows.
