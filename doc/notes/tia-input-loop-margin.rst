Input common-mode loop margin at fast_cold
==========================================

The input common-mode loop had 48 degrees of phase margin at fast_cold
(bench ``tia_loop``). The weak-inversion gain of its sense pair grows as 1/T,
and the LO pins' capacitance sits behind RBQ as a second pole.

The sense pair now has split tails with 3.3 kohm between the sources, and
1 pF on VBQ sets the dominant pole. The loop has 82.5 degrees or more at
every corner on the bench, and 62 degrees with no capacitance on the LO pins
(a run outside the project).

The VBQ capacitor is now 40 x 40 um and the tails are split by 1.2 kohm, as
the note "Input common-mode loop offset" describes.
