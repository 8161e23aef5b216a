Simulation time
===============

1. Whole run
------------

The figures below come from one run of ``.ci/run`` in a fresh clone of
revision 3183b8a, with the shared folder beside it and an empty
HOME, on an 8-core machine. Nothing else ran on the machine during the run. signoff ran up to eight simulations at once, each with one ngspice thread. The run took 39.7 minutes of wall time
and 252.3 minutes of CPU time (user and system of the whole ``.ci/run``,
from ``time``), which covers the pytest tests, the layout, its extraction,
DRC, LVS, both sign-off configurations and the three planted faults. The
budget is 150 CPU minutes and the aim 120, with the I/Q pair included.

The time of each bench is listed in the following table. A run's time is the
span from its deck being written to the last file written in its folder,
which is close to its CPU time only for a run with a core of its own.

=========== ====== ============ ========================
Bench       Runs   Total (min)  Longest run (min)
=========== ====== ============ ========================
band        4      65.1         17.77 (fast_cold)
isolation   30     40.5         1.62 (tt sample 24)
conversion  4      40.3         10.84 (fast_cold)
model       4      29.1         7.86 (fast_cold)
ifband      4      28.9         7.91 (slow_cold)
cmstep      3      20.1         7.06 (slow_cold)
wakeup      1      14.3         14.27 (slow_cold)
headroom    4      8.9          2.80 (fast_cold)
noise       1      6.3          6.32 (slow_hot)
tia_loop    4      1.3          0.38 (slow_hot)
xfmr        4      0.1          0.03 (tt)
=========== ====== ============ ========================

The spans add up to 254.9 minutes.

2. Against the budget
---------------------

The run took 252.3 CPU minutes against the plan's budget of 150 for the
whole CI with the I/Q pair, and 120 aimed at, so it is over the budget
before the pair is added (cpu_budget in signoff/pending). The last run on
an idle machine before this revision, on 7d47179, took 79.6 CPU minutes,
with shorter transients (conversion 28 in place of 35 ns, band 54 in place
of 61 ns, ifband 20 in place of 27 ns, the noise and model conversion runs
15 in place of 22 ns) and without the headroom and wake-up benches and the
two extra cmstep corners. Scaled by their lengths, those benches came to an
estimate of about 103 CPU minutes, which this run exceeds by about 150
minutes. The model bench's transistor conversion run at slow_hot took
301 CPU seconds here, against 189 s when the same bench ran beside one other process on this
machine earlier on the circuit of revision afe0a54, so both the circuit of
this revision and the eight runs at once may have slowed every transient;
this run does not separate the two. Which benches to shorten, and whether
two runs at a time cost fewer CPU minutes, is open.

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
