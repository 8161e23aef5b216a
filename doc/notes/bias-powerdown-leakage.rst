Power-down leakage at ff and 125 C
==================================

With the reference path opened and the cascode gate held at VCC in
power-down, the supply current with PD asserted was 19.3 uA at ff, 1.14 V
and 125 C (operating point of the whole mixer, schematic, outside the
project). The follower leaked 9.1 uA from VCC, and the mirror devices,
which stand at VGS = 0 under cascodes that are on, leaked about 8 uA into
the lines that power-down pulls to VCC.

Every mirror device now has its source on one node (mirror_source) that a
200u NMOS switch opens in power-down. The leakage then lifts that node by
a few tens of mV and turns the mirror off harder. With the common source
left floating the power-down operating point of a wake-up transient
failed at tt and slow_hot (gear, reltol 1e-3, KLU, outside the project),
so 20 kohm of rppd now holds the node near VEE. A PMOS switch in the
follower's drain cut the follower's share to about 0.1 uA, but made the
operating point fail with KLU (note "Operating point fails with KLU"), so
the follower drains into VCC and its gate, the reference node, is held at
VEE in power-down.

The power-down current at ff, 1.14 V and 125 C is now 7.35 uA from VCC
and 0.49 uA into IREF, 7.84 uA in all (operating point of the whole
mixer, extracted core).
