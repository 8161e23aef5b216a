VBP reference cascode out of headroom
=====================================

Once the feeds were widened to 1 uA/um for their own headroom, the VBP
reference kept its topology and was scaled to the same density (xmpd
96u/0.25u, xmpc 64u/0.25u, xmpe 32u/0.25u). Its cascode xmpc drained into
VBP, so its VSD was the feeds' VSG less the VCM drop. With wide feeds that
VSG is 0.32 V at fast_hot_low against a drop of 0.26 V, and operating points
of the schematic mixer (a survey script outside the project) gave xmpc
-110 mV of VDS above VDSAT at fast_hot_low, -133 mV at
slow_hbt_fast_mos and -62 mV at slow_hot. Bench ``tia_loop`` then read a
feed error of 7.1% at fast_hot_low, because xmpd's drain fell below VCM.

No size of the three devices mends it. The feeds need VDSAT under about
0.19 V at ss and 125 C, which in this kit means a VSG near 0.32 V at ff and
125 C, while xmpc needs at least 0.22 V of VSD there, since the PSP model's
VDSAT does not fall below about 0.16 V at 125 C at any width.

xmpc now drains into a node of its own, vbp_sink, where the sink xmc1 takes
the reference current. A one-finger diode xmpu at VBP and xrls (rppd, about
29 kohm) hold vbp_sink 0.2 to 0.3 V below VBP, and xmpu's 8 uA joins
xmpd's current in the sink, so the feeds are sized against 92 uA. With that
change xmpc keeps 85 mV or more at every corner, the feeds are within 3% of
1.0 mA, and the reference loop, broken at xmpd's gate, has 60 to 65 degrees
of phase margin. The change needs xmc1's drain on vbp_sink.

The level shift slows the reference down. After power-down VBP starts at
VCC, and only the current that xrls passes, under 20 uA, discharges the
feeds' gates. Bench ``wakeup`` at tt refused to measure, because VBP still
moved 4.37 mV in the last 1 ns of its run, and it read VBP at 0.857 V at 60 ns
against about 0.765 V settled. The same path limits VBP's recovery from the
bench's LO start (note tia-input-loop-output-stage). This is not mended. A
lower xrls with a larger xmpu, or a path that opens only while VBP sits more
than a threshold above vbp_sink, would give VBP the sink's whole current.

Later the feeds became resistors, so VBP needs no copy at their VSD and the reference is a plain diode on xmc1 (note tia-resistor-feeds); vbp_sink, xrls, xmpu, xmpc and xmpe are gone.
