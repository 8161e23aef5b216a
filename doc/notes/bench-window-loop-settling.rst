Measurement windows read while the input loop settled
=====================================================

The mixer benches conversion, band and ifband read their first window from
5 to 15 ns and refused only a drifting IF common mode and IF envelope. At
slow_hot the XP/XN common mode still moved by 11.3 mV and the quad current
by 70 uA between that window and the one 2 ns earlier, while the IF common
mode moved by 2.5 mV and passed (extracted core, a 45 ns run of the
conversion stimulus held at -30 dBm). Every transient starts from the
operating point with the LO off. The LO then lifts the quad's emitters, and
the input common-mode loop must lower VBQ by about 0.13 V, which takes
several nanoseconds at the slow corners.

1. Settling at the corners
--------------------------

The drift of a 10 ns window against the window 2 ns earlier is listed in
the following table for window starts from 5 to 12 ns, from runs of 45 ns
(slow_hot, slow_cold) and 25 ns (tt, fast_cold) on the extracted core.

========== ======== ================ ================ ================ ================
Corner     Quantity 5 ns             8 ns             10 ns            12 ns
========== ======== ================ ================ ================ ================
tt         XP/XN    2.72 mV          0.18 mV          -0.02 mV         -0.06 mV
tt         quad     -26.3 uA         -3.7 uA          0.3 uA           1.4 uA
slow_hot   XP/XN    11.31 mV         1.98 mV          0.80 mV          0.34 mV
slow_hot   quad     -70.4 uA         -14.1 uA         -5.3 uA          -1.5 uA
slow_cold  XP/XN    5.53 mV          1.62 mV          0.75 mV          0.26 mV
slow_cold  quad     -61.8 uA         -20.1 uA         -8.0 uA          -2.5 uA
fast_cold  XP/XN    -1.77 mV         -1.69 mV         -0.80 mV         -0.42 mV
fast_cold  quad     46.6 uA          27.4 uA          14.8 uA          8.5 uA
========== ======== ================ ================ ================ ================

The slow corners settle through the input loop itself. At fast_cold the
quad current and the XP/XN common mode first overshoot and then creep back
with a slower tail, which sets the window start.

2. Fix
------

Each window of the three benches now also refuses an XP/XN common mode
that moves by more than 2 mV and a quad current that moves by more than
0.02 mA against the window 2 ns earlier. The feeds' current moves about
1.5% for each 10 mV of XP/XN, so 2 mV is 0.3% of it, and 0.02 mA is 1% of
the quad current, a fifth of the 5% that the feeds are held to. Both catch
the slow_hot case above by a factor of 3.5 or more.

The first window now runs from 12 to 22 ns, where the worst drift is 8.5 uA
of quad current at fast_cold, under half the tolerance. At 10 ns it would be
14.8 uA, too close to the tolerance for a loop whose devices are still being
resized. The later windows keep their 3 ns after each step, so the steps
move by 7 ns.

.. list-table:: Schedules
   :header-rows: 1

   * - Bench
     - Steps (ns)
     - Windows (ns)
     - Run (ns)
   * - conversion
     - RF to -40 dBm at 22 (was 15)
     - 12 to 22, 25 to 35
     - 35 (was 28)
   * - band
     - 22, 35, 48 (were 15, 28, 41)
     - 12 to 22, 25 to 35, 38 to 48, 51 to 61
     - 61 (was 54)
   * - ifband
     - LO to 76.5 GHz at 22 (was 15)
     - 12 to 22, 25 to 27
     - 27 (was 20)

The conversion bench then gave the figures below with the new windows, on
the extracted core, with a zero-volt meter (``viref``) in series with the
bench's reference source as the power-down figure reads it. The gain at
slow_hot is 0.11 dB lower than the 11.49 dB read from 5 to 15 ns.

========== ========= ============== ============ =================
Corner     gain (dB) XP/XN drift    quad drift   compression (dB)
========== ========= ============== ============ =================
tt         13.14     -0.06 mV       1.4 uA       0.11
slow_hot   11.38     0.34 mV        -1.5 uA      0.02
slow_cold  11.94     0.26 mV        -2.5 uA      0.11
fast_cold  12.86     -0.42 mV       8.5 uA       0.29
========== ========= ============== ============ =================

The noise bench and the model bench's transistor conversion run read 5 to
15 ns with the IF checks alone at first, and now read the same window with
the same checks (bench-transistor-run-windows.rst).
