Datasheet
=========

BAGSEL is the DQ slice of a DRAM controller PHY. It sends and receives one data bit at 8 Gb/s with
pseudo-open-drain (POD) signalling, together with the differential strobe pair DQS_t and DQS_c, and
it has a 4 Gb/s half-speed band and an idle state that keeps its trained codes. The analog blocks
are hand-written SPICE on the ASAP7 lvt FinFET models and are simulated in ngspice 45. The control
logic (bagsel_ctrl) and the gearbox are SystemVerilog. No analog layout is drawn, so every
transistor figure in this document comes from the schematic. The logic alone has been taken to a
routed layout.

A DLL of eight current-starved stages locks to one period of the 1 GHz serializer clock. Its eight
phases, 125 ps apart, cut each byte into bits, so the slice needs no clock faster than 1 GHz. Three
serializers and three segmented POD drivers send DQ, DQS_t and DQS_c. The drivers' pull-up and
pull-down codes come from a ZQ calibration against a replica of the legs on the ZQ pin, and the
pull-up legs terminate the line on reads. Reads are taken by two StrongARM slicers against a
trained reference, clocked on both edges of the received strobe pair through a switched-load delay
line, and a deserializer turns their bits back into bytes. bagsel_ctrl locks the DLL, calibrates
the drivers, trains the read path on the DRAM's training burst and then carries the controller's
writes and reads.

Block diagram
-------------

::

                     clk_en
   ser_clk --> clock_gate -+-> dll_line --> ck0 .. ck7 -----+
                           |     ^ vctrl    | ck0, ck4, ck8 |
                           |   dll_cp <-- dll_pd --> late   |
                           |     ^                          |
                           |   bias <-- iref                |
                           v                                v
   wr_word --> bagsel_ctrl --> gearbox --> 3 bytes --> serializer x3 --> driver x3 --> pads
   rd_word <--  (word_clk) <--   ^                                       ^ zq_pu, zq_pd
                    |            | rx_byte
                    |       deserializer <-- slicer x2 <-- DQ pad
                    |            ^ ck0, ck4     ^ vref ^ strobe
                    |                           |      |
                    |                 vref_ladder    dqs_delay <-- dqs_receiver <-- DQS_t, DQS_c
                    |
                    +--> zq_replica and its comparator <-- ZQ pin, 240 ohm to vss

The gearbox takes a 16-bit word on word_clk and hands the serializers one byte a ser_clk period.
Each serializer loads its byte on ck6 and sends bit i between the rising edges of ck i and
ck i+1. The read path is in the strobe's clock domain up to the deserializer's byte register,
which samples on ck0 or ck4 (rd_phase). bias mirrors the 20 uA reference to the delay line, the
charge pump and the strobe receiver. Every block's function and its ports are given in Blocks of
the slice, and the logic in Control logic.

Operating conditions
--------------------

The slice is specified at four corners. Resistors and capacitors are ideal elements scaled by
res_factor and cap_factor, and the wire loads of the DLL line and serializer by wire_factor,
which is 1.0 at every corner. A stretch row repeats the write eye at ss with wire_factor 2.0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd and vddq
     - Temperature
     - res_factor
     - cap_factor
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - 1.0
     - 1.0
   * - ss
     - ss
     - 0.665 V
     - 100 C
     - 1.2
     - 1.15
   * - ff
     - ff
     - 0.735 V
     - 0 C
     - 0.8
     - 0.85
   * - ff_hot
     - ff
     - 0.735 V
     - 100 C
     - 0.8
     - 0.85

.. list-table::
   :header-rows: 1

   * - Condition
     - 8 Gb/s band
     - 4 Gb/s band
   * - word_clk
     - 500 MHz
     - 250 MHz
   * - ser_clk, rising with word_clk
     - 1 GHz
     - 500 MHz
   * - Unit interval
     - 125 ps
     - 250 ps
   * - Reference current into iref
     - 20 uA
     - 20 uA
   * - ZQ resistor, ZQ pin to vss
     - 240 ohm, 1%
     - 240 ohm, 1%

The testbenches place 200 fF of pad and ESD capacitance on each of DQ, DQS_t and DQS_c. The
channel and the DRAM pin belong to the testbench and not to the slice: a 45 ohm package section
and a 50 ohm microstrip with 6 dB of loss at 4 GHz, two coupled aggressors on DQ, and a DRAM pin
of 250 fF with 48 ohm termination to vddq on writes and a 48 ohm driver on reads.

Ports
-----

The slice's ports are those of the logic's top level (``logic/bagsel_logic.sv``) towards the
memory controller, and the analog pins of the blocks.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 52

   * - Port
     - Direction
     - Width
     - Description
   * - word_clk
     - in
     - 1
     - Word clock, 500 MHz (250 MHz at 4 Gb/s)
   * - ser_clk
     - in
     - 1
     - Serializer clock, 1 GHz (500 MHz at 4 Gb/s), rising with word_clk
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low
   * - reg_addr, reg_wdata, reg_we
     - in
     - 8, 16, 1
     - Register write on the rising edge of word_clk while reg_we is high
   * - reg_rdata
     - out
     - 16
     - Register at reg_addr, one word clock after reg_addr
   * - cmd_ready
     - out
     - 1
     - A write or read is taken on the next edge of word_clk
   * - wr_en, wr_word
     - in
     - 1, 16
     - Write burst of four words on consecutive word clocks, the first where cmd_ready is high
   * - rd_req
     - in
     - 1
     - Read request, one word clock while cmd_ready is high
   * - rd_valid, rd_word
     - out
     - 1, 16
     - The four read words, aligned by the trained bit offset
   * - dram_rd
     - out
     - 1
     - Read command to the testbench's DRAM model, one word clock
   * - iref
     - in
     - analog
     - 20 uA reference current into the bias block
   * - zq
     - inout
     - analog
     - ZQ pin, 240 ohm to vss
   * - dq, dqs_t, dqs_c
     - inout
     - analog
     - Pads
   * - vdd, vddq, vss
     - supply
     -
     - Core supply (vdd), supply of the drivers' legs, the termination, the ladder and the ZQ
       replica (vddq), ground

Bit 0 of a word is the first bit on the line. The plan lists tx_word and rx_word as ports of the
slice (BAGSEL architecture, Slice ports). In the logic they are internal between bagsel_ctrl and
the gearbox, and the controller writes and reads through wr_word and rd_word.

The logic drives the analog blocks through the connections below. A driver code in half steps is
twice the 6-bit leg code plus the half-step bit, so bit 0 of zq_pu goes to ``puh`` and bits 1 to 6
go to ``pu0`` to ``pu5``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Logic port
     - Block
     - Block port
   * - tx_byte, dqst_byte, dqsc_byte (gearbox)
     - serializer x3
     - d0 to d7
   * - rx_byte (gearbox)
     - deserializer
     - q0 to q7
   * - clk_en
     - clock_gate
     - en
   * - dll_preset, dll_hold
     - dll_cp
     - preset, hold
   * - dll_arm
     - dll_pd
     - rst_n
   * - dll_band
     - dll_line
     - band
   * - dll_late (in)
     - dll_pd
     - late
   * - zq_step, zq_swap, zq_rep_pu, zq_rep_pd
     - zq_replica
     - step, swap, pu0 to pu5 and puh, pd0 to pd5 and pdh
   * - zq_strobe, zq_cmp (in)
     - slicer beside zq_replica
     - clk, outp
   * - zq_pu, zq_pd
     - driver x3
     - pu0 to pu5 and puh, pd0 to pd5 and pdh
   * - drv_oe, drv_odt
     - driver x3
     - oe, odt
   * - vref_code
     - vref_ladder
     - c0 to c5
   * - dqs_code
     - dqs_delay
     - c0 to c5
   * - rd_en, rd_phase
     - deserializer
     - rd_en, rd_phase

Each block is one subcircuit in ``circuits/``. The gearbox's transistor view is its Yosys netlist
on the kit's lvt cells, which ``make`` writes to ``build/gearbox/gearbox.sp``, together with its
write and read leaves (gearbox_write and gearbox_read) for the lane's two halves.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Subcircuit ports
   * - bias
     - ``iref ip_cp in_cp in_rx in_dll vdd vss``
   * - clock_gate
     - ``clk en gclk vdd vss``
   * - dll_line
     - ``ck_in vctrl band in_dll ck0 .. ck8 vdd vss``
   * - dll_pd
     - ``ck0 ck4 ck8 rst_n up dn late vdd vss``
   * - dll_cp
     - ``up dn hold preset ip_cp in_cp vctrl vdd vss``
   * - serializer
     - ``d0 .. d7 ck0 .. ck7 dout vdd vss``
   * - driver
     - ``din oe odt pu0 .. pu5 puh pd0 .. pd5 pdh pad vddq vdd vss``
   * - zq_replica
     - ``pu0 .. pu5 puh pd0 .. pd5 pdh en step swap vhalf zq mid inp inn vddq vdd vss``
   * - slicer
     - ``clk inp inn outp outn vdd vss``
   * - vref_ladder
     - ``c0 .. c5 vref vhalf vddq vss``
   * - dqs_receiver
     - ``dqs_t dqs_c in_rx out vdd vss``
   * - dqs_delay
     - ``in c0 .. c5 out outb vdd vss``
   * - deserializer
     - ``se so dqs dqsb rd_en rd_phase ck0 ck4 q0 .. q7 vdd vss``

In the lane bench clock_gate stands enabled in front of the DLL line and the gearbox's write leaf
in both halves, as in the slice, and the idle bench gates ser_clk through it (Blocks of the slice,
Clock gate, and DLL idle and wake). The serializer and half_speed benches run the DLL line and the
gearbox from ser_clk without the gate, so its 14 to 19 ps of delay, common to both, is left out of
them.

Registers
---------

Registers are written on the rising edge of word_clk that samples reg_we. Where the sequencer
changes a register on the same edge, its own value wins. Unlisted fields and addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 15 9 23 8 37

   * - Address
     - Name
     - Access
     - Field
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - RW
     - 0 start, 1 idle, 2 band, 3 prbs_write, 4 prbs_check, 5 check
     - 0
     - start runs the steps of STEPS and check runs one check read at the trained codes (both
       read 0). idle enters and leaves idle, and band selects 4 Gb/s. prbs_write sends the
       generator's words and prbs_check counts read errors in ERRORS.
   * - 0x01
     - STEPS
     - RW
     - 0 lock, 1 zq, 2 train
     - 0x7
     - Steps that start runs. Lock includes the reset step.
   * - 0x02
     - STATUS
     - RO
     - 0 done, 1 ready, 2 locked, 3 zq_fail, 4 train_fail, 5 asleep, 6 cmd_dropped, 7 long_wake,
       8 check_done
     - 0
     - Result of the last sequence, the present state, a dropped command, a wake that relocked,
       and a finished check read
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
     - 0 halt, 1 reset, 2 lock, 3 ZQ pull-up, 4 ZQ pull-down, 5 prepare, 6 delay search, 7 VREF
       search, 8 recentre, 9 ready, 10 idle, 11 wake
   * - 0x05, 0x06
     - ZQ_PU, ZQ_PD
     - RW
     - 6:0
     - 64
     - Driver codes in half steps
   * - 0x07, 0x08
     - ZQ_PU_SEARCH, ZQ_PD_SEARCH
     - RO
     - 5:0 first pass, 13:8 swapped pass
     - 0
     - Whole codes of the two passes of each ZQ step
   * - 0x09
     - VREF
     - RW
     - 5:0
     - 32
     - Reference ladder code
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
     - Position of the read window after the read command
   * - 0x0D
     - MIN_RUN
     - RW
     - 5:0
     - 6
     - Fewest delay codes taken as an eye, set for a 20 ps eye at the delay line's ss step. A
       write of 0 is stored as 1.
   * - 0x0E, 0x0F, 0x15
     - DQS_RUN, VREF_RUN, RECENTRE_RUN
     - RO
     - 5:0 start, 14:8 length
     - 0
     - Run chosen by the last delay search, VREF search and recentring
   * - 0x10
     - WAKE_COUNT
     - RW
     - 5:0
     - 4
     - Word clocks from wake to cmd_ready. A write is held to 2 to 32.
   * - 0x11
     - IDLE_LIMIT
     - RW
     - 15:0
     - 500
     - Idle in 2 ns units beyond which a wake relocks (1 us)
   * - 0x12
     - IDLE_TIME
     - RO
     - 15:0
     - 0
     - Length of the last idle in 2 ns units, held at 65534
   * - 0x13
     - ERRORS
     - RO, a write clears
     - 15:0
     - 0
     - Errors counted by the self-synchronising checker, held at 65535
   * - 0x14
     - CHECK
     - RO
     - 6:0
     - 0
     - Errors of the last check read at the trained bit offset

Control logic, Registers gives every field bit by bit.

Bring-up
--------

A write of CTRL.start runs the steps enabled in STEPS in the order of the table. Each step has a
time-out in word clocks, and when it expires the step's bit is set in TIMEOUT. In the 8 Gb/s band a
word clock is 2 ns, so the lock step's 512 word clocks are 1.02 us. A whole bring-up on the link
model takes 5800 to 6100 word clocks, about 12 us (Control logic, Bring-up sequence).

.. list-table::
   :header-rows: 1
   :widths: 14 36 14 36

   * - Step
     - Ends
     - Time-out
     - On time-out
   * - reset
     - After at least 16 word clocks, once late has held still for 16
     - 256
     - Goes on to lock
   * - DLL lock
     - 64 word clocks after the first fall of late from 1 to 0
     - 512 to the fall
     - ZQ still runs, training is skipped, and done is set without ready
   * - ZQ pull-up
     - After two successive-approximation passes, the second with the comparator swapped
     - 256
     - zq_fail, reset codes kept
   * - ZQ pull-down
     - The same, with the replica pull-up at the calibrated code
     - 256
     - zq_fail, reset codes kept
   * - delay search
     - After dqs_code 63, read at rd_phase 0 and 1 at each code, VREF at 32
     - 8191
     - train_fail, reset codes kept
   * - VREF search
     - After vref_code 63, at the chosen delay
     - 4095
     - train_fail, reset codes kept
   * - recentre
     - After dqs_code 63, at the trained VREF
     - 4095
     - train_fail, reset codes kept

The driver's code is the sum of the two passes' whole codes, which is their mean in half steps and
cancels the comparator's offset. A pass whose decisions never change has met a rail, and it sets
zq_fail. Training compares each read with the known training burst at a fixed latency after rd_en,
so a stream slipped by one bit or an all-zero stream fails. The delay search keeps, for each of
the 32 bit offsets and both values of rd_phase, the longest run of error-free codes, and takes the
longest run of at least MIN_RUN codes with its centre. No such run sets train_fail. ZQ calibration
and training need no lock, so STEPS = zq runs ZQ calibration alone. The ZQ codes hold the driver's
pull-up and pull-down within 45 to 55 ohm only at the temperature and supply of their calibration
and follow neither, so ZQ calibration (STEPS = zq) must be run again after a change of temperature
or supply: a code calibrated at 100 C and held at 0 C leaves that range.

In ready, a write taken on edge m drives the pads from edge m and launches its four words on the
following four edges. A read request taken on edge k returns its four words with rd_valid after
edges k + L + 10 to k + L + 13, where L is READ_LATENCY (k + 12 to k + 15 after reset). A command
given while cmd_ready is low is dropped and sets cmd_dropped.

Band change
-----------

A change of CTRL.band while ready starts the band change. bagsel_ctrl stops traffic, sets dll_band
and dll_preset, runs the reset and lock steps in the new band and then the delay search at the
trained VREF. The ZQ codes and VREF are kept. In the 4 Gb/s band the DLL locks to one 2 ns period of
the 500 MHz ser_clk, with its band input adding load to every stage, and word_clk runs at 250 MHz.
The testbenches change their clocks at the first rising edge of word_clk after dll_band changes,
and a controller must put the DRAM in its training mode around the search. On the link model the
band change took 2971 word clocks (Control logic, Results).

The half-speed band runs in the logic bench on the model and in two transistor runs. The half_speed
bench presets the DLL in band 1, locks it from preset at 500 MHz and measures every bit of a PRBS6
burst at 4 Gb/s, with its bytes from the gearbox's byte register (row bit_width_4g). The band change
itself, from a lock at 1 GHz as the logic makes it (ser_clk stopped, band and preset raised,
ser_clk restarted at 500 MHz, the detector released), runs outside signoff as ``make band-change
CORNER=C``. At ff it relocks in band 1 in 14 cycles at -0.09 ps and vctrl 0.3384 V, above the
region below 0.3 V where the line passes no clock beyond ck4 at ss, 0.665 V and 0 C (Crossed
corners), and the 4 Gb/s widths from it give 0.85% of the 250 ps UI (schematic, by hand). It was
not run at the other corners. In the 500 MHz band the DLL line spans 0.41 to 0.61 T at its fast end
and 1.25 to 1.67 T at its slow end over the four corners. Its loop locks or settles from preset
within 47 cycles, but settles at -4.42 ps at ss and -3.96 ps at ff_hot against 3 ps, and its gain
reaches 0.456 at ff against 0.2, both unmet (Design notes, DLL in the 4 Gb/s band).

Idle and wake
-------------

CTRL.idle = 1 while ready enters idle on the next edge. clk_en falls, which stops ser_clk ahead of
the DLL and gearbox without a glitch, dll_hold parks the charge pump so that vctrl is held on the
loop capacitor, dll_arm disarms the phase detector, and every code is kept, the ZQ codes valid only
at the temperature and supply of their calibration (Bring-up). The idle is counted in 2 ns units
(two a word clock in the 4 Gb/s band) and is read back from IDLE_TIME.

CTRL.idle = 0 wakes on the next edge. clk_en rises and dll_hold falls at once. After an idle of no
more than IDLE_LIMIT (500 units, 1 us after reset), dll_arm rises on the same edge and cmd_ready
rises WAKE_COUNT word clocks later (4 after reset). A longer idle runs the reset and lock steps,
which preset vctrl and relock the DLL, sets long_wake and returns to ready with every trained code
kept. The first burst after a short wake meets a DLL that has drifted by the droop of the held
pump and has had WAKE_COUNT word clocks to correct it.

The idle and wake sequence runs in the logic bench on the model (cases wake_1us and wake_20us).
The lane bench's model stage follows the logic's bring-up with a wake after 1 us and one after
20 us of idle, each followed by a burst and its read-back, with vctrl drifting at the held pump's
measured droop (Link model, Idle and wake). The short wake gives the rows wake_errors,
wake_read_errors, wake_word_clocks and idle_length.

DQ and the strobe leave on the same DLL phases, so a line that drifts in idle moves both alike and
can leave the write clean. The phase error at the first burst is therefore judged on its own. On
transistors the idle bench settles the loop from the line's open-loop lock point, holds it for
1 us with ser_clk gated by clock_gate and the charge pump held, and wakes it after 4 word clocks
(rows idle_droop and wake_phase, Blocks of the slice, DLL idle and wake). The hold bench gives the
same phase error from the model's DLL, with the line's gain, the pump's currents and its leakage
in hold measured open-loop at the corner (row wake_phase_model, Link model, Hold bench). Both are
given at every corner in Results, Figures run by hand.

In the idle bench clk_en, dll_hold and dll_arm change together through 100 ohm with 20 ps edges,
and ser_clk runs at 1 GHz through 100 ohm with 20 ps edges. clk_en falls at 8.26 ns, 60 ps after a
rise of ser_clk at 8.20 ns, which the gate still passes. The gate's input then carries two more
periods, whose rises at 9.20 and 10.20 ns are gated, before ser_clk falls at 10.72 ns and the bench
holds it low at its source. The clock restarts at 1006.20 ns, two periods before the rise that
carries the wake. The rises at 1006.20 and 1007.20 ns are gated, and so is the one at 1008.20 ns,
because clk_en rises 60 ps after it (the wake, at 1008.26 ns) while the gate's latch is closed.
The first rise passed is at 1009.20 ns. The gate's input is therefore held low over 995.5 ns of
the 1000 ns idle. A running clock there would move only the gate's input stage, which has no path
to vctrl, at about 20 time steps a ns (Design notes, Gated clock source still costs steps).

The loop's settling from a wake 40 ps off lock either way runs outside signoff (``make
serializer-timing``). In CI on commit e943bb7, when the serializer bench still ran it, the loop
settled within 4 ps in 13 to 37 cycles over the four corners (Results, Figures of CI on commit
e943bb7).

Results
-------

The sign-off figures come from CI on commit 64fcb87, which ran ``signoff run signoff/bagsel.toml``
through ``.ci/run`` on a clean clone with an empty HOME, with every bench at each of its corners,
then the planted faults. Its verdict was SIGNOFF PASS, with every binding row met at every corner
it names (30 of 30 items) and both stretch rows met: write_margin at 0.503 to 0.536 UI, and
write_eye_wide_wires at 150.5 mV, the first figure of that row in CI, because the line's range now
searches up for the lowest vctrl that passes a clock and the lane at ss with wire_factor 2.0 gets
its codes (Open items). The three planted faults were caught: the ZQ replica with the wrong fin
ratio by ron_pullup (64.9 ohm at ss), the inverted ZQ comparator by logic_failures (9 failed
cases), and the charge pump whose hold leaves the down switch on by wake_phase_model at every
corner (+165 to +412 ps). The fourth planted fault, which stops the flow's detailed routing early,
is built and caught by hand but not planted in CI (Open items). The run's verdict and fault lines
are kept in ``doc/results/verdict_64fcb87.txt``. A verdict of PASS covers what signoff judges, and
the plan's budgets that are not met stand in ``signoff/pending`` (Open items).

The release was tried on the same commit: ``signoff run signoff/bagsel.toml --release`` in the
clean clone after CI, with an empty HOME on 8 cores, took 3401 s and gave SIGNOFF PASS (lock 2 of
2, spec 30 of 30 items in 3277 s, faults 3 of 3 in 122 s), with the same values.csv as CI. It
judges what signoff checks. The project's own open items stood open beside it, outside that
verdict: the plan's CPU budgets of the lane, serializer, half_speed, idle and flow benches, CI's
time (65 minutes against the plan's 60 and the specification's aim of 30), the fourth planted fault
(built, caught by hand, not planted in CI), the DLL's loop gain and 500 MHz static error, the
strobe receiver's duty error with mismatch, two crossed corners, the DLL at doubled wire loads and
the two listed misses (Open items).

Three earlier whole runs are on record. CI on commit dcda025, the first in which the serializer,
half_speed, idle and hold benches and the lane's model rows ran in CI, gave the DLL's loop gain
from preset in band 0 that is still quoted (Open items), because the serializer bench no longer
locks from preset. CI on commit e943bb7, before the benches were split, kept its values (Figures
of CI on commit e943bb7, below). A whole CI on commit ba12798 was run by hand on a clean clone and
took 147 minutes on 8 cores, but its values were not kept, so no figure of it is given as a result.

Sign-off rows
~~~~~~~~~~~~~

signoff wrote the figures of every row to build/signoff/bagsel/spec/values.csv in CI on commit
64fcb87, and the file is kept unchanged as ``doc/results/values_64fcb87.csv``. The table is
generated from it and the limits by ``doc/results_table.py`` (``make results-table
RESULTS_RUN=64fcb87``). A blank cell is a corner at which the row is not judged, and "no figure" is
a judged corner for which the run printed nothing. The source says what was simulated. Schematic
rows come from transistor benches with no layout, and model rows from the Python link model with
parameters measured on the schematic at that corner: the lane's model stage for the ``lane.model_*``
rows, and the hold bench's own block runs for wake_phase_model. The eye agreement compares the
model with the schematic. RTL rows come from bagsel_ctrl and the gearbox in Icarus against the
link model. Routed layout means the logic's routed design through the kit's OpenROAD flow, timed
with the flow's parasitics.

.. include:: results_table.rst

A burst compares 128 bits at each corner, 64 written and 64 read, so zero errors in them say
nothing about a low error rate. The wake rows compare 64 bits a burst on the model, which carries
no random noise or jitter. The write margin is an estimate of the link model at 1e-12 with 2 ps
rms of random jitter and 3 mV rms of receiver noise.

Bench figures of CI on commit 64fcb87
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches printed the figures below beside their rows in CI on commit 64fcb87, as given in each
bench's log, and no row judges them. The limits come from the plan (BAGSEL architecture, Blocks)
and Design review, R1 and R8. The serializer bench no longer locks from preset, so the band 0
loop gain from preset stands from CI on commit dcda025 (Open items).

.. list-table:: Bench figures, CI on commit 64fcb87
   :header-rows: 1
   :widths: 34 11 11 11 11 12 10

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
     - Bench, source
   * - Read eye height at the slice's pad
     - 159.6 mV
     - 151.7 mV
     - 167.9 mV
     - 168.2 mV
     -
     - lane, schematic
   * - DLL static phase error after the lane's lock from preset
     - +0.76 ps
     - -0.97 ps
     - +1.01 ps
     - -1.69 ps
     - within 3 ps
     - lane, schematic
   * - Model's wake after 20 us of idle: write and read errors, word clocks from wake (relocked)
     - 0, 0, 104
     - 0, 0, 107
     - 0, 0, 99
     - 0, 0, 111
     -
     - lane, model
   * - Line's open-loop lock point; vctrl of the settled loop
     - 0.3895 V; 0.3892 V
     - 0.3948 V; 0.3953 V
     - 0.3417 V; 0.3414 V
     - 0.2425 V; 0.2432 V
     -
     - serializer, schematic
   * - Settled loop: cycles to lock within 2 ps from the open-loop point; static phase error
     - 3; +0.75 ps
     - 3; -0.84 ps
     - 3; +1.00 ps
     - 3; -1.45 ps
     - under 100; within 3 ps
     - serializer, schematic
   * - Pad edges 20 to 80% into the DRAM's termination, rise and fall
     - 13.0, 16.8 ps
     - 15.6, 21.2 ps
     - 12.2, 14.3 ps
     - 12.4, 14.8 ps
     - 30 ps or faster at ss
     - serializer, schematic
   * - DLL at 500 MHz: cycles to lock or settle from preset; static error
     - 20; -0.44 ps
     - 47, settled; -4.42 ps
     - 14; -0.09 ps
     - 41, settled; -3.96 ps
     - under 100; within 3 ps
     - half_speed, schematic
   * - DLL at 500 MHz, loop gain least and most
     - 0.279, 0.318
     - 0.174, 0.192
     - 0.403, 0.456
     - 0.152, 0.294
     - 0.08 to 0.2
     - half_speed, schematic

Figures run by hand
~~~~~~~~~~~~~~~~~~~

The figures below come from runs made by hand, one corner at a time, with
``build/venv/bin/python`` in front of every command, and corners not named were not run. The
benches split since CI on commit e943bb7 were run before CI on commit dcda025, so the lane's runs
by hand hold every block in each half and the serializer's lock from preset, and where a run was
made on an earlier commit, the text names that commit. The DLL's band 1 rows, the clock gate and
the routed logic on four threads come from the tree of commit ba12798, whose circuits are those of
this revision. Its logic had asynchronous reset on far more flops (1078 tie cells against 79),
so its routed figures are not those of the present logic (Sign-off rows). The first table gives both phase errors after a wake at
every corner, from transistors and from the model.

.. list-table:: Idle and wake, run by hand
   :header-rows: 1
   :widths: 30 10 10 10 10 10 20

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
     - Bench, source
   * - idle_droop, vctrl over 1 us of idle
     - +0.032 mV
     - +0.079 mV
     - +0.029 mV
     - +0.325 mV
     - within 3 mV
     - idle, schematic
   * - wake_phase, error at the first burst less the static error
     - +0.393 ps
     - -0.057 ps
     - -0.571 ps
     - -0.727 ps
     - within 5 ps
     - idle, schematic
   * - wake_phase_model, the same from the model's DLL
     - +0.065 ps
     - +0.082 ps
     - +0.059 ps
     - -0.193 ps
     - within 5 ps
     - hold, model
   * - Held pump's leakage that the model takes
     - -0.055 mV/us
     - -0.064 mV/us
     - -0.053 mV/us
     - +0.123 mV/us
     -
     - hold, schematic

The idle figures come from ``benches/idle_bench.py --corner C``: at tt and ff_hot on the bench of
commit 384831d, and at ss and ff on the bench as first committed (ee919f6), which
read the errors after wake by counting edges rather than launch by launch. The tt and ff_hot runs
gave the same figures on both. At ff_hot ``signoff sim signoff/bagsel.toml idle --corner ff_hot``
gave the same figures and met both rows. The hold figures come from ``benches/hold_bench.py
--corner C`` (commit 384831d), and at ss ``signoff sim signoff/bagsel.toml hold --corner ss`` met
its row at +0.0817 ps. CI on commit 64fcb87, whose idle run ends on its phase check, gave the
same idle and hold figures at every corner to the digits shown (Sign-off rows).

.. list-table:: Other figures run by hand
   :header-rows: 1
   :widths: 22 9 20 11 26 12

   * - Figure
     - Corner
     - Value
     - Limit
     - Command
     - Source
   * - bit_width_4g, worst of the driver input and the pad
     - tt, ss, ff, ff_hot
     - 0.60%, 2.60%, 0.85%, 1.27% of the UI
     - at most 10%
     - ``make bench-half-speed CORNER=C``, at ss ``benches/half_speed_bench.py --corner ss
       --jobs 1``
     - schematic
   * - The same runs' band 1 lock from preset: cycles, static error
     - tt, ss, ff, ff_hot
     - 20 and -0.44 ps, settled in 47 at -4.42 ps, 14 and -0.09 ps, settled at -3.96 ps
     - under 100, within 3 ps (unmet at ss and ff_hot)
     - as above
     - schematic
   * - bit_width_8g, worst of the driver input and the pad; DLL lock; pad edges
     - ff
     - 3.18% (pad -3.97 ps, driver input -2.51 ps); 29 cycles at +1.01 ps; 12.1 and 14.3 ps
     - at most 10%; under 100 cycles; 30 ps or faster at ss
     - ``make bench-serializer CORNER=ff``
     - schematic
   * - Band change from a lock at 1 GHz: relock in band 1; 4 Gb/s width; byte setup and hold at
       ck6 through the gearbox's netlist
     - ff
     - 14 cycles at -0.09 ps, vctrl 0.3384 V; 0.85%; 1051 and 948 ps
     - at most 10%; at least 150 ps each
     - ``make band-change CORNER=ff``
     - schematic
   * - Lane: write and read errors; bits compared; write eye, the model's, agreement; energy
     - tt
     - 0 and 0; 128; 158.3 mV, 163.3 mV, 3.2%; 0.3354 pJ/bit
     - 0; at least 126; at least 90 mV at ss, at most 20%; at most 1.2 pJ/bit
     - ``OPENBLAS_NUM_THREADS=1 benches/lane.py --corner tt``
     - schematic, model
   * - The lane's model wakes: write and read errors, word clocks, idle; the long wake
     - tt
     - 0 and 0 of 64, 6, 1000 ns; 0 and 0, 104 word clocks, relocked
     - 0, 0, at most 32, at least 1000 ns
     - as above
     - model and RTL
   * - Write margin at 1e-12 (estimate, 2 ps rms jitter and 3 mV rms noise)
     - tt
     - 0.573 UI
     - at least 0.3 UI (stretch)
     - as above
     - model
   * - DLL line's range, D(vdd) to D(0), band 0 and band 1
     - tt, ss, ff, ff_hot
     - 0.589 to 1.682 T and 0.558 to 1.668 T, 0.661 to 1.630 T and 0.609 to 1.583 T, 0.489 to
       1.522 T and 0.472 to 1.559 T, 0.433 to 1.259 T and 0.411 to 1.249 T
     - slow end under 1.8 T, bracketing 0.85 and 1.2 T
     - ``make dll-range CORNER=C``
     - schematic
   * - DLL at 500 MHz, cycles to lock within 2 ps from preset
     - ss, tt, ff, ff_hot
     - never (settled in 47), 20, 14, never (settled in 41)
     - under 100
     - ``benches/dll_lock.py --corner C --band 1 --no-wake --model``
     - schematic
   * - DLL at 500 MHz, loop gain least and most
     - ss, tt, ff, ff_hot
     - 0.174 and 0.192, 0.279 and 0.318, 0.403 and 0.456, 0.152 and 0.294
     - 0.08 to 0.2 (unmet at tt, ff and ff_hot)
     - as above
     - schematic
   * - Planted fault dll_cp_hold_wrong_sense: held pump's leakage, wake_phase_model
     - tt, ss, ff, ff_hot
     - -56,641, -45,194, -61,009 and -37,240 mV/us; +947.2, +1098.8, +206.5 and +165.3 ps
     - outside 5 ps, so that the fault fails the row
     - ``benches/hold_bench.py --corner C`` on a patched copy of the tree, as ``make
       hold-fault`` makes it, on the hold bench as first committed (d243979)
     - model, schematic block runs
   * - Planted fault dll_cp_hold_wrong_sense: idle_droop, wake_phase
     - ss
     - -393.1 mV (vctrl from 0.3946 to 0.0015 V), +1624.5 ps read a period long
     - within 3 mV, within 5 ps
     - ``benches/idle_bench.py --corner ss`` on a patched copy (ee919f6)
     - schematic
   * - Clock gate, narrowest gated pulse, highest gclk over a gated period
     - ss, ff_hot
     - 0.4999 T and 0.9 mV, 0.5000 T and 0.8 mV
     - over 0.45 T, no pulse missing or extra
     - ``benches/clock_gate/gate_bench.py --corner C``
     - schematic
   * - Routed logic on four threads, setup and hold slack at the slow and fast corners
     - once
     - 0.0307 and 0.0457 ns (slow), 0.1439 and 0.0178 ns (fast), as on two threads
     - positive
     - ``flow/run.py`` on a copy of the tree
     - routed layout

The patched idle run at ss exited without error. The hold bench's runs on the patched copy were
made before the line's reading was unified: its model then put the line's slow end at 2750 ps at
tt and 2644 ps at ss, against 1775 and 1667 ps now, so the fault's figures at tt and ss would come
out smaller, and the patched copy was not run again. The idle bench's +1624.5 ps is a period long,
because the first pulse after the wake died in the line at vctrl near 0; read launch by launch,
the cycles after wake lie 625 to 666 ps late (Design notes, Idle and hold benches, Wake errors read
a period long after a drained hold). The byte timing at 8 Gb/s and the DLL's wakes from T +- 40 ps
(``make serializer-timing``) were not run by hand on the present serializer bench.

Figures of CI on commit e943bb7
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI on commit e943bb7 kept its values as ``doc/results/values_e943bb7.csv``. Its verdict was OPEN,
with 22 of the 26 binding rows of that time met and the other four without a figure (bit_width_4g
and the model's wake rows, built after it). Both planted faults of that configuration were caught:
ron_pullup caught the ZQ replica with the wrong fin ratio (64.9 ohm at ss), and logic_failures the
inverted ZQ comparator (9 failed cases). Its benches printed the figures below besides the rows,
as given in each bench's log. The serializer bench then also ran the byte timing and the DLL's
wakes, which are now ``make serializer-timing``. The limits come from the specification's rows, the
plan (BAGSEL architecture, Blocks) and Design review, R1.

.. list-table:: Bench figures, CI on commit e943bb7
   :header-rows: 1
   :widths: 34 11 11 11 11 12 10

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
     - Bench, source
   * - Write eye height at the DRAM pad
     - 158.3 mV
     - 132.0 mV
     - 167.6 mV
     - 162.4 mV
     - at least 90 mV at ss
     - lane, schematic
   * - Read eye height at the slice's pad
     - 159.6 mV
     - 151.6 mV
     - 167.9 mV
     - 168.3 mV
     -
     - lane, schematic
   * - Write eye height of the model
     - 163.3 mV
     - 151.6 mV
     - 173.3 mV
     - 171.8 mV
     -
     - lane, model
   * - Codes found by bagsel_ctrl on the model: ZQ pull-up and pull-down in half steps, VREF,
       DQS delay, rd_phase
     - 56, 58, 39, 47, 0
     - 106, 96, 39, 15, 0
     - 24, 30, 39, 28, 0
     - 32, 36, 39, 19, 0
     -
     - lane, RTL on the model
   * - DLL cycles to lock from preset
     - 35
     - 58
     - 29
     - 76
     - under 100
     - serializer, schematic
   * - DLL static phase error
     - +0.76 ps
     - -0.97 ps
     - +1.01 ps
     - -1.69 ps
     - within 3 ps
     - serializer, schematic
   * - DLL loop gain a cycle from preset, least and most
     - 0.124, 0.157
     - 0.081, 0.103
     - 0.176, 0.198
     - 0.073, 0.149
     - 0.08 to 0.2
     - serializer, schematic
   * - DLL cycles to settle within 4 ps from a wake that starts 39 to 41 ps early, and 33 to
       37 ps late
     - 16, 18
     - 28, 23
     - 13, 14
     - 37, 23
     - 50
     - serializer, schematic
   * - Pad edges 20 to 80% into the DRAM's termination, rise and fall
     - 13.2, 17.7 ps
     - 15.6, 21.2 ps
     - 12.1, 14.3 ps
     - 12.3, 14.8 ps
     - 30 ps or faster at ss
     - serializer, schematic
   * - Byte setup and hold at the serializer's ck6 load
     - 520, 479 ps
     - 516, 481 ps
     - 525, 474 ps
     - 545, 455 ps
     - at least 150 ps each
     - serializer, schematic

The DLL's loop gain at ff_hot falls to 0.073 at its lowest cycle, under the plan's 0.08, and is an
open item. The routed logic's worst setup and hold slack were 0.0307 and 0.0457 ns at the slow
corner and 0.1439 and 0.0178 ns at the fast corner, with 10975 cells in 1412 um2 (flow, routed
layout, CI on commit e943bb7).

Energy per bit
~~~~~~~~~~~~~~

The lane bench measures the energy of the DQ write path from the current of separate supplies
during the 64-bit write burst and divides it by 64. The slice's supplies are integrated over 64 UI
from half a UI before the first rising crossing of the strobe pair at the slice's pads, and the
DRAM's termination over 64 UI from half a UI before the pair's first crossing at the DRAM. The
DLL supply carries the line, the phase detector, the charge pump and clock_gate. The DLL serves
all three serializers, but all of its energy is charged to the DQ bit.

.. list-table:: Write-path energy in pJ/bit, CI on commit 64fcb87, lane bench, schematic
   :header-rows: 1

   * - Part
     - Supply in the lane
     - tt
     - ss
     - ff
     - ff_hot
   * - DLL (line, detector, pump, clock gate)
     - vdd_dll
     - 0.0197
     - 0.0169
     - 0.0213
     - 0.0186
   * - DQ serializer
     - vdd_ser
     - 0.0062
     - 0.0054
     - 0.0075
     - 0.0080
   * - DQ predriver
     - vdd_drv
     - 0.0083
     - 0.0089
     - 0.0083
     - 0.0092
   * - DQ driver legs
     - vddq_drv
     - 0.0141
     - 0.0115
     - 0.0159
     - 0.0157
   * - DRAM termination
     - vddq_term
     - 0.2882
     - 0.2560
     - 0.3189
     - 0.3156
   * - Total
     -
     - 0.3364
     - 0.2987
     - 0.3718
     - 0.3671

CI on commit e943bb7, before the lane placed clock_gate and cut its halves to their own blocks,
gave 0.3354, 0.2984, 0.3701 and 0.3671 pJ/bit at tt, ss, ff and ff_hot, within 0.002 pJ/bit of
these. The row write_energy is judged at tt against 1.2 pJ/bit. At tt the plan's budget allows 0.31 pJ/bit for the termination and
0.10 each for the driver with its predriver, the DLL and the serializer.

The lane prints no energy for its other parts. The bias, gearbox, strobe receiver, delay line,
slicers and deserializer share its core supply, and the strobe pair's serializers and drivers and
the reference ladder have supplies of their own. bagsel_ctrl is not in the transistor lane. The
energy of a read, the power in idle and the energy in the 4 Gb/s band are not measured.

CPU cost
~~~~~~~~

Each bench prints the CPU seconds that it used. The table gives them from the logs of CI on commit
64fcb87 (build/signoff/bagsel/spec/BENCH/CORNER/command.log), against the plan's budget a corner
(BAGSEL architecture, Budgets). The lane bench's figure holds its DLL lock from preset, its model
stage and the write and read halves of the transistor lane. The serializer's also holds its driver
calibration (18 to 28 CPU s).

.. list-table:: CPU seconds of each bench, CI on commit 64fcb87
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - ff_hot
     - Sum
     - Plan, a corner
   * - lane
     - 1840
     - 1866
     - 1918
     - 2046
     - 7670
     - 1800
   * - lane, of it the DLL lock from preset
     - 317
     - 432
     - 295
     - 561
     - 1604
     -
   * - lane, of it the model stage
     - 550
     - 529
     - 601
     - 517
     - 2197
     -
   * - lane, of it the write and read halves
     - 482, 489
     - 438, 467
     - 514, 507
     - 490, 477
     - 3865
     -
   * - lane at ss with wire_factor 2.0 (stretch row; DLL lock 440, model stage 909, halves 441 and 466)
     -
     - 2259
     -
     -
     - 2259
     -
   * - serializer
     - 1136
     - 1033
     - 1189
     - 1136
     - 4494
     - 800
   * - serializer, of it the open-loop lock point
     - 114
     - 114
     - 136
     - 110
     - 475
     -
   * - serializer, of it the settling from that point
     - 208
     - 201
     - 191
     - 187
     - 787
     -
   * - serializer, of it the 8 Gb/s width run
     - 786
     - 697
     - 837
     - 821
     - 3141
     -
   * - half_speed
     - 965
     - 1179
     - 943
     - 1108
     - 4196
     - 1000
   * - half_speed, of it the band 1 lock from preset
     - 367
     - 660
     - 338
     - 606
     - 1971
     -
   * - half_speed, of it the 4 Gb/s width run
     - 575
     - 499
     - 578
     - 486
     - 2138
     -
   * - idle
     - 537
     - 413
     - 422
     - 450
     - 1823
     - 400
   * - idle, of it the open-loop point, settling and idle run
     - 123, 200, 214
     - 120, 157, 136
     - 162, 107, 153
     - 125, 189, 136
     - 530, 653, 639
     -
   * - hold
     - 61
     - 44
     - 57
     - 60
     - 223
     - 100
   * - pad
     - 55
     - 54
     - 56
     - 51
     - 217
     - 100
   * - slicer
     - 128
     - 146
     - 137
     - 140
     - 550
     - 250
   * - logic, once
     - 149
     -
     -
     -
     - 149
     - 300
   * - flow, once on four threads
     - 5575
     -
     -
     -
     - 5575
     - 1200

CI's time is the CPU of the specification's check over 8 cores, then the longest fault's over 2
cores, then the tests and the build. The plan budgets it at under 60 minutes on 8 cores, and the
specification aims at 30 minutes. In CI on commit 64fcb87 the benches printed 27,155 CPU s in all,
the specification's check took 3490 s and the fault check 113 s of wall time, and the whole of
``.ci/run`` took 3895 s (65 minutes) on 8 cores, against both. The lane, serializer, idle and flow
benches are over their budgets at every corner, and half_speed at ss and ff_hot. The hold, pad,
slicer and logic benches are within theirs. Against CI on commit dcda025 (31,420 CPU s, 4420 s of
wall time) the lane fell from 2764 to 3014 CPU s a corner to 1840 to 2046. Its halves fell from
788 to 952 CPU s to 438 to 514, because each now holds only the blocks it exercises (write half
3443 transistors, read half 3215, against 5257), and its model stage from 665 to 833 to 517 to
601. The serializer fell from 1123 to 1450 CPU s to
1033 to 1189 and the idle bench from 539 to 623 to 413 to 537. The flow took 5575 CPU s against
5538, although its tie cells fell from 1078 to 79.

By hand, one corner at a time (schematic), on the benches as they stood before the lane's halves
were cut to their own blocks and the serializer bench settled from the open-loop point, the
benches took: the lane 2048 CPU s at tt, the
serializer bench 893 CPU s at ff, the half_speed bench 633 to 982 CPU s at ff, tt and ss and
1002 CPU s at ff_hot, the idle bench 376 to 592 CPU s, and the hold bench 41 to 63 CPU s, or 61 to
74 CPU s on the patched copy. The band change at ff, outside signoff, took 1393 CPU s. The flow on
four threads took 5798 CPU s and 2919 s of wall time by hand, against 5550 CPU s on two threads in
CI on commit e943bb7, with the same routed result. CPU seconds of hand runs carry about 30% of
spread from the machine's load. In CI on commit e943bb7 the benches printed 32,630 CPU s in all
(the lane 2860 to 3356 s a corner, the model bench 1093 to 1545 s, the serializer 1904 to 2324 s),
and the spec check took 6180 s and the fault check 137 s of wall time on 8 cores. The whole CI on
commit ba12798, by hand on a clean clone, took 8824 s on 8 cores. In CI on commit 64fcb87 the
hold bench's reruns on the planted hold fault took 44 to 63 CPU s a corner.

The runs by hand on those benches divide as follows. The lane at tt (``benches/lane.py --corner
tt``), each half still holding every block, took 197 CPU s for its DLL lock from preset, 520 s for
the model stage, 619 s for the write half (12.65 ns) and 712 s for the read half (14.35 ns). The write half needs 2.5 ns before the burst's first word is
sampled (the idle word and the parked strobe), then 1 ns to bit 0, 8 ns of burst and 1.15 ns of
flight, and the read half reaches its first compared word 6 to 8 ns into the run and then needs
the 8 ns of the burst. The serializer bench at ff took 221 CPU s for its lock from preset and
653 s for the 8 Gb/s width run at 2 ps steps, and its lock took about 450 s at ss. The half_speed
bench at ff_hot took 507 s for its band 1 lock and 496 s for the widths. On the first idle bench an idle
run at ff_hot from vctrl 0.24 V took 145 CPU s, about 5.5 CPU s a simulated ns where the loop switches (40.5 s for the
7.3 ns before sleep, 74.2 s for the 12.6 ns after wake) and 1.4 s for 995 ns of idle.

The lane's cost is set by its device count. In the write half that still held every block, device
evaluation was about nine tenths of the transient's CPU, 53 ms a Newton iteration for 16375
equations at tt. Each setting below was changed
alone in the write half and run over the same 6 ns window at tt (schematic, a working script
``run/lane/profile.py`` that is not committed), against 56.6 CPU s a simulated ns for the deck as it
runs. None moved the cost by more than the run-to-run spread, so the deck keeps a 5 ps largest
step, KLU and trapezoidal integration.

.. list-table:: CPU of the lane's write half at tt for one setting changed, by hand
   :header-rows: 1

   * - Change
     - CPU s a simulated ns
   * - None
     - 56.6
   * - Channel's short lines as LC sections
     - 56.5
   * - Every vector saved
     - 63.8
   * - No KLU
     - 72.9
   * - Largest step 4 ps
     - 67.2
   * - Largest step 7 ps
     - 61.1
   * - Largest step 10 ps (more rejected steps)
     - 72.3
   * - Gear integration
     - 95.7
   * - vntol 1e-5
     - 55.5
   * - abstol 1e-10
     - 56.6

Plots
~~~~~

None of the plots comes from a CI run. Each caption names its run.

.. figure:: plots/lane_eyes_tt.png

   Write eye at the DRAM pad and read eye at the slice's pad at tt, against the strobe crossing,
   with the DRAM's reference in red. Schematic, from the lane bench at tt (``benches/lane.py``)
   run by hand and committed with ea34daf.

.. figure:: plots/lane_eyes_ss.png

   The same at ss. Schematic, from the lane bench at ss run by hand and committed with ea34daf.

.. figure:: plots/training_tt.png

   Errors in the training burst against the DQS delay code for each bit offset and rd_phase, from
   bagsel_ctrl's bring-up on the link model at tt. Model, from the model stage of the same run as
   the tt eyes.

.. figure:: plots/training_ss.png

   The same at ss. Model, from the model stage of the same run as the ss eyes.

.. figure:: plots/channel_loss.png

   Insertion loss of the DQ and DQS channels and the crosstalk of one aggressor into DQ. ngspice
   .ac of the channel's ladder read with scikit-rf (``channel/plot_loss.py``). The channel belongs
   to the testbench.

.. figure:: plots/routed_logic.png

   bagsel_ctrl and the gearbox routed by the kit's OpenROAD flow, M2 to M7. Routed layout, from
   ``make flow-plot`` on a flow run by hand, committed with d03952b.

.. figure:: plots/bathtub_ss.png

   Estimated bit error ratio of the model's write against the sampling offset from the DRAM's
   instant at ss, for the edges that open a bit and those that close it, with the margin at 1e-12
   (0.562 UI) marked. It assumes 2 ps rms of random jitter on every DQ edge and 3 mV rms of noise
   at the DRAM's input (Link model, Write margin and its bathtub). Model, with parameters measured
   on the block schematics at ss, drawn by the bathtub command (now ``make model-bathtub
   CORNER=ss``) from a run by hand of the model stage alone at ss (``benches/lane.py --stage model
   --corner ss``), committed with ba12798.

Open items
----------

Each item below stands in ``signoff/pending`` with its reason.

Unmet:

- The DLL's loop gain. In band 0 it falls to 0.073 at its lowest cycle at ff_hot against the plan's
  0.08 to 0.2 (0.080 to 0.091 over the last ten counted cycles) in CI on commit dcda025, the last
  run whose serializer bench locked from preset, after 12 recorded attempts
  (Design notes, DLL loop gain at ff_hot); tt, ss and ff lie within it. In band 1 the band load
  doubles the line's delay slope while the pump and the loop capacitor stay as they are, so the
  gain is about twice band 0's: 0.174 to 0.192 at ss, 0.279 to 0.318 at tt, 0.403 to 0.456 at ff
  and 0.152 to 0.294 at ff_hot (DLL bench in band 1, and the half_speed bench in CI on commit
  64fcb87). The loop is stable and locks in 14 to 47 cycles, and no fix was attempted (Design
  notes, Loop gain doubled by the band load).
- The DLL's static error in band 1. The loop settles 4.42 ps early at ss and 3.96 ps at ff_hot
  against the plan's 3 ps (-0.44 ps at tt, -0.09 ps at ff), in the half_speed bench in CI on commit
  64fcb87 as by hand.
  With the detector and pump alone the charge balances 2 ps further early at a 2 ns period than at
  1 ns, a recovery current of about 170 nA in the pump that was not found, and no fix was
  attempted (Design notes, Static phase error that grows with the period). The 4 Gb/s widths meet
  their row with it (2.60% at ss, 1.27% at ff_hot).
- The strobe receiver's duty error. With mismatch on every device of its amplifier (seeds 1350 and
  1975, about 3 sigma) it is +5.52 and -7.03 ps at ss and +5.45 and -6.22 ps at ff through the
  channel, against the plan's 4 ps, after one recorded attempt (Design notes, Strobe receiver).
  With the input pair's mismatch alone, of both signs, it is within 2.94 ps at every corner.
- The lane bench's CPU. In CI on commit 64fcb87 it took 1840 to 2046 CPU s a corner against the
  plan's 1800 (DLL lock from preset 295 to 561, model stage 517 to 601, write and read halves 438
  to 514 each), and the stretch lane at ss with doubled wire loads 2259. Each half now holds only
  the blocks it exercises and the input loads of the rest (write half 3443 transistors, read half
  3215, against 5257 in both before). The lock from preset at 1 GHz is the lane's own run.
- The serializer bench's CPU. It now settles its loop from the line's open-loop lock point in place
  of a lock from preset, and took 1033 to 1189 CPU s a corner in that run (open-loop point 110 to
  136, settling 187 to 208, the 8 Gb/s width run 697 to 837) against the plan's 800. Each cut tried
  in the width run (the 2 ps step limit, the byte sources' breakpoints, one of three lead bytes)
  moved the widths.
- The half_speed bench's CPU. It took 965, 1179, 943 and 1108 CPU s at tt, ss, ff and ff_hot in
  that run against the plan's 1000. At ss and ff_hot the band 1 loop settles outside the lock window
  rather than locks, so its run ends on the settled test after 63 and 57 cycles against 37 and 31
  at tt and ff.
- The idle bench's CPU. It took 537, 413, 422 and 450 CPU s at tt, ss, ff and ff_hot in that run
  against the plan's 400 (open-loop point 120 to 162, settling 107 to 200, idle run 136 to 214).
  The idle run now ends once ck8's last rise is within a tenth of a period of ck0's after the wake,
  with every figure unchanged.
- The flow's CPU. It took 5575 CPU s in that run against the plan's 1200. With asynchronous reset
  kept on 71 flops only, 79 tie cells are left of 1078, and routing costs the same, so the cost
  follows the logic's size (10092 cells) and not its tie cells (Control logic, Layout). A smaller
  checker and run tracker are not built.
- CI's time. CI on commit 64fcb87 took 3895 s (65 minutes) on 8 cores against the specification's
  aim of 30 minutes and the plan's 60, with three planted faults (CPU cost).

Built but not planted in CI:

- The fourth planted fault, ``tests/faults/flow_route_stopped_early.patch``, limits detailed routing
  to two passes. On a patched copy the flow runs to its end with 281 route violations and fails
  flow_violations (4841 CPU s, ``flow/run.py`` by hand, routed layout). A fault's rerun comes after
  the specification's check on two cores, so it would add about 40 minutes to CI. It goes into
  ``signoff/bagsel.toml`` once the flow is short.

Crossed corners and doubled wire loads:

- At ss with 0.665 V and 0 C, a crossing outside CI, the DLL line passes no clock beyond ck4
  below vctrl = 0.3 V, and the loop settles 8.40 ps late against the 3 ps limit, because the up
  pump loses headroom at the cold lock point (Crossed corners). The blocks are unchanged.
- At ss with fast passives (res 0.8, cap 0.85), also outside CI, the pad's return loss is 11.77 dB
  against the 12 dB row, because the calibrated legs take more of their resistance from the pfet,
  whose incremental resistance is far above its large-signal one (Crossed corners). The driver is
  unchanged.
- With the wire loads of the DLL line and serializer doubled, the line passes no clock to ck8 at
  vctrl = 0 at tt, ss and ff. The line's range now searches up for the lowest vctrl that passes a
  clock, so signoff's lane at ss gets its codes and runs its transistor lane, and in CI on commit
  64fcb87 the write eye was 150.5 mV, which meets the stretch row write_eye_wide_wires (schematic).
  That lane's loop ended 6.27 ps from lock, outside its window, and its model eye differed from the
  transistors' by 11.4%. By hand the loop settles 6.3 ps late at ss and 3.7 ps early at ff_hot
  against 3 ps, its gain reaches 0.236 at ff against 0.2, and at 500 MHz ss's slow end is 1.856 T
  against 1.8 T. The up pump's cascode is in triode at ss's higher lock point, and the circuits
  are unchanged (Doubled wire loads).

Planted faults that are not caught (listed misses):

- A serializer without its look-ahead term moves the bit widths only to 5.4% of a UI at tt, within
  the 10% row, because matched true and complement phases leave no glitch, so it cannot stand as a
  [[fault]] of bit_width_8g.
- The logic's flow with hold repair left out at the fast corner still leaves 4.0 ps of hold slack
  there on the present logic (18.5 ps without the slip, 5370 CPU s, and 2.1 ps on the logic of
  commit dcda025), because the slow corner's 20 ps hold margin covers the fast corner's need
  (Design notes, Planted flow fault not caught). It is not a [[fault]] of flow_hold_slack, and the
  constraints were not made worse to catch it.

Benches and the repository
--------------------------

signoff runs every bench of ``signoff/bagsel.toml`` at its corners, and ``signoff sim
signoff/bagsel.toml BENCH --corner C`` runs one of them at one corner. The make targets below run
the benches and the runs outside signoff. ``CORNER=C`` selects the corner (tt by default), and the
CPU seconds are those of runs by hand.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Command
     - What it does
   * - ``make lane``
     - The lane bench through ``signoff sim``: the DLL lock, the blocks' short benches, the model
       built from them, the logic's bring-up on the model with the model's wakes, then a PRBS write
       burst to the DRAM and a read burst back through the transistor lane with the logic's codes.
       It writes the eye and training plots to doc/plots. About 2000 CPU s at tt.
   * - ``make bench-serializer``, ``make bench-half-speed``
     - The serializer bench (its loop settled from the line's open-loop lock point, then the 8 Gb/s
       widths, about 1100 CPU s) and the
       half_speed bench (preset and lock in band 1, then the 4 Gb/s widths, 700 to 1000 CPU s) as
       signoff runs them, the output kept with its exit status in run/serializer_CORNER or
       run/half_speed_CORNER.
   * - ``make serializer-timing``, ``make band-change``
     - Outside signoff: the serializer bench with the byte's setup and hold at ck6 through the
       gearbox's cells and the DLL's wakes from D = T -+ 40 ps; the band change from a lock at
       1 GHz with the relock at 500 MHz, the 4 Gb/s widths and the byte timing at 4 Gb/s (about
       1400 CPU s at ff).
   * - ``make dll-idle``
     - The idle bench: the loop settled from the line's open-loop lock point, 1 us of idle with
       ser_clk gated and the pump held, then the wake.
   * - ``make hold``, ``make hold-fault``
     - The hold bench, 40 to 80 CPU s; the same on a copy of the tree with the planted hold fault,
       under run/hold_fault/CORNER, which must print model_wake_phase_error_ps outside +-5 ps.
   * - ``make dll-lock``, ``make dll-range``
     - The DLL from preset and from D = T -+ 40 ps with the model's figures; the line's range in
       both bands with no lock (about 2 CPU minutes).
   * - ``make pad``
     - The pad bench: the ZQ replica, the logic's ZQ calibration on the model at +15 and -15 mV,
       the driver at the codes found.
   * - ``make model-stage``, ``make model-bathtub``
     - The model stage alone (codes, the model's figures and its wakes); the bathtub plot of the
       model's write from that run's folder.
   * - ``make bench-logic``
     - The logic bench: bagsel_ctrl and the gearbox RTL in Icarus under cocotb, against the link
       model's front end, every case of tests/cases/logic_*.json and the reset test.
   * - ``make slicer-offset``
     - The slicer's offset over its 30 mismatch seeds, about 2 CPU minutes.
   * - ``make flow``, ``make flow-plot``
     - The logic through the kit's OpenROAD flow to a routed design, timed at the slow and fast
       corners (about 5800 CPU s, on four threads in routing); the routed logic's picture.
   * - ``make wide-wires``
     - The DLL and serializer benches at every corner and the lane at ss with the wire loads of
       the DLL line and serializer doubled, every result recorded in run/wide (about 11000 CPU s,
       three runs at once).
   * - ``make clock-gate``, ``make strobe-path``, ``make crossed``
     - The clock gate's bench (narrowest gated pulse); the strobe path's table; every block's
       shortest bench at the crossed corners.
   * - ``make results-table``
     - doc/results_table.rst from the kept values.csv of a CI run (``RESULTS_RUN=`` its commit).

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Folder
     - Contents
   * - circuits/
     - One block a file, hand-written SPICE; ``circuits/devices.sp`` holds the finfet wrappers with
       the junction rule
   * - logic/
     - bagsel_ctrl and the gearbox in SystemVerilog, the gearbox's SPICE writer, the logic bench
       (logic/bench) and the logic's tests
   * - model/
     - The link model: channel, driver, DRAM, strobe and read path, DLL, ZQ, the front end that the
       logic bench drives, the write margin estimate and its bathtub curves
   * - channel/
     - The channel's RLGC parameters, generator and ladder netlist, the DRAM pin model
   * - benches/
     - The command benches (lane with its model stage, serializer, half_speed, idle, hold, pad,
       slicer), the DLL bench, the model's characterisation, write eye, write burst and bathtub
       command, the doubled-wire runner, block testbenches, measurement code, bring-up views and
       the crossed-corner runner
   * - flow/
     - The logic's layout: the OpenROAD flow's config.mk and SDC, the gearbox's synthesis script,
       the bench that runs the flow and times the routed design, and the routed picture's script
   * - signoff/
     - The configuration, the locked limits and the pending list
   * - tests/
     - pytest tests, tests/cases (model parameter sets and logic bench cases), tests/faults
       (planted test bugs)
   * - doc/
     - Datasheet, Blocks of the slice, Control logic, Link model, Design review, Design notes,
       Crossed corners, Doubled wire loads, the results table and its generator, the kept values
       of CI runs (doc/results) and the plots
