VBP and VBN without their diodes
================================

The bias cell was first built to sink VBP's current from, and source VBN's
current into, diode-connected devices that it expected in the TIA, while
the TIA expected those diodes in the bias cell. Put together, VBP and VBN
would have had no diode at all.

The two reference devices (sg13_lv_pmos w=8u l=0.5u ng=2 and sg13_lv_nmos
w=4u l=0.5u ng=2) now sit in the bias cell, and bench ``bias`` reads their
currents through copies of the same size.

xmpd now has its drain at VCM under a cascode (xmpc, xmpe), so that it runs
at the feeds' own VSD.
