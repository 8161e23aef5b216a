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
