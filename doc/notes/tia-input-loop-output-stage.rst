Input common-mode loop output device in triode
==============================================

In the single-stage input loop, xmic has its gate at VCM and its drain at
VBQ, so its VDS is VBQ - VCM + VGS. With a switch pair held on, VBQ falls to
0.55 V at fast_hot_low while VCM is 0.87 V, and no NMOS of this kit has VGS
more than about 0.22 V above its VDSAT at ff and 125 C. With the new feeds,
loads and tails, operating points of the schematic mixer (a survey script
outside the project) gave xmic -106 mV of VDS above VDSAT at fast_hot_low,
-59 mV at slow_hbt_fast_mos, -25 mV at slow_devices_fast_passives and -8 mV
at fast_cold, all with the pair held on, and 30 mV at tt.

Two other loops were tried in a copy of the cell before the one taken. A
current-mirror amplifier, with both output devices at VBQ fed by mirrors,
kept every device saturated but left XP 37 to 80 mV from VCM until its NMOS
mirror was trimmed, then -5 to +15 mV, with 56 degrees of margin at
fast_devices_slow_passives. Its operating point with KLU, as bench
``cmstep`` runs it, failed at tt until a leak resistor was added at the
mirror node. A second stage without Miller compensation, with a resistor as
the first stage's load, left XP 10 to 50 mV from VCM and xmia at -42 mV at
slow_devices_fast_passives (bench ``tia_loop`` and the survey, nine corners).

The loop taken has two stages. The first keeps the split-tail pair with a
PMOS mirror, and its output drives xmpo into VBQ against the sink xmno, so
no NMOS with its gate at VCM has its drain at VBQ. A 60 by 60 um Miller
capacitor with a nulling resistor compensates it. Every device keeps 73 mV
or more, XP sits within 1.5 mV of VCM, and the loop keeps 75 degrees or more
at every corner, load and point (bench ``tia_loop``).

The cost is settling after the bench's LO start. With the LO running, the
loop's error falls by about 12% per ns at tt (about 8 ns per e-fold, twice
its time with the LO off), and the VBP reference takes 10 to 15 ns to recover
from the kick that the falling XP gives the feeds' gates, because xrls passes
under 20 uA (note tia-vbp-reference-cascode). Bench
``conversion`` at tt read the XP and XN common mode 80 mV below VCM and a
quad current of 2.52 mA across its 5 to 15 ns window, and at slow_hot 93 mV
below and 2.47 mA. Bench ``cmstep`` at tt refused to measure, because the
common mode still moved 5.83 mV in 1 ns before its step at 10 ns, and bench
``conversion`` at slow_cold with the LO at 0 dBm refused a 0.204 dB drift of
the IF amplitude. This is not mended. A current-output stage settles as the
single-stage loop did, so the current-mirror amplifier with its offset
trimmed is the next candidate, once the VBP reference recovers faster from
the LO start.

Later the loop became a current-mirror amplifier with its offset held by a cascode and PMOS current sources rather than trimmed (note tia-input-loop-current-output).
