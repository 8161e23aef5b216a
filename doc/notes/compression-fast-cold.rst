Gain at -30 dBm against -40 dBm at fast_cold
============================================

The conversion gain at -30 dBm of RF is 0.22 dB below the gain at -40 dBm
at fast_cold (bench ``conversion``, schematic), against the 0.2 dB that was
aimed for to show the -30 dBm rows are read out of compression. At tt the
difference is 0.09 dB. Neutralizing the gm pair raised the gain by about
1.4 dB at every corner, and fast_cold, with the highest gain (16.0 dB),
now carries the largest IF tone. This is not mended in this revision.
