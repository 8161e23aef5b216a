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

The bench was run once at each corner with the extracted core of the
cascoded reference mirror (doc/notes/tia-feed-reference.rst), by the four
commands of ``make wakeup`` started at once (``signoff sim
signoff/reimix.toml wakeup --corner CORNER --out
build/signoff/wakeup_CORNER``). Each run's time is the span from its deck
being written to the last line of its figure script. Nine other
simulations shared the 8-core machine, so these spans are longer than the
runs' CPU time. The results are listed in the following table.

=========== ============== ================= ============== ==========
Corner      Wake-up (ns)   Slowest signal    Quad (mA)      Run (min)
=========== ============== ================= ============== ==========
tt          31.51          XP, XN common     2.068          13.5
slow_hot    35.88          quad current      2.018          12.8
slow_cold   35.69          VBP               2.034          14.2
fast_cold   29.01          quad current      2.053          14.7
=========== ============== ================= ============== ==========

The bias lines VBG and VBN are within their bands 10 to 22 ns after the
release, and VBP and VCM by 36 ns. The quad current and the XP and XN
common mode come last at tt, slow_hot and fast_cold, because the feeds
follow VBP and the input common-mode loop then settles VBQ. slow_hot is the
slowest corner by 0.2 ns, and CI runs the bench there alone (row
wakeup_time).

The previous revision of the mirror woke in 26.28, 31.70 and 31.16 ns at
tt, slow_hot and slow_cold, and failed at fast_cold, where the quad current
ended 7.5% above 2.0 mA because the feeds ran 7% long. The cascoded mirror
wakes 4 to 5 ns later at those three corners, and the cause of the delay
was not isolated. Its quad current now ends within 3.4% of 2.0 mA at every
corner.
