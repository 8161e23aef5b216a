VBP sink leaves the VBP copy no headroom
========================================

The VBP reference was rebuilt for the wider TIA feeds: xmc1, the copy
that sinks the VBP current, drains into vbp_sink, which a resistor holds
0.2 to 0.3 V below VBP, and xmc4 drains into vbp_cascode, one VSG below
VCM. At slow_hot vbp_sink sits 0.47 V above VEE and vbp_cascode 0.37 V,
and with 1u mirror fingers (VDSAT 0.21 V at 125 C) and 64u/0.5u cascodes
xmc1 kept only 19 mV above VDSAT at slow_hot, and xmc4 ran 74 mV below it
at slow_hot and 14 mV below at slow_cold (operating point of the whole
mixer, LO off, schematic, outside the project). A wider xmc1 did not
help: at 128u its source rose with its lower VGS and it came to -9 mV.

Three changes:

- The mirror fingers are 4u/0.5u. VDSAT falls to 0.18 V at 125 C, and the
  mirror gate to 74 um2.
- The cascodes are 128u/0.25u per 100 uA (VDSAT 0.15 V at 125 C), and the
  replica diode that sets their gate is 1.5u/0.25u, so the sinks keep
  70 mV and xmc1 69 mV at slow_hot.
- xmn4 drains into vbp_cascode directly. It only sets the VBP cascode's
  gate level, so a cascode there was not needed, and without one it keeps
  0.14 V or more above VDSAT.

Every mirror and cascode of the cell now keeps 69 mV or more above VDSAT
at the sign-off and crossed corners, except the trim legs at slow_cold
(53 mV, note "Operating point fails with KLU"). The copies stay within
1.2% of the master.

Later vbp_sink and xmpc were removed with the resistor feeds (note tia-resistor-feeds), and xmc1 drains into VBP's diode.
