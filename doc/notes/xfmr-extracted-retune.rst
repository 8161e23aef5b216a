Transformer peak below the band after extraction
================================================

With the core extracted and the leads to the transformer in place, bench
``xfmr`` at tt gave a current transfer that peaked at 70 GHz and fell from
1.19 at 76 GHz to 1.04 at 81 GHz, a spread of 1.21 dB (a sweep from 66 to
86 GHz in a copy of the bench). The spread was 1.47 dB at slow_hot.

The first windings, 280 pH and 170 pH differential, had been solved for the
schematic's estimated wire loads. The extracted C1P and C1N carry 10.5 fF
each against the 6 fF estimate, RFP and RFN couple to them, and each lead
adds 15 pH in series.

Both windings were scaled by the same factor, keeping k = 0.7 and Q = 12,
to 216 pH and 132 pH. At tt the transfer then peaks near 78.5 GHz at 1.29,
and the spread over 76 to 81 GHz is 0.14 dB at tt, 0.87 dB at slow_hot,
0.52 dB at slow_cold and 0.78 dB at fast_cold (``signoff sim
signoff/reimix.toml xfmr``, extracted core). The peak moves with the
capacitor and HBT corners, from 75 GHz at slow_hot to 83 GHz at fast_cold.
