Sparse solver of the mixer transients
=====================================

The cascoded reference mirror added four devices and 72 extracted
capacitors to the core, and the whole sign-off run then took 176 CPU
minutes against a budget of 150 (one run of ``.ci/run`` in a fresh clone).
A 3 ns conversion transient at tt with ngspice's statistics printed
(``rusage all``) took 8582 timepoints and about 29,600 iterations with both
cores, so the new netlist needs no more steps, but its matrix factor time
rose from 4.7 to 6.5 s and its load time from 21.0 to 22.1 s.

With ``option klu`` before the transient, the same run took 20.7 s of
analysis in place of 31.0 s, and a whole conversion run at tt took 229 s of
CPU in place of 365 s, with every printed figure equal to five digits
(``signoff sim`` of copies of the conversion deck, each with a core of its
own). The mixer transients (conversion, band, ifband, wakeup, cmstep and
the model bench's eta and conversion decks) now use KLU.

Three isolation samples at tt were run the same way. With KLU the
operating point of samples 1 and 3 failed after gmin stepping, while
sample 2 read the same leakage to 0.0004 dB. The isolation bench therefore
keeps ngspice's default solver, and so does every bench with a .noise
analysis, where KLU is known to fail.
