Design review
=============

The plan was reviewed before design work started, by reading and arithmetic, with concrete failing
cases worked through it. A second reading of the plan against the specification added four cases
(S1 to S4). Each finding below keeps its failing case, its severity, the fix, and the test or run
that covers it. Where the part that covers a finding is not built yet, the finding is open and has
a row in ``signoff/pending``.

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
     - Serializer bench, every corner: the DLL locks from preset and restarts at
       D = T - 40 ps and T + 40 ps, printing the cycles to settle within 4 ps. tt and ff
       settle from all three starts; at ss and ff_hot the loop keeps a static error of
       -9.9 and -4.9 ps and never settles within 4 ps, which is open (signoff/pending,
       dll_static_error). The 500 MHz band and the T +- 5 ps starts are open with the
       model's wake row.
   * - R2
     - Non-overlapping predrivers delay only the pull-down's turn-on, so every isolated 0 is
       short at the pad.
     - High
     - Matched predrivers give the pull-down's turn-on and turn-off the same delay; any
       non-overlap delays only the pull-up's turn-on.
     - Serializer bench: widths of every bit of 010, 101, isolated and PRBS patterns at the
       driver input and at the pad, into the DRAM's 48 ohm termination, at every corner
       (worst 7.76% of a UI, at ss). The 4 Gb/s mode is open.
   * - R3
     - The strobe path's own delay exceeds half a UI at ss, so with a static preamble bit 0
       of a read has no strobe edge and every word shifts by a bit.
     - High
     - The DRAM sends two toggling preamble cycles; rd_en releases the rings while DQS is
       parked; the burst's first bit is picked by a trained offset. Before a write burst the
       slice drives DQS low for one byte.
     - Lane bench: the read burst starts with the PRBS6 phase 100000 and is compared at a
       latency fixed by the design's timing after rd_en, so a slip by one bit fails the
       compare. At ss the lane stops in its strobe-code search (open). The model cases with
       strobe delays of 60, 190 and 310 ps are open with the model.
   * - R4
     - The self-synchronising checker passes a read slipped by a bit, or an all-zero read,
       so training can centre between two eyes.
     - High
     - Training compares reads with the known burst at a fixed latency after rd_en and takes
       the longest error-free run at least 20 ps wide; no run sets train_fail.
     - Open: the logic and its bench are not built. The lane bench already compares at a
       fixed latency (R3).
   * - R5
     - The ZQ comparator's 15 mV offset alone moves the pull-up to 56.9 ohm at ss.
     - High
     - Each decision is taken twice with the comparator's inputs swapped, and the codes are
       averaged; a last half-step trial rounds to the nearer code.
     - Open: ZQ calibration, zq_replica and the pad bench are not built.
   * - R6
     - A strobe receiver that compares with the trained VREF gives about 14 ps of duty-cycle
       error when VREF sits 15 mV off the strobe's midpoint.
     - Medium
     - The DQS receiver compares with its own fixed tap at 75% of vddq.
     - The receiver is wired to the ladder's 75% tap in the lane, and the lane prints the
       strobe path's duty-cycle error. Through the channel the strobe's middle sits about
       44 mV under the tap, and the slicers' clocks carry about 21 ps of duty-cycle error at
       tt: open (signoff/pending, dqs_receiver_duty), with the +-15 mV bench at ss.
   * - R7
     - The late bit also changes at D = T/2, so lock can be declared at half a period.
     - Medium
     - Lock is the first change of late from 1 to 0; the flop samples CK8 delayed by about
       10 ps.
     - The lock flop is built into dll_pd; the logic's lock step and its time-out case are
       open with the logic.
   * - R8
     - With the pull-down 10% high and slow edges the write eye budget falls under 90 mV.
     - Medium
     - Pad edges of 30 ps or faster (20 to 80%) at ss; the budget uses 0.31 V.
     - Serializer bench prints the pad's 20 to 80% edges at every corner: 15.8 ps rising
       and 16.6 ps falling at ss. The model's sweep of edges and impedance is open with the
       model.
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
     - Open: zq_replica, the model and the pad bench are not built.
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
     - Open: the logic is not built; the case goes into its bench.
