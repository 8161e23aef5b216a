Power-down current at slow_cold
===============================

With PD asserted the mixer drew 5.9 uA at slow_cold (bench ``conversion``),
against 0.06 uA at tt. The TIA's outputs and inputs floated near 0.34 V.
Its power-down switches pull the common-mode amplifiers' mirror gates to
VCC, and VCM rises to VCC with the bias cell off, so each sense pair passed
about 3 uA from its pulled-up mirror into the loop outputs that are held at
VEE.

Two small NMOS switches now pull IFP and IFN to VEE as well, and XP and XN
follow through the feedback resistors, which turns the sense pairs off. The
power-down current is then 1.8 nA at slow_cold, 0.06 uA at tt, 0.84 uA at
slow_hot and 0.03 uA at fast_cold (operating points of the conversion
bench's circuit with PD asserted, run outside the project).

With the resistor feeds (note tia-resistor-feeds) the pull-downs on IFP
and IFN are gone, since the feeds would pass about 1 mA each through them,
and the feeds hold XP and XN, the input pair's gates, at VCC in
power-down. ``make crossings`` then read
36.4 uA at fast_hot_low and 36.3 uA at slow_hbt_fast_mos (ff MOS, 125 C),
and an operating point of the mixer in power-down at fast_hot_low (outside
the project) put 22.4 uA in the tail xmt, whose drain the pair held near
VCC with its gate at VEE, and 3.9 uA in the cross-coupled pair's tail. Every
NMOS tail and the tail reference diode now share a source node that a
400u/0.13u switch opens in power-down, which stacks the off devices: the
same operating point gives 8.0 uA from VCC and 0.5 uA into IREF.
