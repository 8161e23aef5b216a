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

The bench was run once at each corner on the schematic, with
``signoff sim CONFIG wakeup --corner CORNER`` and a copy of
``signoff/reimix.toml`` that adds the wake-up bench and its row. Each run's
time is the span from its deck being written to its log's last line, on a
machine with no more than eight runs at once, which is close to its CPU
time. The results are listed in the following table.

=========== ============== ================= ============== ==========
Corner      Wake-up (ns)   Slowest signal    Quad (mA)      Run (min)
=========== ============== ================= ============== ==========
tt          24.98          quad current      2.068          14.8
slow_hot    29.69          quad current      1.951          11.8
slow_cold   28.94          VBP               1.975          12.2
fast_cold   failed         quad current      2.153          23.1
=========== ============== ================= ============== ==========

The bias lines (VBG, VBP, VBN and VCM) are within their bands 18 to 29 ns
after the release. The quad current comes last at tt and slow_hot, because
the feeds follow VBP and the input common-mode loop then settles VBQ.
slow_hot is the slowest corner.

At fast_cold every signal settled by 21.1 ns, but the quad current ended at
2.153 mA, 7.7% above 2.0 mA, so the run failed and gave no wake-up time.
The feeds run 5 to 7% long there (bench ``tia_loop``). This is not mended.
