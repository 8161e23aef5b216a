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
replica master reaches 80% of its 125 uA. VBP is a PMOS diode on a mirror
copy and falls from VCC by itself within a few ns. The VBN and VCM lines
follow the mirror. In the TIA the tail reference (200 uA) brings the tails
up a few ns after VBP, the output common-mode amplifier (200 uA) slews the
load gates down from VCC, and the pdb inverter lifts VBQ from VEE to about
0.45 V through 1.4 pF of VBQ's capacitance, so the input common-mode loop
only has the last 0.3 to 0.5 V to slew before the quad turns on. The cell's power-down states and its power-down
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

The bench was run at the four sign-off corners on revision 97e89c7 by the
commands of ``make wakeup`` (``signoff sim signoff/reimix.toml wakeup --corner CORNER --out
build/signoff/wakeup_CORNER``), four at a time beside other simulations on
the 8-core machine, with the extracted core. The outcomes are listed in the
following table: the time after the release at which each line last enters
its band, the quad current at the end of the run, the common mode further
from VCM at the end (IF or XP/XN), and the wake-up time.

=========== ====== ====== ====== ====== ====== ====== ======= ======== =======
Corner      VBG    VBN    VBP    VCM    VBQ    Quad   Quad    CM from  Wake-up
            (ns)   (ns)   (ns)   (ns)   (ns)   (ns)   (mA)    VCM (mV) (ns)
=========== ====== ====== ====== ====== ====== ====== ======= ======== =======
tt          22.7   7.5    10.6   13.8   19.9   21.9   2.027   -1.4     22.7
slow_hot    16.9   8.8    10.7   14.3   18.6   19.9   1.968   3.9      19.9
slow_cold   11.9   8.7    15.3   19.2   30.2   32.3   1.931   2.2      32.3
fast_cold   22.2   7.0    9.8    15.1   19.7   22.0   2.062   -2.6     22.2
=========== ====== ====== ====== ====== ====== ====== ======= ======== =======

Every corner wakes within 50 ns. slow_cold wakes slowest, because VBQ has
the furthest to go there (0.78 V with the LO running) and the input loop
slews it last, so the row wakeup_time runs at slow_cold in CI. The release
sequence and the changes that brought the quad on about 20 ns earlier are
described in doc/notes/tia-wakeup-kick.rst. The clean-clone CI run on
revision 3183b8a, whose TIA tails got a power-down switch after these runs,
read 32.6 ns at slow_cold (doc/cpu_time.rst).
