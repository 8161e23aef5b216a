Reference master cascode in triode at hot fast corners
======================================================

The master of the first cascoded mirror took IREF through a diode (xmsh)
into its own cascode, whose drain was the mirror gate. The master and its
cascode then share exactly one VGS of the mirror, and at ff, 1.14 V and
125 C that is 0.279 V against VDSAT of 0.215 V and 0.178 V. The master
came out 36 mV and its cascode 78 mV below saturation (operating point of
the whole mixer, LO off, schematic, outside the project). No sizing mends
this, because the sum must exceed both VDSAT plus their margins, about
0.49 V there.

The master's cascode now has its drain on the reference node, and an NMOS
follower from VCC drives the mirror gate one VGS below that node, so the
cascode has 0.2 V or more at every corner. The master's cascode gate is
the copies' own, which keeps the master's VDS equal to theirs.
