Simulation time
===============

1. Whole run
------------

The figures below come from one run of ``.ci/run`` in a fresh clone of
revision 7fcb79c, with a copy of the shared folder beside it and an empty
HOME, on an 8-core machine. Other simulations of the project ran on the same machine during the whole run, so its load stood near 10 and every span and the CPU time are higher than an idle machine gives. signoff ran up to eight simulations at once, each with one ngspice thread. The run took 43.5 minutes of wall time
and 212.2 minutes of CPU time (user and system of the whole ``.ci/run``,
from ``time``), which covers the pytest tests, the layout, its extraction,
DRC, LVS, both sign-off configurations and the three planted faults. The
budget is 150 CPU minutes and the aim 120, with the I/Q pair included.

The time of each bench is listed in the following table. A run's time is the
span from its deck being written to the last file written in its folder,
which is close to its CPU time only for a run with a core of its own.

=========== ====== ============ ========================
Bench       Runs   Total (min)  Longest run (min)
=========== ====== ============ ========================
band        4      90.6         24.78 (slow_cold)
isolation   30     56.8         2.18 (tt sample 20)
conversion  4      56.7         15.36 (slow_cold)
ifband      4      40.0         11.23 (slow_cold)
model       4      25.5         7.67 (fast_cold)
cmstep      3      16.3         6.20 (slow_cold)
headroom    4      8.2          2.67 (fast_cold)
noise       1      5.3          5.28 (slow_hot)
tia_loop    4      1.8          0.54 (slow_cold)
xfmr        4      0.1          0.03 (tt)
wakeup      1      0.0          0.04 (slow_hot)
=========== ====== ============ ========================

The spans add up to 301.4 minutes.

In that run ``wakeup`` stopped at its operating point and ``headroom`` in its
post script, so their spans leave out the simulation they would have run
(doc/notes/bench-reference-source-compliance.rst).

2. Estimate for an idle machine
-------------------------------

The last run on an idle machine of this kind, on revision 7d47179, took
79.6 CPU minutes. Since then the transients of ``conversion`` grew from 28
to 35 ns, ``band`` from 54 to 61 ns, ``ifband`` from 20 to 27 ns, and the
conversion runs of ``noise`` and ``model`` from 15 to 22 ns, so that every
gain window starts after the input common-mode loop has settled. ``cmstep``
runs 28 ns at three corners in place of 24 ns at one, and ``headroom`` adds
four runs of about one CPU minute each. Scaled by their lengths from the
idle run, the benches come to about 103 CPU minutes: band 24, isolation 17,
conversion 15, model 13, ifband 11, cmstep 8, wakeup 5, headroom 4, noise 3
and tia_loop 0.5, with about 3 minutes for the tests, the layout and the
core. This is an estimate, not a run. It is inside the budget of 150 and
the aim of 120, and leaves about 47 minutes for the I/Q pair against the 50
that the plan gives it, so the pair's benches or the present ones must save
a few minutes. The pytest tests took 112 s in place of 50 s, mostly the new
window tests.

The run before the mixer transients took the KLU solver, on revision
b5b7258, took 176.1 CPU minutes. The CPU time of a bench moved by a factor
of about 1.8 between idle machines of this kind.

3. Levers
---------

The run time fell from the first cut's 177 minutes on the schematic through
the settings and benches below, each measured by its own run before the
change was made (doc/notes/bench-step-limit.rst,
doc/notes/bench-stepped-sources.rst and doc/notes/bench-klu-solver.rst).

- reltol = 1e-3 in place of 1e-4, with gear integration, and a step limit of
  0.35 ps in place of 0.25 ps, cut a 15 ns transient from 3.7 to 2.1 CPU
  minutes and moved the gain by 0.02 dB.
- The band bench steps RF and LO together after each window in one 61 ns
  transient, and the IF bench steps the LO in one 27 ns transient, in place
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

The longest single run of the run in section 1 is ``band`` at slow_cold,
24.8 minutes of span for one 61 ns transient on the loaded machine. On the
idle machine of revision 7d47179 the 54 ns ``band`` transient at fast_cold
took 6.1 minutes.
