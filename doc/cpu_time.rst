Simulation time
===============

1. Whole run
------------

The figures below come from one whole ``signoff run signoff/reimix.toml``
of the schematic on an 8-core machine with no other load, with one ngspice
thread a run and up to eight runs at once. That run was made before two
power-down switches were added to the TIA, which leave the simulated
circuit's size and the benches unchanged. It took 23.8 minutes of wall time
and 177 minutes of CPU time, against the plan's 95 to 130 minutes. The run
of the present revision shared the machine with ``make lo-sweep`` and took
32.4 minutes of wall time and 195 minutes of CPU time. Each run's time
is the span from its deck being written to its log's last line, which for a
single-threaded run under at most eight at once is close to its CPU time.

The time of each bench is listed in the following table.

=========== ====== ============ ==================
Bench       Runs   Total (min)  Longest run (min)
=========== ====== ============ ==================
isolation   30     80.9         3.0
band        4      45.9         13.4 (fast_cold)
conversion  4      24.4         6.6 (fast_cold)
ifband      4      23.0         6.6 (fast_cold)
noise       1      2.7          2.7 (slow_hot)
tia_loop    4      0.1          0.03
=========== ====== ============ ==================

2. Longest run
--------------

The longest single run is ``band`` at fast_cold, 13.4 minutes for four 15 ns
transients. A 15 ns transient of the whole mixer takes 2.5 to 3.3 minutes,
about twice the plan's estimate. Doubling the maximum step to 0.5 ps and
switching to the KLU solver each left the time of a ``conversion`` transient at
tt within 10% (3.1 to 3.3 minutes, runs outside the project), so the
simulator's own steps and the device evaluations set it, not the step
limit.
