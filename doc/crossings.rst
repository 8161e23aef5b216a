Crossed corners
===============

1. Corners
----------

The four corners of the sign-off run move every device and passive the same
way. The crossed corners below pull them apart, and each block's shortest
bench was run once at each of them, outside CI, by ``make crossings``. That
target runs ``signoff sim benches/crossings.toml tia_loop bias xfmr
conversion headroom`` and ``signoff sim benches/crossings_core.toml
core_gm`` at the corners of the following table. Both configurations live outside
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
table, from one run of ``make crossings`` on revision 97e89c7 (its commands,
with three runs at a time in place of six, beside the clean-clone CI run of
doc/cpu_time.rst). The phase margin is the worst of every TIA loop at both
LO-pin loads and both points, the feed error the worst feed against 1.0 mA,
the open-loop gain the TIA's at 100 MHz, the headroom the worst VDS less
VDSAT with the LO running, and the transfer spread that of bench ``xfmr``
over 76 to 81 GHz. The gm current is that of the core alone (``core_gm``).

=========================== ===== ======= ===== ====== ====== ===== ===== ====== ======= =====
Corner                      Gain  Compr.  Power PD     Margin Feed  Loop  Head-  Spread  gm
                            (dB)  (dB)    (mW)  (uA)   (deg)  (%)   gain  room   (dB)    (mA)
                                                                          (mV)
=========================== ===== ======= ===== ====== ====== ===== ===== ====== ======= =====
fast_hot_low                15.07 0.14    15.58 8.50*  58.5   3.7   9.2   14     0.37    2.56
slow_devices_fast_passives  11.16 0.05    14.26 3.65   65.6   2.1   8.9   12     0.47    2.41
fast_devices_slow_passives  17.47 0.61    17.32 0.10   62.6   4.5   21.6  96     1.01    2.58
slow_hbt_fast_mos           12.81 0.06    15.17 8.40*  64.9   2.0   10.3  37     0.65    2.45
fast_hbt_slow_mos           15.84 0.44    13.71 0.00   64.9   4.1   16.5  78     0.80    2.47
slow_cold                   13.68 0.17    13.42 0.00   65.5   4.9   18.3  53     0.54    2.40
=========================== ===== ======= ===== ====== ====== ===== ===== ====== ======= =====

The power-down currents marked * come from a second run of bench
``conversion`` at those two corners (``signoff sim benches/crossings.toml
conversion``) after the TIA's tails got their power-down switch (note
tia-powerdown-leak); the first run read 36.4 and 36.3 uA there.

The mixer converts at every crossed corner with at least 11.16 dB of gain,
the phase margin stays above 55 degrees, and the feeds are within 5% of
1.0 mA at every crossed corner, so the pending row of the feeds at the
crossed corners is gone. The power-down current stays below 10 uA at every
crossed corner.

3. Failures
-----------

Three figures miss at crossed corners. None of them is judged in CI, and
each stands in ``signoff/pending`` under a key of the project's own.

- Headroom. The input common-mode loop's pair (xmia, xmib, xmic) keeps
  only 14 mV at fast_hot_low (tia.xmic), 12 mV at
  slow_devices_fast_passives (tia.xmib) and 37 mV at slow_hbt_fast_mos
  (tia.xmib) above VDSAT. All three are at 125 C, where the pair's VGS is
  lowest, and two of them have the smallest VCM drop (0.26 V, best-case
  resistors), so the pair's sources sit highest against the PMOS diodes
  that set its drains.
- Open-loop gain. The TIA's open-loop gain at 100 MHz is 9.2 at
  fast_hot_low and 8.9 at slow_devices_fast_passives against a target of 10.
- Transfer spread. The transformer's transfer spread is 1.007 dB at
  fast_devices_slow_passives, 0.007 dB past the 1 dB of row
  xfmr_flatness (0.99 dB in the run of the earlier revision below). The
  transformer was not changed.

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
