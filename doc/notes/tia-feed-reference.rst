Feed current short of 1 mA
==========================

The feeds copied a diode-connected reference that ran at its own VSG, 0.76
to 0.81 V, while the feeds run at about 0.3 V of VSD. At 0.3 V a copy
carried 87 to 92% of its ratio (operating points outside the project), so
the feeds were drawn 11 times the reference instead of 10 times.

The reference now has its drain held at VCM by a cascode whose gate sits one
VSG below VCM (xmpc and xmpe in the bias cell), and the feeds are 10 times
the reference. With the first cut's input common-mode loop the feeds then
carried 0.961 mA at tt, 0.878 mA at slow_hot, 0.930 mA at slow_cold and
1.009 mA at fast_cold (bench ``tia_loop``, LO off). Two errors remained. The
reference's NMOS sink has its drain at VBP, 0.30 V at slow_hot, and ran 5.4%
short there. The feeds also lost VSD to the input loop's offset, as the note
"Input common-mode loop offset" describes.

With that offset reduced and the mirror changes for the wake-up, the feeds
carry 0.994 mA at tt, 0.941 mA at slow_hot, 0.950 mA at slow_cold and 1.051
mA at fast_cold with the LO off, and 1.6 to 2.1% more with a switch pair
held on (bench ``tia_loop``). The 5% target is missed at slow_hot and
fast_cold and is not mended in this revision.
