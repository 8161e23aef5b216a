IF buffer slow to wake: loops that fight at release
====================================================

With the resistor feeds and the current-output input loop, bench ``wakeup``
at slow_cold read the quad current still rising at 60 ns, and a copy of the
bench with the LO off (outside the project, 15 CPU seconds a run) showed
why. In power-down the feeds hold XP, XN, IFP and IFN at VCC, VBQ sits at
VEE and the load gates (CMOUT) at VCC. At release:

- vbt, the TIA's tail reference with about 2.4 pF of tail gates, charged
  from 50 uA and came up about 14 ns after the release;
- the pair's tail then came on before the loads, whose 4.6 pF of gate the
  100 uA output common-mode amplifier slewed down from VCC: the IF common
  mode fell to 0.5 V and pulled XP below VCM through RF for 15 ns, so the
  input loop held VBQ at VEE;
- VBQ then had to slew 0.93 V at about 40 mV/ns.

The quad turned on at about 52 ns. Three changes, each checked on the LO-off
copy at slow_cold:

=============================================== ============================
Change                                          Quad on, LO off (ns)
=============================================== ============================
none                                            52
tail reference at 200 uA (xmpt, xmnt)           48
and the common-mode amplifier at 200 uA         43
and 1.0 pF of VBQ's capacitance to pdb          about 33
=============================================== ============================

A common-mode amplifier at 400 uA woke faster still but left the output
loop 41 to 47 degrees of margin (bench ``tia_loop``); at 200 uA it keeps 70
or more. The capacitor from VBQ to the PD inverter's output is AC ground
while running, as the one to VEE is, and at release lifts VBQ to about
0.45 V, below the quad's turn-on, so the amplifier slews only the last 0.3
to 0.5 V. The inverter is 8u/4u so that it lifts the capacitor within about
1 ns.

The loop capacitance then came down from 3.4 to 2.4 pF, with the worst
margin of the three loops at 62.4 degrees (fast_cold), so that the loop
recovers from the bench's LO start at slow_cold with the LO at 0 dBm: at
3.4 pF the conversion bench there refused a quad current drift of 20.2 uA
against 20 uA.
