Simulation time
===============

1. Whole run
------------

The figures below come from one run of ``.ci/run`` in a fresh clone of this
revision, with a copy of the shared folder beside it and an empty HOME, on an
8-core machine with no other load. signoff ran up to eight simulations at
once, each with one ngspice thread. The run took 26.2 minutes of wall time
and 141.2 minutes of CPU time (user and system time of the whole
``.ci/run`` from ``time``), which covers the pytest tests, the layout, its
extraction, DRC, LVS, both sign-off configurations and both planted faults.
The budget is 150 CPU minutes and the aim 100, so the aim is missed by 41
minutes. The first cut's run of the schematic alone took 177 CPU minutes.

The time of each bench is listed in the following table. A run's time is the
span from its deck being written to the last line of its log or figure
script, which for a single-threaded run with a core of its own is close to
its CPU time.

=========== ====== ============ ========================
Bench       Runs   Total (min)  Longest run (min)
=========== ====== ============ ========================
band        4      44.2         12.0 (slow_cold)
isolation   30     35.8         1.4
conversion  4      26.5         7.3 (fast_cold)
ifband      4      15.5         4.2 (fast_cold)
wakeup      1      9.6          9.6 (slow_hot)
cmstep      1      4.0          4.0 (tt)
noise       1      2.4          2.4 (slow_hot)
tia_loop    4      0.8          0.24 (slow_hot)
xfmr        4      0.1          0.02
=========== ====== ============ ========================

The spans add up to 138.8 minutes. The core's own configuration took about
35 s (DRC 14 s, LVS and extraction 6 s, its row 7 s, its layout fault 8 s),
and the TIA fault's four loop runs 18 s.

2. Levers
---------

The run time fell from the first cut's 177 minutes through the settings and
benches below, each measured on the schematic at tt by its own run before
the change was made (doc/notes/bench-step-limit.rst and
doc/notes/bench-stepped-sources.rst).

- reltol = 1e-3 in place of 1e-4, with gear integration, and a step limit of
  0.35 ps in place of 0.25 ps, cut a 15 ns transient from 3.7 to 2.1 CPU
  minutes and moved the gain by 0.02 dB.
- The band bench steps RF and LO together after each window in one 54 ns
  transient, and the IF bench steps the LO in one 20 ns transient, in place
  of a settled run for every point.
- The conversion bench steps the RF down to -40 dBm in the same transient.
- The isolation bench reads 77 whole LO periods from 5 ns in a 6 ns run, in
  place of 10 ns from 5 ns.
- The extracted core is simulated with its parallel MOS fingers merged
  (``layout/reduce.py``), which made a 1 ns transient of the mixer take 20 s
  in place of 86 s with Magic's netlist.

3. Longest run
--------------

The longest single run is ``band`` at slow_cold, 12.0 minutes for one 54 ns
transient.
