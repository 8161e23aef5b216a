Design review
=============

1. Findings
-----------

The plan was reviewed against the specification before any circuit was
designed, by reading and hand calculation only. The findings below, the
fixes made to the plan, and the tests that cover each are listed in the
following table. A test is marked as run only where this repository has run
it, with the corners named, in the whole ``signoff run`` recorded in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 25 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - R1
     - The LO lifts each switching pair's mean emitter level by about
       0.13 V. With VBQ from an open-loop replica, the quad would draw 5 to
       7 mA instead of 2 mA, the feeds could not source it, and the quad would
       saturate.
     - high
     - The TIA's input common-mode loop drives VBQ, so the quad sinks the
       feed current whatever the LO does.
     - Bench ``conversion`` prints the quad current, VBQ, the feed VSD and
       the XP, XN and IF common modes over the window, each with its drift,
       and the spectrum code refuses a window whose IF common mode or envelope
       still drifts. ``make lo-sweep`` sweeps the LO from -9 to 0 dBm at tt
       and slow_cold (``doc/lo_sweep.rst``), where the 0 dBm point at
       slow_cold did not settle in the first cut.
     - all four corners, and the sweep at tt and slow_cold
   * - R2
     - The TIA line held the feeds' 2 mA and left 0.3 mA for the amplifier,
       too little for a 500 MHz IF.
     - high
     - The amplifier has its own 2 x 1.5 mA and the loops 0.3 mA.
     - Bench ``tia_loop`` prints each loop's unity-gain frequency beside its
       phase margin, and prints the transimpedance at 100 and 500 MHz
       with the quad's output capacitance and the 0.5 pF load.
     - all four corners
   * - R3
     - No feed carrying 1 mA within 0.30 V is quieter than
       sqrt(4kT I / VSD), so the first noise budget could not be built.
     - high
     - The feed is budgeted at 9.5 pA/rtHz and the noise figure is referred
       through the conversion transconductance.
     - Bench ``noise`` prints the feeds' and the feedback resistors' share of
       the IF buffer's noise at slow_hot.
     - slow_hot
   * - R4
     - Linearised only with the LO off, a loop could show 65 degrees there
       and fall to 42 to 54 degrees in the running mixer.
     - medium
     - Every loop is taken with the LO off and with one switch pair held on
       at the running current, and the worse counts.
     - Bench ``tia_loop``, both points, every corner. Bench ``cmstep``
       steps 100 uA into each of XP and XN in a run with the LO on at tt and
       prints the input loop's recovery time (row cm_step_recovery).
     - all four corners; cmstep at tt
   * - R5
     - A signed droop figure would fail a mixer whose IF response rises.
     - medium
     - Both flatness figures are the largest absolute change in dB.
     - ``tests/test_spectrum.py`` gives 0.4 dB for 10.0 and 10.4 dB in both
       orders, and fails on a missing tone.
     - pytest
   * - R6
     - A transformer transfer of 0.5 was assumed where the coupled-inductor
       equations give 1.15 to 1.4, which would put the -30 dBm IF tone at the
       TIA's clip.
     - medium
     - RF is set by the clip margin at fast_cold, not by gain.
     - Bench ``conversion`` prints the gain at -30 and -40 dBm and their
       difference, at every corner. The difference is 0.09 dB at tt and
       0.22 dB at fast_cold, which misses the 0.2 dB aim there. Bench
       ``xfmr`` prints T at 76, 77, 79 and 81 GHz with the quad as its load
       and one pair held on (row xfmr_flatness).
     - all four corners
   * - R7
     - The lock carried control-logic rows that the specification does not
       name, and the logic would have sampled TRIM asynchronously.
     - medium
     - No logic. PD and TRIM act directly on the bias cell.
     - ``signoff validate`` on the lock, and section 2 below.
     - validate

2. Review of the second revision
--------------------------------

The changes for the drawn core (the core's boundary, the transformer leads,
rsil feedback resistors, the input loop, wake-up and the CPU budget) were
reviewed in the same way before they were built. The findings and the tests
that cover them are listed in the following table. Run means a run of the
extracted core in the whole ``signoff run`` recorded in the README, unless
the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 25 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - R8
     - A 2 ns settling target for the input common-mode loop cannot be met
       at 55 degrees, and a loop bench with 1 pF on each LO pin crosses about
       three times lower than the running mixer, whose LO pins float on the
       bench balun.
     - high
     - No 2 ns target. The loop settles within the window at every corner,
       and the loop bench takes both LO-pin loads.
     - Bench ``tia_loop`` prints every loop's margin and crossover with the
       LO pins on the balun and with 1 pF to ground, LO off and one pair held
       on, and the worst counts. The 0 dBm LO point at slow_cold read once by
       hand (``signoff sim ... conversion --corner slow_cold --at plo=0``,
       schematic core), with the quad current still moving by 0.13 mA
       between windows.
     - all four corners; the 0 dBm point once
   * - R9
     - The trim mirror gate would take 60 to 150 ns to wake, so wake-up runs
       would cost 41 to 132 CPU minutes and the whole run would pass its
       budget.
     - high
     - The mirror copies are cut at their drains in power-down, so IREF keeps
       its master running, and a start-up pull-down drives the trim mirror
       gate until the master reaches 80% of its current. The wake-up bench
       runs in CI at slow_hot only.
     - Bench ``wakeup`` (row wakeup_time, slow_hot). ``make wakeup`` runs
       every corner (``doc/wakeup.rst``). ``doc/cpu_time.rst`` gives each
       bench's CPU time.
     - slow_hot; every corner once (doc/wakeup.rst)
   * - R10
     - The feeds delivered 1.88 mA at slow_hot, so even a perfect loop left
       the quad 6% short.
     - medium
     - The feeds' reference runs with its drain held at VCM by a cascode,
       so it sees the feeds' own VSD, and its NMOS sink is held at the
       mirror master's VDS by a low-voltage cascode.
     - Bench ``tia_loop`` prints each feed's current and the worst error
       (row feed_accuracy), and ``conversion`` prints the feed current beside
       the quad current. The worst feed is within 3.1% at the four corners,
       and misses 5% at two crossed corners (doc/crossings.rst).
     - all four corners
   * - R11
     - With rsil, the feedback resistors' noise share falls less than the
       gain suggests, so the 12 dB stretch row is at its edge after
       extraction.
     - medium
     - Noise is budgeted on the extracted gain.
     - Bench ``noise`` at slow_hot on the extracted core, with the feeds' and
       the feedback resistors' shares. It gives 12.2 dB, so the stretch row
       is missed and the binding 15 dB row is met.
     - slow_hot
   * - R12
     - The drawn cells lose their wire loads and the leads to the transformer
       appear nowhere, so the extracted gain and flatness would be optimistic.
     - medium
     - ``cells/xfmr.spice`` carries 15 pH, 0.18 ohm and 1.4 fF for each lead
       from the drawn port positions, and the windings were resized for the
       extracted loads (216 pH and 132 pH).
     - Benches ``conversion``, ``band`` and ``xfmr`` on the extracted core
       with the leads in place.
     - all four corners

3. Repairs of the first cut
---------------------------

The repairs below came from reading the first cut and its figures. Each is
listed with the test that covers it in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Repair
     - Test or run
     - Run
   * - The power-down current and the trim law are rows of the project's own
       (powerdown_current and trim_law), in place of a failure in the figure
       script.
     - Bench ``conversion`` at every corner.
     - all four corners
   * - The loop bench takes VBP, VBN and VCM from the bias cell fed by the
       bench IREF.
     - Bench ``tia_loop``.
     - all four corners
   * - The TIA feedback resistors are rsil, for a gain that falls less with
       temperature.
     - Bench ``conversion``: the gain spread over the corners.
     - all four corners
   * - The gm pair is four Nx = 1 devices a side, as drawn.
     - LVS of the core in ``signoff run signoff/core.toml``.
     - every CI run
   * - The core is drawn and its extraction simulated, with the parallel MOS
       fingers merged again.
     - ``signoff run signoff/core.toml`` (DRC, LVS, row gm_current, fault
       layout_lo_swap) and every bench of the mixer configuration.
     - every CI run

4. Behavioural model
--------------------

Each stage of the model was compared with the same quantity in the
transistor conversion run of its bench. The findings and what was changed
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Finding and change
     - Test or run
     - Run
   * - T taken with one switch pair held on read 0.2 to 0.4 dB above the
       transfer of the conversion run at tt, slow_cold and slow_hot, because
       a switching quad loads the secondary otherwise than a pair held on. The
       model takes T from the quad's switching run, and the held T is
       printed beside it.
     - Bench ``model``, which also writes each stage of the model against
       the same quantity in its conversion run (``diagnosis.txt``, not used
       as a parameter).
     - all four corners
   * - The model compresses only through the DC curves of the gm stage and
       the TIA, and reaches its P1dB 2.4 dB above the transistors at tt and
       1.4 dB above them at slow_hot. The missing compression was not
       isolated, and the model's P1dB is reported as optimistic.
     - ``make records`` compares the model's gain against RF power with
       transistor conversion runs at -30 to -16 dBm (doc/records.rst).
     - tt and slow_hot, outside CI
   * - The third planted fault leaves the transformer's secondary centre tap
       floating (a lead closed on the wrong net), which turns the quad off
       and moves T.
     - Fault ``xfmr_ct2_floating``, caught by row xfmr_flatness.
     - every CI run

5. Lock against the specification
---------------------------------

Each row of the locked limits is compared with the specification's binding
and stretch rows in the following table.

.. list-table::
   :header-rows: 1

   * - Locked row
     - Specification
     - Corners
   * - function_tt
     - the whole mixer works at transistor level at typical
     - tt
   * - conversion_gain
     - at least 6 dB at 77 GHz, every corner, extracted core
     - all four
   * - rf_flatness
     - within 3 dB of the 77 GHz gain at 76, 79 and 81 GHz, every corner
     - all four
   * - if_flatness
     - 500 MHz IF within 3 dB of 100 MHz, every corner
     - all four
   * - if_phase_margin
     - IF buffer phase margin of at least 55 degrees with its load
     - all four
   * - lo_rf_isolation
     - at least 40 dB, worst of a fixed-seed mismatch run at typical
     - tt, 30 samples
   * - noise_figure
     - at most 15 dB SSB at 77 GHz, hot slow corner, an estimate
     - slow_hot
   * - noise_figure_stretch
     - 12 dB SSB, stretch
     - slow_hot
   * - dc_power
     - at most 20 mW at typical, 1.2 V and 27 C
     - tt
   * - model_agreement
     - model gain within 1 dB of the transistors at each corner
     - all four
   * - p1db_stretch
     - input P1dB of at least -6 dBm on the model, stretch
     - all four

No row of the lock lacks a source in the specification, and no binding row
of the specification lacks a locked row.

6. Review of the signed-off mixer
---------------------------------

Once both configurations gave SIGNOFF PASS on the extracted core, the whole
mixer was reviewed again on its circuits, benches, model and layout, and the
plan of the third revision was reviewed after it. The findings, the fix of
each and the test that covers it are listed in the following table. Run
names where the test has run in the whole ``signoff run`` recorded in the
README, and open means the fix is not built yet, so the test either fails
and stands in ``signoff/pending`` or does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 25 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - R13
     - The drawn gm pair reaches its emitter resistors through long narrow
       Metal3 lines and single Via3 cuts, and every RF base and collector
       through single-cut stacks, which the capacitance-only extraction
       cannot see. An RC extraction gives 2.61 dB of gain at slow_hot.
     - high
     - Via arrays, wide emitter buses, each device degenerated on its own
       path, and a hand budget of every path's resistance.
     - ``make rc-check`` on an RC extraction of the core, outside CI.
     - open
   * - R14
     - The TIA's feeds and loads, the VBP reference and the bias cell's
       cascodes run in triode, so the feeds follow the input loop's offset
       and the TIA's open-loop gain is 4 to 5.
     - high
     - Every current source and mirror keeps VDS 50 mV above VDSAT at every
       corner and crossed corner, with the VCC-to-VCM drop kept near 0.30 V.
     - Bench ``headroom`` reads every MOS's VDS less VDSAT at eight instants
       of an LO period with the LO running (row headroom_margin, every
       corner), and ``make crossings`` repeats it. ``conversion`` prints
       the quad's base-collector voltage at the LO peak.
     - every corner, met; the feeds are rppd resistors now
       (doc/notes/tia-resistor-feeds.rst)
   * - R15
     - The power-down row counted VCC only, while the mixer still sank the
       100 uA reference in power-down.
     - high
     - The bench's reference source gets the compliance of a chip's mirror,
       the figure counts the IREF pin with VCC, and PD opens the reference
       path.
     - Bench ``conversion`` (row powerdown_current, every corner).
     - every corner, met; PD opens the path at the IREF pin
   * - R16
     - The input common-mode loop was still moving in the conversion window
       at the slow corners, and ``cmstep`` was judged at tt only.
     - medium
     - The windows of ``conversion``, ``band`` and ``ifband``, and the
       conversion runs of ``noise`` and ``model``, start at 12 ns and refuse
       a drifting XP/XN common mode or quad current. The step comes at
       14 ns.
     - ``tests/test_figures.py``, ``tests/test_model_bench.py``; row
       cm_step_recovery at tt, slow_hot and slow_cold.
     - every corner; cm_step_recovery met at its three corners with the
       current-output input loop (doc/notes/tia-input-loop-current-output.rst)
   * - R17
     - The planted fault meant to move a model figure stops the mixer
       instead.
     - medium
     - A circuit slip that leaves the mixer converting and moves a named
       model factor.
     - A [[fault]] on a short bench.
     - open
   * - R18
     - The model's P1dB is about 2 dB optimistic, because the quad's
       current limit is missing.
     - medium
     - The quad's large-signal curve from a block deck.
     - ``make records`` against the model.
     - open
   * - R19
     - Two stimulus values are written in both a deck and the model bench.
     - low
     - The model bench passes them to its decks.
     - A model test of a deck that lacks the value.
     - open
   * - R20
     - The RF side of the core is not mirrored, and RFP carries 3.6% more
       capacitance than RFN.
     - low
     - RF trunks, tabs and base resistors mirrored about the gm axis.
     - The extracted capacitance of each differential pair.
     - open
   * - R21
     - A larger VCC-to-VCM drop cannot give the feeds their headroom,
       because the quad's base-collector voltage at slow_cold reaches its
       limit first and the TIA's tail loses its current.
     - high
     - The drop stays near 0.30 V, the tail is widened, and the feeds
       become PMOS wide enough for VDSAT + 50 mV or rppd resistors.
     - Row headroom_margin, ``conversion``'s quad_vbc_v at slow_cold, and
       ``noise`` with the feeds' share.
     - every corner; the feeds are resistors and the drop about 0.29 V
   * - R22
     - With the reference path open, the master mirror gate falls to VEE,
       wake-up passes 50 ns and the start-up kick misfires.
     - high
     - The master gate precharged at release, the kick held from PD, a
       smaller master gate, and CI's wake-up row at the slowest corner.
     - Row wakeup_time, ``make wakeup``.
     - slow_cold in CI, every corner in doc/wakeup.rst, met
   * - R23
     - A source closing the RF common mode through inductance makes the gm
       pair oscillate in common mode.
     - high
     - Pin tables and operating conditions require the source to leave it
       open.
     - None; every bench leaves it open.
     - no test
