Design review
=============

The plan was reviewed before design work started, by reading and arithmetic, with concrete failing
cases worked through it. A second reading of the plan against the specification added four cases
(S1 to S4). The changes made after the first transistor lane were reviewed in the same way and
added five more (T1 to T5). After the third landing the half-speed, idle and wake work and the
cost of the sign-off run were reviewed, with the tt lane, the model bench at ss and the serializer
bench at ff run again, which added U1 to U5, and a reading of the changed plan added V1 to V5.
Each finding below keeps its failing case, its severity, the fix, and the test or run that covers
it. Where the part that covers a finding is not built yet, the finding is open and has a row in
``signoff/pending``.

The benches split in this revision (serializer, half_speed, idle and hold, and the lane with the
model's rows) ran in CI for the first time on commit dcda025, which met every binding row at
every corner and caught the hold fault at every corner (Datasheet, Results). A figure below that
names no CI run was run by hand, and the Datasheet gives each with its command.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A phase detector armed on CK8 pairs the wrong edges: from preset it stays pinned at
       minimum delay, and after a wake at D = T + 5 ps it runs to maximum delay.
     - High
     - The detector arms on the first CK4 rising edge after reset or wake, so that each CK8
       edge meets the CK0 edge one period after its launch for any D below 2 T. The charge
       pump holds until armed.
     - Lock from preset in the lane and serializer benches at every corner, and in band 1 in the
       half_speed bench, under signoff. In CI on commit e943bb7 the loop locked from preset in
       58 (ss), 35 (tt), 29 (ff) and 76 (ff_hot) cycles, and settled within 4 ps from
       T - 40 ps in 28, 16, 13 and 37 cycles and from T + 40 ps in 23, 18, 14 and 23
       (schematic). The wakes from T +- 40 ps have since left signoff for ``make
       serializer-timing`` and ``make dll-lock``, so no CI run covers them after e943bb7. In
       band 1 the half_speed bench locks from preset in 20 (tt) and 14 (ff) cycles and settles
       outside the 2 ps window at ss and ff_hot, which T4 gives as unmet. The idle bench
       (idle_droop, wake_phase) runs at every corner under signoff: after 1 us of idle the
       detector rearms on the right edges, and at the burst the error lies -0.727 to +0.393 ps
       from the static error (schematic). No wake started 5 ps late was run on transistors. Not
       covered: after a wake with vctrl drained to 0 at tt or ss, the first launch from rest
       dies in the line and the detector, armed on its ck4, would pair a later launch's ck8
       (Design notes, First pulse from rest lost at the slow end). That case was not simulated.
       Normal operation locks at 0.24 to 0.39 V.
   * - R2
     - Non-overlapping predrivers delay only the pull-down's turn-on, so every isolated 0 is
       short at the pad.
     - High
     - Matched predrivers give the pull-down's turn-on and turn-off the same delay; any
       non-overlap delays only the pull-up's turn-on.
     - Serializer bench (row bit_width_8g) and half_speed bench (row bit_width_4g) at every
       corner under signoff, each measuring every bit of 010, 101, isolated and PRBS patterns at
       the driver input and at the pad, into the DRAM's 48 ohm termination (schematic). In CI
       on commit e943bb7 the 8 Gb/s worst was 6.11% of a UI at ss, an isolated zero 7.64 ps long
       at the pad, and 2.98 to 3.33% at the other corners. On the present benches by hand, the
       8 Gb/s worst is 3.18% at ff, and the 4 Gb/s worst is 0.60% (tt), 2.60% (ss), 0.85% (ff)
       and 1.27% (ff_hot) of the 250 ps UI.
   * - R3
     - The strobe path's own delay exceeds half a UI at ss, so with a static preamble bit 0
       of a read has no strobe edge and every word shifts by a bit.
     - High
     - The DRAM sends two toggling preamble cycles; rd_en releases the rings while DQS is
       parked; the burst's first bit is picked by a trained offset. Before a write burst the
       slice drives DQS low for one byte.
     - Lane bench at every corner under signoff: the read burst starts with the PRBS6 phase
       100000 and is compared at a latency fixed by the design's timing after rd_en, so a slip
       by one bit fails the compare. In CI on commit e943bb7 the lane read every bit right at
       every corner with the codes that the logic found on the model, and by hand on the
       present lane bench at tt, at read latency 6 and bit offset 5 (schematic). tests/test_lane.py refuses a read compared at the wrong
       position. The model cases with strobe delays of 60, 190 and 310 ps are open with the
       model.
   * - R4
     - The self-synchronising checker passes a read slipped by a bit, or an all-zero read,
       so training can centre between two eyes.
     - High
     - Training compares reads with the known burst at a fixed latency after rd_en and takes
       the longest error-free run at least 20 ps wide; no run sets train_fail.
     - Logic bench on the model: two_eyes_first_wider and two_eyes_second_wider (delay
       tables that span two eyes with runs of unequal width, the longer run taken),
       no_strobe (train_fail with the reset codes), slip and all_zero (the check read is
       refused while the self-synchronising checker counts 0). The checkers' unit tests
       cover a one-bit slip and an all-zero stream. The lane bench compares at a fixed
       latency too (R3).
   * - R5
     - The ZQ comparator's 15 mV offset alone moves the pull-up to 56.9 ohm at ss.
     - High
     - Each decision is taken twice with the comparator's inputs swapped, and the codes are
       averaged; a last half-step trial rounds to the nearer code.
     - Logic bench cases zq_offset_ss_plus, zq_offset_ss_minus, zq_offset_ff_plus and
       zq_offset_ff_minus (+-15 mV of comparator offset at ss and ff), and the pad bench
       at every corner with +15 and -15 mV (T3). In CI on commit e943bb7 the slicer bench's
       worst of 30 seeds was 10.3 to 10.5 mV at every corner (schematic), so the pad bench's
       15 mV bounds it.
   * - R6
     - A strobe receiver that compares with the trained VREF gives about 14 ps of duty-cycle
       error when VREF sits 15 mV off the strobe's midpoint.
     - Medium
     - DQS is a differential pair and the receiver compares DQS_t with DQS_c, so VREF takes no
       part in the strobe path. A fixed tap at 75% of vddq, the first fix, was dropped because
       the strobe through the channel sat about 44 mV under it (Design notes, Strobe receiver).
     - Receiver bench (``benches/dqs_receiver/sweep.py``, schematic) with the pair through the
       channel at every corner: duty error -0.44 to +0.15 ps matched and within 2.94 ps with
       mismatch seeds of both signs on the input pair. With mismatch on every amplifier device
       it reaches +5.52 and -7.03 ps at ss, which is unmet (Design notes, Strobe receiver, Duty
       error with mismatch on every amplifier device) and listed in signoff/pending
       (dqs_receiver_duty).
   * - R7
     - The late bit also changes at D = T/2, so lock can be declared at half a period.
     - Medium
     - Lock is the first change of late from 1 to 0; the flop samples CK8 delayed by about
       10 ps.
     - Logic bench case lock_timeout (a line at ff whose slow end stays short of T, preset
       below T/2) times out without a lock, and the lock detector's unit tests ignore the rise
       at T/2. In the DLL bench late falls 9.8 to 19.5 ps before lock at every corner, and
       at ff from a preset of 0.489 T. In the 4 Gb/s band (by hand) late falls in cycle 23 (ss),
       15 (tt), 11 (ff) and 26 (ff_hot), before the loop locks or settles in 47, 20, 14 and 41.
   * - R8
     - With the pull-down 10% high and slow edges the write eye budget falls under 90 mV.
     - Medium
     - Pad edges of 30 ps or faster (20 to 80%) at ss; the budget uses 0.31 V.
     - The serializer bench prints the pad's 20 to 80% edges into the DRAM's termination
       through the channel at every corner. In CI on commit e943bb7 they were 15.6 ps rising
       and 21.2 ps falling at ss, and at most 13.2 and 17.7 ps at the other corners
       (schematic). The model's sweep of edges and impedance is open with the model.
   * - S1
     - The DRAM sends 68 strobe edges (4 of preamble, 64 of burst) and bytes move only as
       whole bytes, so the last four bits of a burst stay in half-filled capture flops when
       no strobe edge follows. A bench whose DQS keeps toggling hides the loss.
     - High
     - Both rings start two positions on, so the preamble completes a byte that is
       discarded, and each byte moves on a delayed copy of its own last strobe edge. The
       bench's DRAM stops DQS after the burst's last edge.
     - Lane bench: DQS stops after edge 68 and every one of the 64 read bits is compared.
   * - S2
     - The ZQ rows pass whatever zq_replica does, because the model calibrates on the
       driver's own impedance table; a replica reading 15% low would leave the pad near
       57 ohm unseen.
     - High
     - The model takes the ZQ node voltages against code from transistor runs of zq_replica
       with the 240 ohm resistor, at each corner and for both steps; the replica gains a
       half-step leg.
     - The pad bench calibrates on the replica table that its transistor runs of zq_replica
       give with 240 ohm at that corner, in both steps, and the replica alone balances at
       49.99 to 50.02 ohm of driver impedance. The planted replica with the wrong fin ratio
       (the [[fault]] zq_replica_wrong_ratio) fails the impedance and return-loss rows at ss,
       and CI on commit e943bb7 caught it on ron_pullup (64.9 ohm). At tt and ff it moves the
       pull-up to 45.6 and 45.3 ohm, inside the row, and is not caught there.
   * - S3
     - Equal inductive and capacitive coupling cancels the far-end crosstalk, so the write
       eye is measured without the 30 mV that the budget counts.
     - Medium
     - The channel uses kL = 0.0664 and kC = 0.05, which give a far-end crosstalk peak of
       0.05 of each aggressor's swing. Aggressors travel with DQ and carry their own PRBS,
       so their edges both match and oppose DQ's.
     - tests/test_channel.py checks each aggressor's far-end peak at 0.045 to 0.055 of its
       swing; the lane drives both aggressors on writes and reads.
   * - S4
     - After an idle longer than 1 us at ff_hot the loop capacitor droops by about 60 mV,
       and a wake of 32 word clocks leaves about 55 ps of error, so writes fail with no
       status bit.
     - High
     - The logic counts word clocks in idle; beyond 1 us, wake presets vctrl and runs the
       normal lock step before traffic, keeping every trained code.
     - Logic bench case wake_20us (ss, idle of 10000 word clocks): long_wake, relock, every
       code kept and the first burst read back right. The lane's model stage runs the same
       20 us wake at every corner under signoff and prints its figures as lane.model_long_*,
       which no row judges. By hand at tt it gives 0 write and 0 read errors and the burst
       104 word clocks after the wake, relocked, with every code kept (model and RTL). On the
       parameter sets of CI on commit e943bb7 the long wake gave the burst 104 (tt), 107 (ss),
       99 (ff) and 111 (ff_hot) word clocks after the wake, error-free.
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
     - Receiver bench (``benches/dqs_receiver/sweep.py --seeds 0,1,2,3,4`` and ``--seeds 324``,
       schematic) at every corner, from a 0.70/0.70 V pair into the parked pair, ten toggles
       and a second park. The seeds give pair offsets of -0.60 mV (1 and 4), -5.28 mV (324),
       +0.89 mV (2) and +5.75 mV (3). All 24 runs park cleanly. The output rested high at the
       start in 11 of them and fell exactly once as the pads parted, stayed under 40 uV while
       parked, and gave one edge for each toggle. The duty error is within 2.94 ps. The first
       rise after the park comes 4.6 to 6.3 ps later than the steady ones, so the first
       preamble cycle carries up to 9.2 ps (ff_hot, seed 324). The lane reads its burst with
       0 errors at every corner in CI on commit e943bb7, 128 bits compared at each, and signoff
       runs the lane at every corner.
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
       comes back short). The register block holds the wake count (reset 4, 2 to 32).
     - The rows of U2 at every corner under signoff: the lane's model wake rows, the idle
       bench and the hold bench. By hand the lane's model stage at tt gives 0 write and 0 read
       errors 6 word clocks after wake, the idle bench a droop of +0.029 to +0.325 mV and a
       phase error of -0.727 to +0.393 ps, and the hold bench a model phase error of -0.193 to
       +0.082 ps at the four corners (Datasheet, Results). The planted fault
       ``tests/faults/dll_cp_hold_wrong_sense.patch`` is the [[fault]] dll_cp_hold_wrong_sense,
       which must fail wake_phase_model and runs in CI's fault check. By hand on a patched copy
       the hold bench read droops of -37,240 to -61,009 mV/us and model phase errors of +165 to
       +1099 ps at the four corners (V3), before the line's open-loop reading was mended. In
       CI on commit dcda025 it was caught at every corner, at +371, +412, +206 and +165 ps at
       tt, ss, ff and ff_hot.
       tests/test_dll_idle.py checks that the patch applies and changes only the down side's
       devices.
   * - T3
     - At ff, with an ideal code of 34.98 and an offset worth 2.49 codes, the two searches
       give 37 and 32, and their mean of 34.5 cannot be applied by a 6-bit driver. Rounding
       leaves almost a whole step, and a pull-down replica with no half-step leg truncates,
       which together give 12% against the 10% row.
     - Medium
     - The driver and every replica have a half-step leg. The two searches' codes are
       averaged in half steps and applied exactly. The budget is 5% for the pull-up and 8%
       for the pull-down.
     - Pad bench at every corner with +15 and -15 mV of comparator offset (schematic, codes
       from the logic on the model). In CI on commit e943bb7 it gave the same codes with both
       signs, pull-up 49.71 to 50.02 ohm and pull-down 49.33 to 49.78 ohm. Logic bench cases
       ``tests/cases/logic_zq_offset_ss_plus.json``, ``logic_zq_offset_ss_minus.json``,
       ``logic_zq_offset_ff_plus.json`` and ``logic_zq_offset_ff_minus.json``: offsets worth
       more than two codes (pull-up passes 38 and 31 at ss, 25 and 21 at ff) with ideal codes
       near half a step (34.45 and 22.60), each result within 0.55 codes of the ideal (0.05
       and 0.40 codes).
   * - T4
     - A preset below T/2 at ff starts at least 500 ps away. At a loop gain of 0.05 an 80 ns
       lock leaves 8.3 ps, of which bit 7 carries 7.2 ps against the DLL's 4 ps share of the
       width budget, and the half band starts 1000 ps away.
     - Medium
     - Loop gain of 0.08 to 0.2 over the whole path from preset. The DLL bench ends on lock
       (within 2 ps for 16 cycles) with a cap of 150 cycles, in both bands, and the line's
       slow end stays under 1.8 T at every corner.
     - In CI on commit e943bb7 the loop locked from preset in 58 (ss), 35 (tt), 29 (ff) and 76
       (ff_hot) cycles at -0.97, +0.76, +1.01 and -1.69 ps. The loop gain stays within 0.081
       to 0.198 except at ff_hot, whose lowest cycle gives 0.073, which is unmet (Design notes,
       DLL loop gain at ff_hot). The lane locks from preset and starts its halves at that lock.
       The line's range, read by following each ck8 edge back phase by phase (``make
       dll-range`` at every corner, schematic), reaches 1.259 to 1.682 T at its slow end in
       band 0 and 1.249 to 1.668 T in band 1. In band 1 the half_speed bench locks from preset
       at every corner under signoff. By hand it locks in 20 (tt) and 14 (ff) cycles at -0.44
       and -0.09 ps, and at ss and ff_hot it settles at -4.42 and -3.96 ps, outside the 2 ps
       window and the 3 ps limit. Its gain, from the DLL bench in band 1, is 0.174 to 0.192
       (ss), 0.279 to 0.318 (tt), 0.403 to 0.456 (ff) and 0.152 to 0.294 (ff_hot). The static
       error at ss and ff_hot and the gain at tt, ff and ff_hot are unmet, and no fix was
       attempted (Design notes, DLL in the 4 Gb/s band).
   * - T5
     - The serializer without its look-ahead term is a planted case that is not caught, and
       while it stands in signoff/pending that list can never empty.
     - Medium
     - Not taken. The specification bars a release only while a binding row or an unbuilt
       part is pending, and a listed miss is neither, which its entry states. Keeping it in the
       one list of what is unmet or not caught keeps it in view.
     - signoff/pending (fault_serializer_no_lookahead), with the planted serializer's widths
   * - U1
     - The serializer bench ran its 4 Gb/s part after the 8 Gb/s widths. At ff the 4 Gb/s run
       started out of lock and the bench exited non-zero, so signoff took none of its figures
       there, and bit_width_8g, met at ff at 3.18%, went to signoff/pending, where an 8 Gb/s
       regression at ff would have passed CI.
     - High
     - The 4 Gb/s run is a bench of its own (half_speed), and each bench exits non-zero only
       when ngspice fails. bit_width_8g has left signoff/pending.
     - Signoff's serializer and half_speed benches at every corner, neither row in
       signoff/pending. tests/test_serializer_bench.py and tests/test_half_speed_bench.py: a
       width run that finds nothing leaves the lock's figures standing, no lock gives no width
       and exits 0, and an ngspice failure fails the command. By hand the serializer bench at ff
       gives 3.18% and the half_speed bench 0.60 to 2.60% at the four corners.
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
     - Signoff's idle and hold benches and the lane's model wake rows at every corner, and the
       [[fault]] dll_cp_hold_wrong_sense in CI's fault check, caught at every corner in CI on
       commit dcda025.
       tests/test_idle_bench.py, tests/test_hold_bench.py (among them a pump left on in hold,
       which the bench must catch) and tests/test_model_stage_wake.py. By hand every row is met
       at every corner (Datasheet, Results, Figures run by hand), and the patched copy fails
       wake_phase_model at every corner (T2).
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
     - Signoff's half_speed bench at every corner. tests/test_half_speed_bench.py (a start lost
       to the transient operating point is run again without KLU, a run off its lock keeps its
       start levels, the register is the gearbox's output stage) and
       tests/test_serializer_bench.py (the start check finds a run off its lock). The band
       change from a locked 8 Gb/s state at ff (``make band-change CORNER=ff``, by hand)
       relocks in band 1 in 14 cycles at vctrl 0.3384 V, above ss-cold's dead zone, and gives
       0.85%. The band change at the other corners was not run.
   * - U4
     - The datasheet disagreed with its runs: it said both that no whole CI had run since
       e943bb7 and that figures came from CI on ba12798, whose values were not kept; it gave
       ff_hot's 4 Gb/s width as a CI figure, the idle run's clock as gated for 1 us where its
       source was held low, and the hold fault as caught at ss by a run that ended in an error.
     - Medium
     - Each CI run's values.csv is kept in doc/results, the results table is built from the
       last one, and each sentence was corrected. Figures of CI on ba12798 are no longer given
       as results.
     - doc/results_table.py builds the table from the kept values of CI on commit dcda025, and
       tests/test_results_table.py checks that the committed table matches its generator.
       Every figure in the Datasheet names its run.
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
       start first. Of these the lane halves and the serializer bench's open-loop start are
       not built (signoff/pending, lane_cost and serializer_cost), and the logic's asynchronous
       reset is unchanged (Design notes, Slow detailed routing).
     - CI on a clean clone of the commit that lands, under 60 minutes on 8 cores with the four
       faults, each bench printing its CPU seconds. Not met by this revision: CI on commit
       dcda025 took 74 minutes on 8 cores for 31,420 CPU s of benches, and the fourth fault is
       not built (signoff/pending, ci_duration and fault_layout). The specification's aim of
       30 minutes stays open.
   * - V1
     - The budget counted every CPU second on 8 cores, but faults run after the
       specification's check on 2 cores each: about 27000 CPU s with a flow fault of 1500 CPU s
       came to at least 61 minutes.
     - High
     - CI's time is the check's CPU over 8 cores plus the longest fault's over 2 plus the tests
       and the build. The check is budgeted at about 21000 CPU s and the flow at 1200.
     - CI on a clean clone of the commit that lands, under 60 minutes on 8 cores with the four
       faults, and each bench's CPU against its budget (Datasheet, CPU cost). Not met by this
       revision: CI on commit dcda025 took 74 minutes on 8 cores, the fourth fault is not
       built, and the lane, serializer, half_speed and idle benches were over their budgets in
       that run (signoff/pending, ci_duration, fault_layout, lane_cost, serializer_cost,
       half_speed_cost and idle_cost).
   * - V2
     - An idle bench with a lock from preset (285 to 541 CPU s) and a transistor idle (260 to
       868) cannot meet 400 CPU s, and a fault aimed at it would add about 24 minutes to CI.
     - High
     - The fault's row moves to a hold bench of the DLL's block runs with no lock (about a
       minute a corner), and the idle bench starts from the line's lock point found open-loop.
     - Both benches' CPU at every corner. In CI on commit dcda025 the hold bench took 59 to 97
       CPU s, within its 100, and the idle bench 539 to 623 CPU s, over its 400 at every corner
       (signoff/pending, idle_cost). The hold fault's reruns took 48 to 89 CPU s a corner, and
       the fault check 142 s of wall time. tests/test_idle_bench.py checks the decks' starting
       points.
   * - V3
     - A hold fault that drains vctrl can make the transistor wake raise an error at one
       corner, which voids the row at every corner, and a crash is no catch.
     - High
     - The model's row comes from op and ac runs that always finish, and a bench exits non-zero
       only when ngspice fails.
     - The patched copy run by hand at every corner: the hold bench printed wake_phase_model
       outside +-5 ps at each, and the idle bench at ss printed both rows and exited 0.
       tests/test_hold_bench.py (a pump left on in hold is caught) and tests/test_idle_bench.py
       (a broken hold still gives both rows).
   * - V4
     - Folding the model into the lane makes one exit code carry fourteen lane rows and five
       model rows, so a long-wake error would again void met rows (U1).
     - Medium
     - The long wake prints its figures and judges nothing, and every bench leaves out a
       figure it cannot measure rather than exiting.
     - Signoff's lane at every corner. tests/test_lane.py (a failed wake leaves its figures out
       and the lane runs, a closed eye leaves the agreement out, a model stage with no codes
       prints what it has, a failed ngspice run of a half exits non-zero) and
       tests/test_model_stage_wake.py. The pad and slicer benches follow the same rule
       (tests/test_pad_measure.py, tests/test_slicer_bench.py).
   * - V5
     - The lane called the model stage with one wake flag, which also ran the transistor DLL
       idle, 260 to 868 CPU s a corner.
     - Medium
     - The model's wakes and the transistor idle are apart, and only the idle bench runs the
       latter.
     - The lane's CPU at every corner in CI (Datasheet, CPU cost). In CI on commit dcda025 the
       lane took 2764 to 3014 CPU s a corner, of which the model stage 665 to 833 and its two
       wakes 5 to 8, against the plan's 1800 (signoff/pending, lane_cost). tests/test_model_stage_wake.py checks that the wakes run
       no transistor simulation.
