Design review table
===================

One row for each finding of the first design review of the plan, then the cases of the second
review (issue 5) and the rows of the review of the start-up hold and output-load change. A row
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
       files. The sizing aim is step 4, open as ``andelay:size``.
   * - 3
     - Bias noise shared by all stages was missing
     - A 37.5 uA reference mirrored four times adds about 2 ps coherently, a factor of 1.9 on
       the prediction.
     - high
     - The jitter equation adds reference and replica noise coherently, and step 7 adds a
       static noise bench for the tail mirror and bias cell.
     - Steps 6 and 7, open as ``andelay:verify_jitter``, ``andelay:noise_bias`` and
       ``ring:spec:jitter_prediction``.
   * - 4
     - Core current counted the control current twice
     - With ``ictl`` fed from ``vdd``, 780 uA read as 910 uA.
     - medium
     - ``ictl`` has its own source and is added to the ``vdd`` current once, and the figure is
       compared once with the ``.op`` branch sum.
     - Step 8 op100 bench, open as ``ring:spec:core_current``.
   * - 5
     - The hand-model gate covered only strong saturation
     - At balance the diode load sits near threshold and the pair sees Vsb near 0.9 V. A 2x error
       at VT - 50 mV passed.
     - high
     - The gate runs from VT - 0.15 V, Vds from 0 and Vsb to 1.0 V, with each sized device's
       own points, and characterisation sweeps Vsb to 1.0 V.
     - Steps 2 and 3, open as ``andelay:characterise`` and ``andelay:gate``. The delay cell's
       balanced point already shows the diode load below threshold (``doc/delay_cell.md``).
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
     - Step 4, open as ``andelay:headroom_1v62`` and ``andelay:crossings``. The stage bench
       shows the static balanced point at 0.09 V of tail headroom at tt 27 °C with an ideal
       tail (``doc/delay_cell.md``), so this item is live for the current sizes.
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
     - Step 5, open as ``delay_cell:spec:noise_sources`` and
       ``delay_cell:spec:noise_transient``.
   * - 10
     - Pushing had no equation
     - The tail node follows VDD, so pushing is about 0.8 lambda of the tail, 4 to 16 %/V.
     - medium
     - The tool predicts pushing from lambda of the tail and the junction capacitances, and
       sizing keeps it under 5 %/V.
     - Step 4 and the op100 bench, open as ``andelay:size`` and ``ring:spec:pushing``.
   * - 11
     - Mismatch had no model, and enable had no DC path
     - Thirty samples give sigma within 13 % with nothing to size against, and with ``en`` low
       the control current had no path.
     - medium
     - Characterisation fits A_VT and A_beta, sizing predicts the spread, and the control
       current keeps a path to ``vss`` with ``en`` low.
     - Steps 2, 7 and 9, open as ``andelay:mismatch_fit``, ``andelay:bias_cell`` and
       ``andelay:mc_spread``.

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
       one stage took the ring from 123.0 MHz to 106.4 MHz (``make trials``), so a ring that
       just meets 120 MHz unloaded misses it in use.
     - high
     - The datasheet states 100 fF as the largest load on each of ``outp`` and ``outn``, every
       ring bench applies it, and the project row ``f_low_unloaded`` in ``signoff/ring.toml``
       measures the low end again without it.
     - Not built yet. Step 8, open as ``ring:spec:f_low_unloaded`` and
       ``andelay:ring_output_load``.
   * - S2
     - The start-up hold had no devices or ports to reach a stage's outputs
     - Built as listed, the ring's DC point is balanced and a noiseless start has nothing to
       leave it. In the trial ring with no hold, ngspice left it only through solver residue
       and reached 90 % of the swing after 17.5 ns, against 4.5 ns with the hold released at
       2 ns (``make trials``).
     - high
     - ``delay_cell`` has a ``hold`` input and hold devices from step 1, with a twin on
       ``outn`` so every stage carries the same load. The bias cell gets a hold output for
       stage 1, and stages 2 to 4 tie ``hold`` to ``vss``.
     - The delay cell part is built and signed off with the cell (LVS includes both hold
       devices). The bias cell's hold output is step 7 and the start-up row step 8, open as
       ``andelay:bias_cell`` and ``ring:spec:startup``.
