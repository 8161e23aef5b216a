Gain at -30 dBm against -40 dBm at fast_cold
============================================

The conversion gain at -30 dBm of RF is 0.39 dB below the gain at -40 dBm
at fast_cold (bench ``conversion`` on the extracted core, in the run of
doc/datasheet.rst section 4), against the 0.2 dB that was aimed for to show
that the -30 dBm rows are read out of compression. At tt, slow_hot and
slow_cold the difference is 0.09 dB or less. On the schematic, before the
core was drawn, it was 0.22 dB at fast_cold.

Cause: the gm pair is barely degenerated (about 5 ohm a side, gm times RE
about 0.5 at tt), so its linear input range scales with the thermal voltage,
which is 20 mV at -40 C against 26 mV at 27 C, and the fast corner runs the
pair at its highest current (2.62 mA a side). The model's DC curve of the gm
stage shows the same order: its input P1dB is -21.0 dBm at fast_cold against
-18.4 dBm at tt (bench ``model``).

Fix: none in this revision. More degeneration would widen the range but cost
gain at slow_hot, the corner that binds the conversion gain row, and the
0.2 dB aim is no row of the specification. The figure is listed in
doc/datasheet.rst section 8.
