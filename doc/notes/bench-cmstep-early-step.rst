Common-mode step applied before the loop had settled
====================================================

The first common-mode step bench injected 100 uA into each of XP and XN at
6 ns. With the LO alone the input common-mode loop was still moving there,
by 4.8 mV in the last nanosecond before the step, so the recovery was read
against a level that the loop had not reached (bench ``cmstep``, tt,
schematic). The loop settles to within 0.2 mV by about 9 ns at tt.

The step now comes at 10 ns, and the figure script refuses a run whose XP
and XN common mode moves by more than 0.5 mV over the 77 LO periods before
the step or at the end of the run.

The loop also does not return XP and XN to their level before the step.
After the step they sit 3.8 mV higher, and 30% of the 200 uA flows in the
feedback resistors instead of the quad, because the loop's gain from the
common mode to VBQ is only about 2 at DC (VBQ rises by 8.1 mV). The
recovery time is therefore read against the final levels, and the offset
and the missing share of the step are printed as figures of their own. The
offset is not mended in this revision.
