Blocks of the slice
===================

Each analog block is one subcircuit in ``circuits/``, one block a file, written by hand on the
ASAP7 lvt models. The gearbox is SystemVerilog in ``logic/``, and its transistor view is the
Yosys netlist on the kit's lvt cells that ``make`` writes to ``build/gearbox/gearbox.sp``.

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
     - ``iref`` takes the 20 uA reference into a diode-connected nfet. ``ip_cp`` sinks 10 uA
       (it pulls on the charge pump's diode-connected pfet), ``in_cp`` sources 10 uA into the
       charge pump's diode-connected nfet, ``in_rx`` sources 20 uA into the strobe
       receiver's diode-connected nfet, and ``in_dll`` sources 5 uA into the delay line's
       diode-connected nfet.
   * - dll_line
     - ``ck_in vctrl band in_dll ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss``
     - Eight current-starved stages; a higher ``vctrl`` gives less delay, and ``vctrl = vdd``
       is the minimum-delay end. The floor current from ``in_dll`` bounds the maximum delay.
       ``band = 1`` adds the switched load of the 500 MHz band.
       Each ``ck<i>`` is a buffered phase of the same polarity as ``ck_in``, rising
       ``i x D / 8`` after ``ck0``, where D is the line delay; ``ck8`` is the feedback phase.
   * - dll_pd
     - ``ck0 ck4 ck8 rst_n up dn late vdd vss``
     - Phase-frequency detector on ``ck0`` (reference) and ``ck8`` (feedback). While ``rst_n``
       is low it is disarmed and ``up`` and ``dn`` stay low, so the charge pump holds. It arms
       on the rising edge of ``ck4`` that follows the first falling edge of ``ck4`` after
       ``rst_n`` rises, so that the arming flop has half a period to settle; any rising edge of
       ``ck4`` pairs the right edges. ``up`` (raise ``vctrl``) pulses when ``ck8`` lags
       ``ck0``, ``dn`` when it leads. ``late`` is ``ck8``, delayed by about 10 ps, sampled on
       the rising edge of ``ck0``.
   * - dll_cp
     - ``up dn hold preset ip_cp in_cp vctrl vdd vss``
     - Up and down currents into the 2 pF loop capacitor on ``vctrl``, mirrored from the bias
       references. ``hold = 1`` turns both off; ``preset = 1`` pulls ``vctrl`` to ``vdd``.
   * - serializer
     - ``d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dout vdd vss``
     - The byte register loads ``d0`` to ``d7`` on the rising edge of ``ck6``, and its upper
       nibble is retimed on the next rising edge of ``ck2``. In the following period ``dout``
       carries bit i while D_i CK_i (~CK_i+1 + D_i+1 ~CK_i+2) holds, with indices running into
       the next byte (D_8 is the next byte's D_0). ``dout = 1`` drives the pad high.
   * - driver
     - ``din oe odt pu0 .. pu5 pd0 .. pd5 pad vddq vdd vss``
     - Segmented POD driver. ``oe = 1`` drives ``din`` with the pull-up legs of code ``pu``
       and the pull-down legs of code ``pd``; ``oe = 0, odt = 1`` turns on the pull-up legs
       alone (termination); ``oe = 0, odt = 0`` is off. Predrivers run on ``vdd``, the legs
       on ``vddq``.
   * - slicer
     - ``clk inp inn outp outn vdd vss``
     - StrongARM latch with an nfet input pair and an SR latch. It decides on the rising
       edge of ``clk``; ``outp = 1`` when ``inp`` is above ``inn``. The outputs change only
       with a new decision.
   * - vref_ladder
     - ``c0 c1 c2 c3 c4 c5 vref vref75 vhalf vddq vss``
     - Resistor ladder on ``vddq``. ``vref`` runs from 55% to 90% of ``vddq`` over codes 0
       to 63; ``vref75`` is a fixed tap at 75% for the strobe receiver and ``vhalf`` is
       ``vddq / 2`` for ZQ. Each output has a decoupling capacitor.
   * - dqs_receiver
     - ``dqs ref in_rx out vdd vss``
     - Differential amplifier of ``dqs`` against ``ref`` (the 75% tap), biased by ``in_rx``,
       then CMOS levels; ``out = 1`` when ``dqs`` is above ``ref``.
   * - dqs_delay
     - ``in c0 c1 c2 c3 c4 c5 out outb vdd vss``
     - Inverter chain with 6-bit binary switched loads; ``out`` follows ``in``, ``outb`` is
       its complement with matched delay.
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
     - ``ser_clk word_clk rst_n dqs_en tx_word[15:0] rx_byte[7:0] tx_byte[7:0] dqs_byte[7:0] rx_word[15:0]``
     - On writes, word_clk selects the byte with no register: the low byte of tx_word while it is
       high and the high byte while it is low, so the serializer's ck6 register takes the low byte
       first. dqs_byte is ``8'h55`` (a 1 on bit 0) while dqs_en is high and ``8'h00`` otherwise.
       On reads, a register on the falling edge of word_clk takes the first byte of each pair, and
       rx_word takes both on the rising edge, the first byte low. The SPICE view's ports come in
       this order, bit by bit, with ``vdd vss`` last; ser_clk is a port but unused. tx_word and dqs_en
       must hold from before the rising edge of word_clk that starts their word until after the
       next falling edge: the serializer loads the low byte about 45 ps after word_clk rises (tt)
       and the high byte about 45 ps after it falls. The lane changes them midway between a
       falling edge and the next rising edge.
