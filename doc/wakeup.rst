Wake-up from power-down
=======================

1. Design
---------

With PD asserted the bias cell opens every path from VCC. The reference
current keeps flowing into its NMOS master, whose copies are cut at their
drains, so IREF needs no time to recover when PD falls. The trim mirror gate
(replica_gate) carries about 2700 um2 of PMOS gate and is held at VCC in
power-down. When PD falls, a start-up pull-down drives it until the replica
master reaches 80% of its 250 uA, and the master's own gm settles the rest.
The VBP, VBN and VCM lines then follow the mirror, and the TIA's loops
follow them.

2. Bench
--------

The wake-up bench (``benches/wakeup.sp``) simulates the whole mixer with
the sources of the mixer benches, a 0.5 pF IF load, the LO at -3 dBm and
76.9 GHz for the whole run, and the RF source off but terminated in its
100 ohm. PD starts high, so the operating point is the power-down state. PD
is released at 1 ns with a 50 ps edge through 1 kohm, and the transient runs
to 60 ns.

Each signal is averaged over one LO period, and its running value is its
mean over the last 77 LO periods (1.001 ns) of the run. The wake-up time is
the latest time after the release at which any signal last enters its band.
The signals and their bands are listed in the following table.

========================================= =========================
Signal                                    Band
========================================= =========================
VBG, VBP, VBN, VCM, VBQ                   5 mV
IF common mode, XP and XN common mode     5 mV
Quad current (L2a less L2b)               2% of its running value
========================================= =========================

The post script (``python3 -m reimix.wakeup``) exits non-zero, and prints no
wake-up time, in any of these cases:

- a waveform is missing or unreadable,
- a signal's mean over the last 77 LO periods differs from that over the
  77 periods before by more than 1 mV (0.5% for the quad current),
- a signal is still outside its band at the end of the run,
- the quad current ends more than 5% from 2.0 mA.

3. Results
----------

The bench was run once at each corner with the extracted core, by
``signoff sim signoff/reimix.toml wakeup --corner tt,slow_hot,slow_cold,fast_cold
-j 4``, the four runs of ``make wakeup`` at once. Each run's time is the span
from its deck being written to the last line of its figure script, with
four runs on an 8-core machine, which is close to its CPU time. The results
are listed in the following table.

=========== ============== ================= ============== ==========
Corner      Wake-up (ns)   Slowest signal    Quad (mA)      Run (min)
=========== ============== ================= ============== ==========
tt          26.28          quad current      2.066          9.2
slow_hot    31.70          quad current      1.949          9.4
slow_cold   31.16          VBP               1.972          10.3
fast_cold   failed         .                 2.149          10.3
=========== ============== ================= ============== ==========

The bias lines (VBG, VBN and VCM) are within their bands 11 to 24 ns after
the release at slow_cold, and VBP last at 31 ns. The quad current comes last
at tt and slow_hot, because the feeds follow VBP and the input common-mode
loop then settles VBQ. slow_hot is the slowest corner, and CI runs the bench
there alone (row wakeup_time).

At fast_cold the quad current ended at 2.149 mA, 7.5% above 2.0 mA, so the
run failed and gave no wake-up time. The feeds run 7% long there (bench
``tia_loop``, row feed_accuracy in ``signoff/pending``). This is not mended.

An earlier run of each corner with the schematic core, before the
transformer was resized, gave 24.98, 29.69 and 28.94 ns at tt, slow_hot and
slow_cold, and the same failure at fast_cold.
