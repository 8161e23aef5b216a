Crossed corners
===============

1. Corners
----------

The four corners of the sign-off run move every device and passive the same
way. The crossed corners below pull them apart, and each block's shortest
bench was run once at each of them, outside CI, by ``make crossings``. That
target runs ``signoff sim benches/crossings.toml tia_loop bias xfmr
conversion`` and ``signoff sim benches/crossings_core.toml core_gm`` at the
corners of the following table. Both configurations live outside
``signoff/`` so that CI does not run them. Every run used the extracted
core.

=========================== ===== ======= ======== ========= ===== =====
Corner                      MOS   VCC (V) Temp (C) R and C   HBT   Kind
=========================== ===== ======= ======== ========= ===== =====
fast_hot_low                ff    1.14    125      bcs       bcs   fast and hot at low supply
slow_devices_fast_passives  ss    1.14    125      bcs       wcs   passives against transistors
fast_devices_slow_passives  ff    1.26    -40      wcs       bcs   passives against transistors
slow_hbt_fast_mos           ff    1.14    125      typical   wcs   HBT against MOS
fast_hbt_slow_mos           ss    1.14    -40      typical   bcs   HBT against MOS
slow_cold                   ss    1.14    -40      wcs       wcs   slow and cold, a sign-off corner
=========================== ===== ======= ======== ========= ===== =====

2. Results
----------

The figures of each bench at each crossed corner are listed in the following
table. The phase margin is the worst of every TIA loop at both LO-pin loads
and both points, the feed error is the worst feed against 1.0 mA, and the
transfer spread is that of bench ``xfmr`` over 76 to 81 GHz. The gm current
is that of the core alone (``core_gm``). The conversion runs were made
again after a change to the power-down measurement, with the same circuit.

=========================== ===== ======= ===== ====== ====== ===== ======= =====
Corner                      Gain  Compr.  Power PD     Margin Feed  Spread  gm
                            (dB)  (dB)    (mW)  (uA)   (deg)  (%)   (dB)    (mA)
=========================== ===== ======= ===== ====== ====== ===== ======= =====
fast_hot_low                12.78 0.04    13.76 2.64   failed 8.2   0.44    2.57
slow_devices_fast_passives  7.76  0.12    12.54 0.40   86.6   9.4   0.48    2.36
fast_devices_slow_passives  15.93 0.63    15.64 0.04   64.3   6.6   1.02    2.67
slow_hbt_fast_mos           10.76 0.00    13.41 2.64   73.0   4.2   0.61    2.45
fast_hbt_slow_mos           13.56 0.34    12.74 0.00   72.8   5.3   0.81    2.40
slow_cold                   11.78 0.03    12.64 0.00   74.2   5.0   0.53    2.34
=========================== ===== ======= ===== ====== ====== ===== ======= =====

The mixer converts at every crossed corner with at least 7.76 dB of gain,
and the trim law holds within 1.1% (bench ``bias`` and ``conversion``).

3. Failures
-----------

The crossed corners show three faults, none of them mended yet, which stand
in ``signoff/pending``:

- At fast_hot_low the TIA's output common-mode loop has no crossover with a
  switch pair held on. Its loop gain is -0.85 dB at 10 kHz, because the fast
  hot feeds and loads leave the common-mode sinks with almost no current, so
  ``tia_loop`` gives no phase margin there.
  The TIA's loads were tried at 17 rather than 16 times the VBP reference in
  a copy of the cell, with ``tia_loop`` at the four sign-off corners and the
  five crossed ones. The loop then crossed at fast_hot_low, but lost its gain
  the other way at slow_hot and slow_devices_fast_passives (-2.5 dB and
  -0.55 dB at 10 kHz), so the sinks' range and not their share must change,
  and the cell was left as it is.
- The feeds miss 1.0 mA by more than 5% at four of the six crossed corners,
  as at slow_hot and fast_cold (row feed_accuracy).
- The transformer's transfer spread is 1.02 dB at
  fast_devices_slow_passives, against the 1 dB of row xfmr_flatness. The RF
  flatness there was not run.

The compression at -30 dBm is 0.63 dB at fast_devices_slow_passives, where
the gain is highest, against an aim of 0.2 dB. It is no row.
