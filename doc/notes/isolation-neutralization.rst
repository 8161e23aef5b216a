LO-to-RF isolation at its limit
===============================

Without neutralization the worst of the 30 mismatch samples gave 40.6 dB of
LO-to-RF isolation at tt (bench ``isolation``, schematic), 0.6 dB above the
40 dB limit. In the worst sample the quad's mismatch left 18 mV of LO at
S1 - S2 against 0.3 mV in a good one, the transformer carried it to the gm
collectors as 24 mV, and the gm pair's base-collector capacitance (7.0 fF
at 2.5 mA and 77 GHz) passed 2.9 mV of it back to the RF pins.

Cross-coupled cap_cmim of 2.1 x 2.1 um (6.95 fF) from each gm collector to
the opposite base now cancel that path. The worst of 30 samples is 54.9 dB
(bench ``isolation``, tt, schematic). The added capacitors change the kit's
mismatch draws, so the samples are not the same circuits as before.
