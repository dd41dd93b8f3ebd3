Design review
=============

The plan was reviewed before design work started, by reading and arithmetic, with concrete failing
cases worked through it. A second reading of the plan against the specification added four cases
(S1 to S4). The changes made after the first transistor lane were reviewed in the same way and
added five more (T1 to T5). Each finding below keeps its failing case, its severity, the fix, and
the test or run that covers it. Where the part that covers a finding is not built yet, the finding
is open and has a row in ``signoff/pending``.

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
     - DLL bench (``benches/dll_lock.py``, schematic) at every corner in the 8 Gb/s band:
       lock from preset within 100 cycles, and settling within 4 ps from D = T - 40 ps and
       T + 40 ps within 50. From presets of 0.661, 0.589, 0.489 and 0.433 T it locks in 58
       (ss), 35 (tt), 29 (ff) and 76 (ff_hot) cycles. It settles from T - 40 ps in 28, 16, 13
       and 37 cycles and from T + 40 ps in 23, 18, 14 and 23. In the 500 MHz band, run by hand
       (``--band 1``), it locks from preset in 20 (tt) and 14 (ff) cycles and settles outside the
       2 ps window in 47 (ss) and 41 (ff_hot), which T4 gives as unmet. The idle bench
       (``benches/dll_lock.py --idle``, schematic, by hand at ss and ff_hot) gates the clock and
       holds the pump for 1 us: the detector rearms on the right edges, the first cycles after
       wake start 2.4 to 5.9 ps early, the loop takes that back from cycle 3, and at the burst
       (cycle 8) the error lies 0.17 ps (ss) and 1.10 ps (ff_hot) from the static error. No
       wake started 5 ps late was run on transistors. On the model, wakes with forced droops of
       +-20 and +-100 mV/us (+-11.6 and +-58 ps at the burst) write and read without error.
   * - R2
     - Non-overlapping predrivers delay only the pull-down's turn-on, so every isolated 0 is
       short at the pad.
     - High
     - Matched predrivers give the pull-down's turn-on and turn-off the same delay; any
       non-overlap delays only the pull-up's turn-on.
     - Serializer bench (``benches/serializer_bench.py --corner C``, schematic): widths of every
       bit of 010, 101, isolated and PRBS patterns at the driver input and at the pad, into the
       DRAM's 48 ohm termination, at every corner. The worst is 6.11% of a UI at ss, an isolated
       zero 7.64 ps long at the pad, and 2.98 to 3.33% at the other corners. At 4 Gb/s, after a
       band change from the 8 Gb/s lock, the worst is 2.59% of the 250 ps UI at ss and 1.26% at
       ff_hot (schematic, by hand). The ss figure comes from the width run made again after its
       run end was mended, not from one whole bench command. In CI on ba12798 tt gave 0.62%, and at
       ff the 4 Gb/s run started out of lock and gave no width, which is open (signoff/pending,
       bit_width_4g).
   * - R3
     - The strobe path's own delay exceeds half a UI at ss, so with a static preamble bit 0
       of a read has no strobe edge and every word shifts by a bit.
     - High
     - The DRAM sends two toggling preamble cycles; rd_en releases the rings while DQS is
       parked; the burst's first bit is picked by a trained offset. Before a write burst the
       slice drives DQS low for one byte.
     - Lane bench: the read burst starts with the PRBS6 phase 100000 and is compared at a
       latency fixed by the design's timing after rd_en, so a slip by one bit fails the
       compare. At tt and ss the lane reads the burst without error with the codes that the
       logic found on the model, read latency 6 and bit offset 5 at both (runs full_tt and
       full_ss, schematic). The model cases with strobe delays of 60, 190 and 310 ps are open
       with the model.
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
       at every corner with +15 and -15 mV (T3). The slicer bench's worst of 30 seeds is
       10.3 to 10.5 mV at every corner (``benches/slicer_bench.py``, schematic), so the
       pad bench's 15 mV bounds it.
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
     - Serializer bench (``benches/serializer_bench.py --corner C``, schematic) prints the pad's
       20 to 80% edges into the DRAM's termination through the channel at every corner:
       15.6 ps rising and 21.2 ps falling at ss, and at most 13.2 and 17.7 ps at the other
       corners. The model's sweep of edges and impedance is open with the model.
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
       fails the impedance and return-loss rows at ss. At tt and ff it moves the pull-up to
       45.6 and 45.3 ohm, inside the row, and is not caught there.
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
       code kept and the first burst read back right. The model's long wake (20 us) on the
       parameter sets of CI's run on commit e943bb7 at every corner, with the droop that the
       charge-pump bench measured at each: long_wake set, every code kept, 0 write and 0 read
       errors, and the burst 104 (tt), 107 (ss), 99 (ff) and 111 (ff_hot) word clocks after the
       wake (model and RTL). The model bench at ss gives the same (107 word clocks). On
       transistors 1 us of hold moves vctrl by +0.325 mV at ff_hot (idle bench, schematic).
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
       0 errors at tt and ss, 128 bits compared in each run (runs full_tt and full_ss of
       ``benches/lane.py``, schematic), and signoff runs the lane at every corner.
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
     - The model's wake row at every corner, on the parameter sets of CI's run on commit
       e943bb7 with the droop that ``dll_lock.hold_droop`` measured there: 0 write and 0 read
       errors, 6 word clocks to the burst and a phase error within 0.09 ps (model and RTL). The
       model bench at ss, run by hand with a droop of -0.066 mV/us, gives the same, with
       wake_phase_error_transistor_ps -0.13 ps. In the transistor idle bench
       (``benches/dll_lock.py --no-wake --idle``, schematic, by hand) 1 us of hold moves vctrl
       by +0.079 mV at ss and +0.325 mV at ff_hot, and the error at the burst lies -0.17 and
       -1.10 ps from the static error. The planted fault
       ``tests/faults/dll_cp_hold_wrong_sense.patch`` stands in the sign-off configuration as
       the [[fault]] dll_cp_hold_wrong_sense, which must fail wake_errors, planted at a release
       only (release = true), because its row runs the whole model bench again at four corners
       after the specification's check, about 45 minutes that CI does not have. On a patched copy at
       ss it locks as the design does (51 cycles, +0.055 ps) and its held pump droops at
       -45,550 mV/us, against -0.066 mV/us. The model bench on that copy at ss
       (``benches/lane.py --stage model --corner ss``) gave wake_errors = 38 of 64 bits at the
       DRAM, 8 read-back errors and a model phase error of +167 ps at the burst, with the
       long wake's relock error-free. That run ended with an error from the transistor idle,
       whose stop was too short for a line beyond 2 T (Design notes, Idle run too short for a
       line at its slow end); the idle was mended after it. CI's fault check does not plant it
       (signoff/pending, fault_dll_cp_hold_wrong_sense). The register block holds the wake count (reset 4, 2 to 32).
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
       from the logic on the model): the same codes with both signs, pull-up 49.71 to 50.02
       ohm and pull-down 49.33 to 49.78 ohm. Logic bench cases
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
     - DLL bench at every corner in the 8 Gb/s band (schematic): cycles to lock from preset
       58 (ss), 35 (tt), 29 (ff) and 76 (ff_hot), static error -0.97, +0.76, +1.01 and
       -1.69 ps. The loop gain stays within 0.081 to 0.198 except at ff_hot, whose lowest
       cycle gives 0.073, which is unmet (Design notes, DLL loop gain at ff_hot). The slow end
       is 1.26 to 1.68 T in the 8 Gb/s band. The lane starts vctrl at this bench's lock. In the
       4 Gb/s band, run by hand at every corner (``--band 1``, schematic), the line spans 0.41 to
       0.61 T at its fast end and 1.249 to 1.668 T at its slow end. The loop locks from preset in
       20 (tt) and 14 (ff) cycles at -0.44 and -0.09 ps, and at ss and ff_hot it settles in 47 and
       41 cycles at -4.42 and -3.96 ps, outside the 2 ps window and the 3 ps limit. Its gain is
       0.174 to 0.192 (ss), 0.279 to 0.318 (tt), 0.403 to 0.456 (ff) and 0.152 to 0.294
       (ff_hot). The static error at ss and ff_hot and the gain at tt, ff and ff_hot are unmet,
       and no fix was attempted (Design notes, DLL in the 4 Gb/s band).
   * - T5
     - The serializer without its look-ahead term is a planted case that is not caught, and
       while it stands in signoff/pending that list can never empty.
     - Medium
     - Not taken. The specification bars a release only while a binding row or an unbuilt
       part is pending, and a listed miss is neither, which its entry states. Keeping it in the
       one list of what is unmet or not caught keeps it in view.
     - signoff/pending (fault_serializer_no_lookahead), with the planted serializer's widths
