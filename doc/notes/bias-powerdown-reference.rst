Power-down of the reference and wake-up of the bias cell
========================================================

1. Design
---------

PD opens the reference path at the IREF pin (xsrp, xsrn), so the bench's
reference mirror runs into its own rail and the pin carries only leakage.
The power-down figure counts that pin with VCC. In the running state IREF
enters the reference node, flows through a clamp switch (xscl) and the
master's cascode (xmc0) into the master (xmn0), and an NMOS follower (xmf)
from VCC drives the mirror gate one VGS below the reference node. The
follower is what recharges the mirror gate at release: it pulls the gate
up from VCC as soon as PD falls and lets go as the master takes the
reference current, so none of the gate's charge comes from the 100 uA.
The mirror's fingers are 4u/0.5u, and the mirror gate carries 74 um2 of
gate, a tenth of the previous mirror's 720 um2.

The cascode gate comes from a replica stack fed by a copy of the mirror,
and every cascode, the master's included, shares it, so the master and
the copies run at the same VDS. Two start-up kicks are held armed by PD
itself. The trim mirror's kick pulls replica_gate down until the replica
master carries 80% of its 125 uA, and kick_sense is held low through
power-down (xkh), so the kick starts armed whatever the mirror gate does.
The VBP kick pulls VBP down from VCC until a quarter-size copy of the VBP
reference (xkvc) carries about half of its final current; without it
xmc1's 100 uA reached the TIA feeds' gates only through the VBP
reference's drop resistor, and VBP took 80 ns.

2. Power-down
-------------

With PD high the following states are held.

==================== ====================== ======================================
Node                 State                  Device
==================== ====================== ======================================
IREF path            open                   xsrp, xsrn
Reference node       VEE                    xsrl; the follower (xmf) is off
Mirror gate          VEE                    xrf
Mirror sources       open                   xsm; xrsm keeps the node defined
Cascode gate         VCC                    xscp; xsrs opens the replica stack
Replica bias         VCC                    xsbh
Master cascode drain VEE                    xscl open, xsml
kick_sense, vbp_kick VEE                    xkh, xkvh
VBP, replica_gate    VCC                    xsbp, xsgt
vbn_gate             VCC                    xsfd
VBG, VBN             VEE                    xsbg, xsbn
==================== ====================== ======================================

The cascode gate stays at VCC so that only the mirror gate has to move at
release. The mirror's common source switch then stops the leakage that the
mirror would pass into the lines held at VCC.

The current with PD asserted, from the operating point of the whole mixer
with the extracted core and again as the mean of 2.1 ns with the LO
running at -3 dBm, is listed in the following table (runs outside the
project, with the bench ``controls`` of the mixer benches and the TIA of
this tree).

==================== ========== ========== ========== =================
Corner               VCC (uA)   IREF (uA)  Sum (uA)   Sum, LO on (uA)
==================== ========== ========== ========== =================
tt                   0.102      0.002      0.104      0.102
slow_hot             1.066      0.014      1.080      1.078
slow_cold            0.004      0.000      0.004      0.002
fast_cold            0.101      0.001      0.101      0.099
ff, 1.14 V, 125 C    7.436      0.489      7.925      7.923
==================== ========== ========== ========== =================

The same runs with the TIA of 1040u feeds, for which the VBP reference is
sized, give 0.138, 2.423, 0.004 and 0.087 uA at the four sign-off corners,
but 19.4 uA at ff, 1.14 V and 125 C, where that TIA's own devices leak
about 12 uA: its output pull-downs 4.7 uA each, against its loads and
feeds.

3. Wake-up
----------

When PD falls, the reference pin drops from the bench's rail to its
running level and the charge on the bench's output lifts the reference
node at once. The follower drives the mirror gate, the cascode gate falls
from VCC onto its replica level, and the 0.5 pF on the reference node
makes that node the loop's dominant pole, so the mirror gate settles
within 5 mV 6.2 ns after the release at slow_hot and 7.3 ns at slow_cold,
without undershoot (whole mixer, LO off, schematic, outside the project). In bench ``wakeup`` with the extracted
core and the TIA of 1040u feeds, VBN settles 7 to 9 ns after the release
and VBG 14 to 25 ns. VBP reaches its level within about 5 ns, undershoots
by up to 0.14 V, and comes back through the VBP reference's 30 kohm drop
resistor, and the TIA's own start-up moves it again, so it settles 40 to
52 ns after the release. The TIA's input loop is slowest: VBQ is still
rising at 60 ns, and the bench gives no wake-up time at any corner
(doc/wakeup.rst).
