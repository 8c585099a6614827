Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
has its failing case, its severity, the fix carried into the design, and the test or run that
covers it. "Pending" means the covering test depends on a part that is not built yet. It is then
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R1
     - Icp mirrored from a constant-gm core moves Icp R by 0.6 to 1.6 times over corners, so
       bandwidth reaches 6 MHz at ss and peaking 1.7 dB at ff.
     - high
     - The bias forces a fixed fraction of vdd across an rppd resistor (``cells/bias.spice``), and
       the pump and every tail mirror it. Loop R 9 kohm, C1 55 pF, C2 1 pF, Icp 200 uA.
     - ``pfdcp`` prints ``icp_r_v`` at every corner. The model bench (bandwidth at the lowest and
       highest local KVCO) and the unit test of the bandwidth measurement are pending.
   * - R2
     - A band picked on a count tie settles vctrl outside vwin and the controller never locks or
       flags an error.
     - high
     - The vwin band-step rule acts from 1 us after the pump takes over, also while acquiring. A
       step past band 0 or 15, or no lock 4 us after a step, raises error_oob.
     - Pending: the controller and its logic bench (tie cases at tt, ss and ff step sizes).
   * - R3
     - A search whose long-count test admits 63 to 65 takes four long counts (12.1 us).
     - medium
     - Only a short count of exactly 64 goes long, so at most three trials go long.
     - Pending: logic-bench case at a middle band's hold point.
   * - R4
     - A StrongARM sequence sampler clocked by a CML buffer never resets at ss and reads the same
       with its inputs swapped.
     - high
     - ``seqflop`` is a CML master-slave flop built from the divider latch, with a slow CML-to-CMOS
       stage, on only during the check.
     - ``core`` bench row ``seq_report``: the flop reads right with its inputs in both orders at
       every corner, driven by the real internal buffers.
   * - R5
     - A core that never starts leaves the flop at its power-up value, which can pass all four reads.
     - medium
     - The flop output is cleared while its enable is low. The controller needs 12 fb2 edges in 16
       cycles before it reads the flop.
     - Pending: logic-bench case with the oscillator held off.
   * - R6
     - The ten-cycle run's preset is a little off frequency and drifts about 55 ps over the eight
       cycles after the step.
     - high
     - A twin run from the same preset without the step. Count, sign and agreement are judged on
       the difference, and the twin's drift is printed (``tran_twin_drift_ps``).
     - ``tests/test_measure.py`` (pure drift cancels, a flipped sign fails). ``loop`` bench at
       every corner.
   * - R7
     - step_agree taken as a share of the step passes a model with 1.5 times the loop gain.
     - medium
     - step_agree_pct is taken over the last four cycles as a share of the transistors' own
       correction.
     - Pending: the model comparison in the loop bench, with a case that must fail at 1.3 times
       the model's Icp.
   * - R8
     - A stopped reference leaves locked high while the pump pulls vctrl to ground.
     - high
     - A watchdog in the fb2 domain clears locked, sets ref_lost and closes the hold switch after
       8 fb2 cycles without a clk90 toggle.
     - Pending: logic-bench case with the reference stopped for 5 us.
   * - R9
     - D3's quadrature is exactly 90 deg without mismatch, so a nominal run cannot see its error.
     - medium
     - ``half_iq`` takes 6 mismatch seeds at every corner, and D3 is driven through an internal
       buffer as in the product.
     - ``halfrate`` bench, 6 seeds a corner. It misses at ss, seed 3 (86.6 deg), and is listed in
       ``signoff/pending``.

A second reading of the plan found two more cases. Both concern parts that are not built yet, so
each rule is written into the part's entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - S1
     - One bw_mhz figure serves both bandwidth rows. A corner with 1.9 and 3.9 MHz at the two KVCO
       ends passes both rows if the highest is printed, and one with 2.5 and 4.7 MHz passes if the
       lowest is printed.
     - high
     - The model bench prints the value with the smaller signed margin to its own limit.
     - Pending: the model bench, with a unit test that misses at each end.
   * - S2
     - After a tie-picked band is stepped, relock needs about 2 us to settle and 2.84 us of lock
       detection, so a 4 us no-lock timeout flags a valid target as out of band.
     - high
     - The timeout after a band step is at least 6 us, and the model's lock run fails if error is
       raised for any target from 5.62 to 5.90 GHz.
     - Pending: the controller and the model's lock run.

The first loop on transistors was reviewed in the same way, from its netlists, bench scripts and the
waveforms of a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R10
     - The oscillator gain at the lock points is 322 to 351 MHz/V, not 270, and grows toward the
       bands that reach 5.90 GHz, so at ff a local gain of 400 MHz/V puts the loop at 5.0 MHz.
     - high
     - None yet. The choice among a loop gain centred on the measured KVCO, a flatter KVCO, a
       narrower vwin and a calibrated pump current comes with the model bench.
     - Pending: the model bench's bandwidth and peaking rows, and the pump-mirror fault.
   * - R11
     - Icp R reads 1.79, 1.62 and 1.98 V at tt, ss and ff, -9 % and +11 % where the plan expected
       only the supply's +-5 %.
     - medium
     - None yet. It is taken into the bandwidth margin or mended with R10.
     - ``pfdcp`` prints ``icp_r_v`` at every corner. Pending: the model's bandwidth rows.
   * - R12
     - At ss, band 15, the wanted mode regrows slowly after a wrong-order start, and the core bench
       read it at 14 ns while the swing still grew by 2 to 8 % a ns.
     - medium
     - The core bench runs band 15 for 20 ns and band 0 for 12 ns, where every corner and seed has
       settled to 0.02 deg and 0.3 %, and prints how far each figure moved in the last ns. More
       start-up margin in the core at ss is still to come.
     - ``core`` bench at every corner and seed. Pending: the circuit fix.
   * - R13
     - The first sign-off run took 17,746 CPU seconds and 44 minutes on 8 cores before any fault,
       which would not finish within CI's 120 minutes on a 2-core machine.
     - high
     - The ten-cycle runs take trtol 15 and go straight to source stepping for their operating
       point, the fits run at reltol 1e-3 and 100 steps a cycle, the core bench at reltol 1e-3 and
       50 steps a cycle with a stop for each band, the half-rate bench at 50 steps a cycle and the
       pump bench's locked run 0.4 us at a 50 ps step. Each was measured against a tighter run
       (``doc/loop.md``, ``doc/qvco.md``, ``doc/cml.md``, ``doc/pump.md``). The clean-clone run
       now takes 12,559 CPU seconds and 31 minutes before any fault.
     - ``make test`` prints every bench's CPU seconds by corner and the whole run's CPU time.
       Pending: the faults and the benches still to come must fit within 12,600 CPU seconds
       (``ci_budget``).
   * - R14
     - Once the core is drawn, a slip planted in the schematic alone no longer reaches a simulation.
     - medium
     - fault_mode_select will carry the same slip in the schematic and the layout script.
     - Pending: the drawn core and its faults.
   * - R15
     - The ten-cycle runs enable the pump half a reference cycle after the anchor, and the pump takes
       about four reference cycles to settle, so the step lands in its start-up transient.
     - medium
     - None yet. The runs are to start with the pump settled.
     - Pending: the loop bench's per-cycle check of the twin's vctrl steps against its phase errors.
