LO at 0 dBm unsettled at slow_cold
==================================

The conversion bench starts from the operating point with the LO off, and
the LO at 0 dBm then lifts the quad's emitters at once. At slow_cold the quad
first draws 5.1 mA, XP and XN fall to 0.47 V, and the input common-mode loop
must slew VBQ down by 0.22 V before the feeds and the quad agree again.
With the 40 x 40 um VBQ capacitor of the note "Input common-mode loop
offset", the IF common mode still moved by 8.6 mV between the measurement
window and the one 2 ns earlier, against the 5 mV that the measurement
accepts (bench ``conversion``, slow_cold, LO at 0 dBm). The first cut moved
by 5.4 mV there.

The IF common mode overshot by about 15 mV after VBQ had slewed, while the
output common-mode loop caught up. Its capacitor on CMOUT is now 6 x 6 um
instead of 10 x 10 um, which doubles that loop's crossing (28 to 152 MHz,
79 degrees or more, bench ``tia_loop``). The drift is then 6.1 mV, and the
point still gives no figures. It is not mended in this revision.

With the conversion bench as it was changed later, the point gives its
figures (11.81 dB, IF common mode moving by 3.7 mV), but the quad current
still moves by 0.13 mA and XP and XN by 18 mV between the two windows (bench
``conversion``, slow_cold, LO at 0 dBm). A 32 x 32 um VBQ capacitor cut that
to 0.04 mA and 3.6 mV, with 65 degrees of worst phase margin (runs outside
the project), and is not adopted in this revision.
