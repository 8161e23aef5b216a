IF buffer feeds made resistors
==============================

The PMOS feeds of 1040u/0.25u held their headroom, but they needed a VBP
reference at their own VSD. That reference could not drain into VBP at the
low-drop corners, so it drained into a level-shifted node of its own
(note tia-vbp-reference-cascode), and the level shift left VBP, which then
carried 5 pF of feed gates, settling for 40 ns or more after the LO start and
after power-down (note bias-vbp-release). A saturated 1 mA PMOS also has a gm
near 17 mS, so the feeds carried 79% of the buffer's noise.

Each feed is now an rppd resistor of twenty times the VCM resistor's width
(20u by 21.55u against 1u by 21.8u), so it passes twenty times the VCM
current with XP at VCM, and the feed current follows the VCM current and the
resistor corner with no device of its own to saturate. One 20u stripe passes
the current of twenty 1u stripes within 0.02% at 21.55u, because the kit's
rppd is 6 nm wider than drawn and has head resistance (operating points of
both at 27 and 125 C, res_typ and res_wcs, outside the project).

The first run of bench ``tia_loop`` at tt read the feeds at 1.13 mA. The VCM
current came from xmn4, which drained straight into the VBP reference's
cascode diode, at twice the master's VDS, and passed 13% more than the
master. xmn4 now has a cascode (xmc4, 64u/0.25u) with its drain at VCM, and
``tia_loop`` reads 1.004 mA at tt. VCM rose by 35 mV at tt with it, to
0.914 V.

With resistor feeds VBP only biases the TIA's tail reference, so the VBP
reference is a 48u/0.25u diode on xmc1 at 50 uA, and xmpu, xrls, xmpc, xmpe
and the VBP kick (xmn7, xkvc, xkvi, xkvn, xkv, xkvh) are gone from the bias
cell and the drawn core.

In power-down the feeds pull XP, XN and, through RF, IFP and IFN to VCC,
where nothing conducts, so the pull-downs on the outputs (xmof1, xmof2) are
gone: with them the feeds would pass about 1 mA each into VEE.

The feeds load the amplifier's output through RF, so bench ``tia_loop`` read
an open-loop gain at 100 MHz of 10.3 at tt and 8.6 at slow_hot. The
cross-coupled pair is 32u/0.25u on a 80u/0.5u tail (0.48 mA), which gives
11.0 at slow_hot and 14.2 at tt; its DC open-loop gain reaches 33.7 at
slow_cold, far from latching (runs of the bench on copies of the cell,
outside the project).
