reimix datasheet
================

1. Design
---------

reimix is a double-balanced downconversion mixer for the 76 to 81 GHz
receive channel of an automotive radar on IHP SG13G2. It converts the RF
input to an IF of 100 to 500 MHz with a -3 dBm LO, runs from one 1.2 V rail
over -40 to 125 C, and drives a 0.5 pF differential load.

An npn common-emitter pair converts the RF voltage into current. A lumped
transformer with k = 0.7 carries that current to the emitters of an npn
switching quad, resonates out the capacitance on both of its sides, and
splits the two stages' DC paths, so each stage has the whole supply. A
resistive-feedback transimpedance amplifier (TIA) takes the quad's IF
current at a low-impedance input. Its input common-mode loop sets the quad's
base bias, so the quad sinks exactly the current of the TIA's feed sources
whether the LO runs or not. A mirror bias cell, fed by a 100 uA reference
current, sets the other currents and takes the power-down and trim pins.

The gm pair, the quad, the bias cell and the quad's tail resistor form the
drawn core, and every figure of the mixer below is simulated with the
core's extraction. The transformer and the TIA are schematics with
estimated wire loads, and the transformer carries the estimated leads from
the core's ports to its windings.

The conversion gain follows

.. math::

   G_c = \frac{2}{\pi}\,\eta\,T(f_{RF})\,G_m(f_{RF})\,Z_T(f_{IF})

where G_m is the gm pair's transconductance into a short, T the
transformer's current transfer with the quad as its load, eta the quad's
switching efficiency and Z_T the TIA's transimpedance with its load. The
behavioural model (section 7) takes each factor from a block bench at the
same corner.

2. Pins
-------

The pins of the top cell ``reimix`` are listed in the following table.

========== ========= =========================================================
Pin        Direction Function
========== ========= =========================================================
RFP, RFN   input     RF, 76 to 81 GHz, biased inside at the gm pair's base
                     level; the source must leave the common mode open
LOP, LON   input     LO, -3 dBm from 100 ohm differential, biased inside at VBQ
IFP, IFN   output    IF, common mode VCC - 0.30 V, into 0.5 pF differential
IREF       input     100 uA reference current into the pin
PD         input     power-down, active high, 1.2 V CMOS
TRIM[2:0]  input     gm-stage current = nominal x (6 + code) / 10, nominal code 4
VCC, VEE   supply    1.14 to 1.26 V, ground
========== ========= =========================================================

3. Operating conditions
-----------------------

Every figure of this datasheet is taken at the conditions of the following
table unless its row says otherwise.

=========================== ============================================
Condition                   Value
=========================== ============================================
Supply VCC                  1.14 to 1.26 V, 1.20 V typical
Temperature                 -40 to 125 C, 27 C typical
RF frequency                76 to 81 GHz, 77 GHz typical
RF power                    -30 dBm available from 100 ohm differential
RF source                   100 ohm differential through a 1:1 balun
                            whose secondary floats, wired straight to
                            RFP and RFN
LO frequency                RF less the IF
LO power                    -3 dBm available from 100 ohm differential
IF                          100 to 500 MHz, 100 MHz typical
IF load                     0.5 pF differential
Reference current IREF      100 uA
Trim code                   4
=========================== ============================================

Every figure holds with the RF common mode left open at the pins. A source
that returns the RF common mode to ground through an inductance, such as a
centre-tapped balun or transformer whose tap reaches ground through a lead,
or a floating balun reached through leads with capacitance to ground, makes
the gm pair oscillate in common mode, and the mixer then fails to convert.

The sign-off corners are listed in the following table. Resistors,
capacitors and HBTs take the kit's worst-case (wcs) or best-case (bcs)
models, and MOS devices its slow (ss) or fast (ff) models.

=========== ===== ======== ========= ============== =====
Corner      MOS   VCC (V)  Temp (C)  R and C        HBT
=========== ===== ======== ========= ============== =====
tt          tt    1.20     27        typical        typical
slow_hot    ss    1.14     125       wcs            wcs
slow_cold   ss    1.14     -40       wcs            wcs
fast_cold   ff    1.26     -40       bcs            bcs
=========== ===== ======== ========= ============== =====

4. Results
----------

The figures below come from one run of ``.ci/run`` in a fresh clone of
revision 3183b8a (doc/cpu_time.rst), which ran ``signoff run`` on
signoff/core.toml and signoff/reimix.toml at the nominal trim code. Both
gave SIGNOFF PASS. Every mixer bench simulated the extracted core
(capacitance only), with the transformer and the TIA as schematics. The
gain windows start at 12 ns, once the input common-mode loop has settled,
and refuse any drift of the IF, the XP/XN common mode and the quad current.
The loop bench (tia_loop) builds the TIA's surroundings from the schematics
of the quad, the transformer and the bias cell, and the core bench
(core_gm) simulates the extraction alone. The behavioural model's figures
are listed in section 5, and the row model gives the model's gain against a
transistor conversion run in the same bench. The bench that printed each
figure is named in parentheses.

The figures at the four corners are listed in the following table.

============================================== ============ ======= ======== ========= =========
Figure (bench)                                 Limit        tt      slow_hot slow_cold fast_cold
============================================== ============ ======= ======== ========= =========
Conversion gain, 77 GHz, dB (conversion)       at least 6   15.16   13.61    13.67     15.27
Gain change, -30 against -40 dBm, dB           .            0.18    0.07     0.17      0.31
RF flatness, 76 to 81 GHz, dB (band)           at most 3    0.40    1.07     0.82      0.13
IF flatness, 100 to 500 MHz, dB (ifband)       at most 3    0.79    1.98     0.65      0.19
TIA phase margin, worst loop, deg (tia_loop)   at least 55  63.4    65.5     65.7      62.3
TIA open-loop gain at 100 MHz (tia_loop)       10, aim      14.1    10.9     18.2      16.5
DC power, mW (conversion)                      at most 20   15.58   14.08    13.39     17.41
Quad current, LO running, mA (conversion)      .            2.02    1.96     1.93      2.07
Worst feed against 1.0 mA, % (tia_loop)        below 5      1.78    1.86     4.98      3.15
Quad VBC at the LO peak, V (conversion)        0.40, aim    0.146   0.149    0.272     0.108
Trim law, worst code, % (conversion)           below 5      0.43    0.96     0.85      0.20
VCC and IREF in power-down, uA (conversion)    below 10     0.09    0.98     0.00      0.07
Worst VDS less VDSAT, mV (headroom)            at least 50  67      65       53        63
Transformer transfer spread, dB (xfmr)         at most 1    0.14    0.88     0.54      0.77
Model against transistors, dB (model)          at most 1    0.07    0.11     0.31      0.22
============================================== ============ ======= ======== ========= =========

The figures that are taken at fewer corners are listed in the following table.

================================================================ =============== ============
Figure (bench)                                                   Limit           Value
================================================================ =============== ============
LO-to-RF isolation, worst of 30 mismatch samples at tt, dB       at least 40     54.8
(isolation)
SSB noise figure at slow_hot, estimate from .noise, dB (noise)   at most 15,     12.02
                                                                 stretch 12
Wake-up from PD with the LO running at slow_cold, ns (wakeup)    at most 50      32.6
Common-mode step recovery, tt / slow_hot / slow_cold, ns         at most 5       1.95 / 3.12 / 3.38
(cmstep)
gm-stage current of the core alone, mA (core_gm, core.toml)      2.125 to 2.875  2.40 to 2.59
================================================================ =============== ============

The noise figures are estimates, because ngspice has no periodic noise
analysis. The bench ``noise`` adds the RF path's .noise at 77 GHz into the
collectors of a held-on switch pair, 3 dB for the image, and the TIA's
.noise at 100 MHz referred to the input through the conversion gain of a
transient in the same run. The model adds the same parts with its own gain.

The limits of the power-down current, the trim law, the feed accuracy, the
transfer spread, the headroom, the wake-up time and the common-mode
recovery are the project's own, judged like the specification's. The
wake-up time is judged at slow_cold, the corner that wakes slowest in
``make wakeup`` (doc/wakeup.rst), and the common-mode recovery at tt,
slow_hot and slow_cold. The power is limited at tt only, and the noise
figure at slow_hot only. The figures at the crossed corners of ``make
crossings`` are in doc/crossings.rst.

5. Behavioural model
--------------------

The model (``reimix/model.py``) computes the conversion gain of section 1
from four small-signal parameters and two DC curves, each measured by a
block bench of ``benches/model/`` at the corner being judged. Compression
comes from the describing functions of the gm stage's DC transfer and of
the TIA's DC transfer, which clips at its output range. The noise estimate
adds the RF path's DSB noise factor, the image and the TIA's output noise
referred through the model's gain. The LO leakage adds the feedthrough of
the balanced circuit to a 3-sigma offset of the switch pairs, from the
npn13G2's 10% area mismatch in the kit's model, through the reverse
transfer from the quad's emitters to the RF port.

The parameters and figures of the model at each corner are listed in the
following table (bench ``model`` of the same run).

============================================== ======= ======== ========= =========
Parameter or figure                            tt      slow_hot slow_cold fast_cold
============================================== ======= ======== ========= =========
G_m, collectors shorted, mS                    19.11   13.81    19.25     25.61
T, quad switching                              1.242   1.057    1.161     1.330
T, one switch pair held on                     1.280   1.078    1.210     1.378
eta                                            0.981   0.947    0.979     0.998
Z_T at 100 MHz, ohm                            312.6   443.3    298.3     205.0
RF pin voltage over source EMF                 0.627   0.599    0.616     0.655
Model gain at -30 dBm, dB                      13.25   11.80    12.32     12.82
Transistor gain at -30 dBm, dB                 13.17   11.49    12.03     12.77
Input P1dB, dBm (stretch row, at least -6)     -18.4   -15.0    -18.5     -21.0
SSB noise figure, dB                           8.9     12.0     8.8       7.0
LO-to-RF isolation, 3 sigma offset, dB         62.6    55.7     62.4      69.4
============================================== ======= ======== ========= =========

G_m is the current of one collector over the differential RF pin voltage.
T is the current of one secondary half over that of one primary half, and
eta the quad's IF current over (2/pi) times its RF current, both from one
transient of the quad with the LO running, a 100 uA drive at 77 GHz and a
1 GHz IF. Z_T is the differential IF voltage over a current driven into XP
and out of XN, with the 0.5 pF load and one switch pair held on. The model
takes T with the quad switching, because a pair held on is a heavier load
and its T read 0.2 to 0.4 dB high against the conversion run.

The table above comes from the run on revision 7d47179, whose transistor
window was 5 to 15 ns, and there the model agreed with the transistors
within 0.31 dB at every corner. In the run of section 4, with the window
at 12 to 22 ns, it agrees within 0.43 dB (0.11, 0.43, 0.38 and 0.04 dB at
tt, slow_hot, slow_cold and fast_cold), inside the 1 dB limit and the
0.5 dB aim. Its noise figure at slow_hot is
0.05 dB below that of bench ``noise``, and its 3-sigma isolation at tt
(62.6 dB) lies between the worst (55.8 dB) and the median of the 30
mismatch samples of bench ``isolation``. Its input P1dB misses the
stretch row of -6 dBm at every corner, because the design keeps its gain
margin rather than its input range. It also omits the quad's own
compression, and reaches its P1dB 2.4 dB above the transistors at tt and
1.4 dB above them at slow_hot (doc/records.rst).

6. Curves
---------

The curves below are drawn by ``make plots`` from the tables of
``make records`` (doc/records.rst), at tt and slow_hot. Each is a model
curve, with transistor points where it says so, and each model gain is
taken at -30 dBm unless the RF power is swept.

The conversion gain against RF frequency is shown in the following figure.
The transformer sets the band, and the model takes G_m and T from AC sweeps
with eta held at its 77 GHz value.

.. image:: plots/gain_rf_frequency.png
   :alt: Conversion gain against RF frequency

The conversion gain against the IF is shown in the following figure. It
follows the TIA's transimpedance with its 0.5 pF load.

.. image:: plots/gain_if.png
   :alt: Conversion gain against IF

The conversion gain against RF power is shown in the following figure, with
the model's input P1dB marked and transistor conversion runs beside it. The
model leaves out the quad's compression and is optimistic there.

.. image:: plots/gain_rf_power.png
   :alt: Conversion gain against RF power

The SSB noise figure estimate against RF frequency is shown in the
following figure.

.. image:: plots/noise_figure.png
   :alt: SSB noise figure against RF frequency

7. Layout
---------

The drawn core measures 143 um by 350 um (50,067 um2) and is shown in the
following figure (``make layout-png``). The gm pair is drawn common-centroid
in two crossed rows with a dummy at each end, and the quad as a cross-quad
with dummies, symmetric about the RF and LO axes. The ports to the
transformer are on the top edge, those to the TIA on the right and the bias
pins on the bottom. The core passes the kit's DRC deck with no error and
matches its schematic in LVS.

.. image:: layout.png
   :alt: Drawn core

8. Open items and release
-------------------------

Every locked row of the specification and every row of the project's own
is met at every corner where it is judged in the run of section 4, and both
configurations give SIGNOFF PASS. The open items, none of which is judged
in CI, stand in ``signoff/pending`` under keys of the project's own or are
listed below.

- At three crossed corners at 125 C the input common-mode loop's pair keeps
  only 12 to 37 mV above VDSAT, the TIA's open-loop gain at 100 MHz is 8.9
  and 9.2 at two of them against a target of 10, and the transformer's
  transfer spread is 1.007 dB at fast_devices_slow_passives against 1 dB
  (doc/crossings.rst).
- The feed accuracy holds at slow_cold with 0.02 points to spare: with the
  LO off VBQ sits 0.21 V below VCC and the input loop's PMOS output copy
  passes 15% less than three times its diode
  (doc/notes/tia-input-loop-current-output.rst).
- The whole CI run took 252.3 CPU minutes against the plan's 150 with the
  I/Q pair (doc/cpu_time.rst).
- The SSB noise figure estimate at slow_hot misses the 12 dB stretch row by
  0.02 dB, and the model's input P1dB, -16.1 dBm at best, misses the -6 dBm
  stretch row at every corner. Stretch rows gate nothing.
- The capacitance-only extraction sees no wiring resistance; the drawn
  core's emitter and RF paths are to be redrawn and checked on an RC
  extraction (review finding R13, doc/design_review.rst).

The release check was not run on this revision.
