Reference loop rings after release
==================================

The follower and the master form a loop whose poles are the reference node
and the mirror gate. With about 150 uA in the follower the reference node
rang for 10 ns after PD fell, and the mirror gate undershot to 0.21 V
against its 0.376 V at tt (whole mixer, LO off, schematic, outside the
project). More follower current raised the reference node by 50 mV and
still rang.

An 18 x 18 um MIM capacitor (about 0.5 pF) on the reference node makes it
the dominant pole. The mirror gate now settles within 5 mV 3.5 to 7.3 ns
after the release at the four sign-off corners, without undershoot, in the
same transient.
