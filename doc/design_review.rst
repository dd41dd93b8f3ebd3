Design review
=============

The plan was reviewed before design work started, by reading and arithmetic, with concrete failing
cases worked through it (R1 to R8). A second reading of the plan against the specification added
S1 to S4. The changes made after the first transistor lane were reviewed in the same way (T1 to
T5), and after the third landing the half-speed, idle and wake work and the cost of the sign-off run
were reviewed with the tt lane, the model bench at ss and the serializer bench at ff run again
(U1 to U5). A reading of the changed plan added V1 to V5. A finding whose part is not built or
whose limit is not met has a row in ``signoff/pending``.

The last column names what covers each finding. A bench and a row are a run of ``signoff run
signoff/bagsel.toml`` in CI, and a test is a pytest test that ``make check`` runs, given as file and
test name (a parametrised test covers every case listed in it). The last CI run, on commit 64fcb87,
met every binding row at every corner and caught the three planted faults (Datasheet, Results).
"Covered by" is written only where the test or row covers the whole of the finding's test, and
the rest is named as not covered.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A phase detector armed on CK8 pairs the wrong edges: from preset it stays pinned at
       minimum delay, and after a wake at D = T + 5 ps it runs to maximum delay.
     - High
     - The detector arms on the first CK4 rising edge after reset or wake, so that each CK8
       edge meets the CK0 edge one period after its launch for any D below 2 T. The charge
       pump holds until armed.
     - Partly covered. The lane bench (band 0) and the half_speed bench (band 1) lock from preset
       at every corner, and the row bit_width_4g gets no figure without a lock. The serializer
       bench now settles its loop from the line's open-loop lock point before its row
       bit_width_8g. The idle bench (row wake_phase) rearms the detector after 1 us of idle at every
       corner. The model's detector: ``tests/test_model_dll.py`` test_no_pumping_before_arming_on_ck4,
       test_wake_without_rearming_pairs_the_wrong_edges and
       test_arm_rearms_on_its_rise_only_and_disarms_while_low. The bench's pairing:
       ``tests/test_dll_measures.py``
       test_phase_errors_pair_a_preset_below_half_a_period_with_the_next_ck0_edge. The model's
       wake with droop of both signs: ``tests/test_hold_bench.py`` test_wake_error_of_a_known_droop.
       Not covered yet: the transistor wakes from D = T -+ 40 ps (``make serializer-timing``,
       ``make dll-lock``, outside signoff, last in CI on commit e943bb7), wakes from T -+ 5 ps and
       wakes in band 1, and a wake with vctrl drained to 0 at tt or ss (Design notes, First pulse
       from rest lost at the slow end).
   * - R2
     - Non-overlapping predrivers delay only the pull-down's turn-on, so every isolated 0 is
       short at the pad.
     - High
     - Matched predrivers give the pull-down's turn-on and turn-off the same delay; any
       non-overlap delays only the pull-up's turn-on.
     - Covered by the serializer bench's row bit_width_8g and the half_speed bench's row
       bit_width_4g at every corner, each measuring every bit of the 010, 101, isolated and PRBS
       groups at the driver input and at the pad into the DRAM's 48 ohm termination.
       ``tests/test_serializer_bench.py`` test_widths_of_every_group_at_dout_and_pad and
       ``tests/test_measure.py`` test_run_widths_catch_a_short_zero_and_a_long_one.
   * - R3
     - The strobe path's own delay exceeds half a UI at ss, so with a static preamble bit 0
       of a read has no strobe edge and every word shifts by a bit.
     - High
     - The DRAM sends two toggling preamble cycles; rd_en releases the rings while DQS is
       parked; the burst's first bit is picked by a trained offset. Before a write burst the
       slice drives DQS low for one byte.
     - Covered by the lane bench's rows prbs_read and prbs_bits at every corner (the read burst
       begins 1000001, so bit 0 is the only 1 of its first six bits, and is compared at the
       trained latency), with
       ``tests/test_lane.py`` test_read_compared_at_the_trained_position and
       test_write_strobe_not_parked_for_a_byte_fails. The model's strobe paths of 60, 190 and
       310 ps: ``tests/test_model_read.py`` test_bit_0_lands_where_the_design_puts_it and
       test_unequal_paths_land_one_bit_apart.
   * - R4
     - The self-synchronising checker passes a read slipped by a bit, or an all-zero read,
       so training can centre between two eyes.
     - High
     - Training compares reads with the known burst at a fixed latency after rd_en and takes
       the longest error-free run at least 20 ps wide; no run sets train_fail.
     - Covered by the logic bench's row logic_failures, with the cases two_eyes_first_wider,
       two_eyes_second_wider, no_strobe, slip and all_zero, and by
       ``logic/tests/test_bagsel_prbs.py`` test_training_checker and test_sync_checker (a
       one-bit slip and an all-zero stream), ``logic/tests/test_bagsel_runs.py``
       test_run_tracker (unequal runs in both orders) and ``logic/tests/test_bagsel_ctrl.py``
       test_ctrl (no strobe, a slipped check read).
   * - R5
     - The ZQ comparator's 15 mV offset alone moves the pull-up to 56.9 ohm at ss.
     - High
     - Each decision is taken twice with the comparator's inputs swapped, and the codes are
       averaged; a last half-step trial rounds to the nearer code.
     - Covered by the logic bench's cases zq_offset_ss_plus, zq_offset_ss_minus,
       zq_offset_ff_plus and zq_offset_ff_minus (row logic_failures), and by the pad bench's rows
       ron_pullup and ron_pulldown at every corner, each the worse of +15 and -15 mV of
       comparator offset, which bounds the slicer bench's worst seed (row slicer_offset,
       10.5 mV). ``logic/tests/test_bagsel_zq.py`` test_zq_search and ``tests/test_model_zq.py``
       test_search_with_swapped_decisions_cancels_the_offset.
   * - R6
     - A strobe receiver that compares with the trained VREF gives about 14 ps of duty-cycle
       error when VREF sits 15 mV off the strobe's midpoint.
     - Medium
     - DQS is a differential pair and the receiver compares DQS_t with DQS_c, so VREF takes no
       part in the strobe path. A fixed tap at 75% of vddq, the first fix, was dropped because
       the strobe through the channel sat about 44 mV under it (Design notes, Strobe receiver).
     - Not covered by a row. The receiver bench (``benches/dqs_receiver/sweep.py``, by hand at
       every corner) measures the duty error through the channel with mismatch seeds of both
       signs, and is unmet with mismatch on every amplifier device (Blocks of the slice, Strobe
       receiver duty error, and signoff/pending, dqs_receiver_duty). Its measurement:
       ``tests/test_strobe_path.py`` test_receiver_duty_error_sign_and_size and
       test_seeds_are_fixed_and_of_both_signs. Not covered yet: a lane read with a slicer seed of
       large offset.
   * - R7
     - The late bit also changes at D = T/2, so lock can be declared at half a period.
     - Medium
     - Lock is the first change of late from 1 to 0; the flop samples CK8 delayed by about
       10 ps.
     - Covered by the logic bench's case lock_timeout (row logic_failures), by
       ``logic/tests/test_bagsel_lock.py`` test_lock_detect (a change at T/2 ignored, a line that
       never reaches T) and by ``tests/test_model_dll.py``
       test_late_bit_changes_at_half_a_period_and_near_lock. The half_speed bench at ff starts from a
       preset below T/2 (0.472 T) and prints the cycle of late's fall before the lock (cycle 11 in
       CI on commit 64fcb87), which no row judges. The serializer bench now starts from the line's
       open-loop lock point, where late does not fall, and the lane does not print that cycle.
   * - R8
     - With the pull-down 10% high and slow edges the write eye budget falls under 90 mV.
     - Medium
     - Pad edges of 30 ps or faster (20 to 80%) at ss; the budget uses 0.31 V.
     - Partly covered. The serializer bench prints the pad's 20 to 80% edges into the DRAM's
       termination at every corner (15.6 and 21.2 ps at ss in CI on commit 64fcb87), which no
       row judges. ``tests/test_measure.py`` test_edge_times_read_unequal_rise_and_fall and
       ``tests/test_pad_measure.py`` test_edge_figures_of_known_edges. The lane's rows
       write_eye_slow and eye_agreement compare the model with the measured edges against the
       transistors at every corner. Not covered yet: the model's write eye swept over edges of 25
       to 55 ps and impedance +-10%.
   * - S1
     - The DRAM sends 68 strobe edges (4 of preamble, 64 of burst) and bytes move only as
       whole bytes, so the last four bits of a burst stay in half-filled capture flops when
       no strobe edge follows. A bench whose DQS keeps toggling hides the loss.
     - High
     - Both rings start two positions on, so the preamble completes a byte that is
       discarded, and each byte moves on a delayed copy of its own last strobe edge. The
       bench's DRAM stops DQS after the burst's last edge.
     - Covered by the lane bench's rows prbs_read and prbs_bits at every corner: DQS stops
       after edge 68 and every one of the 64 read bits is compared.
   * - S2
     - The ZQ rows pass whatever zq_replica does, because the model calibrates on the
       driver's own impedance table; a replica reading 15% low would leave the pad near
       57 ohm unseen.
     - High
     - The model takes the ZQ node voltages against code from transistor runs of zq_replica
       with the 240 ohm resistor, at each corner and for both steps; the replica gains a
       half-step leg.
     - Covered by the pad bench's rows ron_pullup, ron_pulldown and return_loss at every
       corner, calibrated on the replica table of its own transistor runs, and by the planted
       fault zq_replica_wrong_ratio, caught by ron_pullup at ss in CI on commit 64fcb87 (64.9
       ohm). ``tests/test_pad_measure.py`` test_an_exact_replica_balances_at_50_ohm and
       test_a_replica_at_the_wrong_ratio_moves_the_driver. At tt and ff the fault moves the
       pull-up to 45.6 and 45.3 ohm, inside the row.
   * - S3
     - Equal inductive and capacitive coupling cancels the far-end crosstalk, so the write
       eye is measured without the 30 mV that the budget counts.
     - Medium
     - The channel uses kL = 0.0664 and kC = 0.05, which give a far-end crosstalk peak of
       0.05 of each aggressor's swing. Aggressors carry their own PRBS from 0.40 ns after
       each ser_clk edge, so their edges both match and oppose DQ's at tt; at ss DQ's edges
       trail them by about 35 ps.
     - Covered by ``tests/test_channel.py`` test_far_end_crosstalk (each aggressor's far-end
       peak at 0.045 to 0.055 of its swing). The lane drives both aggressors on writes and reads.
   * - S4
     - After an idle longer than 1 us at ff_hot the loop capacitor droops by about 60 mV,
       and a wake of 32 word clocks leaves about 55 ps of error, so writes fail with no
       status bit.
     - High
     - The logic counts word clocks in idle; beyond 1 us, wake presets vctrl and runs the
       normal lock step before traffic, keeping every trained code.
     - Covered by the logic bench's case wake_20us (row logic_failures) and
       ``logic/tests/test_wake_burst.py`` test_short_and_long_wake_on_retained_codes. The lane's
       model stage runs the same 20 us wake at every corner and prints lane.model_long_*, which
       no row judges.
   * - T1
     - Before the read preamble the DRAM's driver is off and the termination holds DQS_t and
       DQS_c both at 0.70 V, so the receiver rests where its offset puts it. When that equals
       the first preamble half-cycle, the first edge is lost, one ring runs a count behind the
       other and the bits land two positions apart (b2 b1 b4 b3), which no bit offset or
       rd_phase undoes. The first edge also meets a common-mode drop of about 180 mV.
     - High
     - The DRAM parks the pair (DQS_t low, DQS_c high) for one byte before the toggling
       preamble and after the burst, and rd_en releases the rings while it is parked. The
       receiver must give a clean low output from the parked pair over a common mode of 0.5
       to 0.7 V.
     - Partly covered. The lane bench's rows prbs_read and prbs_bits at every corner read
       through the parked pair with the nominal receiver. The park check:
       ``tests/test_strobe_path.py`` test_park_clean_from_a_high_rest,
       test_park_clean_from_a_low_rest, test_park_with_a_glitch_is_not_clean and
       test_park_catches_a_glitch_while_the_pads_part. Not covered by a row: the receiver bench
       from a 0.70/0.70 V pair with seeds of both offset signs (``benches/dqs_receiver/sweep.py
       --seeds 0,1,2,3,4`` and ``--seeds 324`` by hand at every corner, 24 runs, every one parked
       cleanly, Blocks of the slice, Strobe receiver duty error).
   * - T2
     - Traffic starting 32 word clocks (64 cycles) after wake lets any droop that keeps the
       detector on the right edges fall to about 1 ps at a loop gain of 0.1, so a leaky hold
       cannot fail the model's wake row and its planted fault is not caught.
     - High
     - The wake count is 4 word clocks after reset (at most 32), and the wake row runs with
       that default. The planted fault is a hold that leaves one pump switch on, with the hold
       enable of one side wired with the wrong sense, which takes vctrl to a rail within the
       idle. It acts on the down side and takes the line to its slow end, because a line that
       comes back short still writes without error (Design notes, Wake row blind to a line that
       comes back short).
     - Covered by the lane's model rows wake_errors, wake_read_errors, wake_word_clocks and
       idle_length (the held pump's droop measured at the corner), the hold bench's row
       wake_phase_model at every corner, and the planted fault dll_cp_hold_wrong_sense on that
       row, caught at every corner in CI on commit 64fcb87 (+165 to +412 ps).
       ``tests/test_dll_idle.py`` test_the_hold_fault_applies_and_touches_only_the_down_side,
       ``tests/test_hold_bench.py`` test_bench_catches_a_pump_left_on_in_hold and
       test_a_hold_that_drains_vctrl_leaves_the_line_at_its_slow_end, and
       ``logic/tests/test_wake_burst.py`` test_a_hold_that_lets_the_line_slow_fails_the_burst.
   * - T3
     - At ff, with an ideal code of 34.98 and an offset worth 2.49 codes, the two searches
       give 37 and 32, and their mean of 34.5 cannot be applied by a 6-bit driver. Rounding
       leaves almost a whole step, and a pull-down replica with no half-step leg truncates,
       which together give 12% against the 10% row.
     - Medium
     - The driver and every replica have a half-step leg. The two searches' codes are
       averaged in half steps and applied exactly. The budget is 5% for the pull-up and 8%
       for the pull-down.
     - Covered by the pad bench's rows ron_pullup and ron_pulldown at every corner with +15 and
       -15 mV of comparator offset, the logic bench's cases zq_offset_ss_plus,
       zq_offset_ss_minus, zq_offset_ff_plus and zq_offset_ff_minus (ideal codes 34.45 and 22.60,
       offsets worth more than two codes, row logic_failures), and
       ``logic/tests/test_bagsel_zq.py`` test_zq_search (37 and 32 for 34.98 and 2.49 codes).
   * - T4
     - A preset below T/2 at ff starts at least 500 ps away. At a loop gain of 0.05 an 80 ns
       lock leaves 8.3 ps, of which bit 7 carries 7.2 ps against the DLL's 4 ps share of the
       width budget, and the half band starts 1000 ps away.
     - Medium
     - Loop gain of 0.08 to 0.2 over the whole path from preset. The DLL bench ends on lock
       (within 2 ps for 16 cycles) with a cap of 150 cycles, in both bands, and the line's
       slow end stays under 1.8 T at every corner.
     - Run at every corner by the lane bench (band 0), which locks from preset, starts its halves
       at that lock and prints the static error (within 1.69 ps in CI on commit 64fcb87), and by
       the half_speed bench (band 1), which prints the cycles to lock, the static error and the
       loop gain, judged by no row. The lane prints neither the cycles to lock nor the loop gain,
       and the serializer bench now settles from the line's open-loop lock point, so the band 0
       gain last ran in CI on commit dcda025. The loop gain at ff_hot in band 0, the static error
       at ss and ff_hot in band 1 and the gain in band 1 are unmet (signoff/pending, dll_loop_gain
       and dll_band1_static_error). ``tests/test_dll_measures.py``
       test_lock_index_takes_the_first_full_run and test_loop_gains_of_a_geometric_approach, and
       ``tests/test_dll_settled.py``
       test_analyse_tells_a_loop_settled_outside_the_window_from_a_locked_one. The line's range
       comes from ``make dll-range`` by hand (slow end 1.259 to 1.682 T), outside signoff.
   * - T5
     - The serializer without its look-ahead term is a planted case that is not caught, and
       while it stands in signoff/pending that list can never empty.
     - Medium
     - Not taken. The specification bars a release only while a binding row or an unbuilt
       part is pending, and a listed miss is neither, which its entry states. Keeping it in the
       one list of what is unmet or not caught keeps it in view.
     - No test. The listed miss stands in signoff/pending (fault_serializer_no_lookahead) with
       the planted serializer's widths.
   * - U1
     - The serializer bench ran its 4 Gb/s part after the 8 Gb/s widths. At ff the 4 Gb/s run
       started out of lock and the bench exited non-zero, so signoff took none of its figures
       there, and bit_width_8g, met at ff at 3.18%, went to signoff/pending, where an 8 Gb/s
       regression at ff would have passed CI.
     - High
     - The 4 Gb/s run is a bench of its own (half_speed), and each bench exits non-zero only
       when ngspice fails. bit_width_8g has left signoff/pending.
     - Covered by the serializer bench's row bit_width_8g and the half_speed bench's row
       bit_width_4g at every corner, both met in CI on commit 64fcb87 and neither in
       signoff/pending. ``tests/test_serializer_bench.py``
       test_a_width_that_finds_nothing_leaves_the_lock_standing,
       test_no_lock_gives_no_width_and_exits_cleanly and test_an_ngspice_failure_fails_the_command,
       and ``tests/test_half_speed_bench.py`` test_no_band_1_lock_gives_no_width_and_exits_cleanly
       and test_an_ngspice_failure_fails_the_command.
   * - U2
     - DQ and DQS leave on the same DLL phases, so a line that drifts in idle moves both alike
       and the write stays clean: on the model a droop of 100 mV/us either way writes without
       error, and a line 91 ps short after wake fails only the read-back. The planted hold
       fault was planted only at a release.
     - High
     - Rows for the read-back of the first burst after the idle (wake_read_errors, model), the
       droop over 1 us and the phase error at the first burst (idle_droop and wake_phase,
       transistors, idle bench), and the same phase error from the model's DLL on the pump's
       measured leakage in hold (wake_phase_model, hold bench, no lock from preset). The hold
       fault is aimed at wake_phase_model and runs in CI.
     - Covered by the idle bench's rows idle_droop and wake_phase, the hold bench's row
       wake_phase_model and the lane's row wake_read_errors at every corner, and by the planted
       fault dll_cp_hold_wrong_sense in CI's fault check, caught at every corner in CI on commit
       64fcb87. ``tests/test_idle_bench.py`` test_the_bench_prints_both_rows_and_its_cpu,
       ``tests/test_hold_bench.py`` test_bench_gives_the_model_wake_of_its_measured_figures,
       ``tests/test_model_stage_wake.py`` test_wake_figures_of_both_wakes and
       ``logic/tests/test_wake_burst.py`` test_a_hold_that_lets_the_line_speed_up_fails_the_read_back.
   * - U3
     - In CI on commit ba12798 the 4 Gb/s width run at ff gave no ck0 edge before 5.5 ns and a
       line at 1.64 T, beyond its band 1 slow end, and its cause was recorded as the loop
       pumped away by a lost start. Band 1 at ff locks near ss-cold's dead zone, so a real band
       change might fail the same way.
     - Medium
     - The cause was found: the run's operating point, which held the gearbox's whole cell
       netlist, failed under KLU, and ngspice's transient operating point dropped every .ic, so
       the run started from rest (Design notes, 4 Gb/s width run started from rest at ff). The
       line starts from DC and was not changed. The 4 Gb/s run takes its bytes from the
       gearbox's byte register alone, and every run seeded from a lock checks vctrl and the
       line's bias at its first point, runs once more without KLU where they were lost, and
       otherwise gives no widths and says why.
     - Partly covered. The half_speed bench's row bit_width_4g at every corner (0.85% at ff in CI
       on commit 64fcb87). ``tests/test_half_speed_bench.py``
       test_a_start_lost_to_the_transient_operating_point_is_run_again_without_klu,
       test_width_run_off_its_lock_keeps_its_start_levels and
       test_register_is_the_gearbox_output_stage, and ``tests/test_serializer_bench.py``
       test_start_check_finds_a_run_off_its_lock. Not covered by a row: the band change from a
       locked 8 Gb/s state (``make band-change``), run by hand at ff only (relock in 14 cycles at
       vctrl 0.3384 V) and not at tt, ss or ff_hot.
   * - U4
     - The datasheet disagreed with its runs: it said both that no whole CI had run since
       e943bb7 and that figures came from CI on ba12798, whose values were not kept; it gave
       ff_hot's 4 Gb/s width as a CI figure, the idle run's clock as gated for 1 us where its
       source was held low, and the hold fault as caught at ss by a run that ended in an error.
     - Medium
     - Each CI run's values.csv is kept in doc/results, the results table is built from the
       last one, and each sentence was corrected. Figures of CI on ba12798 are no longer given
       as results.
     - Partly covered. ``tests/test_results_table.py`` test_written_file_matches_the_generator
       checks that the Datasheet's table is the generator's output from the kept values of CI on
       commit 64fcb87. That every other figure names its run is checked by reading alone.
   * - U5
     - One signoff run took about 41000 CPU s (lane 12100, serializer 14000, model 6100, flow
       5800, stretch lane 1250, the rest 1750), so CI took 117 to 147 minutes on 8 cores
       against its limit of 120, and a fault aimed at the model bench or the flow added up to
       an hour.
     - High
     - Runs that feed no row leave signoff for make targets; the model bench folds into the
       lane; each lane half holds only the blocks it exercises; the 4 Gb/s run takes its bytes
       from a register of kit cells; locks that no row judges start from the line's lock point
       found open-loop; the logic keeps asynchronous reset only where needed; the longest runs
       start first. All of these are built. The logic keeps asynchronous reset on 71 flops, which
       left 79 tie cells of 1078, but the flow's cost did not fall (Design notes, Tie cells were
       not the cost).
     - Not met, and no test judges it. CI on a clean clone must take under 60 minutes on 8
       cores with the four faults. CI on commit 64fcb87 took 3895 s (65 minutes) on 8 cores with
       three faults, against 74 minutes in CI on commit dcda025. Its specification check took
       3490 s of wall time for 27,155 CPU s of benches (lane 7670 and the stretch lane 2259, flow
       5575, serializer 4494, half_speed 4196, idle 1823, the rest 1139), and its fault check
       113 s. Open: the lane, serializer, half_speed, idle and flow benches over their budgets, and
       the fourth fault, whose rerun of the flow (4841 CPU s by hand) would add about 40 minutes on
       two cores, so it is built but not planted (signoff/pending, ci_duration, fault_layout,
       flow_cost, lane_cost, serializer_cost, half_speed_cost and idle_cost). Each bench prints its
       CPU seconds: ``tests/test_bench_common.py``
       test_process_cpu_counts_a_finished_child_and_this_process.
   * - V1
     - The budget counted every CPU second on 8 cores, but faults run after the
       specification's check on 2 cores each: about 27000 CPU s with a flow fault of 1500 CPU s
       came to at least 61 minutes.
     - High
     - CI's time is the check's CPU over 8 cores plus the longest fault's over 2 plus the tests
       and the build. The check is budgeted at about 21000 CPU s and the flow at 1200.
     - Not met, and no test judges it. In CI on commit 64fcb87 the check's benches printed 27,155
       CPU s against about 21,000 (31,420 in CI on commit dcda025), and the check took 3490 s of
       wall time, near 27,155 over 8 cores. The three faults' reruns took 113 s, and CI 3895 s
       (65 minutes). The flow took 5575 CPU s against 1200, and with it as a fault CI would be
       near 105 minutes. Open: the check's CPU, the flow's, and the lane, serializer, half_speed
       and idle budgets (Datasheet, CPU cost, and signoff/pending, ci_duration, flow_cost,
       lane_cost, serializer_cost, half_speed_cost and idle_cost).
   * - V2
     - An idle bench with a lock from preset (285 to 541 CPU s) and a transistor idle (260 to
       868) cannot meet 400 CPU s, and a fault aimed at it would add about 24 minutes to CI.
     - High
     - The fault's row moves to a hold bench of the DLL's block runs with no lock (about a
       minute a corner), and the idle bench starts from the line's lock point found open-loop.
     - Partly met, and no test judges the CPU. In CI on commit 64fcb87 the hold bench took 44 to
       61 CPU s a corner, within its 100, and its reruns on the planted hold fault 44 to 63. The
       idle bench took 413 to 537 CPU s (open-loop point 120 to 162, settling 107 to 200, idle
       run 136 to 214), against 539 to 623 in CI on commit dcda025, and stays over its 400 at
       every corner (signoff/pending, idle_cost). Both benches find the line's lock point
       open-loop, and neither locks from preset (Blocks of the slice, DLL idle and wake, and Link
       model, Hold bench).
   * - V3
     - A hold fault that drains vctrl can make the transistor wake raise an error at one
       corner, which voids the row at every corner, and a crash is no catch.
     - High
     - The model's row comes from op and ac runs that always finish, and a bench exits non-zero
       only when ngspice fails.
     - Covered by the planted fault dll_cp_hold_wrong_sense on wake_phase_model, caught at every
       corner in CI on commit 64fcb87, and by ``tests/test_hold_bench.py``
       test_bench_catches_a_pump_left_on_in_hold and ``tests/test_idle_bench.py``
       test_a_broken_hold_still_gives_both_rows. The patched idle bench at ss printed both rows
       and exited 0 by hand.
   * - V4
     - Folding the model into the lane makes one exit code carry fourteen lane rows and five
       model rows, so a long-wake error would again void met rows (U1).
     - Medium
     - The long wake prints its figures and judges nothing, and every bench leaves out a
       figure it cannot measure rather than exiting.
     - Covered by ``tests/test_lane.py`` test_a_failed_wake_leaves_its_figures_out_and_the_lane_runs,
       test_a_closed_eye_leaves_the_agreement_out,
       test_a_model_stage_with_no_codes_prints_what_it_has_and_runs_no_lane and
       test_a_failed_ngspice_run_of_a_half_exits_non_zero, ``tests/test_model_stage_wake.py``
       test_run_with_a_failed_long_wake_keeps_the_rest, ``tests/test_pad_measure.py``
       test_a_measurement_that_finds_nothing_leaves_its_figure_out_and_a_failed_run_ends_the_bench
       and ``tests/test_slicer_bench.py`` test_a_seed_that_finds_no_offset_is_left_out_and_counted.
   * - V5
     - The lane called the model stage with one wake flag, which also ran the transistor DLL
       idle, 260 to 868 CPU s a corner.
     - Medium
     - The model's wakes and the transistor idle are apart, and only the idle bench runs the
       latter.
     - Covered by ``tests/test_model_stage_wake.py``
       test_run_with_wakes_gives_their_figures_and_no_transistor_run. In CI on commit 64fcb87 the
       model stage's two wakes took 6.0 to 8.4 CPU s a corner. The lane's own budget of 1800 CPU s
       is unmet at 1840 to 2046 (signoff/pending, lane_cost).
