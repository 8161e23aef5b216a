Conversion gain below its target
================================

The conversion gain at tt is 11.8 dB (bench ``conversion``, schematic)
against a design target of 18 dB, which leaves 5.8 dB to the 6 dB limit.
The target assumed about 70 mS from the gm stage after degeneration. An
npn13G2 with Nx = 4 at 2.5 mA has 7 ohm of its own emitter resistance, which
with 10 ohm of 1/gm and the 5 ohm RE1 gives about 44 mS, and the measured
conversion transconductance is about 23 mS.

The design was left at this gain for the first cut. Raising it means less
degeneration or more gm-stage current, and a larger RF only where the clip
margin at fast_cold allows.
