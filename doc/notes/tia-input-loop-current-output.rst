Input common-mode loop: Miller stage against an LO coupling capacitor
====================================================================

With resistor feeds (note tia-resistor-feeds), the two-stage Miller loop of
note tia-input-loop-output-stage still took about 8 ns per e-fold after the
bench's LO start. At the LO start the quad's mean current jumps from 2 mA to
about 5 mA at the LO-off VBQ, and the loop has to lower VBQ by 0.12 V.
Bench ``cmstep`` at tt refused to measure (the XP and XN common mode still
moved 3.9 mV in the nanosecond before its step at 14 ns).

A smaller Miller capacitor made the loop fast enough, but not stable with the
1 pF that ``tia_loop`` puts on each LO pin. Behind RBQ that capacitance is a
pole near 120 MHz, separate from the Miller pole, because the second stage
holds VBQ at a low impedance. The loop's crossover also moved 2.2 to 2.8
times from slow_hot to fast_cold. Runs of ``tia_loop`` and ``cmstep`` on
copies of the cell (outside the project) gave:

=============================== ============= =============== ================
Loop                            Worst margin  Crossover at    cmstep at
                                with 1 pF     slow_hot, LO    slow_hot
                                (deg)         off (MHz)       (ns)
=============================== ============= =============== ================
Miller, 60 um capacitor         61.5          35 (tt)         refused at tt
Miller, 40 um                   57 (tt)       45              not run
Miller, 30 um                   28            74              5.33
Miller, 32 um, rhigh tails      55            41              not run
=============================== ============= =============== ================

The loop taken is a current-mirror amplifier whose output drives VBQ as a
current, with the dominant capacitor on VBQ. An LO coupling capacitor behind
RBQ then adds to the dominant pole instead of making a pole of its own, so
the margin with 1 pF rose by 20 to 30 degrees at the same crossover. Its
first cut left XP 52 mV above VCM: the NMOS output copy sat 0.44 V above its
diode's VDS and passed 21% more (3.63 times its diode's current against
3.0), which L = 2u only cut to 45 mV. The cut taken:

- a cascode on the NMOS copy, with its gate from a static stack at the
  copy's densities (xmpz, xmnz, xmny), so the signal passes one diode;
- xrpe in xmpe's drain, which drops its VSD to its diode's;
- PMOS sources from VBP (xmqa, xmqc) that carry 60 of each side's
  100 uA, so the diodes carry 40 uA and the gain from the offset to VBQ
  rises for the same mirror poles;
- rhigh between the split tails (about 2.2 kohm), whose -0.2%/K offsets the
  quad's 1/T transconductance: the crossover at slow_hot and slow_cold is
  now about the same;
- PMOS mirrors 0.25u long. At 0.5u their VSG left the input pair 14 mV
  above VDSAT at tt and -2 mV at slow_hot (operating points of the mixer,
  outside the project); at 0.25u it is 60 and 58 mV.

The first run of bench ``headroom`` at slow_cold put the PMOS copy of VBP
that fed the cascode's gate stack 34 mV above VDSAT, because the stack
stands 1.0 V high on 1.14 V. A resistor from VCC through a PD switch feeds
the stack now, at 8u devices, and the pair's margin is the worst of the
loop at 58 mV or more (operating points of the mixer at the four corners,
outside the project). The bench then gave 52.6 mV at slow_cold, the bias
cell's trim legs worst.

The loop capacitance is 2.4 pF, 1.0 pF of it from VBQ to the PD
inverter's output (note tia-wakeup-kick). Bench ``tia_loop`` then gave, at
the sign-off corners:

=========== ============ ============ ============== ==================
Corner      Worst margin Input loop   XP offset,     Feed error, worst
            of the three crossover,   LO off (mV)    of both points (%)
            loops (deg)  LO off (MHz)
=========== ============ ============ ============== ==================
tt          63.6         151          5.1            1.87
slow_hot    65.7         110          7.5            1.77
slow_cold   65.5         110          10.7           4.94
fast_cold   62.4         210          4.9            3.26
=========== ============ ============ ============== ==================

The offset and the feed error are largest at slow_cold with the LO off,
where VBQ sits 0.93 V up on a 1.14 V supply and the PMOS output copy
(VSD = VCC - VBQ, 0.21 V, too little for a cascode) passes 15% less than
three times its diode (an operating point of the mixer, outside the
project: 99.9 uA against 39.0 uA). With the LO running VBQ is 0.13 V lower
and the offset at slow_cold about 4 mV. Three other cuts were run on copies
of the cell (bench ``tia_loop`` at the four corners): the NMOS copy 3.7%
narrower gave 4.30% at slow_cold but 6.17% at fast_cold with a switch pair
held on; PMOS mirrors twice as wide, and a mirror ratio of six instead of
three, left the slow_cold offset at 13 mV; 25 uA diodes gave 7.6% at
fast_cold. The feed accuracy row holds at every sign-off corner, with
0.06 points to spare at slow_cold.
