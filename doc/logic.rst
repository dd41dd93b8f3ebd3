Control logic
=============

bagsel_ctrl sits between the memory controller and the slice. It runs on word_clk and holds the
register block, the bring-up sequencer, a PRBS6 generator with two checkers, ZQ calibration, the
read search, idle and wake, the band change and the controller's data interface. It is
SystemVerilog in ``logic/``, with one module a file.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - bagsel_ctrl
     - Registers, sequencer, read engine and traffic
   * - prbs6_gen
     - 16 bits of PRBS6 (x^6 + x^5 + 1) a word clock from the seed 100000, first bit first
   * - prbs6_sync_check
     - Self-synchronising checker for mission mode
   * - burst_check
     - Training checker: a six-word capture window and the error count of each of 32 bit
       offsets against the training burst, four offsets a word clock
   * - zq_search
     - Two successive-approximation passes with a half-step trial each, the second with the
       comparator swapped
   * - lock_detect
     - First fall of the late bit, then 64 word clocks of settling
   * - run_tracker
     - Longest error-free run of codes in each of 64 lanes (bit offset and rd_phase)

Yosys (read_slang, generic cells) maps the controller to 1057 flops and 7648 cells. Its routed
layout and timing on the kit's cells are given under Layout below.

Clocking
--------

Everything runs on the rising edge of word_clk (500 MHz, 250 MHz in the 4 Gb/s band). The flops
that drive the slice's controls and the outputs reset asynchronously on rst_n, and the inner state
is reset synchronously or not at all. Every output is a flop output, except rd_word, which is selected from
a register by the trained bit offset. The late bit and the ZQ comparator's decision are
asynchronous to word_clk and pass two synchroniser flops each. The four popcounts of 64 bits a
word clock in the read window are the deepest logic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Port
     - Direction
     - Width
     - Description
   * - word_clk, rst_n
     - in
     - 1
     - Word clock, and asynchronous reset (active low)
   * - reg_addr, reg_wdata, reg_we
     - in
     - 8, 16, 1
     - Register write on the rising edge of word_clk while reg_we is high
   * - reg_rdata
     - out
     - 16
     - Register at reg_addr, registered, so it follows reg_addr by one word clock
   * - cmd_ready
     - out
     - 1
     - A write or read is taken on the next word_clk edge
   * - wr_en, wr_word
     - in
     - 1, 16
     - Write burst of four consecutive words, the first on an edge where cmd_ready is high
   * - rd_req
     - in
     - 1
     - Read request, one word clock while cmd_ready is high
   * - rd_valid, rd_word
     - out
     - 1, 16
     - The four read words on four consecutive word clocks, aligned by the trained bit offset
   * - tx_word, dqs_en
     - out
     - 16, 1
     - Write word and strobe enable to the gearbox
   * - rx_word
     - in
     - 16
     - Read word from the gearbox
   * - dll_preset, dll_hold, dll_arm, dll_band, clk_en
     - out
     - 1 each
     - DLL controls, and the ser_clk gate ahead of the DLL and gearbox
   * - dll_late
     - in
     - 1
     - Late bit of the phase detector
   * - zq_step, zq_swap, zq_strobe
     - out
     - 1 each
     - ZQ step (0 pull-up, 1 pull-down), comparator input swap, comparator strobe
   * - zq_rep_pu, zq_rep_pd
     - out
     - 7 each
     - Replica codes in half steps
   * - zq_pu, zq_pd
     - out
     - 7 each
     - Calibrated driver codes in half steps
   * - zq_cmp
     - in
     - 1
     - ZQ comparator decision
   * - vref_code, dqs_code
     - out
     - 6 each
     - Reference ladder code and strobe delay code
   * - rd_phase, rd_en
     - out
     - 1 each
     - Byte register phase (0 on CK0, 1 on CK4), and release of the deserializer rings
   * - drv_oe, drv_odt
     - out
     - 1 each
     - Drive, and termination alone, for DQ, DQS_t and DQS_c
   * - dram_rd
     - out
     - 1
     - Read command to the bench's DRAM, one word clock

A code in half steps is twice the 6-bit driver code plus the half-step leg, so 0 to 127.

Registers
---------

A write takes effect on the word_clk edge that samples it. Where the sequencer changes a register
on the same edge, the sequencer's value is kept. Fields not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 18 8 42

   * - Address
     - Name
     - Access
     - Field
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - RW
     - 0 start
     - 0
     - Write 1 to run the steps enabled in STEPS. Reads 0.
   * -
     -
     -
     - 1 idle
     - 0
     - 1 enters idle from ready, 0 wakes
   * -
     -
     -
     - 2 band
     - 0
     - 1 selects 4 Gb/s. A change while ready starts the band change.
   * -
     -
     -
     - 3 prbs_write
     - 0
     - Write bursts carry the generator's words instead of wr_word
   * -
     -
     -
     - 4 prbs_check
     - 0
     - Read bursts go through the self-synchronising checker
   * -
     -
     -
     - 5 check
     - 0
     - Write 1 for one check read at the trained codes. Reads 0.
   * - 0x01
     - STEPS
     - RW
     - 0 lock, 1 zq, 2 train
     - 0x7
     - Steps run by start. Lock includes the reset step.
   * - 0x02
     - STATUS
     - RO
     - 0 done
     - 0
     - The last sequence has ended, whatever its result
   * -
     -
     -
     - 1 ready
     - 0
     - In the ready state, where traffic, idle and the band change are allowed
   * -
     -
     -
     - 2 locked
     - 0
     - The lock step completed
   * -
     -
     -
     - 3 zq_fail
     - 0
     - A ZQ pass never changed its decision, or a ZQ step timed out. Reset codes kept.
   * -
     -
     -
     - 4 train_fail
     - 0
     - No run long enough, or a training step timed out. Reset codes kept.
   * -
     -
     -
     - 5 asleep
     - 0
     - In idle
   * -
     -
     -
     - 6 cmd_dropped
     - 0
     - A command came while cmd_ready was low. Cleared by start.
   * -
     -
     -
     - 7 long_wake
     - 0
     - The last wake followed more than IDLE_LIMIT and relocked
   * -
     -
     -
     - 8 check_done
     - 0
     - The last check read has been compared
   * - 0x03
     - TIMEOUT
     - RO
     - 0 reset, 1 lock, 2 zq_pu, 3 zq_pd, 4 dqs, 5 vref, 6 recentre
     - 0
     - The step's time-out expired. Cleared by start.
   * - 0x04
     - STATE
     - RO
     - 3:0
     - 0
     - 0 halt, 1 reset, 2 lock, 3 ZQ pull-up, 4 ZQ pull-down, 5 prepare, 6 delay search,
       7 VREF search, 8 recentre, 9 ready, 10 idle, 11 wake
   * - 0x05
     - ZQ_PU
     - RW
     - 6:0
     - 64
     - Driver pull-up code in half steps
   * - 0x06
     - ZQ_PD
     - RW
     - 6:0
     - 64
     - Driver pull-down code in half steps
   * - 0x07
     - ZQ_PU_SEARCH
     - RO
     - 5:0 first pass, 13:8 swapped pass
     - 0
     - Whole codes found by the two pull-up passes
   * - 0x08
     - ZQ_PD_SEARCH
     - RO
     - 5:0, 13:8
     - 0
     - The same for the pull-down step
   * - 0x09
     - VREF
     - RW
     - 5:0
     - 32
     - VREF code
   * - 0x0A
     - DQS
     - RW
     - 5:0
     - 32
     - Strobe delay code
   * - 0x0B
     - READ_ALIGN
     - RW
     - 4:0 bit offset, 8 rd_phase
     - 0
     - Trained alignment of the read burst
   * - 0x0C
     - READ_LATENCY
     - RW
     - 3:0
     - 2
     - Position L of the read window
   * - 0x0D
     - MIN_RUN
     - RW
     - 5:0
     - 6
     - Shortest run of delay codes taken as an eye. A write of 0 is stored as 1.
   * - 0x0E
     - DQS_RUN
     - RO
     - 5:0 start, 14:8 length
     - 0
     - Run chosen by the last delay search (at mid VREF in a bring-up, at the trained VREF in a
       band change)
   * - 0x0F
     - VREF_RUN
     - RO
     - 5:0 start, 14:8 length
     - 0
     - VREF run last chosen
   * - 0x10
     - WAKE_COUNT
     - RW
     - 5:0
     - 4
     - Word clocks from wake to cmd_ready. Written values are held to 2 to 32.
   * - 0x11
     - IDLE_LIMIT
     - RW
     - 15:0
     - 500
     - Idle in 2 ns units beyond which wake relocks (1 us)
   * - 0x12
     - IDLE_TIME
     - RO
     - 15:0
     - 0
     - Length of the last idle in 2 ns units, held at 65534
   * - 0x13
     - ERRORS
     - RO, write clears
     - 15:0
     - 0
     - Errors of the self-synchronising checker, held at 65535
   * - 0x14
     - CHECK
     - RO
     - 6:0
     - 0
     - Errors of the last check read at the trained offset
   * - 0x15
     - RECENTRE_RUN
     - RO
     - 5:0 start, 14:8 length
     - 0
     - Run of the last recentring, at the trained VREF

MIN_RUN's reset value is the 20 ps least eye width at the delay line's ss step of 3.94 ps a code
(158.3 to 406.4 ps over 63 steps in the model's ss parameters). A run of n codes counts as n steps
wide. A delay line with another step needs another value in this register.

Bring-up sequence
-----------------

A write of CTRL.start runs the steps enabled in STEPS in the order below. Each step has a
time-out in word clocks, and an expired time-out sets its bit in TIMEOUT.

.. list-table::
   :header-rows: 1
   :widths: 13 27 25 11 24

   * - Step
     - Outputs
     - End
     - Time-out
     - On time-out
   * - reset
     - dll_preset = 1, dll_arm = 0
     - At least 16 word clocks, with late unchanged for 16
     - 256
     - TIMEOUT.reset, go on to lock
   * - DLL lock
     - dll_preset = 0, dll_arm = 1
     - First fall of late, then 64 word clocks
     - 512 to the fall
     - TIMEOUT.lock. ZQ still runs, training is skipped, done is set without ready.
   * - ZQ pull-up
     - zq_step = 0, zq_rep_pu = trial code
     - Two passes (126 word clocks)
     - 256
     - TIMEOUT.zq_pu, zq_fail
   * - ZQ pull-down
     - zq_step = 1, zq_rep_pu = calibrated pull-up, zq_rep_pd = trial code
     - Two passes
     - 256
     - TIMEOUT.zq_pd, zq_fail
   * - delay search
     - vref_code = 32, dqs_code 0 to 63, rd_phase 0 and 1 at each code
     - After code 63
     - 8191
     - TIMEOUT.dqs, train_fail
   * - VREF search
     - vref_code 0 to 63 at the chosen delay
     - After code 63
     - 4095
     - TIMEOUT.vref, train_fail
   * - recentre
     - dqs_code 0 to 63 at the trained VREF
     - After code 63
     - 4095
     - TIMEOUT.recentre, train_fail
   * - ready
     - Traffic
     -
     -
     -

ZQ calibration and training need no lock, so STEPS = zq runs ZQ calibration alone, as the pad
bench does. A whole bring-up on the model takes 5800 to 6100 word clocks (about 12 us).

Lock detection
~~~~~~~~~~~~~~

The late bit is ck8, delayed by about 10 ps, sampled on ck0. It reads 1 while the line delay D
lies between T/2 and T less that offset, so it rises where D passes T/2 as well as falling near
T. Lock is therefore taken at the first fall of late from 1 to 0 after it has been seen high. A
preset line below T/2 must see late rise first, and a rise alone is never a lock. After the fall
the detector waits 64 word clocks for the loop to settle and then reports locked. Dither of late
after lock is ignored.

ZQ calibration
~~~~~~~~~~~~~~

Each pass is a successive approximation of the 6-bit code from 32, followed by one trial with the
half-step leg on (code + 1/2). A leg that is still not too strong at the half step rounds the code
up. Each trial holds its code for 4 word clocks, strobes the comparator during one of them, and
waits 4 more for the decision to pass the synchroniser.

With zq_swap = 0 a decision of 1 (positive input above negative) means a pull-up that is too
strong in the pull-up step and a pull-down that is too weak in the pull-down step. The second pass
swaps the comparator's inputs and inverts its decisions, so the comparator's offset moves the two
passes in opposite directions. The driver takes the sum of the two whole codes as its code in half
steps, which is their mean applied exactly through the half-step leg. The pull-down step runs with
the replica pull-up at the calibrated pull-up code.

A pass whose seven decisions are all alike has run into a rail. It sets zq_fail and leaves the
reset codes (64 and 64) in ZQ_PU and ZQ_PD.

Read search
~~~~~~~~~~~

A read command (dram_rd) on word_clk edge k turns on the termination (drv_odt) from k and releases
the rings (rd_en) from edge k + 3, as the shared bench timeline gives it. The read window holds the
six rx_word values that the gearbox sets on edges k + 2 + L to k + 7 + L, where L is READ_LATENCY.

The training checker is seeded from the generator at the start of the search and compares the
window, from each of the bit offsets 0 to 31, with the 64-bit training burst. That burst is one
period of PRBS6 from the seed, then its first bit again (1000001000011000 and so on, bit 0 first),
which is what the bench's DRAM holds before any write. Because the comparison is at a fixed latency
after rd_en, a stream slipped by a bit and an all-zero stream both fail it. With L = 2 the burst's
bit 0 lands at offset 22 or 23 with rd_phase 0 and at 14 or 15 with rd_phase 1 on the tt, ss and ff
parameter sets, which leaves at least 8 bits of margin on both sides.

The delay sweep reads twice at each code, with rd_phase 0 and then 1, and keeps the current run of
error-free codes in each of the 64 lanes (bit offset, rd_phase). A run replaces the best so far only
when it is strictly longer, so of two equal runs the one that ends first is kept. The chosen run
must be at least MIN_RUN codes long, and its centre is start + (length - 1) / 2. The VREF sweep and
the recentring use the chosen lane alone, and a VREF run of one code is enough.

Any failure sets train_fail and puts back the reset codes (VREF 32, delay 32, offset 0, rd_phase
0). Training needs the DRAM to answer with the training burst. The bench's DRAM does so before any
write, and a controller must put it in its training mode before a search that follows writes (a
band change or a new start).

Controller interface
~~~~~~~~~~~~~~~~~~~~

A write taken on edge m turns drv_oe on at m, launches the four words on tx_word with dqs_en on
edges m + 1 to m + 4 (the gearbox samples each on the following edge) and turns drv_oe off at
m + 8. With prbs_write set, the words are the generator's next four.

A read request taken on edge k returns four words with rd_valid on the word clocks that follow
edges k + L + 10 to k + L + 13 (k + 12 to k + 15 with the reset L).

cmd_ready is low from the edge that takes a command until the command is over, during bring-up,
in idle and while a band change waits. A command given while it is low is dropped and sets
cmd_dropped.

Self-synchronising checker
~~~~~~~~~~~~~~~~~~~~~~~~~~

In mission mode (CTRL.prbs_check) each read bit is predicted from the six bits before it. The first
six bits of a burst only fill the history, because a burst carries none of the bits of the one
before. A single flipped bit counts three errors. The count goes to ERRORS. This checker is never
used for training, because it passes a slipped or an all-zero stream.

Idle, wake and the band change
------------------------------

CTRL.idle = 1 in ready enters idle at the next edge: clk_en goes to 0, dll_hold to 1 and dll_arm
to 0, and every code stays. The idle is counted in 2 ns units, two a word clock in the 4 Gb/s
band.

CTRL.idle = 0 wakes on the next edge, with clk_en = 1 and dll_hold = 0 at once. After an idle of
IDLE_LIMIT or less, dll_arm rises on the same edge and cmd_ready rises WAKE_COUNT word clocks
later. After a longer idle the wake runs the reset and lock steps, sets long_wake and returns to
ready with every trained code kept.

A change of CTRL.band in ready sets dll_band and dll_preset on the next edge and runs the reset and
lock steps and the delay search (at the trained VREF) in the new band. The bench changes its clocks
to 500 and 250 MHz at the first rising edge of word_clk after dll_band changes.

Logic bench
-----------

``logic/bench/run.py`` builds bench_top (bagsel_ctrl, the gearbox RTL behind a latch clock gate on
clk_en, and a probe vector of every output) in Icarus and runs, under cocotb, the reset test and
every case file ``tests/cases/logic_*.json`` over two simulator processes. The link model's front
end (Link model, Front end) stands in for the analog blocks. The bench steps it once a ser_clk
period, reads the outputs at three quarters of the period (after the gearbox's falling-edge byte
register) and drives the returned inputs before the next rising edge. The controller's inputs
change at that point too.

Under sign-off the bench first reads the netlist it is given and stops unless that netlist's
gearbox has exactly the ports of logic/gearbox.sv, so that the RTL simulated here and the gearbox
in the transistor lane are one design.

Each case names a base parameter set of the model, the fields it overrides and a DRAM mode. The
base sets are the hand-entered ones (Link model, Parameters).

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Case (``tests/cases/logic_<case>.json``)
     - Parameters
     - Checks
   * - normal_tt, normal_ss, normal_ff
     - Base set of the corner
     - Ready and locked with no fail or time-out. Two random bursts and one PRBS burst are
       written and read back equal, with 0 errors in the self-synchronising checker.
   * - zq_unreachable
     - tt, 24 ohm on the ZQ pin, ZQ alone
     - zq_fail, codes 64 and 64, the pull-up passes at a rail
   * - lock_timeout
     - ff, slow end of the line 950 ps, so T/2 < D < T never reaches T, preset at 450 ps
     - TIMEOUT.lock, done, neither locked nor ready
   * - no_strobe
     - tt, the DRAM never drives the strobe pair
     - train_fail with the reset codes
   * - two_eyes_first_wider
     - tt, delay 100 to 200 ps over codes 0 to 39 and 203 to 340 ps over 40 to 63
     - Two offsets with an eye, the lane with the longest run taken, final delay code in 0 to 39
   * - two_eyes_second_wider
     - tt, delay 100 to 200 ps over codes 0 to 19 and 202 to 330 ps over 20 to 63
     - As above, final delay code in 20 to 63
   * - slip
     - ss. After bring-up the DRAM sends the burst one UI late behind a 1.
     - A clean check read has 0 errors, the slipped read is refused, and the
       self-synchronising checker counts 0 on it
   * - all_zero
     - ff. After bring-up the DRAM reads all zeros.
     - As slip
   * - zq_offset_ss_plus, zq_offset_ss_minus, zq_offset_ff_plus, zq_offset_ff_minus
     - +15 or -15 mV of comparator offset, 242.4 ohm (240 ohm + 1%), which puts the ideal
       pull-up code at 34.45 (ss) and 22.60 (ff), ZQ alone
     - In both steps each pass's code is the one the design gives on the model's node table, and
       the result lies within 0.55 codes of the ideal. The two pull-up passes are at least 2 codes
       apart.
   * - band_change
     - tt
     - A burst at 8 Gb/s, the band change with the DRAM in training mode for its search, relock
       and search with ZQ and VREF kept, and two bursts at 4 Gb/s read back equal
   * - wake_1us
     - ss, idle of 500 word clocks
     - Short wake, first word launched within 32 word clocks of wake and read back right, every
       code kept
   * - wake_20us
     - ss, idle of 10000 word clocks
     - long_wake, relocked, every code kept, first burst read back right
   * - write_timing_ss
     - ss base set with the characterised ss DLL figures (ck0 306.3 ps after ser_clk)
     - As normal, and the first write's bit 0 reaches the DRAM within a period of the time that
       the shared timeline gives (every traffic case checks this too)

The reset test holds rst_n low for four word clocks with both clocks running and every input at 0,
releases it, and counts the output bits of bagsel_ctrl and the gearbox (29 ports, read from the
modules' sources) that are x or z at any quarter period over the next four word clocks. Any such
bit fails it.

Results
~~~~~~~

Every figure here comes from the model with the hand-entered base parameters (write_timing_ss
with characterised DLL figures), so it belongs to no corner. Command:
``build/venv/bin/python logic/bench/run.py`` (``make bench-logic``), run after the front end's
byte timing was mended (Design notes, Link model).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - logic.cases
     - 18
   * - logic.failures
     - 0
   * - logic.reset_unknowns
     - 0
   * - logic.cpu_s
     - 198.7 (two processes)

CI on commit 64fcb87, on the logic with asynchronous reset kept only behind the slice's controls
and ports, gave the same cases, failures and unknown outputs in 149 CPU s, every case passing in
0.1 to 23.4 CPU s (the logic bench's log).

The table of codes below comes from the earlier run of the 17 cases before write_timing_ss was
added, with the same logic apart from the DQS_RUN register.

.. list-table::
   :header-rows: 1
   :widths: 26 56 18

   * - Case
     - Codes found
     - CPU s
   * - normal_tt
     - ZQ 56 and 56 (28 in each pass), VREF 39, delay 48, offset 22, rd_phase 0
     - 15.7
   * - normal_ss
     - ZQ 70 and 70, VREF 39, delay 26 (run 14 to 39), offset 22
     - 15.0
   * - normal_ff
     - ZQ 46 and 46, VREF 39, delay 23 (run 3 to 44), offset 23
     - 16.7
   * - zq_offset_ss_plus, zq_offset_ss_minus
     - Pull-up passes 38 and 31, sum 69 against an ideal of 68.9 half steps. Pull-down 70.
     - 0.2
   * - zq_offset_ff_plus, zq_offset_ff_minus
     - Pull-up passes 25 and 21, sum 46 against an ideal of 45.2 half steps (0.40 codes)
     - 0.2
   * - two_eyes_first_wider
     - Offset 23, delay 19 (run 0 to 38). The other eye is at offset 22.
     - 12.8
   * - two_eyes_second_wider
     - Offset 22, delay 44 (run 28 to 60)
     - 13.1
   * - slip, all_zero
     - Check read refused with 32 and 33 errors, self-synchronising checker 0
     - 10.7, 15.7
   * - wake_1us
     - IDLE_TIME 500, short wake, first word 6 word clocks after wake
     - 13.2
   * - wake_20us
     - IDLE_TIME 10000, long wake, first word 162 word clocks after wake
     - 17.7
   * - band_change
     - At 4 Gb/s offset 15, delay 48. The change takes 2971 word clocks.
     - 33.5
   * - lock_timeout, no_strobe, zq_unreachable
     - As expected
     - 0.2, 5.1, 0.1

At tt neither eye lies whole inside the delay line's range of the hand-entered set (121.8 to
312.6 ps). The chosen run (codes 34 to 63) ends at the last code, so its centre (48) is not the
centre of the eye. At ss and ff the chosen run lies inside the range. The cases have not been run
on a characterised parameter set, because none exists yet (Link model, Parameters).

The planted fault ``tests/faults/zq_comparator_inverted.patch`` inverts the comparator's sense in
the search. Applied to a copy of the tree, the bench gives logic.failures = 8 of 17 (162 CPU s):
normal_tt, normal_ss, normal_ff and band_change with zq_fail set, and the four zq_offset cases with
both passes at a rail. zq_unreachable still passes, since its passes end at a rail either way.

Unit tests and lint
~~~~~~~~~~~~~~~~~~~

``make test-logic`` runs ``verilator --lint-only -Wall`` on bagsel_ctrl and its submodules (clean)
and then the 26 unit tests of ``logic/tests/test_bagsel_*.py`` (24 s). They cover the generator
against the known sequence, both checkers with a slip and with all zeros (the training checker
refuses both, the self-synchronising one passes both, a flipped bit counts 3), the ZQ search on a
synthetic comparator with offsets worth 2.49 codes and ideal codes near a half step, the rails and
an inverted comparator, the lock detector (rise at T/2 ignored, dither after lock, a line that never
reaches T), the run tracker with unequal runs in both orders, bagsel_ctrl and the gearbox against a
stand-in front end, the case files and verdict helpers with garbled inputs, and the reset count on
a bench with no reset, which must find unknowns.

Bring-up for other benches
~~~~~~~~~~~~~~~~~~~~~~~~~~

``logic.bench.bringup.run_bringup(params, workdir, steps=None, zq_offset_mv=None, dram="normal")``
runs the bring-up on the model in Icarus and returns the codes (zq_pu and zq_pd in half steps, the
two passes of each step, vref_code, dqs_code, bit_offset, rd_phase, read_latency), the status bits,
the runs chosen, the training trace (errors against code for each step, rd_phase and bit offset)
and cpu_s. It raises when the simulation does not finish. The read burst's bit 0 is bit
bit_offset of the rx_word stream that starts with the word the gearbox sets on edge
k + 2 + read_latency, k being the read command's edge. ZQ alone takes about 1 s with the build and
a whole bring-up about 15 s. The pad bench calls it.

Gearbox timing
--------------

The gearbox registers tx_word and dqs_en on the rising edge of word_clk and sends each byte from a
register on the falling edge of ser_clk (Blocks of the slice, Ports). At lock ck6 follows the
rising edge of ser_clk by the line's splitter and phase buffer alone (49.5 ps at tt, 54.5 ps at
ss), so the byte changes half a period from every ck6 load, in both bands. With T the ser_clk
period, a word sampled at word_clk edge t1 has its low byte in the byte register from t1 + T/2 to
t1 + 3T/2, and the ck6 edge at t1 + T plus the ck6 delay takes it. Bit 0 then starts on the next
ck0 edge (WRITE_LATENCY_SER = 1 in the shared bench timeline).

The cell netlist holds 51 flops and 1414 transistors: 17 flops in the word register, 1 for the
half select, 9 in the byte register with the strobe enable, and 24 in the read path. The half
select samples word_clk as data on the falling edge of ser_clk, so the logic's timing constraints
must give that path as half a period from the word_clk edge.

A bench that reads the write bytes once a ser_clk period must not read them at the falling edge.
The logic bench reads them at three quarters of the period, where they already hold the byte that
ck6 loads after the next rising edge.

The figures below come from the schematic (the gearbox's Yosys netlist on the kit's lvt cells and
the hand-written blocks), from the first runs of the serializer bench with the gearbox, which then
fed its words through the gearbox's netlist in the width run itself, launched 50 ps after
word_clk rises, with the driver at the codes nearest 50 ohm of its corner. The byte timing is now a
run of its own after the serializer bench's settled loop and widths, outside signoff: ``make
serializer-timing CORNER=C`` (``benches/serializer_bench.py --corner C --byte-timing --wakes``). It
has not been run by hand on the present bench. In CI on commit e943bb7, when the serializer bench
still ran it, setup and hold were 516 and 481 ps at ss and at least 455 ps each at every corner
(Datasheet, Results).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - tt
     - ff_hot
   * - byte_setup_ps (at least 150)
     - 515.1
     - 436.1
     - 518.9
     - 549.0
   * - byte_hold_ps (at least 150)
     - 481.9
     - 474.9
     - 479.3
     - 383.3
   * - width_error_8g_pct
     - 6.15
     - 50.94, DLL off lock
     - 2.90
     - 38.52, DLL off lock
   * - pad_rise_20_80_ps, pad_fall_20_80_ps
     - 16.22, 21.10
     - 13.51, 13.28
     - 13.77, 16.76
     - 14.37, 15.63
   * - serializer_run_cpu_s
     - 839.8
     - 883.6
     - 908.3
     - 970.5

At ff and ff_hot the serializer run did not start at lock. ck6 came 651 ps (ff) and 810 ps (ff_hot)
after ck0 at the start and reached 750 ps only near the end, so the width figures there measure the
DLL settling, not the serializer, and are not results. The byte's setup and hold at those corners
include up to 100 ps of ck6 drift against ser_clk.

The netlist check runs three words each way through the cell netlist alone. Command:
``build/venv/bin/python benches/gearbox/check_netlist.py --corner CORNER --band BAND --dir
run/gearbox/netlist_CORNER_BAND``. tx_latest_edge_ps is the latest change of a write byte after the
falling edge of ser_clk, and rx_latest_edge_ps the latest change of rx_word after the rising edge
of word_clk.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - tx_latest_edge_ps
     - rx_latest_edge_ps
     - Errors
     - ngspice_cpu_s
   * - ss, full
     - 83.1
     - 46.1
     - 0
     - 117.9
   * - ss, half
     - 83.1
     - 46.0
     - 0
     - 196.9
   * - tt, full
     - 63.1
     - 34.7
     - 0
     - 134.1
   * - ff, full
     - 50.1
     - 27.9
     - 0
     - 115.1
   * - ff, half
     - 50.1
     - 27.9
     - 0
     - 185.0
   * - ff_hot, full
     - 53.9
     - 29.6
     - 0
     - 119.5

In the 4 Gb/s band ck6 still follows ser_clk's rising edge by the splitter and phase buffer delay,
and the byte changes at most 83 ps after the falling edge, so setup and hold are each near 1 ns
against the 150 ps needed. The half-band netlist runs above check the gearbox's own timing at 500
and 250 MHz. ``make band-change CORNER=ff`` measured 1051 ps of setup and 948 ps of hold at ck6
through the gearbox's netlist after a band change on transistors (schematic, by hand).

The gearbox's netlist more than doubles the width run's CPU time: at tt, from the locked vctrl
(0.3806 V) for 15 ns, the run took 456 CPU s with the netlist and 201 CPU s with byte sources in
its place. The 8 Gb/s width run of the serializer bench therefore takes its bytes from sources
through 100 ohm that change at the byte register's instant, and the 4 Gb/s run of the half_speed
bench from the gearbox's byte register alone, the ten kit flops on the falling edge of ser_clk. At
ff in band 1 that register's bytes change 23.7 and 23.9 ps after the falling edge (rise and fall)
against 25.3 and 25.5 ps through the whole netlist, over all 36 changes, and the byte's setup and
hold at ck6 are 1054 and 944 ps against 1051 and 948 ps. The 4 Gb/s width run then takes 400 to
500 CPU s at ff, against 785 s for the run with the netlist, whose operating point failed there
(Design notes, Byte register in place of the gearbox netlist at 4 Gb/s).

The gearbox is built from two leaves in ``logic/gearbox.sv``, gearbox_write and gearbox_read.
``make`` also synthesises each leaf on its own, to ``build/gearbox/gearbox_write.sp`` (56 cells)
and ``build/gearbox/gearbox_read.sp`` (40 cells, against 96 for the whole gearbox), so that each
half of the transistor lane holds only its own path.

Layout
------

bagsel_ctrl and the gearbox are laid out together as one design, bagsel_logic
(``logic/bagsel_logic.sv``), which connects tx_word, dqs_en and rx_word between them and brings every
other port out. The gearbox's word register then takes tx_word over real wires from the
controller's flops, and both blocks share one word_clk tree. ``flow/run.py`` takes the design
through the kit's stock OpenROAD flow (platform asap7, lvt cells) to the routed and extracted
design, then times it at the slow and at the fast corner, each in a fresh OpenROAD session with the
extracted parasitics and the design's SDC, and prints the route violations, the worst setup and
hold slack of both corners and the derate that the session read back. Signoff runs it as the flow
bench.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - Synthesis corner
     - WC
     - Cells are mapped against the slow corner
   * - CORNERS
     - slow fast, with the kit's WC and BC NLDM lists
     - The flow repairs setup and hold at both
   * - ADDER_MAP_FILE
     - empty
     - The checker's sixteen conditional increments came out as a ripple of half adders 2.25 ns deep
       at the slow corner; mapped as gates the path is 1.30 ns
   * - Utilisation, placement density
     - 35%, 0.45
     -
   * - HOLD_SLACK_MARGIN
     - 20 ps
     - Room between the flow's estimate and the extracted timing
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - The controller-side port delays count from the word_clk tree's mean arrival, so the SDC is
       read again once the tree exists, then timing is repaired
   * - NUM_CORES
     - 4
     - Detailed routing takes most of the flow's time, and four threads give the same routed design

The constraints (``flow/bagsel_logic.sdc``, ps and fF) stand for the logic's neighbours.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Neighbour
   * - word_clk, ser_clk
     - 2000 ps and 1000 ps, both rising at 0; uncertainty 20 ps setup, 10 ps hold; derate 0.95
       early and 1.05 late
     - ser_clk is twice word_clk and phase aligned
   * - Register, write and read ports of the controller
     - 1000 ps max, 0 min, from the mean arrival of word_clk at the registers
     - The memory controller on the same word_clk tree
   * - tx_byte, dqst_byte, dqsc_byte
     - 150 ps max, -250 ps min on ser_clk
     - The serializers load on ck6, 0 to 100 ps after ser_clk rises, with 150 ps of setup and hold
   * - rx_byte
     - 900 ps max, 330 ps min on ser_clk
     - The deserializer's byte register on ck0 or ck4 and its clock to output
   * - DLL, ZQ, VREF, DQS delay, driver controls, rd_en
     - Settle within 400 ps of the word_clk edge at the port
     - rd_en's window before the first preamble edge reaches the rings
   * - dll_late, zq_cmp
     - 500 ps max, no hold check
     - Asynchronous, two synchroniser flops each
   * - rst_n
     - 200 ps max, 0 min, multicycle of 2 into ser_clk
     - tx_word and dqs_en stay 0 from reset until the first write, so the byte register loads the
       same bytes at the first two falling edges of ser_clk after the release

The figures below come from the routed layout, extracted by the flow, in the flow bench's log of
CI on commit 64fcb87, on four threads. The flow bench prints no split of the cells. A run by hand of
the same logic (``flow/run.py``, 5566 CPU s) gave the same 10092 cells, with 71 flops on the kit's
asynchronous-reset cell and 79 tie cells (75 high and 4 low).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Route violations
     - 0
   * - Setup slack, slow and fast
     - 0.0374 ns and 0.1487 ns
   * - Hold slack, slow and fast
     - 0.0496 ns and 0.0185 ns
   * - Derate, early and late
     - 5%
   * - Cells (fill and taps left out)
     - 10092
   * - Cell area
     - 1371.1 um2
   * - CPU
     - 5575 s

In CI on commit dcda025, before the resets changed, the flow gave 10975 cells in 1412.49 um2 for
5538 CPU s. A run on the tree of commit e943bb7 split them into 1121 flops, 1078 tie cells and 551
repair and hold buffers.
Removing 999 tie cells left the routing's cost where it was. In the run by hand detailed routing
took 4311 CPU s, 1427 and 1476 of it in its first two passes, and global routing 508, so the cost
follows the logic's size and not its tie cells (Open items of the Datasheet).

On two threads detailed routing took 2781 s of the 3427 s of wall time that the flow's step log
gave for a run by hand (``flow/run.py``, run/flow/bench). On four threads, run by hand on a copy of
the tree, the routed database had the same checksum after detailed routing, and the violations,
slacks, cell count and area were equal to the last printed digit. Detailed routing took 2080 s and
the flow 2919 s of wall time, for 5798 CPU s against 5550 in CI on commit e943bb7 on two threads.
The wall times come from runs under different machine loads.

The slow corner is the kit's WC library at 0.63 V, below the project's ss supply of 0.665 V, so the
slow corner's slack is pessimistic. The kit's only asynchronous-reset flop (DFFASRHQNx1) takes a
tie cell on its set input, so asynchronous reset is kept only on the flops behind the slice's
controls and ports, and the others are reset synchronously or not at all. ``doc/plots/routed_logic.png`` shows M2 to
M7 of the routed design (``make flow-plot``).
