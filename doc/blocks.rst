Blocks of the slice
===================

Each analog block is one subcircuit in ``circuits/``, one block a file, written by hand on the
ASAP7 lvt models. The gearbox and the controller bagsel_ctrl are SystemVerilog in ``logic/``. The
gearbox's transistor view is the Yosys netlist on the kit's lvt cells that ``make`` writes to
``build/gearbox/gearbox.sp``, and its write and read leaves, which the lane's two halves use, to
``build/gearbox/gearbox_write.sp`` and ``build/gearbox/gearbox_read.sp``. The controller is
described in Control logic.

Conventions
-----------

Every transistor is an ``nfet`` or ``pfet`` from ``circuits/devices.sp``, which gives L = 20 nm
and the junction areas and perimeters of the project rule from the fin count. Every block
includes that file. Resistors and capacitors that are part of the design are ideal elements
scaled by ``res_factor`` and ``cap_factor``.

Each block places a wire capacitor of 0.15 fF on every net that it drives, internal nets and
outputs alike, and none on its inputs, whose wire belongs to the driving block. In the DLL line
and the serializer the wire capacitor is ``0.15f*wire_factor``.

The supplies are ``vdd`` (core) and ``vddq`` (driver, termination and reference ladder), both
0.70 V nominal, and ``vss``. The global parameters ``vdd``, ``res_factor``, ``cap_factor`` and
``wire_factor`` come from the corner. Digital controls and codes are CMOS levels on ``vdd``.
Port names are lower case, and a bus is written bit by bit with bit 0 first (``c0`` to ``c5``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - bias
     - ``iref ip_cp in_cp in_rx in_dll vdd vss``
     - ``iref`` takes the 20 uA reference into a diode-connected nfet. ``ip_cp`` sinks 2.5 uA
       from the charge pump's up reference, ``in_cp`` sources 2.5 uA into its down reference,
       ``in_rx`` sources 20 uA into the strobe receiver's diode-connected nfet, and ``in_dll``
       sources 5 uA into the delay line's diode-connected nfet. Every mirror is cascoded.
   * - clock_gate
     - ``clk en gclk vdd vss``
     - Glitch-free gate of ser_clk ahead of the DLL line and the gearbox. A latch, transparent
       while ``clk`` is low, holds ``en``, and ``gclk`` is ``clk`` and the latched enable through a
       nand and an 8 + 8 fin inverter. ``en`` must settle before the rising edge of ``clk``. The
       logic's clk_en changes just after a word_clk edge, which is a rising edge of ser_clk, so it
       is taken in the following low phase and the gated clock starts and stops on whole pulses.
       ``gclk`` drives the line's ``ck_in`` and the gearbox's ten ser_clk flops (about 24 fins of
       gate).
   * - dll_line
     - ``ck_in vctrl band in_dll ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss``
     - Eight current-starved stages. A higher ``vctrl`` gives less delay, and ``vctrl = vdd``
       is the minimum-delay end. The stage current is a floor plus the current of a degenerated
       control device on ``vctrl``, which works into a pfet diode of its own. The floor bounds
       the maximum delay and comes from ``in_dll`` and a small part that grows with vdd.
       ``band = 1`` adds the switched load of the 500 MHz band. Each ``ck<i>`` is a buffered
       phase of the same polarity as ``ck_in``, rising ``i x D / 8`` after ``ck0``, where D is
       the line delay. ``ck8`` is the feedback phase. Every phase is loaded with 26 fins of gate:
       the line expects three serializer inputs (DQ, DQS_t and DQS_c, 3 + 3 fins each) on every
       phase, the clock select on ``ck0`` and ``ck4``, and the phase detector on ``ck0``,
       ``ck4`` and ``ck8``, and makes up the rest with its own loads.
   * - dll_pd
     - ``ck0 ck4 ck8 rst_n up dn late vdd vss``
     - Phase-frequency detector on ``ck0`` (reference) and ``ck8`` (feedback). While ``rst_n``
       is low it is disarmed and ``up`` and ``dn`` stay low, so the charge pump holds. It arms
       on the rising edge of ``ck4`` that follows the first falling edge of ``ck4`` after
       ``rst_n`` rises, so that the arming flop has half a period to settle; any rising edge of
       ``ck4`` pairs the right edges. ``up`` (raise ``vctrl``) pulses when ``ck8`` lags
       ``ck0``, ``dn`` when it leads. ``late`` is ``ck8``, taken from its input buffer through
       three minimum inverters and sampled on the rising edge of ``ck0``. In the loop it falls
       from 1 to 0 about 10 to 20 ps before lock.
   * - dll_cp
     - ``up dn hold preset ip_cp in_cp vctrl vdd vss``
     - Up and down currents into the 2 pF loop capacitor on ``vctrl``. Each reference carries
       the bias current plus the current of a replica of the line's control device at
       ``vctrl``, so the pump current grows towards the minimum-delay end as the line's delay
       slope falls. Each switch is a stack of two, and an off nfet stack on ``vctrl`` balances
       the up switch's leakage. ``hold = 1`` turns both mirrors off at their gates and parks the
       switches. ``preset = 1`` pulls ``vctrl`` to ``vdd``.
   * - serializer
     - ``d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dout vdd vss``
     - The byte register loads ``d0`` to ``d7`` on the rising edge of ``ck6``, and its upper
       nibble is retimed on the next rising edge of ``ck2``. In the following period ``dout``
       carries bit i while D_i CK_i (~CK_i+1 + D_i+1 ~CK_i+2) holds, with indices running into
       the next byte (D_8 is the next byte's D_0). ``dout = 1`` drives the pad high. The
       slice holds three, for DQ, DQS_t and DQS_c, each fed by its own byte from the gearbox
       and driving its own driver.
   * - driver
     - ``din oe odt pu0 .. pu5 puh pd0 .. pd5 pdh pad vddq vdd vss``
     - Segmented POD driver. ``oe = 1`` drives ``din`` with the pull-up legs of code ``pu``
       and the pull-down legs of code ``pd``. ``oe = 0, odt = 1`` turns on the pull-up legs
       alone (termination), and ``oe = 0, odt = 0`` is off. ``puh`` and ``pdh`` enable a leg of
       half the conductance of ``pu0`` and ``pd0``, so a code in half steps is 2 x code plus the
       half-step bit. Predrivers run on ``vdd``, the legs on ``vddq``.
   * - zq_replica
     - ``pu0 .. pu5 puh pd0 .. pd5 pdh en step swap vhalf zq mid inp inn vddq vdd vss``
     - Replicas of the driver's legs at 5/24 of the fins and 24/5 of the resistance, so that
       240 ohm on a replica is 50 ohm at the pad. A pull-up replica at code ``pu`` sits on the
       ``zq`` pin, which has 240 ohm to ``vss`` outside. A second pull-up replica at ``pu`` and
       a pull-down replica at ``pd`` form a pair whose middle is ``mid``, left open in the slice.
       ``en = 0`` turns every leg off. A mux puts the ``zq`` pin (``step = 0``) or ``mid``
       (``step = 1``) on ``inp`` and ``vhalf`` on ``inn``, and ``swap = 1`` exchanges the two.
       A slicer beside the block compares ``inp`` with ``inn``, so with ``swap = 0`` a 1 means
       the replica node is above ``vhalf``. A higher code raises ``zq`` in the pull-up step and
       lowers ``mid`` in the pull-down step. With ``en = 1`` the block draws about 1.5 mA on each
       of its two paths.
   * - slicer
     - ``clk inp inn outp outn vdd vss``
     - StrongARM latch with an nfet input pair and an SR latch. It decides on the rising
       edge of ``clk``; ``outp = 1`` when ``inp`` is above ``inn``. The outputs change only
       with a new decision.
   * - vref_ladder
     - ``c0 c1 c2 c3 c4 c5 vref vhalf vddq vss``
     - Resistor ladder on ``vddq`` with a decoded two-level mux. ``vref`` runs from 55% to 90%
       of ``vddq`` over codes 0 to 63, and ``vhalf`` is ``vddq / 2`` for ZQ. Each output has a
       decoupling capacitor.
   * - dqs_receiver
     - ``dqs_t dqs_c in_rx out vdd vss``
     - Differential amplifier of ``dqs_t`` against ``dqs_c``, biased by ``in_rx`` (20 uA into a
       diode-connected nfet). Its two mirror-image output nodes are blended into one through
       inverters weighted 2:1, with no feedback, and then brought to CMOS levels. ``out = 1``
       when ``dqs_t`` is above ``dqs_c``.
   * - dqs_delay
     - ``in c0 c1 c2 c3 c4 c5 out outb vdd vss``
     - Sixteen inverter stages with 6-bit binary switched varactor loads, bit k being 2^k
       whole cells spread over the nodes. ``out`` follows ``in``, and ``outb`` is its
       complement with matched delay. The code lines are buffered and decoupled inside
       (200 fF a line, 400 fF for ``c5``).
   * - deserializer
     - ``se so dqs dqsb rd_en rd_phase ck0 ck4 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss``
     - ``se`` and ``so`` are the even and odd slicers' ``outp``; the even slicer decides on
       rising edges of ``dqs`` and the odd slicer on rising edges of ``dqsb``. Each slicer has
       a divide-by-4 ring that loads four capture flops in turn, on a delayed copy of the
       strobe edge so that the slicer has resolved. While ``rd_en`` is low both rings are
       held at position 2, so the two preamble cycles fill positions 2 and 3 and complete a
       byte that is discarded. When the odd ring loads position 3, the eight bits move as a
       byte into a holding register on a delayed copy of that edge, where they stay for 1 ns.
       The local byte register samples it on ``ck0`` (``rd_phase = 0``) or ``ck4``
       (``rd_phase = 1``). ``q0`` is the first bit of the byte on the line.
   * - gearbox (RTL)
     - ``ser_clk word_clk rst_n dqs_en tx_word[15:0] rx_byte[7:0] tx_byte[7:0] dqst_byte[7:0] dqsc_byte[7:0] rx_word[15:0]``
     - On writes, a register on the rising edge of word_clk takes tx_word and dqs_en. A byte
       register on the falling edge of ser_clk takes the word's low byte and, one period later,
       its high byte, choosing the half by word_clk as sampled on the falling edge before.
       tx_byte, dqst_byte and dqsc_byte all leave that register. dqst_byte is ``8'h55``
       (10101010 on the line, bit 0 first) while the registered dqs_en is high and ``8'h00``
       otherwise, and dqsc_byte is ``8'hAA`` and ``8'hFF``. While rst_n is low the byte register
       loads ``8'h00`` (``8'hFF`` on dqsc_byte). The controller launches tx_word and dqs_en
       after a rising edge of word_clk and the gearbox samples them on the next one. On reads, a
       register on the falling edge of word_clk takes the first byte of each pair, and rx_word
       takes both on the rising edge, the first byte low. The SPICE view's ports come in this
       order, bit by bit, with ``vdd vss`` last. The write timing is given in
       Control logic, Gearbox timing.
   * - bagsel_ctrl (RTL)
     - ``word_clk rst_n reg_addr[7:0] reg_wdata[15:0] reg_we reg_rdata[15:0] cmd_ready wr_en
       wr_word[15:0] rd_req rd_valid rd_word[15:0] tx_word[15:0] dqs_en rx_word[15:0] dll_preset
       dll_hold dll_arm dll_band clk_en dll_late zq_step zq_rep_pu[6:0] zq_rep_pd[6:0] zq_swap
       zq_strobe zq_pu[6:0] zq_pd[6:0] zq_cmp vref_code[5:0] dqs_code[5:0] rd_phase rd_en drv_oe
       drv_odt dram_rd``
     - Controller on word_clk: register block, bring-up sequencer with a time-out on every step,
       ZQ calibration, read search against the training burst, idle and wake, the 4 Gb/s band
       change, and the controller's write and read interface. Its registers, sequence and bench
       are described in Control logic.

Lane
----

The transistor lane (``benches/lane.py``) runs the slice with the bench's channel and DRAM as two
decks, a write half and a read half. Each half holds the blocks it exercises and the input loads
of the rest, and both start from the vctrl and bias nodes of the lane's own DLL lock from preset.
Each line of the strobe pair has its own serializer, driver, copy of the uncoupled DQS channel and
DRAM pin, as DQ has. The receiver takes the two strobe pads directly.

.. list-table::
   :header-rows: 1

   * - Block
     - Half
     - Connection
   * - clock_gate
     - Both
     - Enabled, between ser_clk and the line's ``ck_in`` and the write leaf's ser_clk flops (gclk)
   * - bias, dll_line, dll_pd, dll_cp
     - Both
     - The loop, started at the lane's lock at the corner
   * - driver (3)
     - Both
     - One a line, all three at the ZQ codes, each into its own channel and DRAM pin, terminating
       in the read
   * - gearbox_write
     - Write
     - Cell netlist, fed tx_word and dqs_en by the bench through 100 ohm
   * - serializer (3)
     - Write
     - DQ, DQS_t and DQS_c from tx_byte, dqst_byte and dqsc_byte
   * - gearbox_read
     - Read
     - Cell netlist, from the deserializer's byte
   * - vref_ladder
     - Read
     - ``vref`` to both slicers
   * - dqs_receiver
     - Read
     - ``dqs_t`` and ``dqs_c`` from the two strobe pads
   * - dqs_delay
     - Read
     - From the receiver, ``out`` and ``outb`` to the even and odd slicer clocks
   * - slicer (2)
     - Read
     - Even and odd, DQ pad against ``vref``
   * - deserializer
     - Read
     - Into rx_byte of the gearbox's read leaf

The write half carries as loads the deserializer's clock select on ck0 and ck4, the read leaf's
flops on word_clk, and the read path's front on the pads: the strobe receiver's input stage whole
and each slicer's input device. The read half carries the serializers' phase inputs and the
write leaf's flops on gclk and word_clk as loads, and the serializers' idle outputs as sources (DQ
high, the strobe pair parked). The serializer and half_speed benches drive the line and the gearbox from ser_clk
without the gate, so its 14 to 19 ps of delay, common to both, is left out of them.

The DQ channel is coupled to two aggressors, which the bench drives on writes and reads. The write
half holds 3443 transistors and the read half 3215 with the hierarchy expanded, against 5257 in
each half when both held every block of the slice.

Read slicer offset
------------------

The slicer's input-referred offset before trim is measured by ``benches/slicer_bench.py`` over
seeds 1 to 30, each drawing a threshold shift of sigma 10 mV / sqrt(nfin) on every one of its 23
devices. The inputs sit at a common mode of 0.745 vdd, the middle of the POD read levels (the
DRAM's 48 ohm pull-down against the slice's 50 ohm termination), which is the common mode the link
model's characterisation uses. The clock runs at 4 GHz through 100 ohm with 20 ps edges, each
input has 50 ohm and 200 fF, and ``outp`` carries the deserializer's four capture-flop inputs.
In one transient a seed's thresholds after a high and after a low decision are each bisected to a
0.2 mV bracket, and the offset is their mean. The figures below come from the schematic, one run
by hand at each corner (``benches/slicer_bench.py --corner C``); signoff runs the same bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Worst offset (seed)
     - Mean
     - Sigma
     - CPU
   * - tt
     - 0.522 V
     - 10.3 mV (13)
     - +1.09 mV
     - 4.61 mV
     - 158 s
   * - ss
     - 0.495 V
     - 10.5 mV (13)
     - +1.24 mV
     - 4.74 mV
     - 141 s
   * - ff
     - 0.548 V
     - 10.3 mV (13)
     - +1.08 mV
     - 4.58 mV
     - 128 s
   * - ff_hot
     - 0.548 V
     - 10.5 mV (13)
     - +1.28 mV
     - 4.81 mV
     - 145 s

The limit is 15 mV. CI on commit 64fcb87 gave the same worst offsets, from seed 13 at every
corner, in 128 to 146 CPU s. The hysteresis between the two thresholds was below one bracket at
every seed. The pad bench's ZQ calibration runs with +15 and -15 mV of comparator offset, which bounds
the worst seed.

Strobe receiver duty error
--------------------------

The receiver bench (``benches/dqs_receiver/sweep.py``, schematic, by hand at every corner) drives
the strobe pair through the DQS channel from a 0.70/0.70 V rest into the parked pair, ten toggles
and a second park. Seeds 0 to 4 and 324 (``--seeds 0,1,2,3,4`` and ``--seeds 324``) put pair
offsets of -0.60 mV (1 and 4), -5.28 mV (324), +0.89 mV (2) and +5.75 mV (3) on the input pair.
All 24 runs park cleanly. The output rested high at the start in 11 of them and fell exactly once
as the pads parted, stayed under 40 uV while parked, and gave one edge for each toggle. The duty
error is -0.44 to +0.15 ps matched and within 2.94 ps with the seeds (3.40 ps at the slicer
clocks), against the plan's 4 ps. The first rise after the park comes 4.6 to 6.3 ps later than the
steady ones, so the first preamble cycle carries up to 9.2 ps (ff_hot, seed 324).

With mismatch on every device ahead of the output inverter (``--every-device``) the plan's 4 ps is
not met. Two seeds at about +3 and -3 sigma of threshold shift give the figures below
(``benches/dqs_receiver/sweep.py --corners ss,ff --seeds 1350,1975 --every-device``). Every one of
these runs parks cleanly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - Duty error
     - Clock duty error, code 0 and 63
   * - ss
     - 1350
     - +5.52 ps
     - +5.65 ps, +6.56 ps
   * - ss
     - 1975
     - -7.03 ps
     - -7.14 ps, -8.44 ps
   * - ff
     - 1350
     - +5.45 ps
     - +5.79 ps, +5.67 ps
   * - ff
     - 1975
     - -6.22 ps
     - -5.40 ps, -5.93 ps

The input pair, with 64 fins a side, has an offset sigma of 1.8 mV. Shifting every device ahead of
the output inverter by one sigma in turn (``benches/dqs_receiver/offset.py``, at the pads' crossing
level of each corner) gives a total sigma of 4.03 mV at ss, 4.26 mV at tt, 4.53 mV at ff and
4.72 mV at ff_hot. The 4-fin turnaround diodes and pull-downs (xdiodet, xdiodec, xdownt and xdownc)
give up to 2.2 mV each, and the 16-fin loads, turnarounds and pull-ups 0.1 to 1.7 mV each. The duty
error follows the offset at about 0.45 ps/mV, so 4 ps at 3 sigma needs a total sigma near 3 mV.
Those four devices at 12 fins in place of 4 gave +6.73 ps (seed 1350) and -6.80 ps (seed 1975) at
ss, +0.49 ps matched and about 3 ps more delay, so a plain widening of the mirrors is not the fix,
and the design is unchanged.

Clock gate
----------

``benches/clock_gate/gate_bench.py --corner C`` drives ``clk`` at 1 GHz through 100 ohm with 20 ps
edges and toggles ``en``, also through 100 ohm with 20 ps edges, at 0.05, 0.1, 0.25, 0.45, 0.55,
0.75 and 0.9 of a period after a rising edge of ``clk``, each level held for two periods. ``gclk``
carries the line's splitter input and the gearbox's ten ser_clk flops. Each gated pulse is matched
with the rising edge of ``clk`` that should start it, from the enable's level at that edge. The
narrowest pulse must be wider than 45% of the period, with no pulse missing or extra. The figures
come from the schematic, one run by hand at each of ss and ff_hot. tt and ff were not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff_hot
   * - Narrowest gated pulse
     - 0.4999 T
     - 0.5000 T
   * - Pulses expected and found, missing, extra
     - 19, 19, 0, 0
     - 19, 19, 0, 0
   * - Highest ``gclk`` over a gated period
     - 0.9 mV
     - 0.8 mV
   * - Delay from ``clk`` to ``gclk``, rising
     - 18.9 ps
     - 13.6 ps
   * - CPU
     - 9.3 s
     - 9.5 s

DLL loop gain
-------------

The loop gain a cycle is the pump current over the loop capacitor times the line's delay slope.
The pump's references carry 2.5 uA from the bias plus the current of a replica of the line's
control device at vctrl, so the pump current grows towards preset as the slope falls. The plan
asks for 0.08 to 0.2 a cycle at every corner from preset, and ff_hot's lowest cycle gives 0.073
(Design notes, DLL loop gain at ff_hot). The runs below, each one change from the run before, took
the lock bench from the first design to the present one (schematic, ``benches/dll_lock.py --corner
C --model``, without the wakes unless stated). The first row is CI on commit 381cf0c.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Run
     - Change
     - Result
   * - CI 381cf0c
     - First design, fixed 35 uA pump, 180 ns window
     - Static error -9.85 ps at ss and -4.90 ps at ff_hot, never settled. tt 147 cycles, ff 117.
   * - lock1
     - Pump reference follows a replica of the control device, control device into its own
       diode, 2.5 uA from the bias
     - ss gain 0.079 to 0.102, -3.3 ps, no lock in 150 cycles. ff 0.154 to 0.186, -0.6 ps. late
       never fell at either.
   * - lock2
     - Equal phase loads, two more inverters on late
     - ss -1.8 ps, 0.076 to 0.095. tt +0.5 ps, 0.118 to 0.139, 40 cycles. ff +1.2 ps, 0.146 to
       0.185, 35 cycles. ff_hot heading for about -11 ps at 0.23 V.
   * - lock3
     - Hold at the mirror gates, stacked switches, cascode gates from 16x diodes
     - ss -1.6 ps, 72 cycles, 0.078 to 0.095. ff_hot -3.9 ps, no lock, 0.058 to 0.14, 0.229 V.
   * - lock4
     - Line fed back the control current at vdd/2, replica 1.5x
     - ss -2.8 ps, no lock, 0.105 to 0.127. ff_hot -3.9 ps, gain about 0.35 (stopped).
   * - lock5
     - Pump current steered into dummies between pulses
     - ss heading for -4.6 ps, ff_hot for -7 ps (stopped)
   * - final1
     - Cascode diodes at 4x by mistake, leakage balance 2x
     - ss passed zero towards +6 ps (stopped)
   * - final2
     - Cascode diodes at 16x, leakage balance 2x, supply floor 750 kohm
     - ss -1.38 ps, 67 cycles, 0.078 to 0.097. tt +0.64 ps, 38 cycles. ff +0.96 ps, 32 cycles,
       0.149 to 0.185. ff_hot -1.78 ps, 102 cycles, 0.055 to 0.139, slow end 1.193 T.
   * - try5
     - No supply floor (ff_hot only)
     - ff_hot -2.5 ps, no lock within 2 ps
   * - try6, final3
     - Supply floor 1.5 Mohm, leakage balance 3x
     - ff_hot -1.88 ps, 71 cycles, 0.096 to 0.156, slow end 1.337 T. ss -0.57 ps, 53 cycles,
       0.082 to 0.111. ff +1.05 ps, 26 cycles, 0.180 to 0.218.
   * - final4
     - Supply floor 1 Mohm
     - ff 0.173 to 0.196. ss 0.0799 to 0.104.
   * - final5
     - Replica resistor 5 kohm to 4.9 kohm (pump 1.5% up), the present design
     - Every limit met except the gain at ff_hot, 0.073 at its lowest cycle. ss 0.081 to 0.103,
       tt 0.124 to 0.157, ff 0.176 to 0.198.

DLL idle and wake
-----------------

The idle bench (``benches/idle_bench.py``, ``make dll-idle``) gives the rows idle_droop and
wake_phase on transistors. It holds bias, dll_line, dll_pd, dll_cp and clock_gate, with the
serializers' phase loads and the gearbox's ten ser_clk flops on ``gclk``, and makes three runs.

- The line's lock point, found open-loop (``dll_lock.open_loop_point``): four copies of the line
  held at 0.2 to 0.5 V for 3 periods, then a pair 10 mV either side of the estimate for 5 periods.
  A copy that gives no delay is left out and named, and where the pair misses the crossing, it is
  taken from the closest bracket of every level measured.
- The loop closed at that point in the idle run's own circuit, run until its error has settled
  (the last 16 errors within 0.1 ps of their mean, at most 80 cycles), which gives the static
  phase error.
- The idle run, started from the settled vctrl and bias levels: 4 locked cycles, sleep on a
  word_clk edge, 1 us of idle, and the wake. After the cycle that is checked the run goes on a
  period at a time only until ck8's last rise is within a tenth of a period of ck0's, so a line
  near T ends two periods early, and a slow line, as after a drained hold, runs to the end.

In the idle run clk_en, dll_hold and dll_arm change together through 100 ohm with 20 ps edges, as
bagsel_ctrl changes them, and the clock source holds ser_clk low through most of the idle
(Datasheet, Idle and wake). droop_mv is vctrl at wake less vctrl at sleep, the step at the entry to
hold included. wake_phase_error_ps is the error of the eighth cycle after wake, when traffic starts
after 4 word clocks, less the static error. Each error is the line's delay less the period, read
by following each ck8 rise back phase by phase to its own launch at ck0
(``dll_lock.launch_delays``). The
bench exits non-zero only when ngspice fails. A loop that does not settle gives the droop and no
phase error, and a lost edge after wake leaves the phase error out.

The figures below come from the schematic, in the idle bench's logs of CI on commit 64fcb87, whose
figures equal those of the runs by hand (``benches/idle_bench.py --corner C``) to the digits shown.
The rows' figures are given in Datasheet, Results.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
   * - Lock point open-loop, settled vctrl
     - 0.38947 V, 0.38906 V
     - 0.39482 V, 0.39530 V
     - 0.34173 V, 0.34145 V
     - 0.24255 V, 0.24349 V
   * - Static phase error, cycles to settle
     - +0.960 ps, 15
     - -0.754 ps, 13
     - +0.988 ps, 6
     - -1.977 ps, 25
   * - Raw error at the burst, before sleep
     - +1.354 ps, +1.377 ps
     - -0.811 ps, -0.533 ps
     - +0.417 ps, +0.691 ps
     - -2.704 ps, -1.655 ps
   * - CPU: lock point, settling, idle run
     - 123.3, 199.7, 214.1 s
     - 119.8, 157.2, 135.8 s
     - 162.0, 107.0, 153.1 s
     - 125.3, 188.8, 136.1 s
   * - CPU of the bench
     - 537 s
     - 413 s
     - 422 s
     - 450 s

By hand, before the idle run ended on its phase check, the bench took 376, 460, 404 and 517 CPU s
at tt, ss, ff and ff_hot, the CPU moving with the machine's load. At every corner cycles 1 and
2 after wake read 3 to 6 ps earlier than before sleep (-6.6 and -7.5 ps at ff_hot, -3.1 and
-4.1 ps at ss, -2.5 and -2.2 ps at tt, -4.3 and -3.1 ps at ff), are back within about 1 ps by
cycle 4, and then drift by about 0.15 ps a cycle. The detector arms on the second ck4 rise after
wake, so cycles 1 and 2 run open-loop. The cause of the early edges was not looked into.
