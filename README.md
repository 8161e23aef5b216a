# reimix

reimix is a double-balanced 77 GHz downconversion mixer for the receive channel of an automotive radar on IHP SG13G2. It converts a 76 to 81 GHz RF input to an IF of 100 to 500 MHz with a -3 dBm LO, runs from a 1.2 V rail (1.14 to 1.26 V) over -40 to 125 C, and draws 14.1 mW at tt.

## 1. Design

The mixer is a transformer-coupled cascode. An npn common-emitter pair converts the RF voltage into current, and a lumped transformer with k = 0.7 carries that current to the emitters of an npn switching quad. The transformer resonates out the capacitance on both of its sides and splits the DC paths, so the gm pair has the whole supply across it while the quad's emitters sit near ground. A resistive-feedback differential transimpedance amplifier (TIA) takes the quad's IF current at a low-impedance input and drives the 0.5 pF differential load. The TIA's input common-mode loop drives the quad's base bias (VBQ), so the quad sinks exactly the current of the TIA's feed sources whether the LO runs or not. A mirror bias cell fed by a 100 uA reference sets every other current and takes the power-down and trim pins.

```
            VCC                             VCC
             |  primary CT                   |  feed sources (in tia)
RFP/RFN -> [gm_stage] ==L1  k=0.7  L2== [quad] --IF current--> [tia] -> IFP/IFN (0.5 pF)
                        (xfmr)   CT2 -> REQ -> VEE ^   |
                                   LOP/LON ->  VBQ +---+  input common-mode loop
             +----------------------------------------------- bias lines
                     [bias]  <- IREF, PD, TRIM[2:0]
   core = gm_stage + quad + bias + REQ (drawn)      xfmr and tia stay schematic
```

Each block is one hand-written SPICE subcircuit under `cells/`, on the kit's devices (npn13G2, sg13_lv_nmos, sg13_lv_pmos, rppd, rsil, cap_cmim). The core is drawn by `layout/core.py` and every bench simulates its extraction. The transformer and the TIA stay schematics with estimated wire loads (cparasitic). The kit has no inductor model, so the transformer is a lumped model of two coupled windings, each split at its centre tap, with series resistance for Q = 12 at 77 GHz. It carries the estimated leads from the core's ports to its windings.

The cells are listed in the following table.

| Cell     | Contents |
|----------|----------|
| gm_stage | four npn13G2 (Nx = 1) in parallel a side at 2.5 mA, 5 ohm emitter resistors, 2 kohm base resistors from VBG, 7 fF cross-coupled neutralization, four dummies |
| xfmr     | 216 pH primary and 132 pH secondary (differential), k = 0.7 half to half, 15 pH and 1.4 fF leads to the core's ports |
| quad     | four npn13G2 (Nx = 1), 1.3 kohm LO base resistors from VBQ, four dummies |
| tia      | rppd feeds ratioed to the VCM resistor (1 mA each), NMOS pair with rsil feedback resistors and a cross-coupled gain boost, output common-mode loop on the PMOS loads, current-output input common-mode loop driving VBQ |
| bias     | npn replica for VBG, trim legs, VBP, VBN and VCM (cascoded mirror copies), start-up pull-down, power-down switches that also open the IREF path |
| core     | gm_stage, quad, bias and REQ (10 ohm from CT2 to VEE), drawn |
| reimix   | core, xfmr and tia |

The drawn core measures 143 um by 350 um (50,067 um2). The gm pair is drawn common-centroid in two crossed rows with a dummy at each end, and the quad as a cross-quad with dummies, symmetric about the RF and LO axes. The RF, LO, C1P/C1N and S1/S2 lines run on Metal5 and TopMetal1. The ports to the transformer are on the top edge, those to the TIA on the right and the bias pins on the bottom. The layout is shown in the following figure, made by `make layout-png`.

![Drawn core](doc/layout.png)

Magic extracts every gate stripe of a drawn MOS as a device of its own, which made a mixer transient five times slower than the schematic. `make extract` therefore merges the parallel fingers of each MOS back into one multi-finger device (`layout/reduce.py`), keeps every npn13G2 apart for its own mismatch draw, and keeps all of Magic's capacitors. The mixer configuration names that netlist as the core's extraction, and signoff matches it against the schematic before every run.

## 2. Pins

The top-level pins of `reimix` are listed in the following table.

| Pin       | Direction | Function |
|-----------|-----------|----------|
| RFP, RFN  | input     | RF, 76 to 81 GHz, biased inside at the gm-stage base level; the source must leave the common mode open |
| LOP, LON  | input     | LO, -3 dBm from 100 ohm differential, biased inside at VBQ |
| IFP, IFN  | output    | IF, common mode VCC - 0.30 V, into 0.5 pF differential |
| IREF      | input     | 100 uA reference current into the pin |
| PD        | input     | power-down, active high, 1.2 V CMOS |
| TRIM[2:0] | input     | gm-stage current = nominal x (6 + code) / 10, nominal code 4 |
| VCC, VEE  | supply    | 1.14 to 1.26 V, ground |

## 3. Results

All figures below come from one run of `.ci/run` in a fresh clone of revision 3183b8a (39.7 minutes of wall time and 252.3 CPU minutes, doc/cpu_time.rst), which ran `signoff run` on signoff/core.toml and signoff/reimix.toml at the nominal trim code. Every bench of the mixer simulated the extracted core (capacitance only, with its parallel MOS fingers merged), while the transformer and the TIA were schematics with estimated wire loads. The bench that printed each figure is named. The corners are tt (1.20 V, 27 C), slow_hot (ss, 1.14 V, 125 C), slow_cold (ss, 1.14 V, -40 C) and fast_cold (ff, 1.26 V, -40 C), with the kit's worst- or best-case resistors, capacitors and HBTs. The gain windows of the transistor runs are read from 12 ns on, once the input common-mode loop has settled from the operating point, and every window is refused while the IF, the XP/XN common mode or the quad current still drifts (doc/notes/bench-window-loop-settling.rst).

The figures at the four corners are listed in the following table.

| Figure (bench) | Limit | tt | slow_hot | slow_cold | fast_cold |
|----------------|-------|----|----------|-----------|-----------|
| Conversion gain at 77 GHz, dB (conversion) | at least 6 | 15.16 | 13.61 | 13.67 | 15.27 |
| Gain at -30 dBm less gain at -40 dBm, dB (conversion) |  | 0.18 | 0.07 | 0.17 | 0.31 |
| RF flatness, 76 to 81 GHz, dB (band) | at most 3 | 0.40 | 1.07 | 0.82 | 0.13 |
| IF flatness, 100 to 500 MHz, dB (ifband) | at most 3 | 0.79 | 1.98 | 0.65 | 0.19 |
| IF buffer phase margin, worst loop, deg (tia_loop) | at least 55 | 63.4 | 65.5 | 65.7 | 62.3 |
| DC power, mW (conversion) | at most 20 at tt | 15.58 | 14.08 | 13.39 | 17.41 |
| Quad current with the LO running, mA (conversion) |  | 2.02 | 1.96 | 1.93 | 2.07 |
| Feed current, both feeds, mA (conversion) |  | 2.02 | 1.98 | 1.95 | 2.05 |
| Worst feed against 1.0 mA, % (tia_loop) | below 5, own row | 1.78 | 1.86 | 4.98 | 3.15 |
| Quad base-collector voltage at the LO peak, V (conversion) | 0.40 aim at slow_cold | 0.146 | 0.149 | 0.272 | 0.108 |
| gm-stage current per side, mA (conversion) |  | 2.49 | 2.39 | 2.34 | 2.59 |
| Worst trim code against the (6 + code)/10 law, % (conversion) | below 5, own row | 0.43 | 0.96 | 0.85 | 0.20 |
| VCC and IREF current with PD asserted, uA (conversion) | below 10, own row | 0.1 | 1.0 | 0.0 | 0.1 |
| Worst VDS less VDSAT, mV (headroom) | at least 50, own row | 67 | 65 | 53 | 63 |
| Transformer transfer spread, 76 to 81 GHz, dB (xfmr) | at most 1, own row | 0.14 | 0.88 | 0.54 | 0.77 |
| Model gain at -30 dBm, dB (model, from the model) |  | 15.22 | 13.72 | 13.98 | 15.49 |
| Model gain against the transistor run, dB (model) | at most 1 | 0.07 | 0.11 | 0.31 | 0.22 |
| Input P1dB, dBm (model, from the model) | stretch -6 | -18.7 | -16.1 | -18.5 | -20.2 |

The figures that are taken at fewer corners are listed in the following table.

| Figure (bench) | Limit | Value |
|----------------|-------|-------|
| LO-to-RF isolation, worst of 30 mismatch samples at tt, dB (isolation) | at least 40 | 54.8 |
| SSB noise figure at slow_hot, estimate from .noise, dB (noise) | at most 15, stretch 12 | 12.02 |
| Wake-up from PD with the LO running at slow_cold, ns (wakeup) | at most 50, own row | 32.6 |
| gm-stage current per side of the core alone, mA (core_gm, signoff/core.toml) | 2.125 to 2.875, own row | 2.40 to 2.59 |
| Input common-mode loop recovery from a 100 uA step, tt / slow_hot / slow_cold, ns (cmstep) | at most 5, own row | 1.95 / 3.12 / 3.38 |

The core passes the kit's DRC deck with no error and matches its schematic in LVS, and its own gm-current row holds (signoff/core.toml, SIGNOFF PASS). The three planted faults are caught: the layout fault (one quad base on the other LO line) by LVS, the input common-mode loop's capacitors left out by the phase-margin row, and the transformer's secondary centre tap left floating by the transfer-spread row.

The behavioural model (`reimix/model.py`) takes G_m, T, eta, Z_T and the DC curves of the gm stage and the TIA from block benches of the same netlists at each corner (bench `model`), and its gain at -30 dBm agrees with a transistor conversion run in the same bench within 0.31 dB at every corner. Its input P1dB misses the stretch row, which gates nothing. The datasheet (doc/datasheet.rst) gives the model's parameters and the long records of `make records`.

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the RF path's .noise at 77 GHz into the collectors of a held-on switch pair (7.96 dB DSB at slow_hot), 3 dB for the image, and the IF buffer's .noise at 100 MHz referred to the input through the conversion gain measured in the same run. The feeds carry 25% of the IF buffer's noise power and the feedback resistors 36%. The estimate misses the 12 dB stretch row by 0.02 dB, which gates nothing.

The phase margin and the transimpedance come from a block bench of the IF buffer with the quad, the transformer, the bias cell and the 0.5 pF load. Every loop is taken with the LO pins on the bench balun and with 1 pF to ground, each with the LO off and with one switch pair held on, and the worst is shown.

Both configurations give SIGNOFF PASS in the run above: every locked row of the specification and every row of the project's own holds at every corner where it is judged, and both planted faults of the mixer and the layout fault are caught. `signoff/pending` holds four rows under keys of the project's own, which gate nothing in CI: three from the crossed corners of `make crossings`, which CI does not run (doc/crossings.rst), and the CPU budget:

- crossing_headroom. The input common-mode loop's pair keeps 12 to 37 mV above VDSAT at three crossed corners at 125 C.
- crossing_open_loop_gain. The TIA's open-loop gain at 100 MHz is 8.9 and 9.2 at two crossed corners against its target of 10.
- crossing_xfmr_flatness. The transformer's transfer spread is 1.007 dB at fast_devices_slow_passives against 1 dB.
- cpu_budget. The run above took 252.3 CPU minutes against the plan's 150 for the whole CI with the I/Q pair, and 120 aimed at (doc/cpu_time.rst).

The feed accuracy holds at slow_cold by only 0.02 points: with the LO off, VBQ sits 0.21 V below VCC there and the input loop's PMOS output copy passes 15% less than three times its diode (doc/notes/tia-input-loop-current-output.rst).

At the crossed corners the feeds hold 1.0 mA within 5% and the power-down current stays below 10 uA (doc/crossings.rst). The release check was not run on this revision.

## 4. Use

The sign-off tool `signoff` is needed, with ngspice, KLayout, Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, the verdict is SIGNOFF OPEN.

The make targets are listed in the following table. Each does the set-up on a fresh machine (Python packages numpy, scipy and pytest) first.

| Command           | What it does |
|-------------------|--------------|
| `make layout`     | draws the core into build/gds/core.gds |
| `make extract`    | extracts the core with signoff and merges its parallel MOS fingers into build/extracted/core_reduced.spice |
| `make tt`         | runs the conversion bench at tt on the extracted core and prints its figures |
| `make test`       | runs the pytest tests, draws and extracts the core, prints `signoff/pending`, then runs `signoff run` on signoff/core.toml and signoff/reimix.toml |
| `make layout-png` | writes doc/layout.png |
| `make wakeup`     | runs the wake-up bench at the four corners (doc/wakeup.rst) |
| `make crossings`  | runs each block's shortest bench at the crossed corners (doc/crossings.rst) |
| `make lo-sweep`   | runs the conversion bench at LO powers of -9, -6, -3 and 0 dBm at tt and slow_cold (doc/lo_sweep.rst) |
| `make bias`       | runs the bias cell's own bench at the four corners |
| `make records`    | runs the model's long records and their transistor points at tt and slow_hot, into doc/records/ (doc/records.rst) |
| `make plots`      | draws the datasheet's plots in doc/plots/ from doc/records/ (installs matplotlib) |

`doc/cpu_time.rst` gives the CPU time of each bench in the whole run.

## 5. Files

The folders of the repository are listed in the following table.

| Folder    | Contents |
|-----------|----------|
| cells/    | one SPICE subcircuit a block |
| layout/   | the core's klayout.db script (`core.py`), its picture script (`png.py`) and the parallel-finger reduction of its extraction (`reduce.py`) |
| benches/  | ngspice decks, `sources.spice` with the bench baluns and control drives, the model's block decks under `benches/model/`, and the crossed-corner and records configurations |
| reimix/   | Python package: spectrum measurement (`spectrum.py`), the benches' figures (`figures.py`), the wake-up figures (`wakeup.py`), the behavioural model (`model.py`), its command bench (`model_bench.py`), its long records (`records.py`) and the datasheet's plots (`plots.py`) |
| signoff/  | the sign-off configurations of the core and the mixer, the locked limits copy and the pending list |
| tests/    | pytest tests, their own inputs under tests/cases, and the planted faults under tests/faults |
| doc/      | datasheet, model records and their tables (doc/records/, written by `make records`) and plots (doc/plots/, drawn by `make plots`), design review table, CPU time, wake-up, crossed corners, LO sweep, the layout picture, and a note for each design failure under doc/notes |
