VBP slow to fall at release
===========================

VBP is held at VCC in power-down, so that the TIA's feeds are off. With
the VBP reference rebuilt for the TIA of 1040u feeds, xmc1 drains into
vbp_sink, and its 100 uA reaches VBP and the 5 pF of feed gates only
through the reference's 30 kohm drop resistor. VBP then took 80 ns to fall
from VCC to its level, and the TIA stayed off until it had (whole mixer,
LO off, schematic, slow_hot, outside the project).

A kick now pulls VBP down at release, like the trim mirror's. xkvc, a
PMOS a quarter of xmpd's size with its gate on VBP, races one mirror unit
(xmn7, 12.5 uA); while it loses, an inverter turns on a 2u NMOS (xkv) from
VBP into the kick's switch (xks). A PMOS pull-down in its place stalled at
0.7 V at slow_cold, where VBP must reach 0.62 V. VBP now reaches its level
about 5 ns after the release. The comparator's delay lets it undershoot by
up to 0.14 V, and the drop resistor limits the recovery, so in bench
``wakeup`` VBP settles 40 to 52 ns after the release (extracted core, TIA
of 1040u feeds, doc/wakeup.rst).

Later the VBP reference became a 48u/0.25u diode that carries only the TIA's tail reference gate, so VBP has no 5 pF to discharge and the kick is gone (note tia-resistor-feeds).
