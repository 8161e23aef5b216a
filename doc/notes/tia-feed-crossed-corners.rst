Feed current at the crossed corners
===================================

At two crossed corners of ``make crossings`` the worst feed misses 1.0 mA by
more than the project's own 5%: 8.6% at fast_hot_low (ff, 1.14 V, 125 C, a
switch pair held on) and 6.0% at slow_devices_fast_passives (LO off). The
reference is within 1.8% of 100 uA at both (doc/crossings.rst), so the error
is the input common-mode loop's offset, which moves the feeds' VSD.

Operating points of a copy of the ``tia_loop`` deck, run outside the project
on the committed circuits, split that offset three ways:

- At fast_hot_low with a pair held on, VBQ falls to 0.58 V while the source
  of xmic sits at VCM less one VGS, 0.42 V, so xmic runs at 0.16 V of VDS
  and leaves its triode edge. Its size does not move this, its threshold
  does.
- The PMOS mirror of the loop (xmpb against xmpa) runs at a ratio of 0.96
  to 1.11, because xmpa keeps only 0.17 V of VSD at fast_hot_low behind its
  2.4 kohm drop, while the VSD of xmpb follows VBQ, which moves by 0.2 V
  between the LO off and a pair held on.
- The quad draws 7.7 to 10 uA of base current from VBQ at slow_hot and
  slow_devices_fast_passives, which the loop's finite gain turns into most
  of the +22 mV there.

More gain alone (no degeneration, or a wider pair) took only 3 to 4 mV off
the offset. Three changes of the loop's structure were tried in a copy of
``cells/tia.spice`` (``signoff sim`` of bench ``tia_loop`` at the four
sign-off corners and both crossed corners, and of bench ``cmstep`` at tt).
In each, xmic drains into a PMOS diode of its own that copies xmpa, both
diodes drop 1.8 kohm, the split tails share one node, and VBQ is driven by
xmpb at twice the width against a cascoded sink of two tail units, with a
power-down pull-up on the new diode's gate.

The figures of each attempt are listed in the following table, as the worst
feed error (%) and the worst phase margin of every TIA loop (deg).

=========================== ============ ============ ============ ============
Corner                      Committed    Attempt 1    Attempt 2    Attempt 3
=========================== ============ ============ ============ ============
fast_hot_low                8.63 / 72.9  4.57 / 54.2  4.57 / 70.5  not run
slow_devices_fast_passives  6.03 / 86.0  3.89 / 69.1  3.89 / 81.8  not run
tt                          1.33 / 73.3  1.13 / 49.3  1.13 / 67.9  1.13 / 65.8
slow_hot                    2.99 / 77.0  1.70 / 58.1  1.70 / 74.2  not run
slow_cold                   2.29 / 73.8  1.36 / 49.0  1.36 / 68.8  not run
fast_cold                   3.06 / 70.4  2.22 / 41.9  2.22 / 61.8  2.22 / 60.1
cmstep at tt                4.55 ns      not run      no value     no value
=========================== ============ ============ ============ ============

Attempt 1 raised the input loop's crossing by about 1.5 times and lost its
margin against the 1 pF LO-pin load, down to 41.9 degrees at fast_cold. A
larger VBQ capacitor alone restored the margin only at 72 x 72 um, which
halved the crossing. Attempt 2 added 26 x 26 um from the new diode's gate to
VBQ and a 48 x 48 um VBQ capacitor, and attempt 3 kept the 40 x 40 um one.
Both met the feeds and the margins where they ran, but bench ``cmstep``
refused both at tt before its step, because the XP and XN common mode was
still moving by 1.23 and 0.92 mV in 1 ns against its settling check. The
cause of that slow drift was not found. Attempt 2 also adds about 0.24 mW
and 1400 um2 of capacitor.

None of the attempts was taken, so the committed TIA keeps the input loop of
doc/notes/tia-input-loop-offset.rst, and the two crossed corners stand in
``signoff/pending`` with their best figures of 8.6% and 6.0%. The next step
is to find the slow tail of attempts 2 and 3, which may be the pole and
zero pair that the feed-forward capacitor adds, or to take the quad's base
current off VBQ.
