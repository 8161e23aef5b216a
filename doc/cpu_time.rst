Simulation time
===============

1. Whole run
------------

The figures below come from one run of ``.ci/run`` in a fresh clone of this
revision, with an empty HOME, on an 8-core machine. signoff ran up to eight
simulations at once, each with one ngspice thread. The run took 25.6 minutes
of wall time and 138.3 minutes of CPU time (user and system time of the whole
``.ci/run`` from ``time``), which covers the pytest tests, the layout, its
extraction, DRC, LVS, both sign-off configurations and both planted faults.
The budget is 150 CPU minutes and the aim 100, so the aim is missed by 38
minutes. The first cut's run of the schematic alone took 177 CPU minutes.

The time of each bench is listed in the following table. A run's time is the
span from its deck being written to the last line of its log or figure
script. For the eight conversion and band runs that started first, the six
conversion runs of ``make crossings`` shared the eight cores for their first
7.5 minutes, so those spans overstate the runs' CPU time by up to 1.75
times. Every later run had a core of its own.

=========== ====== ============ ========================
Bench       Runs   Total (min)  Longest run (min)
=========== ====== ============ ========================
band        4      49.2         13.4 (slow_cold, shared)
isolation   30     32.9         1.3
conversion  4      30.0         8.0 (slow_cold, shared)
ifband      4      17.3         4.7 (fast_cold)
wakeup      1      8.1          8.1 (slow_hot)
cmstep      1      3.5          3.5 (tt)
noise       1      2.5          2.5 (slow_hot)
tia_loop    4      0.8          0.25 (slow_hot)
xfmr        4      0.1          0.02
=========== ====== ============ ========================

The spans add up to 144 minutes, more than the CPU time of the whole run,
because of the shared start. The core's own configuration took 40 s (DRC
17 s, LVS and extraction 6 s, its row 11 s, its layout fault 8 s), and the
TIA fault's four loop runs 14 s.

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

The longest single run is ``band`` at slow_cold, 13.4 minutes of span while
it shared the cores, for one 54 ns transient. The longest run that had a core
of its own is ``wakeup`` at slow_hot, 8.1 minutes for 60 ns.
