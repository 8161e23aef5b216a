Wake-up from power-down
=======================

1. Design
---------

With PD asserted the bias cell opens the reference path at the IREF pin and
every path from VCC. The bench's reference mirror then runs into its rail,
and the pin carries only leakage. When PD falls, the reference node
recovers first: the charge on the pin lifts it, and an NMOS follower from
VCC drives the mirror gate (74 um2) one VGS below it until the master takes
the reference current. The cascode gate is held at VCC through power-down
and falls onto its replica level, so the mirror needs no charge from the
100 uA. The trim mirror gate (replica_gate, about 1800 um2 of PMOS gate) is
held at VCC in power-down, and a start-up pull-down drives it until the
replica master reaches 80% of its 125 uA. A second pull-down drives VBP
from VCC until a copy of the VBP reference carries about half of its
current. The VBN and VCM lines follow the mirror, and the TIA's loops
follow the bias lines. The cell's power-down states and its power-down
current are described in doc/notes/bias-powerdown-reference.rst.

2. Bench
--------

The wake-up bench (``benches/wakeup.sp``) simulates the whole mixer with
the sources of the mixer benches, a 0.5 pF IF load, the LO at -3 dBm and
76.9 GHz for the whole run, and the RF source off but terminated in its
100 ohm. The reference comes from the bench's reference mirror, which
delivers nothing while PD holds the path open. PD starts high, so the
operating point is the power-down state. PD is released at 1 ns with a
50 ps edge through 1 kohm, and the transient runs to 60 ns.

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
- the quad current ends more than 5% from 2.0 mA,
- the IF common mode or the XP and XN common mode ends more than 60 mV
  from VCM, which no loop offset reaches but a railed or latched loop does.

It prints the final offset of both common modes from VCM.

3. Results
----------

The VBP reference of this tree is sized for a TIA with 1040u feeds. With
the 80u feeds of this tree's TIA, VBP leaves the feeds a fourteenth of
their current (0.14 mA in bench ``conversion`` at fast_hbt_slow_mos) and
the mixer does not convert, so a wake-up time means nothing there. The
bench was therefore run on a copy of this tree whose cells/tia.spice is the
TIA with 1040u feeds, by the commands of ``make wakeup`` (``signoff sim
signoff/reimix.toml wakeup --corner CORNER --out
build/signoff/wakeup_CORNER``), two at a time, with the extracted core of
this tree. The CPU time of each run is the user and system time of its
command; other simulations shared the 8-core machine. The outcomes are
listed in the following table, with the time after the release at which
each line last enters its band, from the bench's waveforms.

=========== ====== ====== ====== ====== ====== ================= ==========
Corner      VBG    VBN    VBP    VCM    VBQ    Quad at 60 ns     CPU (min)
            (ns)   (ns)   (ns)   (ns)   (ns)   (mA)
=========== ====== ====== ====== ====== ====== ================= ==========
tt          24.5   7.0    45.3   43.6   52.7   1.891             14.0
slow_hot    21.8   8.6    50.0   50.9   57.6   1.514             14.8
slow_cold   14.1   8.5    51.9   51.1   57.9   0.791             14.9
fast_cold   22.9   7.0    39.8   54.0   48.0   1.879             14.4
=========== ====== ====== ====== ====== ====== ================= ==========

No run gives a wake-up time. The post script stops at every corner because
a signal still drifts over the last 1 ns: VBQ by 5.9 mV at slow_hot and
9.6 mV at slow_cold, the XP and XN common mode by 1.5 mV at tt and 2.2 mV
at fast_cold. VBQ starts from VEE, the TIA's input loop lifts it from
about 20 ns after the release, and at the slow corners it is still rising
at 60 ns; the quad current follows it. VBP reaches its level about 5 ns
after the release, undershoots by up to 0.14 V, and recovers through the
VBP reference's 30 kohm drop resistor, while the TIA's start-up moves it
again (doc/notes/bias-vbp-release.rst). The row wakeup_time runs at
slow_cold, where the quad current is furthest from its 2.0 mA at 60 ns.

An earlier sizing of this bias cell, with 4u/1u mirror fingers, no VBP
kick and the TIA of this tree, woke in 29.6, 34.8, 36.3 and 26.4 ns at tt,
slow_hot, slow_cold and fast_cold (the same bench, outside the project).
