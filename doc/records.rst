Model and transistor records
============================

1. Records
----------

The behavioural model (``reimix/model.py``) gives the conversion gain as
(2/pi) eta T G_m Z_T, with compression from the DC curves of the gm stage
and the IF buffer and a three-part noise estimate. The records below sweep
the model, and a few transistor runs beside it, over RF power, LO power, RF
frequency, IF and noise at tt and slow_hot.

``make records`` runs bench ``records`` of ``benches/records.toml``
(``python3 -m reimix.records``) at both corners at once, outside CI, on the
extracted core with the transformer and the IF buffer as schematics. Each
run first extracts the model's parameters from the block decks of
``benches/model`` exactly as bench ``model`` does, at 77 GHz RF, 76.9 GHz LO,
100 MHz IF and -3 dBm LO. It then runs the sweeps and writes one CSV file
for each record, which the target copies to ``doc/records/CORNER_RECORD.csv``.
The first line of every file names its generator and corner, and a column
holds a model value unless its name says transistor. ``make plots``
(``reimix/plots.py``) draws ``doc/plots/`` from those files.

Every figure, table and plot in this document comes from one run of
``make records`` on revision 8b6a093 followed by ``make plots``. The tt run
took 15.3 CPU minutes and the slow_hot run 15.0, of which the four 15 ns
transistor runs took 65 to 72 s each (the sum of the ngspice CPU times that
each run writes to ``cpu_time.txt``). A sign-off run shared the 8-core
machine during the records run, which slows every run a little. The records
equal those of the run before the model's transient decks took the KLU
solver (revision b5b7258) except at the LO powers of 0 and +3 dBm, where eta
moved by less than 0.003% and its drift by up to 0.007 dB, and the plots came out
the same to the byte.

The records are listed in the following table.

============= ============================= ==========================================
Record        Sweep                         Source
============= ============================= ==========================================
rf_power      -50 dBm to P1dB + 3 dB, 1 dB  model; conversion deck at -30, -24, -20
                                            and -16 dBm (transistor)
lo_power      -9 to +3 dBm, 3 dB            eta deck at each LO power; model gain
rf_frequency  70 to 90 GHz, 1 GHz           AC sweeps of the gm and xfmr decks; model
                                            gain
if_frequency  10 MHz to 1 GHz, 10 a decade  AC sweep of the tia deck; model gain
noise         70 to 90 GHz, 1 GHz           one .noise point of the noise deck at each
                                            frequency; model SSB noise figure
============= ============================= ==========================================

Every model gain is taken at -30 dBm RF unless the RF power is swept. The
block decks read their sweep ranges and powers from their own ``.param``
lines, which the records bench overrides, so bench ``model`` and the records
run the same decks.

2. Assumptions
--------------

Each record changes only the factors that it sweeps, and holds the others
at their 77 GHz, 100 MHz and -3 dBm values:

- RF frequency: G_m and the input ratio come from the gm deck. T(f) is the
  xfmr deck's transfer into a held-on pair, scaled by the switching T over
  the held-on T at 77 GHz (0.970 at tt, 0.981 at slow_hot). The switching
  quad is thereby assumed to load the transformer alike over the band.
  eta is held at its 77 GHz value and the LO sits 100 MHz below the RF.
- IF: Z_T comes from the tia deck with one switch pair held on. eta, T and
  G_m stay at 77 GHz, so the record shows the IF buffer alone.
- LO power: eta and T come from the eta deck (77 GHz drive, 76 GHz LO,
  1 GHz IF) at each LO power. The -3 dBm point is the parameter run's own.
- Noise: the RF path's DSB noise factor comes from the noise deck into the
  held-on pair's collectors at each RF frequency. The IF buffer's output
  noise is held at its 100 MHz value, and the SSB noise figure is
  10 log10(2 F_rf + F_if) with the model gain at that frequency.
- RF power: the model compresses through the DC curves of the gm stage and
  the IF buffer alone. The transistor points are conversion runs at each
  power, read in the window and with the drift check of the conversion
  bench.

3. Compression
--------------

The model and transistor gains at the transistor points are listed in the
following table. Compression is counted from each one's own gain at
-30 dBm.

========= ========= ======= ======= ========== ========== ========== ==========
Corner    RF (dBm)  Model   Trans.  Model      Trans.     Model      Trans.
                    gain    gain    compr.     compr.     P1dB       P1dB
                    (dB)    (dB)    (dB)       (dB)       (dBm)      (dBm)
========= ========= ======= ======= ========== ========== ========== ==========
tt        -30       13.25   13.17   0          0          -18.42     -20.85
tt        -24       13.10   12.77   0.16       0.40
tt        -20       12.72   12.00   0.54       1.16
tt        -16       10.06   failed  3.19       failed
slow_hot  -30       11.80   11.49   0          0          -14.95     -16.36
slow_hot  -24       11.74   11.37   0.07       0.12
slow_hot  -20       11.59   11.11   0.21       0.38
slow_hot  -16       11.12   10.43   0.68       1.06
========= ========= ======= ======= ========== ========== ========== ==========

The model's P1dB is 1 dB below its small-signal gain (13.31 dB at tt,
11.82 dB at slow_hot). The transistor P1dB is interpolated linearly between
the two transistor points that bracket 1 dB of compression from the
-30 dBm gain. Counted the same way, the model's P1dB rises by at most
0.14 dB (to -18.28 dBm at tt and -14.90 dBm at slow_hot), so the reference
does not explain the difference.

The model reaches P1dB 2.4 dB above the transistors at tt and 1.4 dB above
them at slow_hot. At -20 dBm at tt the transistors are compressed by
1.16 dB against the model's 0.54 dB. The model holds the quad, the
transformer and the bias loops at their small-signal values, and the IF
common mode of the tt transistor run at -16 dBm still moved by 12.6 mV
between windows, so a bias shift with RF power is one candidate for the
missing compression. It was not isolated. Until it is, the model's P1dB must be
read as optimistic by 1.4 to 2.4 dB, and row p1db_stretch, which judges the
model, would read lower on the transistors.

At -30 dBm the model's gain is 0.09 dB above the transistors at tt and
0.31 dB above them at slow_hot.

.. image:: plots/gain_rf_power.png
   :alt: Conversion gain against RF power, model with P1dB marked and transistor points

4. LO power
-----------

The switching efficiency, the transformer transfer and the model gain at
each LO power are listed in the following table.

========= ======== ======= ======= ==========
Corner    LO (dBm) eta     T       Gain (dB)
========= ======== ======= ======= ==========
tt        -9       0.914   1.293   13.00
tt        -6       0.955   1.273   13.24
tt        -3       0.981   1.242   13.25
tt        0        1.000   1.218   13.25
tt        3        failed  failed  failed
slow_hot  -9       0.820   1.100   10.90
slow_hot  -6       0.898   1.080   11.53
slow_hot  -3       0.947   1.057   11.80
slow_hot  0        failed  failed  failed
slow_hot  3        failed  failed  failed
========= ======== ======= ======= ==========

eta rises with the LO while T falls, and the gain at tt stays within
0.02 dB from -6 to 0 dBm. At slow_hot the gain falls by 0.9 dB from -3 to
-9 dBm.

5. RF frequency
---------------

The model's factors and gain over the RF band are listed in the following
table, at every second point of the record and at 77 GHz.

========= ======== ====== ========= ======== ====== =========
Corner    tt                        slow_hot
--------- ------------------------- -------------------------
RF (GHz)  G_m (mS) T      Gain (dB) G_m (mS) T      Gain (dB)
========= ======== ====== ========= ======== ====== =========
70        19.26    1.045  11.83     14.02    0.990  11.36
72        19.22    1.121  12.41     13.96    1.042  11.77
74        19.17    1.184  12.87     13.90    1.069  11.96
76        19.13    1.229  13.17     13.84    1.068  11.91
77        19.11    1.242  13.25     13.81    1.057  11.80
78        19.08    1.249  13.29     13.78    1.041  11.65
80        19.04    1.242  13.23     13.71    0.995  11.22
82        18.99    1.212  12.99     13.65    0.939  10.68
84        18.95    1.164  12.63     13.58    0.880  10.07
86        18.90    1.107  12.17     13.52    0.822  9.44
88        18.85    1.045  11.65     13.45    0.769  8.81
90        18.80    0.983  11.10     13.38    0.719  8.19
========= ======== ====== ========= ======== ====== =========

The transformer sets the band. The gain peaks at 78 GHz at tt (13.29 dB)
and at 75 GHz at slow_hot (11.96 dB), where T peaks too. Against its
77 GHz value, the model gain at 76, 79 and 81 GHz moves by at most 0.13 dB
at tt and 0.84 dB at slow_hot, both at 81 GHz. Over the band the input
ratio falls from 0.67 to 0.56 at tt and G_m by 2%.

.. image:: plots/gain_rf_frequency.png
   :alt: Conversion gain against RF frequency at tt and slow_hot

6. IF
-----

The transimpedance and the model gain over the IF are listed in the
following table.

========= ========= ========= ========= =========
Corner    tt                  slow_hot
--------- ------------------- -------------------
IF (MHz)  Z_T (ohm) Gain (dB) Z_T (ohm) Gain (dB)
========= ========= ========= ========= =========
10        314.8     13.32     447.1     11.87
50        312.8     13.26     443.9     11.81
100       312.6     13.25     443.3     11.80
200       312.2     13.24     442.1     11.78
501       309.7     13.18     432.2     11.58
1000      295.3     12.76     384.6     10.57
========= ========= ========= ========= =========

At 501 MHz the gain is 0.08 dB below its 100 MHz value at tt and 0.22 dB
below it at slow_hot. At 1 GHz it is 0.49 and 1.23 dB below.

.. image:: plots/gain_if.png
   :alt: Conversion gain against IF at tt and slow_hot

7. Noise
--------

The RF path's DSB noise figure and the model's SSB noise figure over the RF
band are listed in the following table.

========= ========== ========== ========== ==========
Corner    tt                    slow_hot
--------- --------------------- ---------------------
RF (GHz)  RF path    SSB (dB)   RF path    SSB (dB)
          DSB (dB)              DSB (dB)
========= ========== ========== ========== ==========
70        4.90       8.79       7.22       11.44
74        4.99       8.75       7.49       11.59
77        5.18       8.89       7.94       12.04
80        5.47       9.18       8.56       12.70
84        5.98       9.75       9.53       13.79
88        6.59       10.48      10.58      14.97
90        6.92       10.88      11.10      15.57
========= ========== ========== ========== ==========

The SSB noise figure at 77 GHz is 8.89 dB at tt and 12.04 dB at slow_hot.
It rises toward the top of the band, where the RF path's own noise grows and
the gain falls, and at slow_hot it passes 15 dB from 89 GHz. Between 76 and
81 GHz it is at most 12.96 dB at slow_hot.

.. image:: plots/noise_figure.png
   :alt: SSB noise figure against RF frequency at tt and slow_hot

8. Failures
-----------

Four points gave no value, and each stands in its CSV file as failed with
its reason. They are listed in the following table.

========= ================== ============================================
Corner    Point              Reason
========= ================== ============================================
tt        transistor -16 dBm IF common mode moved by 12.6 mV between the
                             measurement window and the one 2 ns earlier,
                             against 5 mV
tt        eta, LO +3 dBm     eta moved by 0.192 dB from 2.5 to 3.5 ns to
                             3.5 to 4.5 ns, against 0.1 dB
slow_hot  eta, LO 0 dBm      eta moved by 0.143 dB, against 0.1 dB
slow_hot  eta, LO +3 dBm     eta moved by 0.751 dB, against 0.1 dB
========= ================== ============================================

Every simulation ran to its end, so both runs passed. A point refused by its
drift check does not fail the run, while an ngspice failure does. The eta
deck's 4.5 ns run had not settled at the strongest LO powers, nor had the
15 ns transistor run at -16 dBm at tt. None of these points was run again
with a longer transient.
