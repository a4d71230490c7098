Design review table
===================

One row for each finding of the first design review of the plan, of the review of its first
landing and of the review of the sizing and verification, then the cases of the second review
(issue 5), the rows of the review of the start-up hold and output-load change, the faults of
the review of ``verify`` and the test runner (issue 12), and the findings of the later issues. A row
names the testbench, test or run that covers it, or the step and the open item in
``signoff/pending`` that will.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A dead ring passes ``f_low`` and ``startup``
     - With stage 2 shorted the tune bench prints 0 MHz, which meets "at most 80", and a
       metastable ring reaches 90 % of its own microvolt swing in one cycle.
     - high
     - A step oscillates only at 80 % of 2 Vsw and not decaying, or it prints 0 and counts as a
       gap. Start-up counts to 90 % of 2 Vsw and prints the record length when never reached.
     - Step 8 tune and op100 benches and the stage 2 short fault. Open as
       ``ring:spec:tune_gaps``, ``ring:spec:startup`` and ``andelay:fault_stage2_short``.
   * - 2
     - The stretch rows were held binding
     - Phase noise at 110 dB needs 3.16 ps, while sizing aimed at 6 ps.
     - medium
     - The locked limits mark ``phase_noise`` and ``mc_spread`` as stretch. Sizing keeps the
       predicted jitter under 4 ps at the worst corner and aims at 2.1 ps within 0.8 mA.
     - The lock check of every ``signoff run`` compares the stretch marks with the locked
       files. ``make size`` scores jitter against 4 ps and predicts 12.5 to 16.2 ps for the
       sized ring, open as ``andelay:size_jitter`` (``doc/ring4.md``).
   * - 3
     - Bias noise shared by all stages was missing
     - A 37.5 uA reference mirrored four times adds about 2 ps coherently, a factor of 1.9 on
       the prediction.
     - high
     - The jitter equation adds reference and replica noise coherently, and step 7 adds a
       static noise bench for the tail mirror and bias cell.
     - ``lib/andelay/equations.tcl`` adds the reference (through the mirror ratio) and the
       replica (through Vsw) over a whole period. For the sized ring at tt 27 °C they give
       9.6 ps and 1.0 ps of the 13.7 ps (``doc/ring4.md``). Steps 6 and 7, open as ``andelay:verify_jitter``, ``andelay:noise_bias`` and
       ``ring:spec:jitter_prediction``.
   * - 4
     - Core current counted the control current twice
     - With ``ictl`` fed from ``vdd``, 780 uA read as 910 uA.
     - medium
     - ``ictl`` has its own source and is added to the ``vdd`` current once, and the figure is
       compared once with the ``.op`` branch sum.
     - ``bin/andelay verify`` takes the control current from its own source and adds it to the
       supply pin's current once (``tests/verify.test``, ``verify-running``, which recomputes it
       from the record within 1 %). It prints the ``.op`` supply current beside the branch sum of
       the tails and the replica tail at the first corner (0.1968 mA against 0.1968 mA at tt
       0 °C, ``make verify``); that line is printed, not checked against a tolerance. The signed-off figure is the step 8 op100 bench, open as
       ``ring:spec:core_current``.
   * - 5
     - The hand-model gate covered only strong saturation
     - At balance the diode load sits near threshold and the pair sees Vsb near 0.9 V. A 2x error
       at VT - 50 mV passed.
     - high
     - The gate runs from VT - 0.15 V, Vds from 0 and Vsb to 1.0 V, with each sized device's
       own points, and characterisation sweeps Vsb to 1.0 V.
     - Characterisation (step 2) sweeps Id against Vgs at 50 mV and VDD with Vsb from 0 to
       1.0 V at every corner and fits gamma and 2phiF from it (``make fits``,
       ``tests/fit.test``, ``doc/characterisation.md``). ``make check-model`` compares the model
       with ngspice on that grid and at the delay cell's own points at all eleven corners, in
       CI. The error is the larger ratio less one, so a factor of 2 either way is 100 % and
       misses every region (``tests/gate.test``, case ``gate-factor-two``). Seven regions miss
       and are open as ``andelay:gate_*`` rows, among them the nfet weak region with the source
       raised to 1.0 V (a factor of 2.03 at ff 0 °C) and the on device of the pair at full
       switch (gm 1.74 times low at sf 0 °C). ``doc/model_check.md`` gives the figures.
   * - 6
     - The jitter rows could not fail when sources were missing
     - A matcher that misses the PMOS loads still gives a passing sigma.
     - high
     - ``andelay jitter`` fails unless every device that is not a dummy got a source, and the
       locked rows compare prediction, FFT frequency and floor.
     - Step 6, open as ``ring:spec:jitter_prediction`` and ``andelay:fault_pmos_sources``.
   * - 7
     - Nothing checked headroom at 1.62 V
     - At ss 0 °C and 1.62 V the tail keeps about 0.3 V at the crossing and can leave
       saturation.
     - high
     - Sizing holds the tail 0.1 V above saturation there, pushing is predicted per corner, and
       each block's shortest bench runs at the crossings.
     - ``bin/andelay size`` predicts the tail margin over Vds,sat at the crossing of the running
       ring at 1.62 V at every corner and scores designs on it (``tests/size.test``). The
       sized ring keeps 0.097 V at ss 0 °C and at least 0.1 V elsewhere (``make size``,
       ``doc/ring4.md``), open as ``andelay:headroom_1v62``. At tt 27 °C the written ring's
       crossing in ngspice matched the prediction and its tail node sat 0.046 V above it
       (``make point``). At the seven crossings of ``benches/crossings.tcl`` the schematic ring
       oscillates at full swing and the tail keeps 0.153 to 0.516 V over the kit's ``vdsat``
       (``doc/ring4.md``). The extracted ring's crossings are step 8, open as
       ``andelay:crossings``.
   * - 8
     - The CI budget broke the 60-minute limit
     - The plan allowed 100 minutes on 2 cores, and the count was nearer 160 core-minutes.
     - high
     - The budget is 45 minutes on 2 cores, and CI prints each stage's wall time.
     - ``tests/run`` prints the time of every stage, and ``doc/ci_budget.md`` records the
       measured times.
   * - 9
     - A 1 dB per-bin PSD limit was out of reach
     - A Welch bin from 16 segments has about 1.1 dB of sigma, so the worst of 20 bins fails a
       correct cell.
     - medium
     - Compare band power above the flicker corner with sinc^2 divided out, and use only the
       thermal ``id`` term for the sources.
     - ``signoff/delay_cell.toml`` bench ``noise`` (``andelay noise-check``): the band power of 18
       segments at an expected sigma of 0.17 to 0.18 dB, and ``noise_transient`` passed at the
       ten corners (``doc/noise.md``); ``tests/noise.test`` (``spectrum-white-hand``,
       ``spectrum-few-segments``, ``spread-limit``).
   * - 10
     - Pushing had no equation
     - The tail node follows VDD, so pushing is about 0.8 lambda of the tail, 4 to 16 %/V.
     - medium
     - The tool predicts pushing from lambda of the tail and the junction capacitances, and
       sizing keeps it under 5 %/V.
     - ``lib/andelay/equations.tcl`` predicts pushing from the tail's own model (lambda and
       eta) and from every capacitance at its own voltages, at 1.62 to 1.98 V in 0.09 V steps
       (``tests/size.test``, case ``size-pushing-hand``). The sized ring is predicted at
       19.1 %/V at ss 0 °C and 7.2 to 14.3 %/V elsewhere, because the tail sits near its knee at
       1.62 V (``doc/ring4.md``). ``make verify-pushing`` ran the specification's pushing on
       the schematic ring at the ten corners: 14.9 to 20.6 %/V against 8 %/V. Open as
       ``andelay:size_pushing``, ``andelay:verify_pushing_*`` and ``ring:spec:pushing``.
   * - 11
     - Mismatch had no model, and enable had no DC path
     - Thirty samples give sigma within 13 % with nothing to size against, and with ``en`` low
       the control current had no path.
     - medium
     - Characterisation fits A_VT and A_beta, sizing predicts the spread, and the control
       current keeps a path to ``vss`` with ``en`` low.
     - A_VT and A_beta are fitted per type from a fixed-seed sample of 100 fingers per length
       (``data/fits/mismatch.csv``, ``tests/fit.test`` compares A_VT with the kit's own vth0
       slope). The predicted spread and the enable path are steps 7 and 9, open as
       ``andelay:bias_cell`` and ``andelay:mc_spread``.

Findings measured at the review of the first landing
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - Load capacitors referenced to ``vss`` push the frequency
     - The hand-sized cell's NMOS capacitors leave strong inversion as VDD falls. The trial
       ring ran -11 %/V at tt 27 °C and -18 %/V at ss 0 °C, and +1.5 %/V with linear
       capacitors.
     - high
     - Every capacitance on an output is taken at its own voltages over the swing from C-V
       tables (cgg at Vds = 0 and the drain junction, per finger and corner, 0 to 2.0 V), with
       NMOS capacitors on ``vss`` and PMOS ones on ``vdd`` as candidates. The search chose no
       load capacitor.
     - ``data/fits/cv_*.csv`` from ``make fits``, ``tests/size.test`` (C-V interpolation and
       the pushing hand check), ``doc/ring4.md``. The pushing that remains comes from the
       tail, open as ``andelay:size_pushing``.
   * - 13
     - The static balanced point is not the crossing
     - The stage bench balances at 0.91 V while the running ring crossed at 1.18 V at tt
       27 °C, and at 0.99 V with the tail node at 0.115 V at ss 0 °C and 1.62 V.
     - high
     - The equations work at the crossing of the running ring, which one stage's large-signal
       transition, integrated to the ring's fixed point, now finds (issue 14; until then a
       fraction 0.590 Vsw below VDD chosen once at tt 27 °C).
     - ``tests/size.test`` (``size-crossing``) and ``tests/transition.test``. The sized ring
       crossed at 1.159 V at tt 27 °C against 1.223 V predicted, its tail node at 0.372 V
       against 0.418 V (``make point``, 2026-12-25). The blocks at the crossings are open as
       ``andelay:crossings``.

Findings measured at the review of the sizing and verification
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The pair's body effect pushes the frequency
     - With ideal tail currents the landed ring still pushed 11.3 to 12.2 %/V at ss 0 °C,
       tt 27 °C and ff 85 °C; with the pair's bulk tied to its tail, -0.4 to -0.3 %/V (the
       reviewer's runs on copies of the netlists).
     - high
     - The pair and its dummies in an isolated p-well over a deep n-well per stage, tied to
       the stage's tail (issue 15, ``doc/delay_cell.md``). The equations take the pair at
       Vsb = 0 and the well's junction on the tail node.
     - ``signoff run signoff/delay_cell.toml`` (DRC, LVS and extraction of the cell in its well,
       stage gain 13.0 to 15.5 at ten corners), ``tests/well.test`` (``well-pushing``: over 1.8
       to 1.98 V the committed sizes rise 10.6 %/V with the pair on ``vss`` and -0.1 %/V in the
       well, in the equations), ``make verify-pushing`` (2026-12-25: -2.2 to -5.0 %/V at seven
       corners; sf 0 °C -12.9 %/V in its first step, open as ``andelay:verify_pushing_sf_0c``;
       tt 0 °C and ff 0 °C rest at 1.62 V, review row E4).
   * - 15
     - The tail mirror's current follows VDD
     - The tail current rose about 11 %/V (45.8 to 47.6 uA at ss 0 °C); an ideal amplifier
       holding the reference's drain at a replica's tail node made it flat and pushing 7.4 to
       8.9 %/V (the reviewer's runs).
     - high
     - The bias cell holds the reference's drain at the tail node of a half-stage replica with an
       amplifier of kit transistors (pfet input pair, nfet mirror, tail biased from ``vbn``) and
       drives ``vbn`` (``doc/bias_cell.md``). The equations solve the regulated reference, the
       amplifier's error and the replica, and sizing chooses the amplifier and the replica.
     - ``tests/verify.test`` (``verify-tail-current-supply``: stage 4's tail current at tt 27 °C
       changes -2.71 %/V in ngspice against -2.22 %/V predicted over 1.62 to 1.98 V on the
       committed sizes, run on its own on 2026-12-25),
       ``tests/size.test`` (``size-reference``, ``size-regulated-drain``,
       ``size-current-hand``), ``make verify-pushing`` (``doc/ring4.md``, pushing). What the body
       effect leaves is issue 15, open as the ``andelay:verify_pushing_*`` rows that miss.
   * - 16
     - The regulated reference has a state with no current
     - A transient ``.op`` of the reviewer's five-transistor amplifier found the loop with no
       current at ff 85 °C and at ss 0 °C.
     - high
     - A follower from ``vdd`` with its gate on the reference's drain lifts ``vbn`` while the
       reference is off. A power-up bench ramps VDD and a control current from a kit pfet
       mirror from zero, at every corner and both supply ends, and a step bench prints the
       loop's overshoot at every corner against the equations' step response.
     - ``make bias`` (``bin/andelay bias``, in CI), run on the committed sizes on 2026-12-25:
       ``vbn`` within 1 % of its ``.op`` value 0.93 to 1.36 us after the start of a 1 us ramp,
       full swing in the first period after the release at all 20 runs, overshoot 4.8 to 9.0 %
       against 4.9 to 9.1 % predicted. ``tests/bias.test``: the verdict rows just past each
       limit, and ``bias-powerup-no-follower`` (a record with the follower removed from a copy
       of the netlist at ff 85 °C and 1.62 V, whose ring never starts). On the record of
       2026-12-25 that ``.op`` puts ``vbn`` at 0.105 V, not under the test's 0.05 V, a miss
       listed as ``andelay:bias_no_follower_op``.
   * - 17
     - The jitter equation's parts are wrong, though its total is near
     - Measured 10.4 ps against 13.7 ps predicted at tt 27 °C; tails 3.2 ps (7.6), reference
       3.7 ps (9.6), replica 5.6 ps (1.0) (the reviewer's noise transients).
     - high
     - Tail noise through d ln t_d / d ln Iss with ``vbp`` held (0.34 there, from the
       transition), the reference through the ``vbn`` pole (or the bias loop's transfer when
       regulated) and d ln f / d ln ictl, the replica through ``vbp``'s pole and d ln f / d vbp
       from the transition, each shared part as the variance of its mean over a period; the
       amplifier's input noise gets its own part (issue 14).
     - ``tests/jitter.test`` on the finding's ring (``tests/cases/finding17_ring4.csv``):
       node 5.31 ps (x0.77), tails 3.06 (x0.96), reference 5.13 (x1.39), replica 6.62
       (x1.18), total 10.38 (x1.00), all within 1.5. ``vbp``'s pole is 147 against 70 MHz,
       open as ``andelay:jitter_vbp_pole``; the project's own noise transient is open as
       ``andelay:verify_jitter``.

Review of ``verify``, the test runner and the documents (issue 12)
------------------------------------------------------------------

A reading of ``lib/andelay/``, ``bin/andelay``, ``tests/`` and ``doc/`` at the landed main.
Each case is a test; the new tests were also run once against the landed library and
``tests/all.tcl`` (a worktree of commit 9cb6c85 with only ``tests/`` replaced), where the
cases named "fails on the landed code" below failed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A test file that stops early is not counted
     - A suite of two files, one of which fails its ``package require``, printed ``1 passed,
       0 failed`` and exited 0.
     - high
     - ``tests/all.tcl`` keeps the value of ``runAllTests`` and exits 1 on it; ``tests/run``
       prints the ``Test file error`` lines.
     - ``tests/runner.test`` (``runner-stopped-file``, fails on the landed code;
       ``runner-passing-suite``), on ``tests/cases/suite_stopped``.
   * - V2
     - ``verify-running`` can't fail on a wrong current or margin
     - A copy whose core current averages the tail voltage column (0.65 on the fixture of the
       review, 0.66 on the fixture of the regulated ring) passed ``core > 36e-6``.
     - medium
     - The test recomputes the core current from the record's supply column over the measured
       periods plus ``ictl`` (within 1 %) and the margin from the least tail voltage less
       ``vdsat_tail`` (within 1 mV).
     - ``verify-running``; ``verify-running-patched`` applies the deliberate test bug
       ``tests/faults/verify_core_from_tail.patch`` to a copy of ``lib/`` and the check reads 0.
   * - V3
     - A dead ring passes the spec rows
     - A step at 0 Hz passed ``spec:f_low`` (0 is at most 80 MHz), and its miss took the key
       of the listed 15 % frequency error, so ``make verify`` passed.
     - high
     - A spec row misses at zero or below, and a frequency or current row of a step that did
       not oscillate has its own key ``andelay:verify_dead_<figure>_<corner>``, which is not
       listed.
     - ``verify-command-dead`` (``bin/andelay verify`` with stubbed runs,
       ``tests/cases/verify_stubbed.tcl``, exits 3) and ``verify-spec-dead``, both failing on
       the landed code; ``verify-spec-f-low``, ``-f-high``, ``-current`` (0.1 % each side of
       80 MHz, 120 MHz and 0.8 mA), ``verify-spec-corners``, ``verify-key-margin``.
   * - V4
     - The pushing deck can run at one supply
     - With the bench line ``vdd vdd 0 dc {vdd}`` the staircase was never written and all five
       steps ran at 1.62 V.
     - medium
     - ``verify::pushing_deck`` fails unless the bench has exactly one line ``vdd vdd 0 {vdd}``.
     - ``verify-pushing-deck-line`` (fails on the landed code), ``verify-pushing-deck`` (the
       pwl holds 1.62, 1.71, 1.8, 1.89 and 1.98 V).
   * - V5
     - The search crashes when corners converge at different steps
     - A corner that met 100 MHz at its first run has no ``search2``, and ``verify::run`` threw
       ``key "search2" not known in dictionary``.
     - medium
     - Each step takes the last run of a corner with ``verify::final``.
     - ``verify-search-two-corners`` (tt 0 °C at its first run, ss 0 °C at its third; fails on
       the landed code).
   * - V6
     - The both-order tests test unused procs
     - ``verify::worst`` and ``size::worst`` were called by no product code, and the largest
       miss per pending key in ``check-model`` had no test.
     - low
     - The pick is ``check::worst_misses``, called by ``bin/andelay check-model``.
       ``verify::worst`` and its tests are deleted. ``size::worst`` is kept and is now called
       by ``size::worst_table``, which ``bin/andelay size`` prints and ``doc/ring4.md`` takes.
     - ``gate-worst-miss-first``, ``gate-worst-miss-last``, ``gate-worst-miss-pass``;
       ``size-worst-first``, ``size-worst-last``, ``size-worst-table``.
   * - V7
     - ``doc/ring4.md`` disagrees with the committed design
     - The document gave 71.2 MHz at tt 85 °C, 137 MHz at ff 0 °C and 0.261 V at ff 0 °C as
       the worst figures (largest values, not least margins) and three start designs.
     - low
     - The table is generated by ``doc/ring4_size_table.tcl`` from ``make size``'s output
       (``build/size.txt``) and names its run: 76.4 MHz at fs 85 °C, 125.3 MHz at sf 0 °C,
       0.204 V at ss 0 °C. The text says four start designs.
     - ``doc/ring4.md``, "Result per corner".
   * - V8
     - The gate answers for one corner, the document for all
     - A verdict file with nfet L = 0.5 weak missing at tt 0 °C and passing at tt 85 °C let
       ``gate_query ... tt_85c weak`` pass.
     - high
     - ``check::gate_query`` refuses a region that misses at any corner of the table and names
       that corner. ``make size`` chose the same design with this gate (2026-12-25 run).
     - ``gate-query-any-corner`` (``tests/cases/gate_weak_tt_0c.csv``; fails on the landed
       code), ``gate-query-other-region``, ``gate-query-verdict-garbled``.
   * - V9
     - Two smaller ones: the count of missed gate regions, and the ``.op`` branch sum
     - Row 5 said nine regions miss where seven are listed; row 4 called the printed ``.op``
       branch-sum line a comparison.
     - low
     - Row 5 says seven; row 4 says the line is printed and not checked.
     - This table.

Second review of the plan (issue 5)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The ring's outputs are bare stage nodes, and no bench applies a user's load
     - In the schematic ring with ideal tails at ss 0 °C and 170 uA, 100 fF on each output of
       one stage took the ring from 122.4 MHz to 106.0 MHz (``make trials``), so a ring that
       just meets 120 MHz unloaded misses it in use.
     - high
     - The datasheet states a largest load on each of ``outp`` and ``outn``, every ring bench
       applies it, and the project row ``f_low_unloaded`` in ``signoff/ring.toml`` measures the
       low end again without it. After row R4 below the limit is 20 fF, which cost 3.1 % in the
       same trial (118.7 MHz).
     - Not built yet. Step 8, open as ``ring:spec:f_low_unloaded`` and
       ``andelay:ring_output_load``.
   * - S2
     - The start-up hold had no devices or ports to reach a stage's outputs
     - Built as listed, the ring's DC point is balanced and a noiseless start has nothing to
       leave it. In the trial ring with no hold, ngspice left it only through solver residue
       and reached 0.9 Vsw after 11.2 ns (``make trials``, ``hold_high=0``).
     - high
     - ``delay_cell`` has hold devices and the inputs ``hold`` and ``hold_b`` from step 1, each
       hold device with an idle twin on the other output so every stage carries the same load.
       The bias cell gets both hold outputs for stages 1 and 2 (row E4), and stages 3 and 4
       tie ``hold`` to ``vss`` and ``hold_b`` to ``vdd``. Row R1 below made the hold
       differential.
     - The delay cell part is built and its ``signoff run`` passes DRC, LVS (46 devices, 10
       ports) and the stage row. ``tests/hold.test`` starts the ring within 5 ns of release at
       tt and sf 0 °C. The bias cell's hold outputs are step 7 and the start-up row step 8, open
       as ``andelay:bias_cell`` and ``ring:spec:startup``.

Review of the hold and output-load change
-----------------------------------------

One reviewer read the requirements and the plan with the change above (hold devices in the
delay cell, a 100 fF datasheet load) and reported these rows, most of them from schematic
simulations of its own with an NMOS tail mirror and a diode replica.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A one-sided hold locks the ring in a common-mode state
     - While the tails run, the loop steers stage 1's current into ``outn`` as the hold pulls
       ``outp`` down, so both sit low. In ``benches/hold_trial.sp`` at 170 uA stage 1 was held
       only 0.03 to 0.08 V apart at every corner, started 28.4 ns after release at ss 0 °C and
       never at sf 0 °C (``make trials``, ``pull_up=0``).
     - high
     - The hold is differential. A pfet_01v8 finger pulls ``outn`` to ``vdd`` while ``hold_b``
       is low, with an idle twin on ``outp``. Stage 1 is then held 0.81 to 1.03 V apart and
       starts 2.2 to 2.5 ns after release at all ten corners (``pull_up=1``).
     - ``tests/hold.test`` (``hold-apart``, ``hold-starts``, and ``hold-one-sided``, which
       keeps the dead case). The ring-level proof is ``ring:spec:startup`` in step 8.
   * - R2
     - With the tails off, stage 1's outputs were not held apart
     - With ``en`` low the floating tail ties ``outp`` and ``outn`` through the pair, and a
       W/L 2 NMOS cannot beat the loads, so the difference was -0.13 V against Vsw of 1.16 V
       (the reviewer's run at tt 27 °C, not repeated here).
     - low
     - The differential hold of R1. The held level with the tails off is printed by no bench
       yet.
     - The bias cell bench of step 7, open as ``andelay:bias_cell``.
   * - R3
     - The ``startup`` figure can pass a ring that never oscillates
     - A held or stuck stage gives a large one-sided ``outp - outn`` before anything moves, so
       a first crossing of 90 % of 2 Vsw can come from the hold itself.
     - medium
     - A swing counts only when one period spans 90 % of 2 Vsw in both directions, and a fault
       with the hold stuck high must fail ``startup``.
     - Step 8, open as ``ring:spec:startup`` (the rule is in its reason) and
       ``andelay:fault_hold_stuck``.
   * - R4
     - 100 fF on one stage of four is not a sound datasheet load
     - A node's own load is about 160 fF, so 100 fF costs 13 % of frequency (122.4 to
       106.0 MHz at ss 0 °C, ``make trials``) and, in the reviewer's runs, about 17 % more
       control current for 100 MHz, against ``core_current`` and the headroom at ss 0 °C and
       1.62 V.
     - medium
     - The datasheet load is 20 fF on each output, which cost 3.1 % in the same trial (118.7
       MHz). An output buffer on every stage, three of them dummies, is to be weighed at step 8
       for users who need more.
     - Open as ``andelay:ring_output_load``. The 20 fF rule is written in
       ``signoff/ring.toml``.
   * - R5
     - The worst jitter case is no longer measured
     - Unloaded, 100 MHz needs less control current, and jitter grows roughly as 1/sqrt(Iss),
       so an unloaded ring can miss 6 ps where the loaded one passes.
     - low
     - The project row ``jitter_unloaded`` in ``signoff/ring.toml`` measures jitter again
       with the outputs unloaded.
     - Step 6, open as ``ring:spec:jitter_unloaded``.
   * - R6
     - The hold devices break ``noise_sources`` and the jitter bench's device matcher
     - The hold devices and twins are off at the balanced point, where S_id/(4 kT gm) was
       0.0034 for a W2 L1 NMOS at Vgs = 0 against 2.35 at 1.2 V (the reviewer's ``.noise``
       runs at tt 27 °C, not repeated here), so a source sized from
       gamma_n would be 28 dB too high. A rule that calls every gate on a supply a dummy treats
       the held stages differently from the others.
     - medium
     - The hold devices and twins are named classes (``xmhp``, ``xmhn``, ``xmhbn``,
       ``xmhbp``). They get no noise source, are printed as excluded, and ``jitter.sources``
       counts the pair and load devices.
     - Step 5: ``andelay noise-check`` finds them by their current at balance (under 1e-4 of the
       largest) rather than by name, because the extracted netlist renames every device; it
       prints the six of the extracted cell as excluded (``doc/noise.md``, ``tests/noise.test``
       ``recorded-read`` and ``off-ratio``). Step 6 is open as ``ring:spec:jitter_prediction``.

The delay equation's rework (issue 14)
---------------------------------------

Found while replacing the constant k with the stage's transition. Each row is a case that the
named test or run now covers.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The netlists had no source and drain geometry, the C-V tables had end strips
     - A tail finger (W = 2, L = 2 um) at 0.5 V, tt 27 °C: 0.34 fF of junction in ngspice
       without geometry, 1.06 fF with the characterisation's end strip (ad = 0.58 um^2), 0.65 fF
       with the shared gap that Magic extracts (ad = 0.28 um^2). The committed ring ran 115.6 MHz
       at 15 uA without geometry and 97.8 MHz with the end strips, against 94.3 MHz from the
       transition on the end-strip tables.
     - high
     - Every finger is characterised and written with half a shared 0.28 um gap (ad = 0.14 W,
       pd = W + 0.28 um), as Magic extracts an inner finger of the delay cell.
     - ``lib/andelay/characterise.tcl`` (``diffusion``), ``lib/andelay/netlist.tcl``, the
       rebuilt fits compared by ``signoff run signoff/delay_cell.toml``, ``make verify``.
   * - D2
     - The junction from the bulk's AC current turns negative at Vds = 0
     - With the shared-gap geometry, nfet L = 2 um at tt 85 °C read -0.18 fF at 0 V, and the
       C-V reader refused the table.
     - medium
     - The junction column is the model's own ``capbd`` at each operating point.
     - ``make fits`` (every corner), the C-V reader's refusal of a negative value
       (``tests/size.test``, ``size-cv-negative``).
   * - D3
     - The fixed point jumped between step splits
     - A stage whose tail node needed the split step in some passes and not in others never
       settled (start design 3 at ss 0 °C, 15 uA: the outputs moved 98 mV between passes).
     - medium
     - The split that worked is kept for every later pass of the same point.
     - ``tests/transition.test`` (``transition-linear-split``); ``make size`` evaluates every
       start design.
   * - D4
     - A warm start settled on its first pass
     - Started from the solution at 1.8 V, the point at 1.71 V stopped after one pass with its
       delay within 0.05 % but its waveform still moving, and pushing came out +26 %/V against
       +7.6 %/V from cold starts.
     - high
     - The fixed point also needs the outputs to move by less than 2 mV between passes.
     - ``tests/transition.test`` (``transition-warm-start``).
   * - D5
     - The long pair runs slower than predicted
     - The further design ``long`` (pair L = 2 um) at ff 85 °C: control current for 100 MHz
       +20.5 % and core current +21.2 % against the predictions. With its pair in its own p-well
       (2026-12-25) it misses by 18 to 25 % at ss 0 °C, tt 0 °C and ff 85 °C.
     - medium
     - None yet: its tail node sat 0.06 V over ``vdsat`` in ngspice against 0.22 V predicted, and
       in its well 0.011 V under it at ss 0 °C against 0.086 V over it predicted.
     - ``make verify-designs``; open as the ``andelay:verify_long_*`` rows.
   * - D6
     - The search chose sizes the layout can't draw
     - With the pfet load capacitors offered (0, 2, 4 or 8 per side), ``make size`` chose two per
       side, and ``mag/delay_cell.tcl``, which has no pfet capacitor row, refused the sizes.
     - high
     - The search offers no pfet load capacitor until the layout has a row for them.
     - ``make layout`` in CI, which draws the committed sizes; ``lib/andelay/size.tcl``.
   * - D7
     - The delay's sensitivities sit at the fixed point's tolerance
     - eps at tt 27 °C came out 0.381 inside ``make size`` and 0.348 from a cold start at the
       same control current: a 2 % step of the tail moves f by under 1 %, and the fixed point
       settles to 0.05 %.
     - low
     - None yet; both agree with ngspice's 0.325 within the factor of 1.5.
     - ``tests/jitter.test`` (``jitter-eps-ngspice``).

The isolated pair (issue 15)
----------------------------

Found while moving the pair into its own p-well. Each row is a case that the named test or run
now covers.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Magic extracts the well's junction as area capacitance only
     - At the first well layout the extracted netlist carries 8.7 fF from ``tail`` to ``vdd``,
       8.2 fF of it the p-well over the deep n-well at 120 aF/um^2, where the kit's junction
       model gives about 38 fF (0.26 fF/um^2 and 0.37 fF/um of perimeter at 1.3 V).
     - low
     - The equations take the kit's model at the tail node's own voltage. A fifth of it moves
       the predicted frequency by under 0.5 %, so the extracted stage is not rerun with more.
     - ``tests/well.test`` (``well-area-hand``, ``well-tail-insensitive``).
   * - E2
     - The kit's well diode stops ring transients
     - With the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on every tail in
       ``ring4.spice``, the pushing transients stopped with "timestep too small" (tt 27 °C at
       823 ns, sf 0 °C at 1.65 us); the same decks without it ran to the end. Its series
       resistance is 900e-12 ohm per unit of area.
     - medium
     - The schematic netlists carry no well junction, as the layout's extraction gives none as a
       device either.
     - The pushing runs of ``make verify-pushing``.
   * - E3
     - Warm starts bias the control current's search
     - On the first well design at sf 0 °C the secant for 120 MHz, each point started from the
       last one's solution, bounced between 119.3 and 120.6 MHz for ten points (cold points lie
       on a smooth curve, 119.29 MHz at 62.2 uA), and ``make size`` wrote nothing.
     - high
     - Every point of the control current's search starts cold. A warm start that does not
       settle (the sensitivities' run with ``vbp`` 10 mV higher at sf 0 °C kept its outputs
       moving by 10 to 120 mV for 30 passes) is run again cold.
     - ``tests/well.test`` (``well-control-sf0c``), ``make size``.
   * - E4
     - The ring rests in a second DC state at the low supply
     - At 1.62 V stages 1 and 3 conduct with both outputs near 0.65 V and stages 2 and 4 starve
       with their tail nodes near 0.02 V. With the hold on stage 1 alone the ring stayed there
       after the release from its ``.op`` at ss 0 °C, sf 0 °C, tt 0 °C and ff 0 °C, and after a
       20 us power-up at sf 0 °C at 1.62 V (36.24 uA) and at 1.71 V (51.2 uA).
     - high
     - The hold acts on stages 1 and 2 with one polarity, so stage 3's inputs sit at ``vss`` and
       VDD and every stage conducts at the release (``doc/delay_cell.md``, Start-up hold). The
       state is still a DC solution of the released ring at 1.62 V, so the hold must come after
       ``vbp`` has settled (H1).
     - ``make bias`` (the 20 us power-up at sf 0 °C), ``make starts`` (360 cases),
       ``make verify-pushing`` and the crossings bench from the ``.op`` at 1.62 V.
   * - E5
     - A falling pushing was taken for a dead ring
     - sf 0 °C pushed -12.9 %/V in ngspice, and the pending key of that miss came out as
       ``andelay:verify_dead_pushing_sf_0c``, because every running figure at or below zero was
       taken for a ring that does not oscillate.
     - medium
     - Pushing is dead only at the exact zero that the reader gives a dead step.
     - ``tests/verify.test`` (``verify-pushing-falling-key``).
   * - E6
     - The deep n-wells of two tiled cells are too close
     - Two cells edge to edge put their deep n-wells 2.14 um apart (dnwell.3 asks 6.3 um), and each
       cell's n-well 1.71 um from the neighbour's deep n-well (nwell.7 asks 4.5 um).
     - medium
     - None yet: the tiler must merge the deep n-wells and their ring across the joint, or space
       the cells.
     - Listed with ``andelay:tiler``.
   * - E7
     - The dummies' gate-bulk capacitance is left off the tail node
     - In the well the dummies' bulk is ``tail`` and their gates are on ``vss``, so each dummy
       in accumulation puts about its whole oxide capacitance (about 17 fF for a finger of
       2 x 1 um) between ``tail`` and ``vss``; the transition's tail node does not count it.
       Found by reading the diff after the runs of 2026-12-25.
     - low
     - None yet. In a probe on the first well design at tt 27 °C, 53 fF more of well junction
       on the tail node (91 fF against 38 fF) moved the predicted frequency by 0.7 %, so the
       missing 34 fF is expected to move it by about half a percent.
     - Not covered; named here and in the closing note of issue 15.

The noise bench (issue 16)
--------------------------

Found while building the static noise bench. Each row is a case that the named test or run now
covers.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - One noise factor per device misses the diode load
     - The kit's gamma_n moves with the gate voltage. The diode load sits near threshold at the
       static balanced point (30 nA per finger at tt 0 °C), where gamma_n is 0.46 against 1.02 at
       the characterisation bias, so its source came out 3.4 dB over its own ``id`` term.
     - high
     - ``make fits`` sweeps the gate from 0.3 V to VDD at every corner into
       ``data/fits/noise_*.csv``, and each source takes gamma_n at its device's own Vgs.
     - ``noise_sources`` at the ten corners, worst 0.067 dB (``doc/noise.md``);
       ``tests/noise.test`` (``noise-hand-device``, ``gamma-interpolated``).
   * - N2
     - ``trrandom`` sources stop changing for good
     - A source sets its next breakpoint only when the simulator lands on the current one. At
       ff 85 °C under signoff's ``ngbehavior=hsa`` every source stopped after about 2,000 holds,
       and at sf 0 °C after 2,000 to 7,000 holds with the step capped; the band power was then
       read off a silent record (expected sigma 4.3 dB).
     - high
     - The step is capped at TS/2, every segment is a transient of its own with its own seed,
       and a probe source on a resistor must change at least 0.9 times per hold in every
       segment.
     - ``tests/noise.test`` (``record-probe-stuck``, ``record-probe-limit``,
       ``spectrum-stops``); the signoff run of 2026-12-25.
   * - N3
     - The bench's own seed was ignored under signoff
     - ngspice keeps the first ``.option seed`` it reads, and signoff's header comes first, so
       four runs with seeds 1 to 4 gave the same record.
     - medium
     - ``setseed`` before each segment.
     - ``tests/noise.test`` (``trrandom-repeats``).
   * - N4
     - The balancing elements slowed the transient tenfold
     - The 1 F and 1 GH elements that set the balanced point made the transient at sf 0 °C take
       492 s, against 36 s with the inputs and bias nodes held by sources at the same voltages.
     - medium
     - The transient deck holds them with sources at the operating deck's voltages.
     - The signoff run of 2026-12-25 (about 35 s per corner).

Review of the transition, the regulated bias cell and the isolated pair (issue 20)
------------------------------------------------------------------------------------

The review of the landing at e11c931 ran CI on a clean clone, bad sizes tables through
``bin/andelay size -design`` and a reading of the code. Each row is a case that the named test or
run now covers.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - ``make size`` cannot fail on a miss
     - The committed sizes with ``tail_fingers`` 128 and ``cc_side`` 28 printed an area estimate
       of 13 772 um^2 (MISS) and pushing 6.18 %/V at ss 0 °C, wrote every file and exited 0, so
       the hard bounds of sizing were enforced nowhere in CI.
     - high
     - Every MISS row has a pending key (``andelay:size_<figure>_<corner>``, the area
       ``andelay:size_area``). ``bin/andelay size -listed FILE`` exits 1 when every miss is listed
       and 3 when one is not, and an evaluation that fails exits 2. ``make size`` passes
       ``-listed signoff/pending``.
     - ``tests/size.test`` (``size-large-unlisted``, ``size-large-listed``, ``size-key``,
       ``size-area-limit``, ``size-margin-limit``, ``size-listed-missing``,
       ``size-listed-garbled``); ``make size`` in CI, 14 misses listed (2026-12-25).
   * - T2
     - A sizes table outside the kit's devices is accepted
     - ``cc_side 0`` was evaluated, exited 0 and wrote
       ``xcc vbn ictl sky130_fd_pr__cap_mim_m3_1 w=0 l=0`` into ``bias_cell.spice``.
     - medium
     - ``size::check_sizes`` runs before any equation, in ``size -design`` and in the search:
       whole and positive finger counts (capacitor fingers may be 0), ``pair_well`` 0 or 1, the
       MIM side at least the capm.1 width of the kit's Magic DRC deck, characterised lengths for
       each device's type, even tail fingers and a dividing replica divisor. A refusal names the
       row and the rule, exits 2 and writes nothing.
     - ``tests/size.test`` (``size-check-*``, ``size-mim-deck``, ``size-mim-deck-garbled``,
       ``size-mim-deck-missing``, ``size-search-refuses``, ``size-design-no-capacitor``).
   * - T3
     - The jitter equation leaves out the half-stage replica and takes the amplifier through the
       wrong transfer
     - At tt 27 °C and 50.5 uA the amplifier's part was 0.38 ps, through the transfer from the
       control current to ``vbn``. Its own transfer has a zero near g_ref / 2 pi (C_ref + Cc),
       0.8 MHz, and is 6.1 times its DC value at 10 MHz, where the control current's is 0.82.
       The half-stage replica's tail puts about 1.5e-13 V^2/Hz on ``th``, against 1.2e-14 of the
       amplifier's input, and was not counted.
     - high
     - The half-stage replica's noise at ``th`` (its tail through k_fixed over gm_ht, its loads
       and pair half into ``xh``) is a shared part, and it and the amplifier's input noise pass
       through the transfer from the amplifier's input to ``vbn``. The amplifier's part is 0.96 ps
       and the half-stage replica's 3.34 ps, for 7.67 ps at tt 27 °C. The review's estimate of
       about 1.1 ps for the replica's tail is low: ngspice's ``.noise`` puts 18 times the
       amplifier's noise power on ``vbn`` from the half-stage replica at 1 MHz.
     - ``tests/jitter.test`` (``jitter-amplifier-transfer-hand``, 2.203 and 6.073 by hand and by
       the tool at 1 and 10 MHz; ``jitter-amplifier-transfer-dc``, ``jitter-amplifier-part``,
       ``jitter-half-stage-k-fixed``, ``jitter-half-stage-part``; ``jitter-vbn-noise-ngspice``,
       each group's noise at ``vbn`` within x0.83 to x1.29 of ``.noise`` at 1 and 10 MHz);
       ``make size`` (``data/size/prediction.csv``, the parts per corner; ``doc/ring4.md``).
   * - T4
     - ``doc/bias_cell.md`` describes the ring before the resize
     - Its measured section named the committed sizes but gave the figures of
       ``tests/fixtures/bias/step``, recorded on the old netlists (183 uA in four tails at
       0.369 V): overshoot 11.1 to 14.9 % predicted, 14.3 % and 142 ns at tt 27 °C, 0.236 mA,
       9982 um^2.
     - medium
     - The section and row 16 are rewritten from ``make bias`` on the committed sizes, with the
       currents and area from ``make size``, each naming its run. The fixture is recorded again
       with ``tests/fixtures/record_bias.tcl`` on the committed netlists.
     - ``make bias`` (2026-12-25): overshoot 4.8 to 9.0 % against 4.9 to 9.1 % predicted, 7.4 %
       and 60 ns against 7.9 % and 53.3 ns at tt 27 °C. ``tests/bias.test`` on the new record;
       its ``.op`` without the follower sits at 0.105 V, over the test's 0.05 V, listed as
       ``andelay:bias_no_follower_op``.
   * - T5
     - Scratch output is committed, and a test writes into the working folder
     - ``tclsh tests/jitter.test`` from the root or from ``tests/`` left ``andelay-jitter-PID/``
       in the current folder, because tcltest's temporary folder is the current one unless
       ``-tmpdir`` is given; one such folder was committed with c6190fc.
     - low
     - The folder is gone (removed in issue 16). ``tests/tmpdir.tcl``, sourced by every test
       file, moves the temporary folder to ``build/tests`` of the project unless the caller set
       another.
     - ``tests/scratch.test``: a copy of the project runs eleven test files standalone from its
       root, its ``tests/`` and an outside folder, and ``git status --porcelain --ignored``
       shows nothing outside ``build/`` (``scratch-run-*``, ``scratch-status``,
       ``scratch-outside-empty``); ``scratch-setup-everywhere`` for the two files too slow to
       run there; ``scratch-planted-cwd`` applies ``tests/faults/scratch_cwd.patch`` and fails.
   * - T6
     - A pending list with a stray brace reads as every miss listed
     - ``finish_misses`` read each row of ``signoff/pending`` as a Tcl list, so a row with an
       unbalanced brace stopped it with status 1, which ``make`` reads as "every miss listed".
       Found while adding ``-listed`` to ``size``.
     - medium
     - Each row's key is its first word by pattern, and a list that is missing or can't be read
       lists nothing, so the run exits 3.
     - ``tests/size.test`` (``size-listed-garbled``, ``size-listed-missing``).

The jitter bench (issue 21)
---------------------------

One reviewer read the issue, the plan and the bench as first built (the stage devices sized at
the mean of their figures at the two output crossings, search runs settling 20 ns) and reported
the rows J1 to J11. Rows 22 and 23 are the last two findings of the design review. The figures are
those of ``make jitter`` of 2026-12-26 on the bench as committed (``doc/jitter.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - The ring rests in a common-mode state at the low supply
     - At tt 0 °C, 1.62 V and 52.33 uA the operating point with the hold asserted has stage 1's
       outputs 0.14 V apart, stages 2 and 4 starved, and the ring stays there after the release.
     - high
     - The state of row E4, left by holding stages 1 and 2.
     - ``make starts`` and ``make bias`` (row E4).
   * - 23
     - The bias cell, not the stages, sets the period jitter
     - A transient-noise run of the committed ring at tt 27 °C came out above the equation's
       total, with the bias cell's part larger than the stages'.
     - high
     - ``make jitter`` measures the parts at tt 27 °C: stage devices 3.336 ± 0.136 ps against
       3.398 predicted, the four tails 1.605 ± 0.066 against 1.962, the bias cell 6.576 ± 0.269
       against 6.586, the whole 7.562 ± 0.309 against 7.667. The bias cell made more of the
       period jitter than the stages' own devices, as found. The resize of issue 22 filters
       ``vbp`` (review rows F1 to F10): on the resized ring the bias cell's part is 2.590 ±
       0.106 ps against the stage devices' 4.216 ± 0.172 ps at tt 27 °C, and every corner meets
       6 ps at seed 1 (5.067 to 5.851 ps).
     - ``make jitter`` (``doc/jitter.md``).
   * - J1
     - The stage sources were sized where the pair never sits
     - Sized at the mean of the figures at the two output crossings, where one pair side is on
       and the other nearly off, x2's pair fingers got gm 5.1e-4 S at Vgs 0.50 V on both sides.
       The stage devices alone gave 4.475 ± 0.183 ps against 3.398 ps predicted (0.76).
     - high
     - The pair is sized where its own inputs cross (where it is balanced) and the loads where the
       outputs cross, and the PSDs at the rising and falling crossing are averaged, not gm and
       Vgs. The stage devices alone now give 3.312 ± 0.135 ps (1.03). The sources still hold
       their crossing PSD over the whole period; row 24 bounds that difference for the pair.
     - ``tests/jitter_bench.test`` (``bench-source-hand``, the mean of two PSDs by hand;
       ``bench-crossing-kind``); ``make jitter``.
   * - J2
     - The PMOS fault hardly moves sigma
     - With every pfet source left out the run at tt 27 °C gave a prediction ratio near 0.96,
       like the full run.
     - high
     - ``make jitter-share`` at tt 27 °C over seeds 1 to 4: the nfet sources alone 6.880 ± 0.141
       ps, the pfet sources alone 3.977 ± 0.081 ps, all 7.968 ± 0.163 ps. The pfet share is 0.255
       of the power, so leaving it out moves the ratio by about 16 %, inside 0.667 to 1.5. The
       bench fails the fault by its source count, and a ``[[fault]]`` against
       ``spec:jitter_prediction`` in step 8 fails because the bench fails, not because of the
       ratio.
     - ``tests/jitter_fault.test`` (``jitter-fault-pmos``, its output prints the sigma and ratio
       of the skip); ``make jitter-share``; ``andelay:fault_pmos_sources``.
   * - J3
     - The count checked that sources exist, not their size
     - A working source of sigma 0 passed, and a MOS of another flavour (``_lvt``) fell into the
       other elements and was counted by neither count.
     - medium
     - A working instance whose group is on must have a source over zero. The reader fails on
       a MOS flavour without a noise table, and the second count takes every
       ``sky130_fd_pr__[np]fet_*`` line. Each instance's ``m`` is read back from the ``.op`` and
       must equal its finger count.
     - ``tests/jitter_bench.test`` (``bench-count-zero``, ``bench-read-flavour``,
       ``bench-count-one-removed``, ``bench-count-extra``, ``bench-count-matcher``).
   * - J4
     - The search measured the ring before it settled
     - The search runs settled 20 ns, the noisy run 30 periods. The record ran 0.1 % slower than
       the search's last run, and at fs 85 °C 0.51 % off 100 MHz.
     - medium
     - The search runs settle for the same 30 periods as the noisy run. The records of
       ``make jitter`` now lie within 0.46 % of 100 MHz at every corner (sf 85 °C, whose one
       search run ended at -0.453 %).
     - ``make jitter``.
   * - J5
     - The halving check is a one-sigma test
     - Halving TS draws another random sequence, so the two sigmas are independent, and a pass
       band of the root sum of both standard errors fails about one run in three when TS is
       right.
     - medium
     - Replaced by row 28: the halving is judged on seeds 1 to 4 pooled at both TS, within two
       standard errors of the difference.
     - ``make jitter`` and ``make jitter-ci``; ``tests/jitter_bench.test``
       (``bench-halving-limit``).
   * - J6
     - The floor is near its limit at sf 0 °C
     - The noiseless run's periods spread by 0.648 ps at sf 0 °C, 0.089 of the noisy sigma,
       under the 0.1 of ``jitter_floor``. The intervals have no trend over the 300 periods
       (0.02 ps in all on the earlier run), so it is integration and interpolation error, not
       settling. At the 5.4 ps that the next resize aims for it would be 0.12.
     - medium
     - Found in issue 29 to be the crossings' linear interpolation, not the integration: the
       cubic through the two samples on either side puts the same record's floor at 0.121 ps,
       reltol 1e-4 leaves it at 0.620 ps on the line, and a largest step of TS / 4 brings it to
       0.177 ps on the line at 1.5 times the run's cost (``make jitter-floor``). The crossings are
       taken on the cubic, so the floor is 0.10 to 0.18 ps at every corner (``make jitter``).
     - ``ring:spec:jitter_floor``; ``make jitter`` prints it per corner, on both crossings;
       ``make jitter-floor``; ``tests/jitter_bench.test`` (``bench-crossings-cubic``,
       ``bench-cubic-hand``, ``bench-cubic-ends``, ``bench-floor-sense``).
   * - J7
     - The second measurement is neither method the issue names, and white FM does not hold
     - The slope of the accumulated error's variance is 1.0 to 1.2 times the crossings' sigma,
       so periods are correlated and the phase noise inferred from sigma is only the
       specification's formula.
     - medium
     - The phase of the record's fundamental stands in, within 20 % of the crossings' sigma or
       the run fails, with the reason in ``doc/jitter.md``. The slope is printed. ``pn1m_db`` is
       kept as the locked row defines it.
     - ``tests/jitter_bench.test`` (``bench-second-walk``, ``bench-second-factor``,
       ``bench-second-edges``, ``bench-second-limit``); ``make jitter`` (-3.3 to +5.4 %).
   * - J8
     - TS follows the period rather than the node
     - The 10 to 90 % rise of ``outp`` over ln 9 is 1.41 to 1.50 ns at every corner, with or
       without the load, about T / 7.
     - low
     - Kept. At a fixed 100 MHz the node's time constant is tied to the stage delay, and the
       halving check shows TS is short enough. ``doc/jitter.md`` says how it is measured.
     - ``make jitter`` (TS halved).
   * - J9
     - One kit device with ``m`` stands for its fingers
     - The plan repeats instances rather than setting ``m`` on the project's subcircuits.
     - low
     - The multiplier is set on the kit's own subcircuit, whose ``mult`` scales the device, and
       every instance's ``m`` is read back and checked against its finger count. A netlist finger
       that already carries ``m`` is refused.
     - ``tests/jitter_bench.test`` (``bench-read-multiplier``); the search runs' check.
   * - J10
     - Rows, pending list and cost per run
     - No ``andelay:jitter_*`` row was listed, the document was missing, core-seconds were printed
       per corner only, and the stretch row ``phase_noise`` was judged like a binding row.
     - medium
     - Every miss has a row with its figure (sigma, unloaded sigma and phase noise at each of the
       eleven corners), ``andelay:jitter_corners`` gives the cost, and each run's core-seconds
       are printed. The stretch row stays judged and listed, as every miss of a row is.
     - ``signoff/pending``; ``doc/jitter.md``.
   * - J11
     - Step 8 will need more than a netlist path
     - The bench maps no ``en`` port, reads its prediction from ``data/size/prediction.csv``
       rather than from the extracted capacitances, needs the cells' hierarchy for its groups,
       and gives no source to a resistor.
     - medium
     - None in this issue; each comes with the part that needs it (the enable in step 7, the
       extracted ring in step 8).
     - ``ring:spec:jitter_prediction``, ``andelay:bias_cell``, ``andelay:tiler``.


The jitter bench's repairs (issue 29)
-------------------------------------

Rows 24 to 30 are the findings of the design review of the landed bench. The figures are those
of ``make jitter``, ``make jitter-share`` and ``make jitter-floor`` of 2026-12-26
(``doc/jitter.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - A fixed source overstates the stage devices' part
     - At tt 27 °C the running ring's ``tail`` swings by several hundred millivolts twice a
       period, so a pair half is starved where its inputs cross and off through much of the
       window in which its noise moves the crossings. A study outside the project put the stage
       part with following sources 1.28 times under the bench's fixed ones.
     - medium
     - ``-following`` runs the stage part again with each pair half's source a unit
       ``trrandom`` current times ``exp(pwl(Vgs))`` in a B source, the two tables (Vds under and
       over 0.25 V) from ``.noise`` of the half alone at 64 points of the last period of the
       final search run, read against the device's own node voltages. At tt 27 °C over seeds 1
       to 4 the stage part is 3.473 ± 0.071 ps fixed and 2.642 ± 0.054 ps following, a paired
       ratio of 1.314 ± 0.006, and the whole ring 7.640 ± 0.156 ps following against
       7.968 ± 0.163 ps fixed. The loads keep fixed sources. The equation's node part is 1.29
       times the following run.
     - ``make jitter``; ``tests/following.test`` (the table against a ``.noise`` deck of its own
       at two points and against 4 kT gamma_n gm by hand, the B source's current in ngspice);
       ``tests/jitter_bench.test`` (``bench-table-*``, ``bench-points-*``,
       ``bench-following-line``).
   * - 25
     - One seed gives a low draw at tt 27 °C
     - Seed 1 was the lowest of five seeds at tt 27 °C, and one 300-period run has an error of
       about 4 %.
     - high
     - ``make jitter`` pools seeds 1 to 4 at tt 27 °C and at the corner of largest sigma at seed
       1 besides it, and the ``jitter`` row is held on the pooled figure too. At tt 27 °C the
       seeds give 7.557, 7.802, 8.178 and 8.313 ps, pooled 7.968 ± 0.163 ps; at ff 0 °C 7.878,
       7.462, 8.484 and 8.760 ps, pooled 8.162 ± 0.167 ps. Both miss and are listed.
     - ``make jitter``; ``andelay:jitter_pooled_tt_27c``, ``andelay:jitter_pooled_ff_0c``;
       ``tests/jitter_bench.test`` (``bench-pooled-hand``, ``bench-pooled-row``,
       ``bench-pooled-none``, ``bench-one-seed``).
   * - 26
     - The PMOS-sources fault has a route that passes
     - A ``set_aside`` that calls every pfet a dummy balances the count, because the count
       compares the deck with what the same code set aside.
     - high
     - The netlist text is read a second time, apart from the bench's reader, with the calls'
       nets carried down, and gives the dummies on its own. Before any noisy run every
       set-aside instance must be a dummy of that reading in each of its fingers, or carry under
       ``off_ratio`` of the largest finger current at the ``.op`` and at each crossing. The
       second patch ``tests/faults/jitter_set_aside_pfet.patch`` takes the route and fails.
     - ``tests/jitter_fault.test`` (``jitter-fault-set-aside``); ``tests/jitter_bench.test``
       (``bench-text-dummies``, ``bench-set-aside-text``, ``bench-set-aside-crossings``).
   * - 27
     - A failed jitter run leaves a record that reads as a pass
     - With the PMOS fault the run exits 2, its failures on stderr, and ``build/jitter.txt``
       kept stdout alone.
     - high
     - The bench's stdout ends with one verdict line (``jitter bench: PASS``, ``OPEN``,
       ``MISS`` or ``FAIL``), written after stderr. ``make jitter`` and ``make jitter-ci`` keep
       both streams, and ``doc/jitter_table.tcl`` refuses a record that does not end with PASS or
       OPEN.
     - ``tests/jitter_fault.test`` (``jitter-fault-pmos`` reads the FAIL line,
       ``jitter-fault-pmos-record`` has the table script refuse that record).
   * - 28
     - The bench's own judgements are looser than they read
     - The probe allowed 10 % of stuck holds, the halving row one combined error, unknown
       corners of ``-parts`` and ``-halving`` passed, and mutants with 30 periods, 150 intervals
       or TS at a third of the time constant passed ``tests/jitter_bench.test``.
     - medium
     - The probe must change in at least 0.995 of the holds in every tenth of the record. TS
       halved is judged on seeds 1 to 4 pooled at both TS, within two standard errors of the
       difference: 0.461 ps at tt 27 °C, 5.8 % of sigma, so a correct TS fails one run in about
       twenty, a bias of 5.8 % half the time and one of 11.6 % about 98 times in a hundred. The
       run gave +0.005 ps. A corner of any option that is not run fails. The accumulated error's
       slope is printed, and one at or under zero too. The second measurement keeps 0.903 of the
       period variance of white frequency noise by design (``doc/jitter.md``). The three mutants
       above, applied by hand to a copy, each fail the suite now, as do a probe limit of 0.9,
       a probe judged over the whole record, one standard error for the halving, linear
       crossings, a part ratio or floor ratio of the other sense, a check of the set-aside that
       passes every instance, and a pooled row on the first seed.
     - ``tests/jitter_bench.test`` (``bench-probe-last-tenth``, ``bench-probe-limit``,
       ``bench-periods-pinned``, ``bench-hold-pinned``, ``bench-deck-hold``,
       ``bench-part-limit``, ``bench-halving-limit``, ``bench-floor-sense``,
       ``bench-corner-not-run``, ``bench-accumulated-flat``); ``make jitter``.
   * - 29
     - Figures in ``doc/jitter.md`` name no run
     - The 13-run seed study, 503 s to 43 s, the lag-1 correlation, "38 % over" and 4.475 ps
       could not be reproduced from the repository.
     - medium
     - Each figure names ``make jitter``, ``make jitter-share``, ``make jitter-floor`` or a
       test. The seed study is ``make jitter-share``; the lag is printed by the bench per corner
       (0.12 to 0.25); the other three went.
     - ``doc/jitter.md``.
   * - 30
     - CI has little room left for the ring's sign-off
     - The clean-clone CI took 2543 s on two cores before any ring layout exists.
     - medium
     - Fixed with the ring's sign-off in step 8, where the ring's benches on the extracted
       netlist take the place of the schematic's ``jitter-ci`` and of the verify runs that
       measure the same rows. This issue's CI run is in ``doc/ci_budget.md``.
     - ``doc/ci_budget.md``; step 8.

Review of the vbp filter (issue 22)
-----------------------------------

One reviewer read the requirements and the plan with the change as first proposed: a slow RC
filter on ``vbp`` (a 0.5 to 2 Mohm poly resistor, a 1 to 3 pF MOS capacitor), a second one
between the bias loop's ``vbn`` and the stage tails, and bypass switches on ``hold``. It worked
by hand calculation and reported the rows below. The ``vbn`` filter, the bypasses and the slow
pole went; the filter that stands is a 52 kohm poly resistor (7 um of the 0.35 um bar) from the
replica's node ``vrep`` to ``vbp`` and a 60 x 60 um MIM capacitor from ``vbp`` to ``vdd``, its
pole at 0.39 MHz at tt 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A filter between the loop's ``vbn`` and the tails puts a 10 to 40 kHz pole in the
       control path
     - The tune staircase (12 steps of 25 periods, about 3 us) would reach 9 to 30 % of the
       range through a 4 to 16 us time constant and read ``f_high`` near 75 to 88 MHz; a PLL
       around the ring loses its phase margin.
     - high
     - The ``vbn`` filter is dropped. ``vbp``'s filter still puts the part of the tuning that
       goes through the swing (eta less eps, about half of eta at tt 27 °C) behind its pole near
       0.4 MHz (about 0.4 us), so the tune bench of step 8 must let each step settle for at least
       2 us or start each step from its own ``.op``, and the datasheet gives the pole.
     - The ``ring:spec:f_low``, ``f_high`` and ``tune_gaps`` rows of ``signoff/pending``
       carry this for step 8.
   * - F2
     - A ``vbn`` filter lets a supply step reach ``vbn`` through the tails' Cgd
     - Cgd over the gate is 2.2 % at L = 2 um; on a filtered node that stays for the time
       constant, about 15 %/V in the 50-period supply steps of the ``op100`` bench.
     - high
     - Dropped with F1. ``vbp``'s capacitor goes to ``vdd``, so ``vbp`` follows the supply.
     - ``make verify-pushing`` on the filtered ring (``doc/ring4.md``).
   * - F3
     - A resistor's own noise is about kT/C whatever its value
     - With 1 to 3 pF and a 2 to 6 us pole the 300 periods keep 15 to 36 % of kT/C, 1.4 to
       3.7 ps of jitter, not zero.
     - high
     - The capacitor is large (7.2 pF) and the prediction carries the resistor's 4 kT R behind
       its pole (``jitter_filter_p``), with every shared part weighed by the variance of 300
       periods about their own mean. ``bin/andelay size`` also prints the prediction over 3000
       periods.
     - ``tests/filter.test`` (``filter-part-hand`` against kT W / (3 R C^2) by hand),
       ``tests/transition.test`` (``transition-window-pole``, ``-slow-pole``, ``-white``,
       ``-periods`` against the closed form).
   * - F4
     - The bench gave sources to MOS devices only
     - A filter resistor's noise would never reach ``jitter.sigma_ps``.
     - high
     - Every kit poly resistor gets a ``trrandom`` source of 4 kT / R, R measured in ngspice at
       the corner, and the resistors are counted against the netlist text. ``-bias-parts``
       runs the ``vbn`` and ``vbp`` paths of the bias cell alone.
     - ``tests/jitter_bench.test`` (``bench-resistor-*``, ``bench-bias-split``,
       ``bench-bias-parts-not-run``).
   * - F5
     - Every disturbance of a filtered node decays with its time constant
     - With a 0.1 MHz pole (0.74 Mohm, 1.8 pF) the noiseless run of the jitter bench drifted
       by 18.5 ps of sigma (a probe of this issue, the filter's node 4 mV off the replica's after
       the release and 1.5 mV off 3.6 us later).
     - high
     - The search takes only the 3.5 and 7 um resistors (poles near 0.7 and 0.4 MHz) and the
       bench settles 150 periods after the release instead of 30. With the 3.5 um filter on the
       sizes before the resize the floor was 0.66 ps (0.13 of the noisy sigma) after 30 periods
       and 0.11 ps (0.022) after 100 (two runs of the bench during this issue, with the
       half-stage replica's loads still behind the filter), and 0.121 ps (0.028) after 150 in
       ``make jitter-lever``; on the committed sizes ``make jitter`` gives 0.020 to 0.047.
     - ``make jitter`` (floor ratio per corner, ``doc/jitter.md``).
   * - F6
     - A capacitance from ``vbp`` to anything but ``vdd`` turns a supply step into an error
     - The resistor's model puts about 8.5 fF on each end to its body.
     - medium
     - The resistor's body is ``vdd`` (drawn over an n-well on ``vdd``) and the MIM's bottom
       plate is ``vdd``.
     - ``tests/filter.test`` (``filter-netlist``); the layout of step 7.
   * - F7
     - Bypass switches inject charge at the release and can be off at 1.62 V
     - About 0.4 mV on ``vbp`` at the release, and an nfet bypass near cut-off at ss 0 °C and
       1.62 V.
     - medium
     - No bypass: at a 0.4 us time constant the filter settles during the hold.
     - ``make bias`` (``vbn`` settled before the release, the ring's start).
   * - F8
     - A resistor on the loop's node changes the bias loop
     - With the ``vbn`` filter the loop's node loses two thirds of its capacitance.
     - medium
     - Dropped with F1; the loop is as before.
     - ``make bias`` (step against the equations).
   * - F9
     - The filter's area and the L = 1 um lever compete for the 169 um^2 left
     - A 3 pF MOS capacitor is 600 to 800 um^2 of devices.
     - medium
     - The capacitor is a MIM stacked over the tail mirror, so the area estimate counts only
       what it has beyond the mirror; the mirror's layout must leave met3 free under it. Tails
       at L = 1 um are refused by the gate (nfet L = 1 um misses in the weak region at 0 °C).
     - ``tests/filter.test`` (``filter-area-hand``, ``filter-area-mim-over``);
       ``andelay:tail_mirror`` in ``signoff/pending``.
   * - F10
     - The resistor's corners and temperature are not run
     - The ten corners load the typical resistor; the kit's 0.35 um xhigh model in ngspice has
       no temperature coefficient (7375 ohm per um at 0, 27 and 85 °C).
     - low
     - With the pole well above 1 / (300 T) the filter's part goes as kT/C and moves little with
       R; a 15 % lower R moves the pole 15 % up.
     - ``tests/filter.test`` (``filter-resistance-kit``).

Found in the resize (issue 22)
------------------------------

Found by the probes of the resize. Each row is a case that the named run or test now covers, or
an open item of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - At 0 °C the reference enters its knee at 1.62 V and speeds the ring up
     - At sf 0 °C and 52.85 uA the half-stage replica's tail node ``th``, where the amplifier
       holds the reference's drain, falls from 0.190 to 0.144 V between 1.71 and 1.62 V. The
       reference's margin over vdsat falls from 0.098 to 0.052 V and its gds/id rises from 0.29
       to 0.64 /V, so the loop raises ``vbn`` by 1.13 mV, and the tails, at a mean Vds near
       0.5 V, gain 0.94 % over the control current: 101.67 against 100.47 MHz, -13.4 %/V. With
       ``vbn`` held at its 1.71 V value the step is +4.9 %/V. No device of the stages or the
       amplifier leaves its region.
     - high
     - Wider pairs (12 and 16 a side) made it worse, and more replica loads (5 and 6 a side)
       raised ``th`` past the tails' mean and cut the amplifier's tail off. Tails, reference and
       every nfet on ``vbn`` at L = 1 um with the amplifier's pair at two fingers gave -4.9 %/V
       at sf 0 °C and -2.0 to -2.5 %/V at ss, ff and tt 0 °C in ngspice, but the gate refuses
       nfet L = 1 um in the weak region at 0 °C (its misses lie at Vsb = 1 V) and the equations'
       ``th`` does not rise with it (-11.3 %/V predicted), so the search can't choose it. The
       search's own answer, tails at half the current a finger, meets the row: from the
       ``.op`` at 1.62 V, -4.13 %/V at sf 0 °C and 1.71 to 4.13 %/V in size at the ten corners
       (``make verify-pushing``, 2026-12-27).
     - ``make verify-pushing`` (``doc/ring4.md``, Pushing); ``andelay:verify_pushing_prediction``.
   * - G2
     - The predicted tail margin at 1.62 V was 0.034 to 0.036 V over the crossings bench
     - The bench subtracts the kit's vdsat, which tends to 2 kT/q below threshold, where the
       equations' overdrive over m goes to zero (14 to 16 mV), and the transition carried the
       p-well's junction on the tail node, which the schematic netlists leave out (review row
       E2), so it held the tail node up by 7 to 27 mV.
     - medium
     - Vds,sat is the smoothed overdrive and 2 kT/q in quadrature over m, and the margin at
       1.62 V comes from a second fixed point of the stage without the well's junction.
     - The crossings bench (``doc/ring4.md``).
   * - G3
     - Whether the ring starts at 1.62 V from the bench's ``.op`` depends on the sixth digit of
       the control current
     - At sf 0 °C 52.80, 52.85, 52.86 and 52.90 uA latched in the common-mode state of E4 and
       52.84 uA ran; at ss 0 °C 51.03 to 51.05 uA latched and 51.02 and 51.06 uA ran.
     - high
     - With stages 1 and 2 held (row E4) the ring starts from its ``.op`` at every case of
       ``make starts``, and the pushing staircase and the crossings begin at 1.62 V.
     - ``make starts``, ``make verify-pushing``.
   * - G4
     - The equations' pushing at ff 0 °C jumps with the control current
     - Across 47.5 to 52.5 uA the first step moves between -4.9 and -13.4 %/V while Iss over
       ictl moves smoothly, the fixed point's tolerance showing through.
     - low
     - None in this issue; the predicted pushing stays a sizing figure and ngspice judges the
       row.
     - ``andelay:verify_pushing_prediction``.
   * - G5
     - With the half-stage replica's gated loads behind the filter the bias loop waits for it
     - ``make bias`` on the first filtered netlist: the tail current overshot its step by 34 to
       56 % against 4 to 7 % predicted, the hand comparison at tt 27 °C missed (46.5 % and
       108 ns against 5.6 % and 72 ns), the ring took 21 periods to start at sf 0 °C and
       1.62 V, and ``vbn`` had not settled within 1 % before the release at sf 85 °C and 1.62 V.
     - high
     - The half-stage replica's gated loads sit on ``vrep``, ahead of the filter, and the
       equations carry ``vrep``'s noise through them to ``vbn`` in the ``vbp`` replica's part
       (1.33 against 0.65 ps at tt 27 °C), where the bench's ``vbp`` path has it. A first
       accounting put it in the half-stage replica's part, and ``make jitter`` then found the
       ``vbp`` path at 0.625 of the simulation and the ``vbn`` path at 1.446. The rerun of
       ``make bias`` gave 6.8 to 9.1 % against 4.2 to 6.7 %, and starts within 14 periods.
     - ``make bias`` (``doc/bias_cell.md``).

The hold on two stages (issue 35)
---------------------------------

One reviewer read the requirement, the plan and the change (the hold on stages 1 and 2).

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - Released before ``vbp`` settles, the ring rests again
     - sf 0 °C, 1.62 V, released 50 ns after a 1 us ramp (a probe outside the repository)
     - high
     - Step 7's sequencer releases 3 us after the supply is up (``doc/ring4.md``)
     - ``andelay:bias_cell``
