Cascode gate level against temperature
======================================

A cascode gate one VGS above the mirror gate places the sinks at the
mirror gate's level plus a nearly constant shift. The mirror gate falls
from 0.44 V at slow_cold to 0.29 V at ff and 125 C, while the sinks' VDSAT
rises from 0.13 V to 0.21 V, so the sinks had too little VDS at the hot
corners and too much at the cold ones. With the first sizing the master
and the copies' sinks ran 16 to 36 mV below saturation at ff, 1.14 V and
125 C, and their cascodes lost up to 160 mV at slow_cold, where VBP and
vbp_cascode are low (operating point of the whole mixer, LO off,
schematic, outside the project).

The cascode gate now comes from its own stack: a narrow diode of the
cascodes' type, fed 25 uA by a copy of the mirror, on 0.4 kohm of rppd.
The density term grows with temperature as VDSAT does. With the present
sizes (a 1.5u/0.25u diode, about 21 times as dense as the 128u/0.25u
cascodes at 100 uA) the sinks sit 70 to 96 mV above VDSAT at every
sign-off and crossed corner (note "VBP sink leaves the VBP copy no
headroom").
