LO power sweep
==============

1. Results
----------

The LO power was swept from -9 to 0 dBm at tt and slow_cold by
``make lo-sweep``, which runs the conversion bench of the schematic at each
point. The quad current, VBQ and the feed VSD are means over the measurement
window with the LO running. The results are listed in the following table.

========== ========= ========== ========= ======= ============
Corner     LO (dBm)  Gain (dB)  Quad (mA) VBQ (V) Feed VSD (V)
========== ========= ========== ========= ======= ============
tt         -9        12.91      1.84      0.807   0.283
tt         -6        13.17      1.87      0.769   0.286
tt         -3        13.28      1.90      0.711   0.289
tt         0         13.40      1.94      0.623   0.295
slow_cold  -9        14.47      1.85      0.873   0.294
slow_cold  -6        14.64      1.88      0.837   0.298
slow_cold  -3        14.60      1.92      0.781   0.302
slow_cold  0         failed     .         .       .
========== ========= ========== ========= ======= ============

The input common-mode loop lowers VBQ by 0.18 V at tt as the LO rises from
-9 to 0 dBm, and the quad current stays within 3% of 1.89 mA. The gain moves
by 0.5 dB over the sweep.

2. Failure
----------

At slow_cold and 0 dBm the IF common mode still moved by 5.4 mV between
the measurement window and the one 2 ns earlier, against the 5 mV that the
measurement accepts, so the run gave no figures. The input common-mode loop
settles slowest where the LO lift is largest. A longer settling time in the
bench, or a faster loop, is needed before this point can be read.

3. Second revision
------------------

``make lo-sweep`` was not run again after the TIA, the bias cell and the
transformer were changed and the core was drawn, so the table above holds
the first cut's figures. The 0 dBm point at slow_cold was run once by hand
on the second revision's TIA and bias cell with the schematic core
(``signoff sim`` of the conversion bench with ``--at plo=0``). It read a gain
of 11.81 dB, and the IF common mode moved by 3.7 mV between windows, within
the 5 mV that the measurement accepts. The quad current still moved by
0.13 mA and XP and XN by 18 mV between the same windows, so the input
common-mode loop had not settled there.

4. Fourth revision
------------------

With the resistor feeds and the current-output input loop of revision
97e89c7 (doc/notes/tia-input-loop-current-output.rst), the 0 dBm point at
slow_cold was run once with the extracted core, by ``signoff sim
signoff/reimix.toml conversion --corner slow_cold --at plo=0``. It read a
gain of 13.53 dB, a quad current of 1.983 mA, VBQ at 0.703 V and a feed
drop of 0.305 V. Between the window and the one 2 ns earlier the quad
current moved by 4.7 uA and XP and XN by 0.23 mV, within the 20 uA and 2 mV
that the measurement accepts, so the loop has settled there. With the loop
capacitance at 3.4 pF the same run had been refused for a quad current
drift of 20.2 uA. The rest of the sweep was not run again on this revision.
