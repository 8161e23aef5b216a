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
table, from one run of ``make crossings`` on the revision with the cascoded
reference mirror. The phase margin is the worst of every TIA loop at both
LO-pin loads and both points, the feed error is the worst feed against
1.0 mA, and the transfer spread is that of bench ``xfmr`` over 76 to
81 GHz. The gm current is that of the core alone (``core_gm``).

=========================== ===== ======= ===== ====== ====== ===== ======= =====
Corner                      Gain  Compr.  Power PD     Margin Feed  Spread  gm
                            (dB)  (dB)    (mW)  (uA)   (deg)  (%)   (dB)    (mA)
=========================== ===== ======= ===== ====== ====== ===== ======= =====
fast_hot_low                12.91 0.04    13.91 3.57   72.9   8.6   0.44    2.62
slow_devices_fast_passives  8.02  0.11    12.92 0.43   86.0   6.0   0.46    2.43
fast_devices_slow_passives  15.68 0.67    15.13 0.04   63.6   2.2   0.99    2.61
slow_hbt_fast_mos           10.92 0.00    13.55 3.57   72.9   4.4   0.61    2.50
fast_hbt_slow_mos           13.89 0.32    13.15 0.00   72.4   2.5   0.82    2.49
slow_cold                   12.03 0.03    13.03 0.00   73.8   2.3   0.52    2.42
=========================== ===== ======= ===== ====== ====== ===== ======= =====

The mixer converts at every crossed corner with at least 8.02 dB of gain,
the trim law holds within 1.2% (bench ``bias`` and ``conversion``), and the
power-down current stays below 3.6 uA.

3. Failures
-----------

The feeds miss 1.0 mA by more than 5% at two crossed corners, which stand
in ``signoff/pending``. The reference current is within 1.8% of 100 uA at
both. At fast_hot_low the input common-mode loop pulls XP and XN 43 mV
below VCM with a switch pair held on, which raises the feeds' VSD from 0.27
to 0.31 V and their current by 5.3%. At slow_devices_fast_passives XP and XN
sit 22 mV above VCM with the LO off, so the feeds run at 0.235 V of VSD
against the reference's 0.257 V and carry 4.9% less. Both are the input
loop's offset (doc/notes/tia-input-loop-offset.rst), not the mirror. Three
changes of the input loop were tried afterwards
(doc/notes/tia-feed-crossed-corners.rst). Each brought the feeds within 5%
at both corners, but the first lost phase margin and the other two failed
the common-mode step bench, so none was taken. These
splits come from operating points of a copy of ``tia_loop`` that prints
the device voltages, run outside the project.

The transformer's transfer spread is 0.99 dB at fast_devices_slow_passives,
inside the 1 dB of row xfmr_flatness by 0.01 dB. The compression at -30 dBm
is 0.67 dB there, where the gain is highest, against an aim of 0.2 dB. It
is no row.

4. Earlier revision
-------------------

Before the reference mirror was cascoded, the output common-mode loop of
the TIA had no crossover at fast_hot_low with a switch pair held on (-0.85
dB of loop gain at 10 kHz), because the fast hot feeds and loads ran long
and left its sinks almost no current. The transfer spread read 1.02 dB at
fast_devices_slow_passives, and the feeds missed 5% at four of the six
crossed corners. The loads were once tried at 17 rather than 16 times the
VBP reference in a copy of the TIA, which fixed the loop at fast_hot_low but
lost its gain at slow_hot, so the cell was left as it is. With the feeds
and loads now within a few percent, the loop crosses at every crossed
corner.
