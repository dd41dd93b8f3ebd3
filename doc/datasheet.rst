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
on the kit's lvt cells, which ``make`` writes to ``build/gearbox/gearbox.sp``.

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

The clock gate's subcircuit is newer than the sign-off run in Results. The lane and serializer
benches still run the DLL and gearbox from ser_clk without a gate. Only the DLL bench's idle and
wake run places it, which the model bench runs for its transistor wake (Blocks of the slice,
Clock gate).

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
and training need no lock, so STEPS = zq runs ZQ calibration alone.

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

The half-speed band runs in the logic bench on the model and in the transistor benches. The
serializer bench follows its 8 Gb/s runs with the logic's band change on transistors (ser_clk
stopped, band and preset raised, ser_clk restarted at 500 MHz, the detector released) and a 4 Gb/s
width run from the band 1 lock. By hand the worst bit is 2.59% of the 250 ps UI at ss and 1.26% at
ff_hot (Results, Figures run by hand). In the 500 MHz band the DLL line spans 0.41 to 0.61 T at
its fast end and 1.25 to 1.67 T at its slow end over the four corners. Its loop locks or settles
from preset within 47 cycles, but settles at -4.42 ps at ss and -3.96 ps at ff_hot against 3 ps,
and its gain reaches 0.456 at ff against 0.2, both unmet (Design notes, DLL in the 4 Gb/s band).

Idle and wake
-------------

CTRL.idle = 1 while ready enters idle on the next edge. clk_en falls, which stops ser_clk ahead of
the DLL and gearbox without a glitch, dll_hold parks the charge pump so that vctrl is held on the
loop capacitor, dll_arm disarms the phase detector, and every code is kept. The idle is counted in
2 ns units (two a word clock in the 4 Gb/s band) and is read back from IDLE_TIME.

CTRL.idle = 0 wakes on the next edge. clk_en rises and dll_hold falls at once. After an idle of no
more than IDLE_LIMIT (500 units, 1 us after reset), dll_arm rises on the same edge and cmd_ready
rises WAKE_COUNT word clocks later (4 after reset). A longer idle runs the reset and lock steps,
which preset vctrl and relock the DLL, sets long_wake and returns to ready with every trained code
kept. The first burst after a short wake meets a DLL that has drifted by the droop of the held
pump and has had WAKE_COUNT word clocks to correct it.

The idle and wake sequence runs in the logic bench on the model (cases wake_1us and wake_20us).
The model bench follows its bring-up with a wake after 1 us and one after 20 us of idle, each
followed by a burst and its read-back, with vctrl drifting at the held pump's measured droop (Link
model, Idle and wake). These give the rows wake_errors, wake_word_clocks and idle_length, which the
sign-off run below predates, so they have no figure there. On the schematic the DLL bench's idle
run gates ser_clk through clock_gate and holds the pump for 1 us. vctrl moves by +0.079 mV at ss
and +0.325 mV at ff_hot, and 8 cycles after wake the error lies 0.17 and 1.10 ps from the static
error. The DLL bench also releases a held loop about 40 ps off lock, and the loop settles within
4 ps in 13 to 37 cycles over the four corners (Results, Other figures of the run).

Results
-------

The figures below come from one CI run on commit e943bb7, which ran ``signoff run
signoff/bagsel.toml`` through ``.ci/run`` on a clean clone, with every bench at each of its
corners. Its verdict was OPEN, with 22 of 26 binding rows met and the other four without a figure,
each listed in ``signoff/pending``. Of the two stretch rows, the write margin was met and the write
eye with doubled wire loads has no figure. Both planted faults of that configuration were caught.
ron_pullup caught the ZQ replica with the wrong fin ratio (64.9 ohm at ss), and logic_failures the
inverted ZQ comparator (9 failed cases). The four rows without a figure (bit_width_4g, wake_errors,
wake_word_clocks and idle_length) belong to parts built after that run, whose figures by hand are
given under Figures run by hand.

Sign-off rows
~~~~~~~~~~~~~

signoff wrote the figures of every row to build/signoff/bagsel/spec/values.csv in that run, and
the file is kept unchanged as ``doc/results/values_e943bb7.csv``. The table is generated from it
and the limits by ``doc/results_table.py`` (``make results-table``). A blank cell is a corner at
which the row is not judged, and "no figure" is a judged corner for which the run printed nothing.
The source says what was simulated. Schematic rows come from transistor benches with no layout,
and model rows from the Python link model with parameters measured on the schematic at that
corner. The eye agreement compares the model with the schematic. RTL rows come from bagsel_ctrl
and the gearbox in Icarus against the link model. Routed layout means the logic's routed design
through the kit's OpenROAD flow, timed with the flow's parasitics.

.. include:: results_table.rst

A burst compares 128 bits at each corner, 64 written and 64 read, so zero errors in them say
nothing about a low error rate. The write margin is an estimate of the link model at 1e-12 with
2 ps rms of random jitter and 3 mV rms of receiver noise.

Other figures of the run
~~~~~~~~~~~~~~~~~~~~~~~~

The benches of the same run print more figures than the rows judge. The table gives them as
printed in each bench's log (build/signoff/bagsel/spec/BENCH/CORNER/command.log of that run). The
limits come from the specification's rows, the plan (BAGSEL architecture, Blocks) and Design
review, R1.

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
layout).

Figures run by hand
~~~~~~~~~~~~~~~~~~~

The parts added since commit e943bb7 have no CI figure yet. The table gives their figures from runs
made by hand on the present tree, each at the corners named, with ``build/venv/bin/python`` in front
of every command. Corners not named were not run by hand and are left to CI. The wake rows compare
64 bits a burst on the model, which carries no random noise or jitter, so zero errors say nothing
about a low error rate.

.. list-table:: Figures run by hand
   :header-rows: 1
   :widths: 22 9 20 11 26 12

   * - Figure
     - Corner
     - Value
     - Limit
     - Command
     - Source
   * - bit_width_4g, worst of the driver input and the pad
     - ss, ff_hot
     - 2.59%, 1.26% of the UI
     - at most 10%
     - ``benches/serializer_bench.py --corner C --jobs 1``, the ss width run made again after its
       run end was mended
     - schematic
   * - DLL at 500 MHz, cycles to lock within 2 ps from preset
     - ss, tt, ff, ff_hot
     - never (settled in 47), 20, 14, never (settled in 41)
     - under 100
     - ``benches/dll_lock.py --corner C --band 1 --no-wake --model``
     - schematic
   * - DLL at 500 MHz, static phase error
     - ss, tt, ff, ff_hot
     - -4.42, -0.44, -0.09, -3.96 ps
     - within 3 ps (unmet at ss and ff_hot)
     - as above
     - schematic
   * - DLL at 500 MHz, loop gain least and most
     - ss, tt, ff, ff_hot
     - 0.174 and 0.192, 0.279 and 0.318, 0.403 and 0.456, 0.152 and 0.294
     - 0.08 to 0.2 (unmet at tt, ff and ff_hot)
     - as above
     - schematic
   * - idle_length, wake_errors, wake_word_clocks after 1 us of idle
     - ss
     - 1000 ns, 0 of 64, 6
     - at least 1000 ns, 0, at most 32
     - ``OPENBLAS_NUM_THREADS=1 benches/lane.py --stage model --corner ss``, droop
       -0.066 mV/us
     - model and RTL, schematic block parameters
   * - The same after 20 us of idle (long wake)
     - ss
     - 20000 ns, 0 of 64, 107
     -
     - as above
     - model and RTL
   * - wake_errors and wake_word_clocks, after 1 us and 20 us, on CI's parameter sets
     - tt, ss, ff, ff_hot
     - 0 errors and 6 word clocks after 1 us, 0 errors and 99 to 111 word clocks after 20 us
     - 0, at most 32
     - ``logic.bench.bringup.run_bringup`` with the two idles on the params.json of CI's model
       bench
     - model and RTL
   * - Write margin at 1e-12 (estimate, 2 ps rms jitter and 3 mV rms noise)
     - ss
     - 0.562 UI
     - at least 0.3 UI (stretch)
     - model bench at ss as above
     - model
   * - Planted fault dll_cp_hold_wrong_sense: held pump's droop, lock
     - ss
     - -45,550 mV/us (design -0.066), 51 cycles at +0.055 ps
     -
     - ``benches/dll_lock.py --corner ss --no-wake --model --idle`` on a patched copy
     - schematic
   * - Planted fault dll_cp_hold_wrong_sense: wake_errors
     - ss
     - 38 of 64 bits (8 read back wrong), +167 ps at the burst
     - 0, so the fault must fail it
     - model bench at ss on a patched copy
     - model and RTL
   * - Clock gate, narrowest gated pulse, highest gclk over a gated period
     - ss, ff_hot
     - 0.4999 T and 0.9 mV, 0.5000 T and 0.8 mV
     - over 0.45 T, no pulse missing or extra
     - ``benches/clock_gate/gate_bench.py --corner C``
     - schematic
   * - DLL idle on transistors, vctrl change over 1 us of hold
     - ss, ff_hot
     - +0.079 mV, +0.325 mV
     - under 3 mV/us at ff_hot
     - ``benches/dll_lock.py --corner C --no-wake --idle``
     - schematic
   * - DLL idle on transistors, error 8 cycles after wake less the static error
     - ss, ff_hot
     - -0.17 ps, -1.10 ps
     - about 5 ps
     - as above
     - schematic
   * - Routed logic on four threads, setup and hold slack at the slow and fast corners
     - once
     - 0.0307 and 0.0457 ns (slow), 0.1439 and 0.0178 ns (fast), as on two threads
     - positive
     - ``flow/run.py`` on a copy of the tree
     - routed layout

Energy per bit
~~~~~~~~~~~~~~

The lane bench measures the energy of the DQ write path from the current of separate supplies
during the 64-bit write burst and divides it by 64. The slice's supplies are integrated over 64 UI
from half a UI before the first rising crossing of the strobe pair at the slice's pads, and the
DRAM's termination over 64 UI from half a UI before the pair's first crossing at the DRAM. The
DLL supply carries the line, the phase detector and the charge pump. The DLL serves all three
serializers, but all of its energy is charged to the DQ bit.

.. list-table:: Write-path energy in pJ/bit, CI on commit e943bb7, lane bench, schematic
   :header-rows: 1

   * - Part
     - Supply in the lane
     - tt
     - ss
     - ff
     - ff_hot
   * - DLL (line, detector, pump)
     - vdd_dll
     - 0.0193
     - 0.0166
     - 0.0208
     - 0.0181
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
     - 0.0158
   * - DRAM termination
     - vddq_term
     - 0.2875
     - 0.2560
     - 0.3177
     - 0.3160
   * - Total
     -
     - 0.3354
     - 0.2984
     - 0.3701
     - 0.3671

The row write_energy is judged at tt against 1.2 pJ/bit. At tt the plan's budget allows 0.31 pJ/bit
for the termination and 0.10 each for the driver with its predriver, the DLL and the serializer.
The lane prints no energy for its other parts. The bias, gearbox, strobe receiver, delay line,
slicers and deserializer share its core supply, and the strobe pair's serializers and drivers and
the reference ladder have supplies of their own. bagsel_ctrl is not in the transistor lane. The
energy of a read, the power in idle and the energy in the 4 Gb/s band are not measured.

CPU cost
~~~~~~~~

Each bench prints the CPU seconds that it used. The table gives them from the same run's logs.
The lane bench's figure holds its model stage, its DLL lock and the write and read halves of the
transistor lane.

.. list-table:: CPU seconds of each bench, CI on commit e943bb7
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - ff_hot
     - Sum
   * - lane
     - 2931
     - 2860
     - 3356
     - 3149
     - 12295
   * - lane, of it the model stage
     - 762
     - 695
     - 1145
     - 764
     - 3365
   * - lane, of it the DLL lock
     - 319
     - 447
     - 302
     - 582
     - 1649
   * - lane, of it the write and read halves
     - 853, 995
     - 792, 926
     - 952, 956
     - 886, 917
     - 7276
   * - model
     - 1093
     - 1237
     - 1545
     - 1453
     - 5328
   * - serializer
     - 1909
     - 2044
     - 1904
     - 2324
     - 8182
   * - pad
     - 72
     - 65
     - 73
     - 67
     - 277
   * - slicer
     - 190
     - 192
     - 191
     - 205
     - 778
   * - logic, once
     - 220
     -
     -
     -
     - 220
   * - flow, once on two threads
     - 5550
     -
     -
     -
     - 5550

The benches printed 32,630 CPU s in all. The lane at ss with wire_factor 2.0, run for the stretch
row, stopped in its model stage and printed no CPU figure, and the fault check's runs are not
counted. The spec check of the run took 6180 s and the fault check 137 s of wall time on 8 cores
(the run's report), against the specification's aim of 30 minutes for CI. The printed CPU alone
would need 68 minutes of 8 cores however well it were packed. The cost of CI is an open item.

No whole CI run has been made since, so the CPU and wall time of CI with the later changes are not
known. By hand, one corner at a time (schematic), they move as follows. The serializer bench's
4 Gb/s part took 1524 CPU s at ss and about 2000 s at ff_hot, over its budget of 1500 s, because
the gearbox's cell netlist makes each time point of the width run about three times as costly and
the band change at ss and ff_hot ends only 16 cycles after it settles. The model bench at ss took
2120 CPU s, of which 868 s went to the transistor idle and wake run. The strobe path at ff now
starts its codes runs at 2 ps and no longer loses 230 CPU s to a failed try at 5 ps in each lane
and model bench at ff (strobe_path_cpu_s 494.8 s against 693.0 s with the try). The flow routes on
four threads and took 5798 CPU s and 2919 s of wall time by hand, against 5550 CPU s on two
threads in CI, with the same routed result. CPU seconds of these hand runs carry about 30% of
spread from the machine's load.

Plots
~~~~~

None of the plots comes from the CI run above. Each caption names its run.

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
   on the block schematics at ss, by ``build/venv/bin/python model/bathtub.py
   run/wake/model_ss/model --out doc/plots`` after the model bench at ss
   (``benches/lane.py --stage model --corner ss``) run by hand.

Open items
----------

At commit e943bb7 ``signoff/pending`` also listed three parts as not built: the 4 Gb/s band in the
transistor benches, the model's wake burst and the planted charge-pump fault. Each is now built and
has been run by hand (Figures run by hand), but none has a CI figure yet. The items below remain.

Not run in CI:

- The rows bit_width_4g, wake_errors, wake_word_clocks and idle_length have no CI figure before
  the run of this revision.
- The fault dll_cp_hold_wrong_sense on wake_errors is planted at a release only, because its row
  runs the whole model bench again at four corners on two cores after the specification's check,
  about 45 minutes that CI does not have. It was caught by hand at ss (38 of 64 bits wrong).
- By hand, bit_width_4g was run at ss and ff_hot only, and
  the ss figure comes from the width run made again after its run end was mended, not from one
  whole bench command. In CI on ba12798 the 4 Gb/s width was 0.62% at tt and 2.59% at ss, and at ff
  the 4 Gb/s width run started out of lock, printed no width and failed the bench, so none of the
  serializer's figures at ff were taken (Design notes, 4 Gb/s width run at ff out of lock from its
  start).

Unmet:

- In the 4 Gb/s band the DLL settles at -4.42 ps at ss and -3.96 ps at ff_hot against 3 ps, and its
  loop gain reaches 0.318 at tt, 0.456 at ff and 0.294 at ff_hot against 0.2. No fix was attempted
  (Design notes, DLL in the 4 Gb/s band).
- The serializer bench's 4 Gb/s part costs 1524 CPU s at ss against its budget of 1500 s.
- The DLL's loop gain at ff_hot falls to 0.073 at its lowest cycle against the plan's 0.08 to 0.2,
  after 12 recorded attempts (Design notes, DLL loop gain at ff_hot).
- With mismatch on every device of the strobe receiver's amplifier (about 3 sigma), its duty error
  through the channel reaches -7.03 ps at ss and -6.22 ps at ff against the plan's 4 ps.
- A lane run covers 25 to 27 ns of simulated time and costs 29.5 to 31.6 CPU minutes with its DLL
  lock, against the plan's 22 ns and 25 minutes.
- CI took 65 minutes on 8 cores on commit e0f70b3, and the spec check alone 103 minutes on commit
  e943bb7, against the specification's aim of 30 minutes.

Crossed corners and doubled wire loads:

- At ss with 0.665 V and 0 C, a crossing outside CI, the DLL line passes no clock beyond ck4
  below vctrl = 0.3 V, and the loop settles 8.40 ps late (Crossed corners).
- At ss with fast passives (res 0.8, cap 0.85), also outside CI, the pad's return loss is 11.77 dB
  against 12 dB.
- With the wire loads of the DLL line and serializer doubled, the line passes no clock to ck8 at
  vctrl = 0 at tt, ss and ff, so signoff's lane at ss stops in its model stage and the stretch row
  write_eye_wide_wires has no figure. By hand, with the codes of the ss lane, the write eye is
  119.6 mV. The loop then settles 6.3 ps late at ss and 3.7 ps early at ff_hot (Doubled wire
  loads).

Planted faults that are not caught:

- A serializer without its look-ahead term moves the bit widths only to 5.4% of a UI at tt, within
  the 10% row.
- The logic's flow with hold repair left out at the fast corner still leaves 2.1 ps of hold slack
  there, because the slow corner's hold margin covers it (Design notes, Planted flow fault not
  caught).
