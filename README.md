# reimix

reimix is a double-balanced 77 GHz downconversion mixer for the receive channel of an automotive radar on IHP SG13G2. It converts a 76 to 81 GHz RF input to an IF of 100 to 500 MHz with a -3 dBm LO, runs from a 1.2 V rail (1.14 to 1.26 V) over -40 to 125 C, and draws 13.4 mW at tt.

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
| tia      | PMOS feeds (1 mA each), NMOS pair with rsil feedback resistors, output and input common-mode loops |
| bias     | npn replica for VBG, trim legs, VBP reference at the feeds' own VSD, VBN and VCM, start-up pull-down, power-down switches |
| core     | gm_stage, quad, bias and REQ (10 ohm from CT2 to VEE), drawn |
| reimix   | core, xfmr and tia |

The drawn core measures 137 um by 277 um (37,936 um2). The gm pair is drawn common-centroid in two crossed rows with a dummy at each end, and the quad as a cross-quad with dummies, symmetric about the RF and LO axes. The RF, LO, C1P/C1N and S1/S2 lines run on Metal5 and TopMetal1. The ports to the transformer are on the top edge, those to the TIA on the right and the bias pins on the bottom. The layout is shown in the following figure, made by `make layout-png`.

![Drawn core](doc/layout.png)

Magic extracts every gate stripe of a drawn MOS as a device of its own, which made a mixer transient five times slower than the schematic. `make extract` therefore merges the parallel fingers of each MOS back into one multi-finger device (`layout/reduce.py`), keeps every npn13G2 apart for its own mismatch draw, and keeps all of Magic's capacitors. The mixer configuration names that netlist as the core's extraction, and signoff matches it against the schematic before every run.

## 2. Pins

The top-level pins of `reimix` are listed in the following table.

| Pin       | Direction | Function |
|-----------|-----------|----------|
| RFP, RFN  | input     | RF, 76 to 81 GHz, biased inside at the gm-stage base level |
| LOP, LON  | input     | LO, -3 dBm from 100 ohm differential, biased inside at VBQ |
| IFP, IFN  | output    | IF, common mode VCC - 0.30 V, into 0.5 pF differential |
| IREF      | input     | 100 uA reference current into the pin |
| PD        | input     | power-down, active high, 1.2 V CMOS |
| TRIM[2:0] | input     | gm-stage current = nominal x (6 + code) / 10, nominal code 4 |
| VCC, VEE  | supply    | 1.14 to 1.26 V, ground |

## 3. Results

All figures below come from the schematic (transistors with estimated wire loads, no extracted layout yet) in one whole `signoff run signoff/reimix.toml` of this revision, at the nominal trim code. The bench that printed each figure is named. The corners are tt (1.20 V, 27 C), slow_hot (ss, 1.14 V, 125 C), slow_cold (ss, 1.14 V, -40 C) and fast_cold (ff, 1.26 V, -40 C), with the kit's worst- or best-case resistors, capacitors and HBTs.

| Figure (bench) | Limit | tt | slow_hot | slow_cold | fast_cold |
|----------------|-------|----|----------|-----------|-----------|
| Conversion gain at 77 GHz, dB (conversion) | at least 6 | 13.27 | 9.22 | 14.60 | 15.99 |
| Gain at -40 dBm less gain at -30 dBm, dB (conversion) | | 0.09 | 0.04 | 0.10 | 0.22 |
| RF flatness, 76 to 81 GHz, dB (band) | at most 3 | 0.17 | 0.23 | 0.10 | 0.41 |
| IF flatness, 100 to 500 MHz, dB (ifband) | at most 3 | 0.04 | 0.18 | 0.03 | 0.03 |
| IF buffer phase margin, worst loop, deg (tia_loop) | at least 55 | 83.7 | 96.5 | 79.2 | 77.1 |
| IF buffer transimpedance at 100 MHz, ohm (tia_loop) | | 168 | 163 | 197 | 163 |
| DC power, mW (conversion) | at most 20 at tt | 13.35 | 11.94 | 12.26 | 14.81 |
| Quad current with the LO running, mA (conversion) | | 1.90 | 1.74 | 1.92 | 1.87 |
| gm-stage current per device, mA (conversion) | | 2.50 | 2.34 | 2.36 | 2.68 |
| Worst trim code against the (6 + code)/10 law, % (conversion) | below 5, own check | 0.38 | 0.88 | 0.82 | 0.64 |
| Supply current with PD asserted, uA (conversion) | below 10, own check | 0.06 | 0.83 | 0.004 | 0.04 |

The LO-to-RF isolation and the noise figure are taken where the specification sets them.

| Figure (bench) | Limit | Value |
|----------------|-------|-------|
| LO-to-RF isolation, worst of 30 mismatch samples at tt, dB (isolation) | at least 40 | 54.9 |
| SSB noise figure at slow_hot, estimate from .noise, dB (noise) | at most 15, stretch 12 | 11.1 |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the RF path's .noise at 77 GHz into the collectors of a held-on switch pair (6.6 dB DSB at slow_hot), 3 dB for the image, and the IF buffer's .noise at 100 MHz referred to the input through the conversion gain measured in the same run. The feeds carry 42% of the IF buffer's noise power and the feedback resistors 38%.

The phase margin and the transimpedance come from a block bench of the IF buffer with the quad, the transformer and the 0.5 pF load, whose bias lines are made by bench reference devices rather than the bias cell. Every loop is taken with the LO off and with one switch pair held on, and the worse is shown.

No row of the specification holds the power-down current or the trim law, and signoff's goals bound only row figures. The conversion bench therefore fails at any corner where the supply current with PD asserted reaches 10 uA or a trim code misses its law by 5%, and `signoff/pending` records this under `powerdown_trim`. The bias cell's own bench (`make bias`) runs only by hand, because signoff runs no bench that no row uses.

The behavioural model, the drawn and extracted core, the planted faults and the datasheet are not built yet. They stand in `signoff/pending` with every row that is not met, and `signoff run` prints that list. The verdict is therefore SIGNOFF OPEN.

## 4. Use

The sign-off tool `signoff` is needed, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, the verdict is SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine (Python packages numpy, scipy and pytest) and then run:

| Command     | What it does |
|-------------|--------------|
| `make tt`   | runs the conversion bench at tt and prints its figures |
| `make test` | runs the pytest tests, prints `signoff/pending`, then runs the whole `signoff run signoff/reimix.toml` |

Two longer runs are make targets of their own. `make lo-sweep` runs the conversion bench at LO powers of -9, -6, -3 and 0 dBm at tt and slow_cold, and its results are recorded in `doc/lo_sweep.rst`. `make bias` runs the bias cell's own bench at the four corners.

A whole run takes about 24 minutes of wall time and 177 minutes of CPU time on 8 cores. `doc/cpu_time.rst` gives the CPU time of each bench.

## 5. Files

| Folder    | Contents |
|-----------|----------|
| cells/    | one SPICE subcircuit a block |
| benches/  | ngspice decks, and `sources.spice` with the bench baluns and control drives |
| reimix/   | Python package: spectrum measurement (`spectrum.py`) and the benches' figures (`figures.py`) |
| signoff/  | the sign-off configuration, the locked limits copy and the pending list |
| tests/    | pytest tests and their own inputs under tests/cases |
| doc/      | design review table, CPU time, and a note for each design failure under doc/notes |
