# reimix

reimix is a double-balanced 77 GHz downconversion mixer for the receive channel of an automotive radar on IHP SG13G2. It converts a 76 to 81 GHz RF input to an IF of 100 to 500 MHz with a -3 dBm LO, runs from a 1.2 V rail (1.14 to 1.26 V) over -40 to 125 C, and draws about 13 mW.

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
   core = gm_stage + quad + bias + REQ            xfmr and tia stay schematic
```

Each block is one hand-written SPICE subcircuit under `cells/`, on the kit's devices (npn13G2, sg13_lv_nmos, sg13_lv_pmos, rppd, rsil, cap_cmim) with estimated wire loads (cparasitic). The kit has no inductor model, so the transformer is a lumped model of two coupled windings, each split at its centre tap, with series resistance for Q = 12 at 77 GHz.

| Cell     | Contents |
|----------|----------|
| gm_stage | npn13G2 pair (Nx = 4, 2.5 mA each), 5 ohm emitter resistors, 2 kohm base resistors from VBG |
| xfmr     | 280 pH primary and 170 pH secondary (differential), k = 0.7 half to half |
| quad     | four npn13G2 (Nx = 1), 1.3 kohm LO base resistors from VBQ |
| tia      | PMOS feeds (1 mA each), NMOS pair with 260 ohm feedback, output and input common-mode loops |
| bias     | npn replica for VBG, trim legs, VBP and VBN references, VCM, power-down switches |
| core     | gm_stage, quad, bias and REQ (10 ohm from CT2 to VEE) |
| reimix   | core, xfmr and tia |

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
| Conversion gain, dB (conversion) | at least 6 | 11.83 | 8.36 | 13.62 | 14.45 |
| Gain at -40 dBm less gain at -30 dBm, dB (conversion) | | 0.05 | 0.02 | 0.04 | 0.15 |
| RF flatness, 76 to 81 GHz, dB (band) | at most 3 | 0.82 | 0.76 | 0.78 | 0.88 |
| IF flatness, 100 to 500 MHz, dB (ifband) | at most 3 | 0.07 | 0.17 | 0.04 | 0.03 |
| IF buffer phase margin, worst loop, deg (tia_loop) | at least 55 | 83.7 | 96.5 | 79.2 | 77.1 |
| DC power, mW (conversion) | at most 20 at tt | 13.35 | 11.94 | 12.26 | 14.83 |
| Quad current with the LO running, mA (conversion) | | 1.90 | 1.74 | 1.92 | 1.87 |
| Supply current with PD asserted, uA (powerdown) | below 10 | 0.06 | 1.18 | | 0.05 |

The LO-to-RF isolation and the noise figure are taken where the specification sets them.

| Figure (bench) | Limit | Value |
|----------------|-------|-------|
| LO-to-RF isolation, worst of 30 mismatch samples at tt, dB (isolation) | at least 40 | ISOLATION |
| SSB noise figure at slow_hot, estimate from .noise, dB (noise) | at most 15 (stretch 12) | NOISE |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the RF path's .noise at 77 GHz into the collectors of a held-on switch pair, 3 dB for the image, and the IF buffer's .noise at 100 MHz referred to the input through the conversion gain measured in the same run. The power-down current was taken with `signoff sim` at three corners and is bounded by a goal in every whole run.

The behavioural model, the drawn and extracted core, the planted faults and the datasheet are not built yet. They stand in `signoff/pending` with every row that is not met, and `signoff run` prints that list.

## 4. Use

The sign-off tool `signoff` is needed, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, the verdict is SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine (Python packages numpy, scipy and pytest) and then run:

| Command     | What it does |
|-------------|--------------|
| `make tt`   | runs the conversion bench at tt and prints its figures |
| `make test` | runs the pytest tests, then the whole `signoff run signoff/reimix.toml` |

A whole run takes about RUNTIME of wall time on 8 cores. `doc/cpu_time.rst` gives the CPU time of each bench.

## 5. Files

| Folder    | Contents |
|-----------|----------|
| cells/    | one SPICE subcircuit a block |
| benches/  | ngspice decks, and `sources.spice` with the bench baluns and control drives |
| reimix/   | Python package: spectrum measurement (`spectrum.py`) and the benches' figures (`figures.py`) |
| signoff/  | the sign-off configuration, the locked limits copy and the pending list |
| tests/    | pytest tests and their own inputs under tests/cases |
| doc/      | design review table, CPU time, and a note for each design failure under doc/notes |
