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
     - ``pfdcp`` prints ``icp_r_v`` at every corner. The ``model`` bench prints the bandwidth and
       peaking at the lowest and highest local KVCO inside vwin on every band the search can pick,
       at every corner. ``tests/test_loop_model.py`` checks the linear model against the
       second-order closed form and the plan's 3.07 MHz and 0.83 dB.
   * - R2
     - A band picked on a count tie settles vctrl outside vwin and the controller never locks or
       flags an error.
     - high
     - The vwin band-step rule acts from 1 us after the pump takes over, also while acquiring. A
       step past band 0 or 15, or no lock 7.1 us after a step (S2), raises error_oob.
     - ``logic`` bench on the model bench's fits at tt, ss and ff: targets 1.5 long counts below
       and a quarter long count above the middle pickable band's hold point lock with both
       long-count outcomes, and targets beyond band 15 and band 0 raise error_oob on every fit
       (R25). The ``model`` bench's lock_us includes a tie at a middle band's hold point at every
       corner, and fails if error is raised.
   * - R3
     - A search whose long-count test admits 63 to 65 takes four long counts (12.1 us).
     - medium
     - Only a short count of exactly 64 goes long, so at most three trials go long.
     - ``logic`` bench: the tie cases count their long trials (at most three seen, in the bench
       and in ``make logic-sweep`` over 32 targets on the tt fit).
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
     - ``logic`` bench, case dead_core: error_seq is raised with seq_ok low.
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
     - ``loop`` bench prints step_agree_pct at every corner. ``tests/test_step_agree.py`` holds
       the real-number model to a recorded transistor run at tt: it passes at 1.0 and fails at
       1.3 times the pump current (32.1 %). The same test against the linear model reads only
       12.4 % at 1.3 times and stays in as a listed miss.
   * - R8
     - A stopped reference leaves locked high while the pump pulls vctrl to ground.
     - high
     - A watchdog in the fb2 domain clears locked, sets ref_lost and closes the hold switch after
       8 fb2 cycles without a clk90 toggle.
     - ``logic`` bench, case ref_stop: locked falls 0.128 us after the reference stops, and lock
       returns 15.70 us after it comes back, judged good (model, tt fit, clean-clone run started
       at 16:40 on 22 December 2026).
   * - R9
     - D3's quadrature is exactly 90 deg without mismatch, so a nominal run cannot see its error.
     - medium
     - ``half_iq`` takes 6 mismatch seeds at every corner, and D3 is driven through an internal
       buffer as in the product.
     - ``halfrate`` bench, 6 seeds a corner. The first D3 missed at ss, seed 3 (86.6 deg). D3 at
       twice the size meets it at every seed (worst 87.5 deg at ss, seed 4).

A second reading of the plan found two more cases. Both rules are now built into the model bench and
the controller.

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
     - ``model`` bench; ``tests/test_loop_model.py`` misses at each end, in both orders.
   * - S2
     - After a tie-picked band is stepped, relock needs about 2 us to settle and 2.84 us of lock
       detection, so a 4 us no-lock timeout flags a valid target as out of band.
     - high
     - The timeout after a band step is 640 cycles (7.1 us), from the pump's takeover and from
       each band step, and the model's lock run fails if error is raised for any target from 5.62
       to 5.90 GHz.
     - ``logic`` bench, case no_lock_timeout (7.11 us). ``model`` bench's lock runs at every
       corner.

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
     - The pump current falls to 169 uA and vwin narrows to 11/30 to 19/30 of vdd (0.44 to
       0.76 V at tt), which trims the low-gain ends of the varactor curve. A loop gain centred
       alone could not hold the rows, because KVCO spans 2.6 to 1 over the bands and the old
       window (``doc/pump.md``, Loop gain over the operating range). This changes the
       architecture and was reviewed again (below).
     - ``model`` bench rows bandwidth_low, bandwidth_high and peaking at every corner, and the
       pump-mirror fault.
   * - R11
     - Icp R reads 1.79, 1.62 and 1.98 V at tt, ss and ff, -9 % and +11 % where the plan expected
       only the supply's +-5 %.
     - medium
     - The remaining spread comes from the drain voltages of the vbp copies, and a long-channel
       mirror did not reduce it. It is taken into the bandwidth margin of R10.
     - ``pfdcp`` and ``model`` print ``icp_r_v`` at every corner, and the model's bandwidth rows
       carry it.
   * - R12
     - At ss, band 15, the wanted mode regrows slowly after a wrong-order start, and the core bench
       read it at 14 ns while the swing still grew by 2 to 8 % a ns.
     - medium
     - The tails grow from 30 to 36 mirror units (3.0 mA a tank at ss, the current tt had
       before), and the fixed tank capacitors are re-centred. Band 15 at ss now settles by 10 ns
       at every seed, so both bands stop at 12 ns, within 0.07 deg and 0.73 % of a 20 ns run at
       every corner and seed.
     - ``core`` bench at every corner and seed, which prints how far each figure moved in its
       last ns.
   * - R13
     - The first sign-off run took 17,746 CPU seconds and 44 minutes on 8 cores before any fault,
       which would not finish within CI's 120 minutes on a 2-core machine.
     - high
     - The ten-cycle runs take trtol 15 and go straight to source stepping for their operating
       point, the fits run at reltol 1e-3 and 100 steps a cycle, the core bench at reltol 1e-3 and
       50 steps a cycle with a stop for each band, the half-rate bench at 50 steps a cycle and the
       pump bench's locked run 0.4 us at a 50 ps step. Each was measured against a tighter run
       (``doc/loop.md``, ``doc/qvco.md``, ``doc/cml.md``, ``doc/pump.md``). Later the settling
       run went to 2 us at a 100 ps step and the core bench's band 15 to 12 ns. With the model,
       logic and drawn benches and the three faults, the clean-clone run of both configurations
       took 12,835 CPU seconds and 38 minutes, still 235 s over. Then: the serializer loads take a
       buffered copy of vbn instead of their own bias cell, the pump bench fits the core alone,
       the tuning bench runs at reltol 1e-3 and 50 steps a cycle, the core bench's band 0 stops at
       10 ns, the ten-cycle runs take trtol 20, the settling run stops at 1.6 us, and no more
       ngspice runs go at once than the machine has cores. The clean-clone run started at 09:02 on
       21 December 2026 took 11,345 CPU seconds and 30 minutes; the machine's speed moves the
       figure by up to about 40 % from hour to hour (``doc/loop.md``, Runs at once).
     - ``make test`` prints every bench's and every fault's CPU seconds and the whole run's CPU
       time.
   * - R14
     - Once the core is drawn, a slip planted in the schematic alone no longer reaches a simulation.
     - medium
     - fault_mode_select puts the inverted coupling on the I tank in the schematic and in the
       layout script alike, so LVS matches and drawn_iq on the extracted core catches it at tt, ss
       and ff (270 deg). fault_coupling_wire leaves one coupling gate without its wire and fails
       LVS.
     - Faults group of ``signoff/qvco.toml``.
   * - R15
     - The ten-cycle runs enable the pump half a reference cycle after the anchor, and the pump takes
       about four reference cycles to settle, so the step lands in its start-up transient.
     - medium
     - The pump is enabled from the operating point, the detector's flops are preset idle, and
       the first reference edge falls on the anchor. The settling run presets the detector too.
     - ``loop`` bench prints each twin cycle's filter charge against the charge its phase error
       asks for, and tran_twin_start_gap_fc, the largest departure of that gap before the step
       (2.21, 1.45 and 3.08 fC at tt, ss and ff on the extracted core, against the 3 fC taken as a
       settled pump, in the clean-clone run started at 06:17 on 22 December 2026). The figure has
       no row, and ff's departure is listed in ``signoff/pending`` (``twin_start_ff``).

The loop-gain change of R10 (vwin at 11/30 to 19/30 of vdd, vhold at 13/30 of vdd, and the pump at
156 uA, later 169 uA) changes the architecture, so it was read again against the specification by a
reviewer who had no part in it, from the netlists, the documents and two scratch ramp runs at ss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - W1
     - With the core at 36 tail units, KVCO at the top of the new window at ss is about 234 MHz/V
       (237 MHz/V at 0.722 V on band 7), so the 156 uA loop reads 1.85 MHz at ss against the
       2.0 MHz row.
     - high
     - The pump rises to 169 uA (27 output fingers), with the vctrl load of the varactors, pump and
       comparators (about 0.64 pF) counted in C2, which centres the spread (2.09 to 4.31 MHz over
       tt, ss and ff in the model bench).
     - ``model`` bench, bandwidth_low and bandwidth_high at every corner.
   * - W2
     - The pump-mirror fault's patch no longer applied once the output fingers changed, so the
       fault could not be planted.
     - high
     - The patch was rebuilt on the present lines and checked with ``patch --dry-run``.
     - Faults group of ``signoff/nelquad.toml``.
   * - W3
     - The tt twin run carries a steady 6.9 fC a cycle (about 1.25 uA) into vctrl that its phase
       error does not ask for. In lock the pump must cancel it with about 41 ps of static error at
       169 uA, on top of the detector's -6 ps. The settling run and the pump bench use a
       behavioural divider and cannot see it.
     - medium
     - The gap was a detection offset from the slow fb edge, not a current (R18). With the
       detector buffers it is -0.47 and 0.04 fC at tt and ss, -0.09 fC at ff.
     - ``loop`` bench prints the twin's steady gap (``tran_twin_gap_fc``) and the static phase
       error (``tran_static_error_ps``), which ``lock`` holds within 50 ps, at every corner.
   * - W4
     - At ss the loop bench takes band 5, whose lock point (0.72 V) sits at the top edge of the
       new window, where the controller would step to band 4.
     - low
     - None yet. The bench picks the band nearest the target at 0.6 V and does not model vwin
       stepping.
     - Pending (``loop_band_pick``): the loop bench to pick its band by the window.

A review of the loop with its controller and model read the netlists, RTL, benches and documents
and the waveforms of a clean-clone sign-off run, and found faults between the parts that the rows
could not see yet (R16 to R20). Each is repaired, and the table below gives the covering tests.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R16
     - The window comparators decided on 1 um x 0.13 um input pairs, about 15 mV of offset at one
       sigma. At ss six seeds tripped -27.7 to +21.3 mV from v_hi and -13.0 to +16.7 mV from v_lo.
       Above v_hi the gain falls by about 1 MHz/V a mV, so a late trip lets the loop settle below
       the 2.0 MHz of bandwidth_low, and the model bench judged the loop at the taps alone. The
       comparators also sampled vctrl while the pump pulse was on it.
     - high
     - vctrl drives only source-follower gates, behind which resistor-loaded preamplifiers on
       large pairs feed StrongARM latches (``cells/vwin.spice``). The cell decides on the falling
       edge of ref, half a reference cycle from the pump pulse. The model bench takes its KVCO
       extremes over the taps widened by the comparators' 5 mV allowance, which it reads from the
       vwin_offset row, and prints the band overlap in the window narrowed by it.
     - ``vwin`` bench (vwin_offset, every corner and six seeds, trip within 5 mV of its tap, vctrl
       ramped up and down through each tap). ``model`` bench: bandwidth_low, bandwidth_high and
       peaking with the allowance. ``tests/test_vwin.py``.
   * - R17
     - Every CML block is enabled by switching its tail gate from 0 V onto vbn through a pass
       device, and vbn has no decoupling. A full-to-half change while locked pulled vbn from 0.538
       to 0.312 V at ss and fb stopped for four reference cycles. The first core_en pulled vbn from
       0.537 to 0.055 V, and that start had never been shown on transistors.
     - high
     - Every tail's gate stays on vbn and a switch in its drain starts and stops the block, so an
       enable moves only the charge of a channel passing from triode into saturation. A 9.5 pF
       cap_cmim on vbn halves what is left. At ss core_en now lifts vbn by 25 to 26 mV and a mode change
       steps it by 7 to 9 mV with D3 at scale=3 (``doc/bias.md``).
     - ``modes`` bench at tt, ss and ff: bias, clock generator and idle pump, vctrl held at the
       lock point, core_en with a Q-leads-I kick, the sequence check, a band change while the core
       runs (7 to 8, every bank bit, at tt), full to half and half to full. modes_count_min and
       modes_count_max hold every fb cycle at 32 VCO cycles, modes_seq every read at 1. It prints
       mode_shift_mhz for the model. ``tests/test_modes.py``.
   * - R18
     - In the ss ten-cycle twin run fb's edge took 173 to 183 ps from 20 to 80 % of vdd against
       ref's 60 ps, because T3's 1u/0.5u output inverter drove the pfd, T4 and 10 fF. The twin
       runs carried 6.6, 9.6 and 4.9 fC a cycle at tt, ss and ff, about -40, -70 and -24 ps of
       static phase error, beyond the lock row's 50 ps at ss. The settling run and the pump bench
       drove fb from a tanh source through 200 ohm and could not see it.
     - high
     - A buffer (``cells/clkbuf.spice``, 1u/0.5u then 4u/2u) after T3 and its twin on the
       reference, each loaded by the pfd, one TSPC clock input and 10 fF, so both detector inputs
       rise in 45, 62 and 33 ps at tt, ss and ff, within 1 ps of each other. The pump bench and
       the settling run drive fb_div through a copy of T3's output stage, with both buffers, T4
       and T5, and the ten-cycle runs put ref_buf's first edge on the anchor.
     - ``loop`` bench: ``tran_static_error_ps`` (+5.42, +3.53 and +0.13 ps at tt, ss and ff)
       held within 50 ps by ``lock``, and the rise times at the detector (ref_buf 45.5, 62.3 and
       33.9 ps, fb 46.1, 63.0 and 34.2 ps). ``pfdcp``: spur_dbc with the real fb edge (-63.4,
       -62.1 and -65.2 dBc). Figures from the clean-clone run started at 06:17 on 22 December
       2026, extracted core. ``tests/test_loop_start.py`` (sign and factor of the static error).
   * - R19
     - A band override, a new override value or a mode change took effect in ACQUIRE and LOCK
       without restarting the holdoff, timeout or lock windows. At ss an override to the next
       faster band, with its lock point 30 mV above v_lo, overshoots to 2 mV below v_lo, and the
       vwin rule then raised error_oob 0.27 us after the override (model). The model ignored
       full_en and half_en, so the mode case passed by construction. The hold wait was sized on
       0.9 us against a measured 1.44 us at ss, and the watchdog was ignored during start-up, so a
       reference stop during the core's edge count wrapped the count and raised error_seq.
     - medium
     - A change of band_override, of BAND under the override or of the mode restarts the holdoff,
       timeout and lock windows and clears locked until four clean windows, and restarts a trial
       during the search. The first trial waits 3.56 us after hold closes (2.5 times the ss time
       constant, at most 33 mV left from a rail). The watchdog restarts the core check during
       start-up. The model bench measures the mode shift on transistors (about +20 MHz at tt and
       ss) and the model applies it in half mode.
     - ``logic`` bench on the ss fit: override_next_band, override_out_of_reach,
       mode_half_relock, mode_full_relock and ref_stop_core_check; reg_half_mode on the tt fit.
       Fault ``fault_override_holdoff`` fails logic_bench. ``model`` bench prints mode_shift_mhz,
       and lock_time holds with the longer hold wait. ``tests/test_model_bench.py`` and
       ``tests/test_model_runs.py`` (the mode_shift_hz record and its effect).
   * - R20
     - The loop bench took the gain at the lock point from a quadratic through 0.40, 0.60 and
       0.80 V: 319 MHz/V at ff (band 9, 0.616 V) against 367 and 356 MHz/V from runs 25 mV either
       side, which is the 12 % step_agree at ff. The model bench's cubic read the highest gain
       inside the window at ff as 378 MHz/V against 386 MHz/V from runs every 25 mV.
     - medium
     - The loop bench finds the region with the wide runs and takes the lock point and its gain
       from two runs of the clock generator 25 mV either side, and prints the wide fit's gain
       beside it. The model bench takes the gain from the slope of a spline through its reference
       runs, while its fit file keeps the cubic.
     - ``loop`` bench: settle_gain_mhz_per_v and settle_wide_gain_mhz_per_v at every corner, and
       step_agree on the measured gain. ``tests/test_model_bench.py`` holds the model bench's
       highest gain on band 6 at ff to runs every 25 mV (``tests/cases/gain_scan_ff.txt``).
       ``tests/test_oscillator_fit.py`` (lock point and gain from the close runs).

A review of the drawn core measured its wiring's resistance, which the capacitance-only extraction
that the benches simulate cannot see (R21).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R21
     - The first drawing ran every tank net as one 0.4 um Metal3 track about 570 um long, with the
       coil ports at the cell's short edges and every device and capacitor on its track through
       stacks of single via cuts (9 ohm a cut). In a resistance extraction of that GDS (tank bench
       at tt) the capacitor plates on the tank nets sat 78 to 110 ohm from the coil ports and the
       pairs' drains 65 to 70 ohm, and the tank's Q with the coil at 5.76 GHz fell to 0.106 to
       0.115 of its Q with the wiring shorted, so the drawn core could not oscillate. drawn_iq passed on the
       capacitance-only extraction all the same.
     - high
     - Each tank is drawn around its own coil ports: one device row per tank between two
       TopMetal1 plates that are the tank buses, MIM top plates under the plates, every tank
       device stacked from Metal2 to Metal5 with a via array on every level and a TopVia1 array
       into its plate, and the coupling gates fed from the other tank on TopMetal1 and TopMetal2
       (``layout/qvco.tcl``, ``doc/layout.md``). The ratio is now 0.931 to 0.952 and the largest
       resistance from a coil port to a plate or drain 6.3 ohm (clean-clone run of 02:59 on 22
       December 2026).
     - ``tank`` bench in ``signoff/qvco.toml``: the resistance extraction that ``make layout``
       writes, AC at 5.76 GHz from each coil port with the core off, codes 0000 and 1111, Q with
       and without the wiring's resistance, held at a ratio of at least 0.9 by the own row
       tank_q_ratio at tt. Fault ``fault_thin_tank`` (one coil port reaching its plate over a
       minimum-width Metal3 track) fails it. ``tests/test_tank.py``.

A review of the coverage rows against the window in which the controller lets the loop settle,
with the drawn core extracted in every bench of the loop (R22).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R22
     - The tuning bench judged band_low, band_high and band_overlap at vctrl 0.35 and 0.85 V,
       while the controller steps the band whenever vctrl leaves the comparators' window (0.418 to
       0.722 V at ss, 0.462 to 0.798 V at ff). With the bench moved to the window's ends and the
       drawn core extracted, the schematic's bank and fixed capacitor read an overlap of 22.3 % at
       ss (bands 7 and 8) against at least 30 %, and band 0 at ss reached only 5.909 GHz at the
       window's top against at least 5.90 GHz (``signoff sim signoff/nelquad.toml tuning`` at ss, 22
       December 2026, extracted core). The same bench on the schematic core with the same sizes
       read 6.104 GHz and 44.0 % (``--schematic``), so the drawn core's wiring, about 130 fF a tank
       node against the schematic's 10 fF estimate, made the miss.
     - high
     - The bands are judged where the loop can settle, and re-centred on the extraction: the fixed
       tank capacitor is drawn 14.35 x 13.35 um (was 14.35 um square), and the bank's smaller bits
       are drawn long for their switch side's load (bit 0 4.5 x 5.0 um, bit 1 4.5 x 9.45 um, bit 2
       4.5 x 18.3 um), so the steps are binary again. The rows now read band_low 5.455 GHz at ff, band_high
       6.022 GHz at ss and band_overlap 43.6 % at ss (clean-clone run started at 04:31 on 22
       December 2026, extracted core in every bench of the loop).
     - ``tuning`` bench: every band at the bias cell's vlo plus and vhi less the comparators'
       allowance (the max of the vwin_offset row), read in the same run, with band_low, band_high
       and band_overlap judged there at tt, ss and ff; it prints the two levels (vctrl_low_v,
       vctrl_high_v) and refuses taps that spread over the bands. ``tests/test_tuning.py``.

A review of the drawn core, the repairs and the crossed corners found that the IP did not start on
slow parts at -40 C, that the enables' switch gates were driven by nothing that exists, and that the
modes bench did not count the cycles that hold the changes it claims to cover (R23, R24, R27).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R23
     - The enables' switch gates hung straight on the controller's outputs: 201 um2 of gate on
       core_en (2.0 pF by charge over swing at tt, scratch run base_tt), 177 um2 on half_en with D3 at scale=3 (1.8 pF)
       and 52 um2 on full_en (0.43 pF), while the routed controller drives each of them from an
       sg13g2_buf_1, rated for 0.3 pF. The flow timed every output into 10 fF, and the modes bench
       drove the enables through 100 ohm with 100 ps edges, which no cell of the controller gives.
     - high
     - An enable buffer of transistors (``cells/enbuf.spice``: a fixed input inverter and an output
       inverter of one unit for every 26 um2 of gate) drives each enable inside the clock generator
       (``cells/nelquad.spice``): size 8 on core_en, 7 on half_en and 2 on full_en. Its input is 5.7
       fF at slow (charge over swing, scratch deck size/cin_slow), which the flow puts on the three outputs
       (``flow/nelquad_ctrl.sdc``). The modes bench drives each buffer's input from a ramp and a
       series resistance standing for the buf_1, read from the kit's Liberty at each corner
       (2.40 kohm at tt, 3.88 kohm at slow, 1.55 kohm at fast). The edges at the switch gates are
       0.57 to 1.24 ns from 10 to 90 %, slower than the former ideal drive. vbn rises less at core_en,
       but the tank dip at full to half deepens by about 0.4 % and vbn settles 0.1 to 0.2 mV lower
       at half to full, which was not traced (Bias and enables). The start kick waits 1.2 ns behind
       core_en for the tails. In the clean-clone
       run started at 06:17 on 22 December 2026 core_en's edge read 904, 1196 and 659 ps at tt, ss
       and ff, the flow saw 7.7 to 10.1 fF with 64 to 78 ps of slew on the enables at slow and no
       violation, with setup and hold slack of 0.711 and 0.097 ns, and every modes row held.
     - ``modes`` bench at tt, ss, ff and at ss and -40 C: core_en_edge_ps, full_en_edge_ps and
       half_en_edge_ps, with every modes row through the buffers. ``flow`` bench: each enable's
       load, slew and limits at slow, held by the own row flow_enable_limits (at most 0) beside
       flow_setup, flow_hold and flow_violations. ``tests/test_enable_edge.py`` and
       ``tests/test_flow.py``.
   * - R24
     - At ss, 1.14 V, -40 C with wcs passives the modes bench, with its mode changes moved to 90
       and 104 ns, read one fb cycle of 32 VCO cycles ending at 29.8 ns and then no fb edge for 505
       VCO cycles. The level converter's coupling node was biased from its replica through long
       pass devices that rectified its 0.36 V swing, so its mean crept 40 to 50 mV above the
       threshold with a time constant of about 9 ns, and the first inverter stopped reaching vdd.
       In the product fb2 stops and the core check raises error_seq.
     - high
     - The converter is coupled at DC (``cells/cml2cmos.spice``): D2's output steers a 0.3 mA tail
       into two PMOS diodes, whose 1:1 mirrors pull the output node up and down from rail to rail.
       It has no coupling node that can drift, clocks T1 from 0.3 Vppd at ss and -40 C against the
       0.94 Vppd that D2 gives there, and settles with its tail current (0.14 ns at ss and -40 C; the scratch level,
       chain and settling decks of CML clock blocks, Converter figures).
       The resistor bias of the sixth recorded attempt was measured too: it does not rectify, but
       settles with 4.8 ns there. In the clean-clone run started at 06:17 on 22 December 2026 the
       modes bench at ss and -40 C read 32 VCO cycles in every counted fb cycle and seq 1 after
       every change, and the loop bench held every row at tt, ss and ff.
     - ``modes`` bench at ss and -40 C in CI, held by the own rows modes_count_min_cold,
       modes_count_max_cold and modes_seq_cold; the loop bench at tt, ss and ff with the new fb
       edges; ``signoff sim benches/crossed.toml modes`` at the four crossed corners (outside CI).
   * - R27
     - The modes bench counted fb cycles from 20 ns, but at tt the band change at 23 ns sat in the
       uncounted cycle from 19.05 to 24.55 ns, at ss fb's first edge came at 23.75 ns, after it,
       and core_en and the sequence check were never inside a counted cycle. A divider that gains
       one cycle at the band change still read 32 and 32 at tt and ss.
     - medium
     - The bench counts the fb cycle that is open when counting starts (10.5 ns), places every
       change between counted fb edges (the steps run from 11 to 34 ns, the run stops at 40.5 ns),
       and exits with an error that names a step after core_en lying outside the counted cycles.
       With the DC-coupled converter fb's first edge comes 3.6 to 6.8 ns after core_en, about 70 of
       the converter's time constants before the first change.
     - ``tests/test_modes.py``: the recorded tt edges of a modes run
       (``tests/cases/modes_edges_tt.txt``) read 32 in every counted cycle, 33 with one VCO cycle
       added across the band change and 31 with one dropped; a step outside the counted span
       fails the bench. The ``modes`` rows at tt, ss, ff and at ss and -40 C.

A second reading of the same commit looked at the verification itself: whether each row, case and
planted fault can fail when the design is wrong (R25, R26, R28). The figures below are those of the
clean-clone run started at 16:40 on 22 December 2026, extracted core, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - R25
     - The logic bench ran its cases on a fit made from the plan's figures. On the model bench's
       own fits jump_lock failed at tt, so the out-of-band cases never ran and oob_flagged read 0,
       tie_outcomes failed at ff, and on later fits lock_5.90GHz failed at ss with band 1 at lock
       and band 0 searched. The search took band 0 without counting it when its base stayed 0,
       and judged the low end out of band on band 1's count.
     - high
     - Band 0 is counted in a fifth trial when band 1 reads slow, which decides between the two
       and judges the low end on band 0's own count (``rtl/nelquad_sequencer.sv``). Every case is
       built from the fit it runs on, and the ties sit 1.5 long counts below and a quarter above
       the middle band's hold point, so each outcome is certain. The fixtures
       ``tests/cases/fit_tt.txt``, ``fit_ss.txt`` and ``fit_ff.txt`` are copies of the model
       bench's fit files, each under a line that names its run; the plan's fit stays as
       ``fit_plan_tt.txt`` for the unit tests. The 5.90 GHz target at ss now locks in up to
       18.36 us over four start phases, against the 20 us of lock_time.
     - ``logic`` bench: every case and relock case on the three fits (0 failures, the
       out-of-band flag raised on each). ``model`` bench: the same cases on the fit it writes at
       tt, ss and ff, held by the own rows model_logic (0 at each corner) and model_logic_oob (1
       at each). ``tests/test_logic.py``.
   * - R26
     - step_agree compares eight cycles after a phase step, so it sees the proportional path
       only. With C1 scaled by 0.25 to 4 in the model it read 2.6 to 4.3 % against 20 %.
     - medium
     - The loop bench runs the model from the settling run's own band, vctrl and C1 preset, with
       its first fb edge and first phase error, over the settling run's 288 reference edges, and
       prints settle_agree_pct, the rms of the model's error less the transistors' as a share of
       the transistors' rms error. It reads 3.05, 4.02 and 5.22 % at tt, ss and ff. With C1 at
       half its value it reads 19.1, 17.9 and 23.5 %, and with Icp at 1.3 times 19.7 to 22.5 %
       (scratch runs on each corner's recorded settling run), so the own row holds it within 10 %.
     - Own row settle_agree (at most 10 %) at tt, ss and ff. ``tests/test_settle_agree.py``:
       known answers of the measure, and on the recorded tt settling run the model passes
       unscaled and fails with C1 at 0.5 and 2 times and Icp at 1.3 times.
   * - R28
     - lock_time was read at one core start phase, and a lock was judged by its flag alone. With
       the lock detector cut to one window every logic, relock and reset case still passed, and
       lock_us fell.
     - medium
     - lock_us is the worst of six targets at four core start phases a quarter of an fb2 cycle
       apart: 16.08, 18.36 and 17.61 us at tt, ss and ff, with up to 4.9 us between the phases
       of one target. Every lock of the model bench and of the logic bench is judged
       (``tb/lock_judge.sv``): the oscillator within 0.1 % of its target at the flag and 1 us
       later, and every phase error from 1 to 2 us after the flag within 2 ps of the error at
       2 us, which must lie within 50 ps. The worst settling read 0.25 ps, at ss.
     - Own row model_lock_cases (0 judged bad at tt, ss and ff). ``fault_lock_windows``
       (``tests/faults/lock_windows.patch``, the detector cut to one window) fails logic_bench
       with 4 failed cases. ``tests/test_lock_run.py``.
   * - R30
     - Every bench simulates the core's capacitance-only extraction, which leaves out the drawn
       wiring's loss. The tank bench reads Q 7.46 against 8.00 (I tank) on the resistance
       extraction at tt, so a noise budget on the capacitance-only netlist would read the core's
       share about 0.6 dB low and leave out the wiring's own noise.
     - medium
     - The noise bench runs the core's held states on signoff's resistance extraction as well (2 of
       the 12 states) and scales the capacitance-only white part by the ratio on the same
       states, with the wiring's thermal noise as a group of its own (14 % of the core's white part
       at tt). The figure names its netlist. The ratio reads 0.982, 0.991 and 0.981 at tt, ss and
       ff (clean-clone run started at 01:01 on 23 December 2026), not the 1.15 that the Q ratio gives. The held states keep the capacitance-only swing,
       and the resistance extraction runs 5.4 % slower with about 12 % more tank capacitance
       (``doc/noise.md``); which of these sets the gap was not traced.
     - ``noise`` bench prints the core's white phase noise at 1 MHz on both netlists at tt and
       their ratio (``core_rc_ratio`` at every corner). Pending: the ratio does not agree with the
       Q ratio (``core_wiring_noise`` in ``signoff/pending``).
   * - R31
     - Both bandwidth rows read one figure, the KVCO end with the smaller margin, so the sign-off
       table printed bandwidth_high as 2.137 MHz at ff while the loop's highest bandwidth is
       3.763 MHz.
     - low
     - The locked limits read bandwidth_low on ``model.bw_low_kvco_mhz`` and bandwidth_high on
       ``model.bw_high_kvco_mhz``, which the model bench prints. The project copies the locked
       file.
     - The sign-off table of the clean-clone run shows each end at its own corner, and
       ``fault_pump_mirror`` (twice the pump mirror's ratio) still fails bandwidth_high.

   * - R34
     - With fb2's edges on clk90's plus a random +-1 ps, the watchdog flagged a running reference
       and lock fell.
     - high
     - Half-rate toggle, a two-flop Johnson counter.
     - ``logic`` watchdog cases, row logic_watchdog, ``fault_watchdog_toggle``.
