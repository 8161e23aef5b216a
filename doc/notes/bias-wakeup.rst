Bias cell slow to wake from power-down
======================================

After PD fell, the first bias cell took far longer than 50 ns to come back.
In a transient of the bias cell and the gm stage alone, with PD released at
1 ns and no LO (runs outside the project), IREF settled within 5 mV after
18 to 31 ns, VBP after 25 to 34 ns, VCM after 33 to 44 ns, and the trim
mirror gate (replica_gate) after 121 to 135 ns. VBG had not settled at
150 ns at any of the four corners. IREF charged about 460 um2 of mirror gate
from 100 uA, and replica_gate carried about 2250 um2 of PMOS gate from VCC
down with 62.5 uA, and then settled with the gm of that current.

Four changes were made to the bias cell:

- IREF stays on its master in power-down, and the copies are cut at their
  drains by NMOS switches. Source switches were tried first. When they
  closed, the copies' gate charge pulled IREF from 0.525 V to 0.366 V, and
  the mirror took 25 ns to recover at slow_cold.
- The NMOS mirror fingers are 4u/2u instead of 4u/4u. With 4u/4u fingers
  and drain switches IREF still took 19 ns at slow_cold. With 4u/2u it takes
  7 ns.
- The replica master is four units at 250 uA, which raises the gm that
  settles replica_gate, and a start-up pull-down (xkc, xk, xks, xmn5)
  pulls replica_gate down until the master reaches 80% of its current.
- The VCM filter capacitor is 12 x 12 um instead of 26 x 26 um.

In the same transient every bias line of the cell is within 5 mV of its
final value 13 to 27 ns after the release, the slowest being replica_gate
at slow_cold (runs outside the project, every corner). The shorter mirror fingers move
the VBP sink current with its drain voltage, which is why the feeds come
out 5.9% short at slow_hot and 5.1% long at fast_cold (bench
``tia_loop``, LO off).
