Conversion gain below its target
================================

The first cut gave 11.8 dB of conversion gain at tt (bench
``conversion``, schematic) against a design target of 18 dB. With the gm
pair neutralized it is 13.3 dB at tt and 9.2 dB at slow_hot, in the whole
run recorded in the README.
The target assumed about 70 mS from the gm stage after degeneration. An
npn13G2 with Nx = 4 at 2.5 mA has 7 ohm of its own emitter resistance, which
with 10 ohm of 1/gm and the 5 ohm RE1 gives about 44 mS, and the first cut's
conversion transconductance was about 23 mS.

The design was left at this gain for the first cut. Raising it means less
degeneration or more gm-stage current, and a larger RF only where the clip
margin at fast_cold allows.
