Output common-mode loop with no crossover at fast_cold
======================================================

Once the loop bench took its bias lines from the bias cell and the loads
were set to 15 times VBP, the output common-mode loop had no 0 dB crossing
at fast_cold with one switch pair held on. Its loop gain was -0.78 dB at
10 kHz (bench ``tia_loop``, fast_cold). With the input common-mode loop
holding XP and XN, the IF common mode sees only RF/2, and the sinks then
carried 0.24 mA with their error amplifier's output device near triode, so
the loop gain fell below one.

Longer sinks (4u/1u) raised the amplifier's output but lost too much gm,
and the loop then had no crossing at slow_hot and slow_cold either (-5.5
and -13.4 dB at 10 kHz, runs outside the project). The loads are now 16
times VBP, so the sinks carry about 0.25 mA more at every corner. The loop
then crosses at 28 to 152 MHz with 79 degrees or more at every corner and
point, with the 6 x 6 um CMOUT capacitor of the note "LO at 0 dBm unsettled
at slow_cold" (bench ``tia_loop``).
