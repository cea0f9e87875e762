# IBADEX

IBADEX is the digital-input front end of an automotive Class-D audio amplifier on SKY130. A 33-level code (−16 to +16) is spread by a data-weighted-averaging selector over 16 tri-level current cells, and a transimpedance amplifier (TIA) turns their current into a differential voltage of ±2.00 V at full scale for the amplifier's loop filter. Its headline target is 102 dB of dynamic range over 20 Hz to 20 kHz, referred to 2 V differential peak, at the worst corner.

Analog runs on g5v0d10v5 devices from 4.5 to 5.5 V, the selector from 1.62 to 1.98 V, and the design covers −40 to 125 °C. Every block is at transistor level and simulated as a whole. The 16-cell array is drawn, checked in Magic and netgen and simulated from its extraction in every bench; the other blocks are schematics. A behavioural model in Python takes the cells' currents, their switching charges, the noise and the TIA's large-signal law from block simulations at each corner and gives THD+N and the dynamic range at -60 dBFS, a code-stream bench plays the modulator's own codes through the whole circuit, the selector has its own testbench, reset test and OpenROAD flow, and `doc/datasheet.md` describes the IP for integration. The results table says what is met and what is not.

```
          VREF   PGOOD
            |      |
        +---v------v---+  VGP VCP VGN VCN VONP VONN VCM IBT
        |   bias_gen   |------------------------------------+
        +--------------+                                    |
 CODE   +----------+ POS[15:0] +---------------+ 96 gates +-v---------+ INP  +-----+ OUTP
 CLK -->| selector |---------->| switch_driver |--------->| dac_array |----->| tia |----->
 RST_N  |  (DWA)   | NEG[15:0] |     x16       |          | 16 cells  | INN  +-----+ OUTN
        +----------+           +---------------+          +-----------+ DUMP=VCM
```

## How it works

Each unit cell has a PMOS source and an NMOS sink of I_u = 3.125 uA. Both are weak-inversion devices with a cascode and a res_xhigh_po degeneration resistor of about 272 kOhm, so the resistor sets the cell's noise and matching. Three PMOS and three NMOS switches, working as a second cascode, steer the source current to INP, INN or the dump node and the sink current from INN, INP or the dump node. A positive code connects |c| sources to INP and their sinks to INN, a negative code the other way round, and every other cell dumps into VCM. The differential output is 2·c·I_u·R_fb, so with R_fb = 20.0 kOhm one code step is 125 mV and +16 gives +2.00 V. At code 0 no cell touches the virtual grounds, so the output noise is that of the TIA and its two feedback resistors.

bias_gen forces VREF across R_bias = 4.8·R_fb, built from the same 4.0 kOhm units as R_fb, and feeds the reference current into replica cells that set the cell gate lines. Full scale is therefore 8·VREF·R_fb/R_bias and does not depend on the resistor corner. The gate lines pass through RC noise filters (177 MOhm and 100 pF a line) that are shorted while PGOOD is low and for a hold-off of 80 to 130 us after it rises, timed by res_high_po and a MIM capacitor, so that the lines have settled through the replicas before the shorts open. The release logic runs between VSSA and 0.6 VDDA and between 0.4 VDDA and VDDA, two rails made from VDDA by a divider, so, while PGOOD is low, the shorts are held from the first volt of the ramp whatever the bias is doing. VCM, the dump node, has a class-AB driver that takes the difference between 16 sources and 16 sinks while they come up. Every node on a res_xhigh_po resistor also holds a junction that keeps it between the rails, because the kit's model of that resistor has a false branch near 1 kV that a power-up simulation can fall into. The switch drivers decode POS and NEG and hold each switch gate in a latch of its own domain (VSSA to VONN for the NMOS switches, VONP to VDDA for the PMOS switches), so that the switches move on the falling clock edge and not with the selector's own edges. All 16 drivers switch on that one edge, and each carries a 12.5 pF MIM capacitor across VONN and VONP, so that the charge they move between the two lines does not bounce them. The TIA is a two-stage Miller amplifier with continuous-time common-mode feedback and a start-up path that frees it if both outputs ever reach VDDA. The modulator moves the code by up to three steps every clock. The TIA runs 40 uA through its input pair with 5 pF Miller capacitors, and a 60 pF capacitor across its virtual grounds takes the fastest edges, so INP - INN stays within about 15 mV peak to peak under the code stream (`code_stream` bench), well inside the input pair's linear range.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 4.5 to 5.5 V | analog supply and ground |
| VDDD | supply | 1.62 to 1.98 V | selector and switch-driver logic |
| VREF | input | 1.200 V | reference from the bench, loaded by an amplifier input |
| PGOOD | input | VDDD logic | low shorts the bias noise filters, high releases them; it may rise once VDDA has reached its final value, and bias_gen holds the shorts for a further 80 to 130 us while the lines settle; a missing VDDD reads as low; it must be low whenever VDDA is below 4.5 V |
| CLK, RST_N | input | VDDD logic | 3.072 MHz clock, asynchronous active-low reset |
| CODE[5:0] | input | VDDD logic | two's complement, −16 to +16, clamped beyond |
| OUTP, OUTN | output | VDDA | VCM ± 1.00 V at full scale, into 100 pF to ground and 100 kOhm to VCM on each side |

A code sampled on a rising CLK edge reaches the switches on the following falling edge.

## Results

All figures come from one full sign-off run, `.ci/run` on a clean clone of revision 2c798f3 on 2026-12-21, pinned to six cores with `taskset -c 2-7` (the other two ran the same revision's two-core timing below), which runs `signoff run` on `signoff/dac_array.toml` and `signoff/ibadex.toml`. The array's configuration ended in SIGNOFF PASS. In `signoff/ibadex.toml` every one of the 26 rows was met, but the run ended in SIGNOFF FAIL on one planted fault, the cell fault that the model's noise row should catch, because at slow_hot the faulted circuit now stops the model on its operating-point check (see Known issues). That fault now stands in `signoff/pending`, so with that row the sign-off is expected to read SIGNOFF OPEN. No whole run of the revision with the row has finished yet. The THD+N stretch of -100 dB, which gates nothing, is met at tt and slow_hot without mismatch. The 16-cell array is simulated from its Magic extraction (capacitance only) in every transistor bench except the model's block and edge decks, which use the cell's schematic; bias_gen, the switch drivers and the TIA are schematics, and signoff labels a figure "schematic" while any block of its bench is one. THD+N, the dynamic range and the noise agreement come from the model, whose parameters come from block simulations at the same corner. The worst corner is given, with the corner that set it. `doc/datasheet.md` has every row with its minimum, typical and maximum from the two-core run of the same revision, whose figures are the same.

| Row | Limit | Result | Bench, corner | Source | Status |
|---|---|---|---|---|---|
| Zero-code noise, 20 Hz to 20 kHz | at most 11 uVrms (stretch 7) | 5.13 uVrms (3.87 to 5.13) | noise, slow_hot | transistors | met |
| Ramp levels within 0.25 LSB | 33 | 33 at every corner, worst INL 0.155 LSB | conversion, slow_hot | transistors | met |
| Full scale, untrimmed | 1.96 to 2.04 V | 2.0040 to 2.0097 V | conversion, slow_hot | transistors | met |
| Power at 5.0 V, 27 C | at most 8 mW | 3.45 mW | conversion, tt | transistors | met |
| Unit-current sigma, mean of 10 samples | at most 0.5 % | 0.207 % | matching, tt | transistors | met |
| Unit output step, every sample (own row) | 122.5 to 127.5 mV | 124.4 to 125.7 mV | matching, tt | transistors | met |
| TIA differential phase margin, 100 pF | at least 55 deg | 79.0 deg | stability, fast_hot | transistors | met |
| TIA common-mode phase margin | at least 45 deg | 67.6 deg | stability, slow_cold | transistors | met |
| Smallest bias_gen loop margin | at least 45 deg | 64.0 deg | stability, slow_hot | transistors | met |
| Start-up settling, PGOOD at 60 us | at most 200 us | 81.2 us | startup, slow_cold | transistors | met |
| Start-up settling, PGOOD at 10 us (own row) | at most 200 us | 81.2 us | startup, slow_cold | transistors | met |
| Largest gate-bulk voltage | at most 5.5 V | 5.09 V | startup, fast_hot | transistors | met |
| Power-up, start-up pairs skewed 4 sigma either way (own row) | right | right in 4 of 4 | powerup, slow_cold and fast_hot | transistors | met |
| TIA release from outputs at VDDA (own row) | at most 100 mV from VCM after 29 us | 24.8 mV | latch, slow_hot | transistors | met |
| Cell V_DS margin, R_deg at silicon value (own row) | at least 0 V | 0.216 V | headroom, slow_cold | transistors, R_deg lengthened | met |
| Virtual-ground swing under the code stream (own row) | at most 20 mV peak to peak | 16.3 mV (8.7 to 16.3) | code_stream, fast_hot, near the peak | transistors | met |
| THD+N, 1 kHz at -1 dBFS, three samples a corner | at most -90 dB (stretch -100) | -93.9 dB worst (-98.6 to -101.4 dB without mismatch) | model, slow_cold sample 2 | model | met (stretch at tt and slow_hot only) |
| Dynamic range, -60 dBFS tone removed, three samples a corner (own row) | at least 102 dB | 103.2 dB worst (103.2 to 106.1) | model, slow_hot sample 3 | model | met |
| Model zero-code noise against the transistors | at most 1 dB | 0.0001 dB | model, every corner | model | met |
| Selector against the model's vectors | 0 mismatches, at least 10,000 cycles | 0 of 13,770 | selector | RTL in Icarus | met |
| Unknown selector outputs after reset | 0 | 0 | selector | RTL in Icarus | met |
| Setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 92.57 ns setup, 0.106 ns hold | flow | routed selector | met |
| Routing, DRC and antenna violations | 0 | 0 (area 3,806 um^2) | flow | routed selector | met |
| Extracted capacitance of the seven buses (array's own row) | at most 680 fF | 665.16 fF | wiring | extracted array | met |

Per corner, from the same run (the dynamic range without mismatch is the model's nominal run, which prints it beside THD+N):

| Corner | Noise (uVrms) | Full scale (V) | Worst INL (LSB) | Power (mW) | PM / CM PM / bias PM (deg) | Settling (us) | Gate-bulk (V) | TIA release (mV) | Swing, zero / peak (mV pp) | THD+N, nominal (dB) | DR, nominal (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.21 | 2.0042 | 0.046 | 3.45 | 93.2 / 80.2 / 69.1 | 63.1 | 4.88 | 5.1 | 11.5 / 11.8 | -101.4 | 106.1 |
| slow_cold | 3.87 | 2.0047 | 0.070 | | 102.3 / 67.6 / 65.7 | 81.2 | 4.46 | 12.0 | 8.7 / 9.0 | -98.6 | 104.2 |
| slow_hot | 5.13 | 2.0097 | 0.155 | | 89.8 / 83.4 / 64.0 | 79.5 | 4.42 | 24.8 | 11.2 / 11.8 | -101.1 | 104.0 |
| fast_hot | 4.57 | 2.0040 | 0.026 | | 79.0 / 70.9 / 70.5 | 48.1 | 5.09 | 12.6 | 15.6 / 16.3 | -99.9 | 105.9 |

### The TIA under the code stream

The modulator moves the code by up to three steps every clock, and the first TIA let its virtual grounds swing 63 to 119 mV peak to peak under that stream, where its input pair is no longer linear. With the repaired TIA (40 uA in the input pair, 5 pF Miller capacitors and 60 pF across INP and INN) the `code_stream` bench reads 8.7 to 16.3 mV. It plays stretches of the modulator's own codes for a -1 dBFS 1 kHz sine through the whole circuit, the drivers, the extracted array, the TIA and bias_gen, near a zero crossing and near the peak, 20 measured clocks each. The model takes the input pair's tanh law and the virtual grounds' step response from a TIA deck of its own at each corner, and predicts 11.46 / 11.44 mV at tt, 8.65 / 8.71 at slow_cold, 11.11 / 11.20 at slow_hot and 15.42 / 15.48 at fast_hot for the same stretches (model runs `build/model_all` on the same netlist), within 6 % of the bench. With the law in the record, a TIA that swung as the first one did gave a dynamic range of 91.9 to 97.0 dB, so the repair is what keeps the headline. `doc/design_notes.md` (Dynamic range, contributor by contributor) has the breakdown: the second-order modulator alone allows 110.1 dB, the zero-code noise brings slow_hot to 106.1 dB, and the cells' transition charges and the lines' bounce take it to about 103 to 104 dB.

The noise bench prints the five largest contributors. At every corner they are the TIA's first-stage loads, its input pair and the feedback resistor units, and no device reads a negative or undefined contribution. ngspice makes no thermal noise for res_xhigh_po, so the cells' degeneration resistors are missing from these figures, but at code 0 no cell reaches the virtual grounds; the model adds 4kT/R for every such resistor in its block decks. Every static bench converges directly from its nodesets and checks its bias lines, virtual grounds, outputs and every switch gate against `benches/state_windows.txt`, and the conversion and code-stream benches do the same at their first point. Every bench that powers up fails when a net on a res_xhigh_po leaves the rails by 0.5 V.

### Known issues

- The planted fault `tests/faults/cell_not_off.patch` is no longer counted as caught. The repaired TIA holds its output common mode 24.8 mV below VCM at slow_hot (10.7 mV before), because its first-stage loads and their mirror diode sit at different V_DS and the slow common-mode error pair turns the 2.2 uA that this costs into 25 mV, and the fault pulls the virtual grounds a further 27 mV down at +16, so the model's unit deck stops on its state window there instead of giving a model_noise figure. It stands in `signoff/pending`.
- The conversion bench's worst INL rose from 0.0076 to 0.155 LSB at slow_hot, because the repaired loop settles with a slow tail that the bench's extrapolation does not fully remove. The row holds with a third of its margin.
- THD+N under mismatch is set by the cells' edge asymmetry, and one sample's figure is uncertain by about 2 dB from the integration alone (`doc/design_notes.md`, Model).

### Outside CI

The crossed corners (`make crossed`, run folders `build/crossed` and `build/crossed_model`) met every row of the benches run there with the repaired TIA: noise 3.83 to 4.58 uVrms, phase margins of at least 78.2, 61.9 and 62.6 deg, both start-up skews right, TIA release within 34.2 mV and a cell V_DS margin of at least 0.170 V. The model there gave THD+N of -93.9 to -95.4 dB at ff, 125 C, 4.5 V (nominal and three samples), -99.1 to -103.1 dB at ss, -40 C, 5.5 V and -97.8 to -101.7 dB at ss, 125 C, 4.5 V with low passives, and a dynamic range of at least 103.0 dB. At ff, -40 C, 5.5 V with high passives the nominal run read -101.8 dB and 107.4 dB, but all three mismatch samples stopped in the model's reference `.noise`, where the kit's noise of a fully-on thick-oxide NMOS in a switch driver reads nan; they stand in `signoff/pending`. The power-up sweep (`make powerup-sweep`) was not rerun after the TIA repair. On the netlist before it, every one of the 159 runs that finished came up right, but two at fast_hot were voided by one-point excursions of the res_xhigh_po model, one of which then stopped with "timestep too small", so it counts 158 of 160 and stands in `signoff/pending`.

### CPU time

Each ngspice run uses one thread. These are the wall times of the runs in the six-core sign-off run above, with six runs sharing six cores, so they are close to the CPU time of each run. A run's wall time is taken from the first to the last file written in its folder. The model bench prints its own CPU time.

| Bench | Runs in CI | Planned | Measured per run | Sum |
|---|---|---|---|---|
| noise | 4 | 2 min | 0.4 to 0.5 min | 1.8 min |
| conversion (from the operating point, 141 clocks) | 4 | 10 min | 7.4 to 9.0 min | 33.2 min |
| matching (one sample) | 10 | 2 min | 1.3 to 1.7 min | 15.0 min |
| stability (16 loop-gain sweeps) | 4 | 3 min | 1.0 to 1.1 min | 4.2 min |
| startup (with the final operating point's second process) | 5 | 4 min | 3.0 to 3.6 min | 16.6 min |
| powerup | 4 | | 1.0 min | 4.0 min |
| latch | 4 | | 0.3 to 1.2 min | 2.9 min |
| headroom | 1 | | 1.1 min | 1.1 min |
| code_stream | 8 | 5 min | 3.2 to 3.5 min | 26.4 min |
| model (six decks and the model) | 16 | 2 min | 2.8 to 3.4 min (150 to 199 s of CPU in the two-core run) | 49.6 min |
| selector | 1 | 10 min with the flow | under 1 s | |
| flow (two threads) | 1 | | 7.2 min | 7.2 min |

The rows add up to 162 minutes, and the three planted faults to about 16 more (four model runs, four power-ups and the selector). The whole `.ci/run` took 36.1 minutes (2,163 s) on six cores: about 1.2 for the tests, the layout and the array's sign-off, 29.0 for the rows of `signoff/ibadex.toml` and 5.9 for its faults. The same revision pinned to two cores (`taskset -c 0,1`, beside the six-core run on the other six) took 94.3 minutes (5,657 s): 81.8 for the rows and 11.4 for the faults, against an aim of 85 and CI's limit of 120. It ended the same way, with the same figures. Eight cores were not timed on this revision. Before this revision the proof cost about 305 CPU-minutes; the model is down from 365 to 505 s of CPU a run to 150 to 199 s, conversion from 12 to 14 minutes to 7.4 to 9.0, start-up from 5 to 6 to 3.0 to 3.6 and matching from 2.5 to 2.9 to 1.3 to 1.7, each with its figures kept (`doc/design_notes.md`, Model and Bench run times). The model and conversion still miss their planned minutes, and the model is the largest share.

## What you need

The project needs, on the machine:

- `signoff`, the sign-off tool installed on every machine of this workplace (`signoff help`). It runs the benches at every corner and judges each figure against the locked limits in `signoff/ibadex.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Magic, netgen and KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (the selector's flow), GNU make, Python 3 with the packages in `requirements.txt` (gdstk draws the array, matplotlib the datasheet's curves), and the sky130A PDK under `$PDK_ROOT`.

## Commands

Both commands do their own set-up (the Python packages, the selector's co-simulation build and the array's layout).

| Command | What it does |
|---|---|
| `make ramp` | the main job: plays the 33-level ramp through the whole circuit at the typical corner and prints each level, its error in LSB, the full scale and the power |
| `make test` | the tests of the measurement scripts and generators, and a check that the generated bench files are current |

`make selector` runs the selector's testbench and reset test in Icarus, `make flow` takes the selector through the OpenROAD flow on sky130hd, `make signoff` runs the whole sign-off of `signoff/ibadex.toml`, `make headroom` the cell headroom check at slow_cold with R_deg at its silicon value, and `make tables` regenerates the gm/ID and delay tables in `doc/tables/`. `make datasheet DATASHEET_RUN="..."` rewrites `doc/datasheet.md` and its curves from the sign-off run in `build/signoff/ibadex`, naming the run as given. `make layout` draws the array into `build/layout/` and `make layout-png` renders `doc/dac_array.png`. After a change to any netlist, `make nodesets` renews the starting points of the static benches and of the conversion bench, `make probe` the start-up bench's gate-bulk probe `make rails` the power-up benches' rail check, and `make stream` the code-stream bench's select sources, code table and nodesets (`make nodesets` runs it too); `make test` fails while the probe, the rail check or the code-stream files are stale, and stale nodesets show as operating points that need gmin stepping in the static benches' logs.

Two sweeps run outside CI, each with its own configuration in `sweeps/`. `make powerup-sweep` powers up 40 mismatch samples at each corner, prints how many came up right and fails on any miss. `make crossed` runs the short benches at four crossed corners (slow and cold at 5.5 V, fast and hot at 4.5 V, and transistors against passives both ways), and the model there nominal and with three mismatch samples. Both take `SWEEP_CORES` (6 by default), one ngspice thread a run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file: dac_cell, dac_array, switch_driver, bias_gen, tia, and the top ibadex |
| `rtl/` | the selector in SystemVerilog |
| `tb/` | the selector's testbench and reset test, and its co-simulation wrapper and build |
| `flow/` | the selector's OpenROAD flow settings, constraints and report script |
| `model/` | the behavioural model |
| `benches/` | ngspice benches, their fixtures and generated vector files |
| `tools/` | measurement scripts (run after the benches) and generators |
| `tests/` | tests of the tools, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations (the whole IP, and the drawn array alone), the locked limits and the pending list |
| `layout/` | the Magic script that generates the array's kit devices, and the layout make targets |
| `sweeps/` | configurations of the sweeps outside CI |
| `doc/` | the datasheet and its template and curves, design notes, bench, stability and layout notes, the design review table, the sizing tables and a picture of the array |
