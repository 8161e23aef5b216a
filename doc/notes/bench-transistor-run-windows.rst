Noise and model transistor runs read while the input loop settled
==================================================================

The noise bench refers the IF buffer's noise to the input through the IF
amplitude of its own conversion transient, and the model bench compares the
model with a transistor conversion run, which ``make records`` also runs at
each RF power. Both read 5 to 15 ns after the conversion bench had moved to
12 to 22 ns (bench-window-loop-settling.rst). The model's run refused only a
drifting IF, and the noise bench read the IF tone with no drift check at
all. In that window the input common-mode loop was still moving, by 11.3 mV
of XP/XN common mode and 70 uA of quad current at slow_hot in the noise
bench's run, and by 2.7 mV and 26 uA at tt in the model's run. Both exceed
the conversion bench's tolerances of 2 mV and 0.02 mA.

1. Fix
------

Both runs now read the conversion bench's window, which reimix/figures.py
holds once (``SETTLED_WINDOW``), and refuse it on the same checks: XP/XN
common mode and quad current against the window 2 ns earlier, then the IF
common mode, the IF envelope and the RF tone's share. Each deck writes XP,
XN and the quad current from the secondary windings, as the conversion
bench does, and its transient ends at 22 ns, the end of the window. The
records' transistor points go through the model bench's run and so use the
same window and checks.

2. Figures
----------

The runs below were made on the extracted core with the circuits of
revision 769615d, before and after the change. The drifts were read from
the runs of 22 ns, for a window at 5 ns and at 12 ns. The noise shares come
from the .noise analyses, which did not change.

.. list-table:: Noise bench, slow_hot
   :header-rows: 1

   * - Window (ns)
     - IF amplitude (mV)
     - XP/XN drift
     - quad drift
     - if_noise_factor
     - nf_ssb_db
   * - 5 to 15
     - 64.53
     - 11.26 mV
     - -70.0 uA
     - 3.712
     - 12.084
   * - 12 to 22
     - 63.74
     - 0.34 mV
     - -1.5 uA
     - 3.805
     - 12.109

The feeds carry 52.9% and the feedback resistors 30.6% of the buffer's
noise in both runs. The gain that this run gives from the RF pins, 11.39 dB
in the new window, agrees with the 11.38 dB that the conversion bench
printed at slow_hot (bench-window-loop-settling.rst).

.. list-table:: Model bench, tt
   :header-rows: 1

   * - Window (ns)
     - transistor_gain_db
     - XP/XN drift
     - quad drift
     - gain_error_db
   * - 5 to 15
     - 13.166
     - 2.72 mV
     - -26.3 uA
     - 0.088
   * - 12 to 22
     - 13.140
     - -0.06 mV
     - 1.3 uA
     - 0.114

The model's gain stays 13.255 dB, so the error grows by the 0.026 dB that
the transistor gain falls as the loop settles, well within the 1 dB of
model_agreement.

3. Run time
-----------

The longer transients cost CPU time. With other simulations sharing the
machine, ``signoff sim`` of the noise bench at slow_hot took 232 s of CPU
before and 350 s after, and that of the model bench at tt 255 s before and
327 s after, of which its conversion deck took 174 s and 251 s.
