Simulation time
===============

1. Whole run
------------

The figures below come from one run of ``.ci/run`` in a fresh clone of
revision 7d47179, with a copy of the shared folder beside it and an empty
HOME, on an 8-core machine with no other simulation running. signoff ran up
to eight simulations at once, each with one ngspice thread. The run took
13.6 minutes of wall time and 79.6 minutes of CPU time (user 79.1 and
system 0.4 minutes of the whole ``.ci/run``, from ``time``), which covers
the pytest tests, the layout, its extraction, DRC, LVS, both sign-off
configurations and the three planted faults. The budget is 150 CPU minutes
and the aim 100, so the run is 70 minutes inside the budget and 20 inside
the aim. A 2-core machine would take about 40 minutes of wall time for the
same CPU time, inside CI's 120. The two runs before it, on revisions 8b6a093
and c370b5a with the same circuits and benches, took 85.8 and 78.1 CPU
minutes and printed the same figures.

The time of each bench is listed in the following table. A run's time is the
span from its deck being written to the last file written in its folder,
which for a single-threaded run with a core of its own is close to its CPU
time. The model bench is one command a corner, and its time is the sum of
the CPU times of its eight ngspice runs, which it writes to
``cpu_time.txt`` in each corner's folder.

=========== ====== ============ ========================
Bench       Runs   Total (min)  Longest run (min)
=========== ====== ============ ========================
band        4      21.5         6.1 (fast_cold)
isolation   30     16.5         0.69 (sample 20)
conversion  4      12.1         3.3 (fast_cold)
model       4      9.8          3.5 (fast_cold)
ifband      4      8.3          2.4 (fast_cold)
wakeup      1      5.1          5.1 (slow_hot)
cmstep      1      2.3          2.3 (tt)
noise       1      1.7          1.7 (slow_hot)
tia_loop    4      0.5          0.13 (slow_cold)
xfmr        4      0.0          0.01 (fast_cold)
=========== ====== ============ ========================

The spans add up to 77.9 minutes. In the model bench the transistor
conversion run takes 80 to 107 s a corner and the quad's eta run 26 to 34 s.
The core's own configuration took about 20 s (DRC 7 s, LVS and extraction
4 s, its row 5 s, its layout fault 4 s), and the two faults of the mixer
configuration 9 s. The pytest tests, the layout and the package set-up
take the remaining minute or so.

2. Spread between runs
----------------------

The last run before the mixer transients took the KLU solver, on revision
b5b7258, took 176.1 CPU minutes and 29.9 minutes of wall time on a machine
of the same kind. Its per-bench spans were not kept. KLU alone cut one
conversion run at tt from 365 to 229 CPU seconds with the same figures
(doc/notes/bench-klu-solver.rst). The isolation bench, which KLU does not
touch, took 16.4 minutes here against 35.8 minutes in the run that this file
recorded at revision 4f17945, less the 16% that its 0.5 ps step limit has
saved since (doc/notes/bench-step-limit.rst), which leaves about 30
minutes. The CPU time of a bench therefore moves by a factor of about 1.8
between machines of this kind. Scaled by that factor, this run's 79.6
minutes become about 145, still inside the budget of 150 but not the aim of
100. This is an estimate from the isolation bench, not a run.

3. Levers
---------

The run time fell from the first cut's 177 minutes on the schematic through
the settings and benches below, each measured by its own run before the
change was made (doc/notes/bench-step-limit.rst,
doc/notes/bench-stepped-sources.rst and doc/notes/bench-klu-solver.rst).

- reltol = 1e-3 in place of 1e-4, with gear integration, and a step limit of
  0.35 ps in place of 0.25 ps, cut a 15 ns transient from 3.7 to 2.1 CPU
  minutes and moved the gain by 0.02 dB.
- The band bench steps RF and LO together after each window in one 54 ns
  transient, and the IF bench steps the LO in one 20 ns transient, in place
  of a settled run for every point.
- The conversion bench steps the RF down to -40 dBm in the same transient.
- The isolation bench reads 77 whole LO periods from 5 ns in a 6 ns run, in
  place of 10 ns from 5 ns, with a step limit of 0.5 ps.
- The extracted core is simulated with its parallel MOS fingers merged
  (``layout/reduce.py``), which made a 1 ns transient of the mixer take 20 s
  in place of 86 s with Magic's netlist.
- The mixer transients (band, conversion, ifband, cmstep, wakeup and the
  model's conversion and eta decks) use the KLU sparse solver, which gave
  the same figures at every corner a third faster.

4. Longest run
--------------

The longest single run is ``band`` at fast_cold, 6.1 minutes for one 54 ns
transient.
