Common-mode step at the slow corners
====================================

The common-mode step bench was judged at tt alone, with 100 uA into each of
XP and XN at 10 ns. At slow_hot and slow_cold the input common-mode loop is
still settling from the LO-off operating point there (see the note
"Measurement windows read while the input loop settled"), and the figure
script refused both runs before the step, because the XP/XN common mode
moved by more than the 0.5 mV it accepts over the last 77 LO periods.

The step now comes at 14 ns and the run ends at 28 ns, 14 ns after it as
before. The common mode then moves by 0.32 mV at slow_hot and 0.31 mV at
slow_cold over the last 77 LO periods before the step, and the row
cm_step_recovery is judged at tt, slow_hot and slow_cold. The extracted
core gave the following figures (``signoff sim signoff/reimix.toml cmstep``).

========== ============= ============ ============== ==============
Corner     recovery (ns) peak (mV)    offset (mV)    quad short (%)
========== ============= ============ ============== ==============
tt         4.29          22.2         0.70           4.0
slow_hot   6.63          24.3         3.98           9.4
slow_cold  5.46          22.9         1.04           6.0
========== ============= ============ ============== ==============

Both slow corners miss the 5 ns of the row. At slow_hot the XP/XN common
mode decays from its 20 mV peak with a time constant of about 2.3 ns and
comes within its 2 mV band 6.6 ns after the step, while the quad's share of
the step is within 10% after 4.7 ns. At slow_cold the common mode takes
5.5 ns and the quad 5.2 ns. The loop crosses lowest at the slow corners
(see the note "Input common-mode loop offset"), so the row stands in
signoff/pending until the input loop is made faster there.
