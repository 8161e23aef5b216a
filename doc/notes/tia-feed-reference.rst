Feed current short of 1 mA
==========================

The feeds copied a diode-connected reference that ran at its own VSG, 0.76
to 0.81 V, while the feeds run at about 0.3 V of VSD. At 0.3 V a copy
carried 87 to 92% of its ratio (operating points outside the project), so
the feeds were drawn 11 times the reference instead of 10 times.

The reference now has its drain held at VCM by a cascode whose gate sits one
VSG below VCM (xmpc and xmpe in the bias cell), and the feeds are 10 times
the reference. With the first cut's input common-mode loop the feeds then
carried 0.961 mA at tt, 0.878 mA at slow_hot, 0.930 mA at slow_cold and
1.009 mA at fast_cold (bench ``tia_loop``, LO off). Two errors remained. The
reference's NMOS sink has its drain at VBP, 0.30 V at slow_hot, and ran 5.4%
short there. The feeds also lost VSD to the input loop's offset, as the note
"Input common-mode loop offset" describes.

With that offset reduced and the mirror changes for the wake-up, the feeds
carry 0.994 mA at tt, 0.941 mA at slow_hot, 0.950 mA at slow_cold and 1.051
mA at fast_cold with the LO off, and 1.6 to 2.1% more with a switch pair
held on (bench ``tia_loop``). The 5% target is missed at slow_hot and
fast_cold and is not mended in this revision.

An operating point of the loop bench's bias cell and feeds at each corner
(a copy of ``tia_loop`` that prints the device currents, extracted-core
revision) splits the remaining error. The reference current through xmpd is
100.1, 96.3, 96.6 and 104.7 uA at tt, slow_hot, slow_cold and fast_cold,
while the IREF master carries 100 uA. The sink xmn1 has its drain at VBP
(0.30 V at slow_hot, 0.53 V at fast_cold) against the master's 0.44 and
0.38 V, so the 2 um mirror's output conductance moves the reference by -3.7%
and +4.7%. The PMOS copy then adds -2.3% to +0.4%. A cascode on the sink, or
the 4 um length that the mirror had before the wake-up changes, would take
most of the NMOS part away. Both change the drawn bias cell, and neither is
made in this revision, so row feed_accuracy stands in ``signoff/pending``
after this one attempt.

Two more sizings of the NMOS mirror were tried in a copy of the bias cell
with the same loop bench at the four corners (schematic bias cell, the
committed cell unchanged). With every mirror device at l = 4 um, the
reference fell to 94.0 uA at slow_hot and the worst feed error grew to 8.2%
there, because the longer master's VGS rose to 0.53 V while the copy's drain
stayed at 0.28 V. With every mirror device twice as wide at l = 2 um, the
master's VGS fell to 0.33 V at fast_cold against the copy's 0.50 V, the
reference rose to 108 uA and the worst error grew to 10.6% there. The copy's
drain follows VBP over 0.28 to 0.53 V while the master's drain is its own
VGS, so no sizing of the mirror alone holds both ends. The next step is a
cascode that holds the sink's drain near the master's VGS, which changes the
drawn bias cell.

The fourth attempt holds every sink of the NMOS mirror at the master's VDS
with low-voltage cascodes. A diode (xmsh) lifts the IREF pin one VGS above
the mirror gate, and IREF is the cascodes' gate, so the master runs at 0.18
to 0.29 V of VDS. The copies' cascodes replace the drain switches and take
their gate from a small inverter supplied from IREF, which pulls it to VEE
in power-down. Every mirror device is twice as wide, at 6.25 uA a finger,
so the master saturates at that VDS. The start-up sense copy got a cascode
of its own that stays on in power-down. With the NMOS sink accurate, the
replica no longer runs long at fast_cold, so the replica master went back
to exactly four units.

The reference then carries 99.3 to 100.8 uA at the four corners, and the
worst feed is within 3.1% of 1.0 mA (bench ``tia_loop``, ``signoff sim``
at each corner with the redrawn and extracted core). Row feed_accuracy is
met at every corner. At two crossed corners the feeds still miss 5%
(doc/crossings.rst), where the input loop's offset moves their VSD.
