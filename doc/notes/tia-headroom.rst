TIA headroom
============

The IF buffer runs every current source, mirror and amplifier device in
saturation with at least 73 mV of VDS above VDSAT at the four sign-off
corners and the five crossed corners, with the LO off and with one switch
pair held on. VCM stays 0.30 V below VCC (xrcm unchanged), the feeds carry
1.0 mA within 3% and the open-loop gain at 100 MHz is at least 10.6.

1. What ran in triode
---------------------

Operating points of the schematic mixer before this change (a survey script
outside the project that prints VDS less VDSAT from the model's own vsat)
gave the margins below, worst device first. The feeds, the loads and the VBP
reference xmpd ran at the same VSD as the VCM drop, 0.24 to 0.31 V, against
a VDSAT of 0.30 to 0.43 V.

==================== ============================== ========================
Corner               Feeds, loads, xmpd (mV)        Other devices (mV)
==================== ============================== ========================
tt                   -75, -72, -68
slow_hot             -129, -132, -112               xmct -47
slow_cold            -33, -29, -15
fast_cold            -51, -42, -52                  xmcb -33 (pair on)
fast_hot_low         -143, -150, -152               xmic -114 (pair on)
slow_dev_fast_pass   -194, -192, -172
fast_dev_slow_pass   15, 19, 9                      xmcb 14 (pair on)
slow_hbt_fast_mos    -114, -116, -116
fast_hbt_slow_mos    -54, -53, -39
==================== ============================== ========================

2. Feeds and VBP reference
--------------------------

The feeds are PMOS rather than rppd resistors. A resistor ratioed to xrcm
moves 3.3% for each 10 mV of input-loop offset, while a saturated PMOS moves
0.4 to 0.6% (gds over id of 0.4 to 0.6 /V at l = 0.25 um). Each feed is 130
fingers of 8u/0.25u at 1 mA. At that density VDSAT is 0.17 V at 125 C and
0.11 V at -40 C, and it hardly falls with more width, because the PSP
model's VDSAT floor at 125 C is near 0.16 V. The feeds keep 92 mV at
slow_devices_fast_passives, where VCM leaves them 0.26 V.

The reference xmpd is 12 of the same fingers with its drain held at VCM by
xmpc. With feeds this wide the VSG is only 0.32 V at fast_hot_low, so a
cascode draining into VBP had 0.06 to 0.09 V and ran in triode (note
tia-vbp-reference-cascode). xmpc now drains into vbp_sink, which xmpu (one
finger, about 8 uA) and xrls (about 29 kohm) hold 0.2 to 0.3 V below VBP. The feeds are 130 fingers against xmpd's 12 because xmpd
carries 92 of the sink's 100 uA. This needs the sink xmc1 to drain into
vbp_sink, and every figure below was taken with that connection.

3. Amplifier
------------

The loads (1152u/0.25u each) are driven by the output common-mode loop, so
they carry exactly the current of the pair and of the cross-coupled pair,
and the common-mode sinks are gone.
The loop's PMOS mirror runs at the loads' density, so its output sits at the
diode's gate at balance. Every NMOS tail copies a local diode (xmnt) fed with
about 50 uA from VBP, at under 6 uA/um, because copies of VBN at 25 uA/um
needed 0.32 V at slow_hot. VBN is no longer used inside the buffer.

Saturated loads alone left the open-loop gain at 5.8 (note
tia-open-loop-gain). The pair is 480u/0.25u at about 1.55 mA a side (tt), and a
cross-coupled pair (24u/0.25u, 0.3 mA tail) cancels part of the output
conductance. The gain at 100 MHz is read from the differential injection of
bench ``tia_loop`` as the IF over the gate drive.

4. Input common-mode loop
-------------------------

An NMOS at VBQ with its gate at VCM cannot stay saturated where VBQ falls
0.3 V below VCM, so the loop has two stages (note
tia-input-loop-output-stage). The first stage keeps the split-tail pair and
a PMOS mirror whose output (dmi) drives xmpo into VBQ against the sink xmno.
A 5.4 pF Miller capacitor with a nulling resistor compensates it. The
quad's base current and the second stage's mismatch are divided by the
first stage's gain, so XP and XN sit within 1.5 mV of VCM.

5. Results
----------

The worst margin of each corner and point, from the same survey on the new
cells, is listed below. No device of the buffer or of the VBP reference has
less than 73 mV.

==================== ====================== ======================
Corner               LO off                 Pair held on
==================== ====================== ======================
tt                   xmcb 117               xmcb 117
slow_hot             xmtb 111               xmtb 111
slow_cold            xmpo 90                xmcb 149
fast_cold            xmcb 113               xmcb 113
fast_hot_low         xml1 85                xml1 85
slow_dev_fast_pass   xmcb 74                xmcb 74
fast_dev_slow_pass   xmcb 166               xmcb 166
slow_hbt_fast_mos    xmpc 85                xmpc 85
fast_hbt_slow_mos    xmpo 113               xmcb 125
==================== ====================== ======================

The feeds' worst margin is 92 mV, the loads' 84 mV and xmpd's 97 mV, all
at slow_devices_fast_passives. Bench ``tia_loop`` printed the figures below
at each corner (``signoff sim`` of signoff/reimix.toml at the sign-off
corners and of benches/crossings.toml at the crossed ones). The phase
margin is the worst of the three loops over both LO-pin loads and both
points.

==================== ========== ========= ============ ========== =========
Corner               Feed error Open-loop Phase margin XP offset  Z_T
                     (%)        gain      (deg)        (mV)       (ohm)
==================== ========== ========= ============ ========== =========
tt                   0.19       15.3      63.5         1.0        213
slow_hot             0.23       11.4      66.4         1.4        318
slow_cold            1.19       18.3      61.7         1.5        195
fast_cold            0.35       19.0      61.7         0.8        143
fast_hot_low         2.98       10.8      66.9         0.9        231
slow_dev_fast_pass   0.18       10.7      66.0         1.3        228
fast_dev_slow_pass   0.52       20.2      62.2         0.9        199
slow_hbt_fast_mos    2.97       11.3      67.1         1.2        275
fast_hbt_slow_mos    1.21       18.0      61.5         1.3        167
==================== ========== ========= ============ ========== =========

The worst margin is the differential loop's at every corner. The input loop
keeps 75 degrees or more and the output loop 73 or more. Most of the feed
error at fast_hot_low and slow_hbt_fast_mos comes from the bias cell's sink,
which carries 103.4 uA there. The VBP reference loop, broken at xmpd's gate,
has 60 to 65 degrees at 25 to 32 MHz over the nine corners (Tian's method on
the survey's operating point).

6. Noise cost
-------------

Bench ``noise`` at slow_hot (extracted core, its VBP reference replaced by
the lines of the bias cell) gives an SSB noise figure of 12.59 dB, against
12.08 dB before. The feeds now carry 79% of the buffer's noise power and the
feedback resistors 15%, because a saturated 1 mA PMOS has a gm near 17 mS.
The figure meets the 15 dB row and misses the 12 dB stretch by 0.59 dB.

7. Open item
------------

The two-stage input loop settles from the bench's LO start more slowly than
the single-stage loop did, and the level-shifted VBP reference recovers
slowly from that start and from power-down, as notes
tia-input-loop-output-stage and tia-vbp-reference-cascode describe. Bench
``cmstep`` at tt and bench ``wakeup`` at tt refuse to measure, and bench
``conversion`` takes its 5 to 15 ns window while the loops still move.

Later the feeds became rppd resistors and the VBP reference a plain diode (note tia-resistor-feeds), and the input loop a current-output amplifier (note tia-input-loop-current-output); the PMOS feeds, the level-shifted reference and the two-stage loop described here are gone.
