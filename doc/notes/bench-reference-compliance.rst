Bench reference mirror drifting after release
=============================================

The reference source of ``controls`` became a PMOS mirror from its own
rail, so that it stops when the cell opens the path. A plain 400u/4u
mirror fed the pin 140 uA after PD fell and was still 2% high 59 ns
later (whole mixer, LO off, tt, outside the project): the
pin falls by 0.3 to 0.6 V at release, and that swing couples through the
output device's gate-drain capacitance into the 1600 um2 gate. An 800u/8u
mirror with the same gate buffering as below dumped the channel charge it
stores with its drain at the rail, 0.6 to 0.9 mA for 3 ns, and the supply
current of the mixer rose to 2.5 times its running value.

The output device's gate now follows the diode through an ideal unity
buffer, and the mirror is 400u/4u. The buffer drives the gate through
100 ohm: with the source straight on the gate the power-down operating
point failed with KLU at slow MOS, 1.14 V and -40 C. The pin's current is back within 2%
4 to 7 ns after release. The mirror delivers 99.4 to 100.6 uA at every
corner but the slow cold ones, where the pin sits 0.2 V below the 1.14 V
rail and it delivers 97.5 uA (slow_cold) and 97.4 uA (slow MOS, 1.14 V,
-40 C).
