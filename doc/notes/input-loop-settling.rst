Input common-mode loop slow at slow_hot
=======================================

At slow_hot the quad current still moves by 0.05 mA and the XP and XN common
mode by 9 mV between the measurement window and the one 2 ns earlier (bench
``conversion``, slow_hot, schematic). The input common-mode loop runs near
16 MHz there, so it has not settled from the LO-off operating point by
5 ns. The IF common mode moves by 3.7 mV, inside the 5 mV that the
measurement accepts, so the gain is read on a settled IF.

The loop also leaves XP and XN 11 mV above VCM at tt and 32 mV at slow_hot,
because VBQ must supply the quad's base current through a weak stage. About
70 uA per side then flows in the feedback resistors at slow_hot and the quad
carries 1.74 mA instead of 2.0 mA. Neither is mended in this revision.

With the reference at the feeds' VSD and the input loop of the note "Input
common-mode loop offset", the quad carries 1.98 mA at slow_hot over the
window, and still moves by 0.07 mA against the window 2 ns earlier (bench
``conversion``, slow_hot).
