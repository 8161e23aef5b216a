Common-mode step run too short for the extracted core
=====================================================

In a whole run of ``.ci/run`` with the extracted core, bench ``cmstep``
gave no figure at tt. Its figure script refused the run because the XP and
XN common mode still moved by 0.58 mV in the last nanosecond, against the
0.5 mV it accepts, 8 ns after the 100 uA step.

The step was sized for the schematic core, where the loop's slow tail was
smaller. With the extracted core and the resized transformer the tail lasts
longer.

The run now lasts 24 ns, 14 ns after the step, and the test of a run that
is still moving at its end uses a larger, slower tail. The next run gave a
recovery of 4.55 ns within the same bands (``signoff sim
signoff/reimix.toml cmstep --corner tt``).
