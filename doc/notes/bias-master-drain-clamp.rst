Master cascode drain skews the copies at the cold corners
=========================================================

With the master's cascode drain on the reference node, that drain sat at
0.93 V at slow_cold and 0.55 V at ff and 125 C, while the copies' drains
(VBP, replica_gate, vbn_gate) sit near 0.5 to 0.8 V. The cascodes' DIBL
moved the master's VDS against the copies', and the copies ran 0.9% short
at slow_cold and 0.4% long at ff and 125 C (operating point of the whole
mixer, LO off, schematic, outside the project).

A 32u/0.13u NMOS with its gate on pd_bar now lies between the reference
node and the master's cascode. At the cold corners it holds the cascode's
drain one VGS below VCC, near 0.6 V, and at the hot ones it is a closed
switch. The copies then lay within -0.1% and +0.6% of the master at every
sign-off and crossed corner, and with the later 4u/0.5u mirror fingers
within -0.8% and +1.2%. The same device opens the master's path in
power-down.
