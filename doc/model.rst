Link model
==========

The link model is a bit-by-bit, time-domain model of the slice, its channel and the DRAM, written in
Python in ``model/``. A POD bus is neither linear nor time-invariant, because the termination
switches at every turnaround and both ends' capacitance reflects. The model therefore solves the
bench's own channel ladder with both end loads and switches the loads as the slice and the DRAM do.
The analog blocks are carried as delays, tables and decisions whose values come from block benches
at the same corner. The model's front end stands in for the analog blocks when the logic bench
runs bagsel_ctrl (Control logic, Logic bench), and the codes the logic finds there are the ones
the transistor lane uses.

The bench's timing (write launch, write latency, the DRAM's read sequence and rd_en) lives in
``model/timeline.py``, which the model and the transistor lane both import.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - channel.py
     - Time-domain solver of the DQ and DQS lines with both end loads
   * - eye.py
     - Timing margin estimate from an eye's edges, with random jitter and noise
   * - bathtub.py
     - Bathtub curves of the model's write and their plot
   * - wake.py
     - The wake burst's words, its launch edge and the count of the DRAM's errors
   * - frontend.py
     - The front end that the logic bench steps once a ser_clk period
   * - dll.py, serializer.py, read.py, dram.py, zq.py
     - DLL, serializer, strobe path and read path, the bench's DRAM, ZQ replica and comparator
   * - params.py
     - The parameter set of one corner, field by field, and its checks
   * - timeline.py
     - Bench timing shared with the transistor lane

The scripts that build and run the model from block benches sit in ``benches/`` beside the
transistor benches, and ``model/`` imports nothing from there.

.. list-table::
   :header-rows: 1

   * - File in benches/
     - Contents
   * - characterise.py
     - The parameter set of one corner from block runs
   * - model_stage.py
     - The model stage of the lane bench: characterisation, bring-up with the model's wakes, and
       the model's write
   * - write_eye.py
     - The write eye at the DRAM pad as the DRAM samples it, and the edges that bound it, for
       the model and the transistor lane alike
   * - write_burst.py
     - A write burst through the channel from ideal drivers
   * - bathtub.py
     - The bathtub command, from a model stage's folder
   * - hold_bench.py
     - The DLL's block runs that the model's DLL takes, and its wake after an idle

Channel
-------

The model's channel is the bench's ladder, built from the same line parameters as the ngspice
netlist (``channel/rlgc.py``, which ``channel/gen_channel.py`` also reads). It is solved in the
time domain by the trapezoidal rule on a 1 ps grid. Each ideal segment is modelled by its
characteristics, so the sections' lumped parts and the two end nodes are coupled only through waves
sent at least one segment delay earlier. The lumped parts are therefore stepped ten steps at a time
(the shortest segment is the 10.03 ps half segment at the DRAM end) through one precomputed matrix
per kind of section. The node where the package meets the microstrip has no element of its own and
is folded into the segments on either side as a reflection and a transmission.

The end nodes carry the pad capacitance and the end conductances to vddq and vss, which may change
at every step. The slice's driver and termination and the DRAM's termination and driver enter only
there, so a turnaround is a change of conductance within a solve. A run starts from the operating
point of the loads at t = 0.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Argument of ``solve``
     - Meaning
   * - line
     - ``"dq"``, coupled to its two neighbours, or ``"dqs"``, the uncoupled copy used for DQS_t
       and for DQS_c
   * - near, far
     - End loads at the slice pad and the DRAM pin, each ``{"c": F, "g_up": S, "g_down": S}``
       with the conductances to vddq and vss as numbers or as arrays on ``grid(t_stop, dt)``
   * - aggressors
     - dq only. Source voltages of the two neighbours behind 50 ohm and 200 fF at the near end
       and 48 ohm and 250 fF at the far end, as in the lane bench. With none, both rest at vddq.
   * - params
     - Carries vddq
   * - returns
     - ``{"time", "near", "far"}``, the line's voltages at both ends on the grid

The channel and both pads belong to the bench, so res_factor and cap_factor do not act on them.
An unknown line, a load with a missing or unknown key, an array off the grid, a NaN, a negative
conductance or capacitance, aggressors on dqs, a missing vddq or a step longer than the shortest
segment raises ``ChannelError``.

Note that the lowest skin branch of the fit (corner at 5 MHz, L/R = 32 ns) carries the line's DC
current and keeps it circulating after the current stops. Every turnaround that changes the line's
DC current therefore leaves a tail of some tens of millivolts that lasts tens of nanoseconds. With
5.2 mA flowing and the termination switched off, the far end of dqs reads 0.16924, 0.17825, 0.18638
and 0.19195 V at 2, 5, 10 and 20 ns, 8 mV short of its final 0.2 V. ngspice gives the same values
on the ladder. The read after a write sees this tail in the model and in the lane alike.

Write eye
~~~~~~~~~

The DRAM samples DQ at each crossing of DQS_t and DQS_c plus a quarter strobe period (half a UI).
``write_eye`` (``benches/write_eye.py``) takes the crossings from the first rise of DQS_t through
DQS_c out of the parked pair, one for each bit. It returns the opening at those instants (the
lowest one less the highest zero), and the eye height at the best phase, for the model's write and
the transistor lane alike, so that the two figures are the same measurement. ``timing_margin``
(``model/eye.py``) estimates the write timing margin at 1e-12 from the eye's edges with Gaussian
random jitter, adding the voltage noise divided by the slope at each crossing in quadrature. It is
an estimate, not a measured rate.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Model
   * - DLL (line, detector, pump)
     - Line delay D per cycle. Each pair of a ck8 edge and the ck0 edge one period after its
       launch moves D by -g (error - e), so the error falls by the loop gain g each cycle and
       settles at the static error e. The detector pairs edges once armed, on the first ck4
       rising edge after a ck4 falling edge that follows the release of dll_arm. Preset sets D to
       the line's minimum. Hold stops the pump and lets D drift by the droop times the line's
       gain. D stays within the band's range. ck i rises at ck0 + i D / 8 plus its own error, and
       late reads 1 while T/2 - x < D <= T - x, x being the late offset.
   * - serializer
     - The byte register loads on ck6 whatever byte stands at its input then, so a line far from
       lock loads the next or the previous byte. Bit i starts at ck i of the next launch plus the
       rise or fall delay and the width errors of the bits before it.
   * - driver
     - A Thevenin source of the pull-up and pull-down impedance at the code, ramped linearly. The
       ramp is chosen so that the pad edge (20 to 80%) behind the pad's own RC matches the measured
       edge. Termination is the pull-up legs alone.
   * - channel
     - As above, solved over segments of activity (a write, a read), each from 4 ns before its first
       change to 4 ns after its last, from the loads standing at its start
   * - DRAM pin
     - 250 fF. 48 ohm termination to vddq, switched off from 0.1 ns before the DRAM parks the strobe
       pair until its read ends, and a 48 ohm driver with 50 ps edges on the read sequence of the
       shared timeline. On writes it samples DQ on the strobe pair as above.
   * - strobe pair and receiver
     - A receiver edge at each crossing of DQS_t - DQS_c through the receiver's offset, with 5 mV
       of hysteresis, then the receiver's delay, half its duty error and the delay line's delay at
       the code (true output to the even slicer's clock, complement to the odd)
   * - slicer
     - The mean of DQ at the pad over the aperture, centred the sample delay after the clock,
       against vref plus the offset
   * - vref_ladder
     - vref at the code, approached with the ladder's time constant after a code change
   * - deserializer
     - The rings step on each slicer clock edge from position 2 after rd_en rises, and rd_en low
       puts both back at position 1. A capture flop loads the slicer's output the capture delay
       later. The odd position 3 edge moves the eight captures into the holding register the move
       delay later, and the byte register takes them on ck0 or ck4. A move within the byte
       register's setup and hold window gives a byte of mixed old and new bits.
   * - zq_replica and comparator
     - The replica node from the node tables at the replica codes. Another bench resistor than
       240 ohm is met through the replica impedance that the pull-up table gives. The comparator
       decides 1 when its positive input exceeds its negative input by more than its offset, and
       with zq_swap = 0 the positive input is the replica node.

A solve is cached by the list of load changes in its window, with every time taken from the start
of the window and rounded to 1 fs. A read at one termination code is then one solve however many
delay and VREF codes are swept.

Front end
---------

``model.frontend.FrontEnd`` is the contract between the model and the logic bench. The bench calls
``step(edge, outs)`` once for every ser_clk period, in order, with the outputs of bagsel_ctrl and
the gearbox in the period that starts at rising edge ``edge``. It returns the three inputs that the
flops see at the next rising edge. Every analog state advances
over that period: the DLL, the ZQ comparator, the write path into the DRAM and the read path into
the deserializer's byte register.

Outputs of the logic switch LAUNCH_DELAY (50 ps) after the ser_clk edge that starts their period,
so an event earlier in the period sees the previous value. The period is 1 ns, or 2 ns from the
first rising edge of word_clk after dll_band goes to 1, as the logic bench switches its clocks.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Input returned
     - Meaning
   * - dll_late
     - ck8, delayed by the late offset, sampled on the last ck0 edge before edge + 1
   * - zq_cmp
     - The comparator's decision at its last strobe
   * - rx_byte
     - The byte register's output at edge + 1

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Convention
     - Rule
   * - Read command
     - dram_rd is taken at rising edges of word_clk only, and each edge where it is 1 starts one
       read on the timeline from that edge. A read whose strobe park would start before the DRAM
       ends the last one raises an error.
   * - rd_en
     - The rings run from position 2 from its rise and go back to position 1 when it falls. Edges
       are counted only while it is 1.
   * - Clock gating
     - ser_clk edge n reaches the DLL and the serializers when clk_en stood at 1 in period n - 1.
       With the clock stopped the serializers' last bit ends when ck7 falls, and late and rx_byte
       hold.
   * - DLL controls
     - dll_hold and dll_preset act from the cycle after the period that shows them. A rise of
       dll_arm rearms the detector from LAUNCH_DELAY after its edge.
   * - Errors
     - A missing output, a value out of range or an edge out of order raises an error.

The gearbox's write bytes change on the falling edge of ser_clk, in the middle of the period, so
the outputs must not be read there. The logic bench reads every output at three quarters of the
period, after that edge (Control logic, Gearbox timing), and the front end applies the bytes it is
given from that falling edge plus LAUNCH_DELAY, as the gearbox's byte register puts them out. The
serializer's ck6 load then takes the byte that the transistor gearbox would hold at that instant,
wherever ck6 falls in the period.

The bench's DRAM has the test modes below.

.. list-table::
   :header-rows: 1

   * - Mode
     - Read answered with
   * - normal
     - The last burst written, or the training burst before any write
   * - training
     - The training burst whatever was written
   * - all_zero
     - 0 on every burst bit
   * - slip
     - The burst one UI late, behind a 1
   * - no_strobe
     - The burst, with the strobe pair never driven

Parameters
----------

Each corner's parameters are one JSON file, described field by field in ``model/params.py``.
``load_params`` refuses a file with a missing or unknown field, a list of the wrong length, a value
that is not a finite number, a non-positive impedance, delay or gain, a vref table that does not
rise, or ZQ nodes outside 0 to vddq. Driver and replica codes are in half steps (0 to 127), and a
higher code is a stronger leg.

The sets ``tests/cases/model_tt.json``, ``model_ss.json`` and ``model_ff.json`` are hand-entered
test inputs, not a characterisation. Their ``source`` field lists which values were taken from
documented schematic figures of an earlier design and which were assumed (among them the ss and ff
driver tables, the replica tables, every offset, and the delay line at ss and ff). The logic bench
runs on these sets.

``benches/characterise.py`` measures a set at one corner from block runs
(``make model-params CORNER=ss``). Each part calls the block bench below. A part that cannot be
measured leaves no set, and the command exits with the reason. Among parts run at once a failed
ngspice run is reported ahead of a part that found nothing. Fields of the parts left out come from
a base set, and the ``source`` field says which.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Part
     - Block run
     - Fields
   * - slicer
     - Nominal cell with a 4 GHz clock. An offset staircase of +-1.5 mV in 0.25 mV steps, each trial
       after a +5 mV and a -5 mV decision, at the read common mode (0.745 vddq) and at vddq/2.
       Step sweeps of +-20 mV at 1 ps steps under three biases, whose flips give the weights
       0.1, 0.5 and 0.9.
     - slicer_offset_mv, slicer_resolve_ps (5 mV), slicer_aperture_ps, slicer_sample_delay_ps,
       zq_comparator_offset_mv
   * - ladder
     - One operating point with a ladder at each end code of the eight tap groups, codes between
       taken on the line through the group's ends. vref released from code 31's level at code 32.
     - vref_v, vhalf_v, vref_tau_ns (1% settling time over ln 100)
   * - deserializer
     - A 16-bit read burst at the slice as in its block bench, ck0 at 0.75 ns
     - Capture, move, setup of the byte register (plus 10 ps assumed for the byte flop), hold
       (5 ps, assumed), clock to q
   * - driver
     - ``benches/pad_measure.py``: driver impedance table, replica table with 240 ohm, pad edges
       and return loss at the codes nearest 50 ohm
     - driver_pu_ohm, driver_pd_ohm, driver_rise_ps, driver_fall_ps, driver_pad_cap_ff,
       zq_pu_node_v, zq_pd_node_v
   * - dll
     - ``benches/dll_lock.py`` (model_parameters) in both bands, or band 0 alone with band 1 from
       the base set (``--dll-bands 0``)
     - Every dll field. The phase errors are taken against i D / 8.
   * - strobe
     - ``benches/strobe_path.py`` (measure)
     - Every dqs field
   * - serializer
     - ``benches/serializer_bench.py`` (model_parameters)
     - serializer fields, driver_delay_ps

The model stage (below) makes a complete set from block runs at its corner, with the DLL's band 1
taken from the base set.

Model stage
-----------

``benches/model_stage.py`` gives the transistor lane its codes. At the corner it measures every
part of the table above, writes the parameter set to ``params.json`` in its folder, runs the
logic's bring-up (bagsel_ctrl under cocotb and Icarus, Control logic, Bring-up for other benches)
on the model built from that set with the two wakes below, and computes the model's own write
figures with the codes that the logic found. The lane bench runs it ahead of the transistor lane
and prints its figures as ``model_*``, which signoff reads as ``lane.model_*`` (rows wake_errors,
wake_read_errors, wake_word_clocks, idle_length and write_margin). ``benches/lane.py --stage
model`` (``make lane-model-by-hand``) stops after it, and ``make model-stage CORNER=C`` runs it
alone.

The DLL locks once from preset on its own bench, and that lock serves both the DLL's part and the
serializer's part, so the stage makes no lock of its own when the lane gives it one. The DLL is
measured in band 0 only. Its band 1 fields come from the hand-entered base set of the corner, and
ff_hot takes the ff set. The ``source`` field of the set names the parts measured, the fields
taken from the base set and the base file. A part that finds nothing or a DLL that does not lock
gives no model and no codes. A bring-up that ends with zq_fail, train_fail, no lock or not ready
gives no codes and no model write, and a model DLL off lock before its write leaves the write
figures out. Each says why on stderr, and the lane then prints what it has and runs no transistor
lane. The stage, alone or in the lane, exits non-zero only when ngspice or the logic simulator
fails.

The logic's read window starts with the word that the gearbox sets on edge 2 + READ_LATENCY, and
its bit offset runs from 0 to 31. The lane reads words from edge read_latency after the read
command, so the codes are converted as below.

.. list-table::
   :header-rows: 1

   * - Lane code
     - From the logic
   * - read_latency
     - READ_LATENCY + 3 + bit offset // 16
   * - bit_offset
     - bit offset % 16
   * - zq_pu, zq_pd
     - Sum of the two passes, in half steps, as the logic drives them
   * - vref_code, dqs_code, rd_phase
     - As trained

The model's write is one burst of the lane's pattern (63-bit PRBS6 and one bit) through the front
end and the model's channel. The DLL runs from preset for 32 ser_clk periods and is then armed for
400, the drivers turn on at the logic's ZQ codes one word before the first byte, and DQS_t and
DQS_c carry 0x55 and 0xAA with the burst. write_eye_mv is the lane's own measure (the eye height at
the DRAM pad with each bit starting at its own strobe crossing there), write_sample_mv is the
opening at the DRAM's sampling instants, and write_margin_ui is the timing margin estimate
described under Write eye.

The stage's budget is 15 CPU minutes a corner with the lane's lock and 25 without. It prints
model_stage_PART_cpu_s for each part and model_stage_cpu_s. The table gives them from the lane
bench's logs of CI on commit 64fcb87 (schematic block runs). By hand at tt, before the strobe's
delay table came from one deck of 16 codes, the stage took 519.6 CPU s, 209.4 of it for the
strobe.

.. list-table:: CPU seconds of the model stage, CI on commit 64fcb87
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
     - ff_hot
   * - slicer
     - 44.8
     - 45.0
     - 42.1
     - 41.7
   * - ladder
     - 23.3
     - 13.5
     - 17.9
     - 14.4
   * - deserializer
     - 58.0
     - 67.1
     - 64.8
     - 66.4
   * - driver (impedance and replica tables, pad edges, return loss)
     - 56.6
     - 51.5
     - 52.4
     - 59.3
   * - strobe
     - 134.4
     - 121.7
     - 177.1
     - 124.5
   * - dll (band 0 from the lock, the line's range, the held pump)
     - 52.7
     - 59.1
     - 67.4
     - 54.6
   * - serializer
     - 150.3
     - 146.5
     - 151.4
     - 131.4
   * - bring-up on the model
     - 20.2
     - 15.7
     - 18.6
     - 17.6
   * - both wakes on the model
     - 8.3
     - 7.6
     - 8.4
     - 6.0
   * - model's write
     - 1.1
     - 1.2
     - 1.2
     - 0.8
   * - The stage
     - 549.8
     - 528.7
     - 601.4
     - 516.6
   * - The lane's DLL lock from preset, beside the stage
     - 316.9
     - 431.7
     - 294.6
     - 560.9

Characterised figures
~~~~~~~~~~~~~~~~~~~~~

The codes come from the logic on the model, and the write figures from the model, both built from
schematic block runs. The lane's figures come from the schematic. The table below comes from the
lane bench's logs of CI on commit 64fcb87, in which the model times the neighbours as the lane
drives them and holds DQ high around the burst.

.. list-table:: Model stage and lane, CI on commit 64fcb87
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
   * - zq_pu, zq_pd (half steps)
     - 56, 58
     - 106, 96
     - 24, 30
     - 32, 36
   * - vref_code, dqs_code, rd_phase
     - 39, 47, 0
     - 39, 15, 0
     - 39, 28, 0
     - 39, 19, 0
   * - read_latency, bit_offset
     - 6, 5
     - 6, 5
     - 5, 14
     - 5, 14
   * - Model write eye
     - 155.8 mV
     - 133.0 mV
     - 165.3 mV
     - 162.7 mV
   * - Model opening at the sampling instants
     - 139.0 mV
     - 126.4 mV
     - 145.4 mV
     - 145.1 mV
   * - Model write errors
     - 0
     - 0
     - 0
     - 0
   * - Model write margin at 1e-12 (estimate)
     - 0.508 UI
     - 0.514 UI
     - 0.536 UI
     - 0.503 UI
   * - Lane write eye (schematic)
     - 153.9 mV
     - 134.6 mV
     - 167.2 mV
     - 159.7 mV
   * - Eye agreement, model against lane
     - 1.2%
     - 1.2%
     - 1.2%
     - 1.9%

The lane at ss with the wire loads of the DLL line and serializer doubled, in the same run, took
the ss codes and gave a model write eye of 133.4 mV against the lane's 150.5 mV (11.4%), with a
margin of 0.464 UI, its loop ending 6.27 ps from lock (Doubled wire loads).

The runs below were made by hand before the model's neighbours and idle DQ were changed, and gave
14.9% at ss. The standalone runs (run/model_stage/tt and ss) were made before the model's
front end changed, and the lane's runs (full_tt and full_ss) after it, which moved the model's
write eye at ss from 146.5 to 151.7 mV with the same codes. The lane's figures in the last rows
come from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model stage
     - ss, model stage
     - tt, full_tt
     - ss, full_ss
   * - zq_pu, zq_pd (half steps)
     - 56, 58
     - 106, 96
     - 56, 58
     - 106, 96
   * - vref_code
     - 39
     - 39
     - 39
     - 39
   * - dqs_code
     - 47
     - 15
     - 47
     - 15
   * - rd_phase
     - 0
     - 0
     - 0
     - 0
   * - read_latency, bit_offset
     - 6, 5
     - 6, 5
     - 6, 5
     - 6, 5
   * - Model write eye
     - 164.0 mV
     - 146.5 mV
     - 164.0 mV
     - 151.7 mV
   * - Model opening at the sampling instants
     - 151.7 mV
     - 145.0 mV
     -
     - 142.4 mV
   * - Model write errors
     - 0
     - 0
     -
     -
   * - Model write margin at 1e-12 (estimate)
     - 0.574 UI
     - 0.5035 UI
     - 0.574 UI
     - 0.562 UI
   * - Lane write eye (schematic)
     -
     -
     - 158.3 mV
     - 132.0 mV
   * - Eye agreement, model against lane
     -
     -
     - 3.6%
     - 14.9%

The ss opening at the sampling instants under full_ss comes from the model stage alone at ss on
the same tree (``benches/lane.py --stage model --corner ss``).

In the logic's terms the trained bit offset is 21 at both corners. At tt the longest error-free
run of delay codes (32 to 63) ends at code 63, so its centre, code 47, is not the eye's centre. A
second eye lies at codes 0 to 10 with offset 14, about a UI earlier in the strobe path's delay,
and both sample the middle of a bit. At ss the runs at the two rd_phase values are equally long
and end on the same code, and the logic keeps the first found (rd_phase 0). VREF 39 is the centre
of the model's VREF run, codes 20 to 58 at both corners.

Idle and wake
-------------

The model stage follows the logic's bring-up on the model, in the same cocotb simulation and on
the same front end, with two wakes (``--no-wakes`` leaves them out). Each wake writes CTRL.idle,
runs the idle for a count of word clocks, clears CTRL.idle and writes a burst of four words as soon
as cmd_ready allows. The burst is the lane's pattern (one period of PRBS6 and one bit), bit j of
word w leaving as bit 16 w + j, and it is then read back. Both wakes run with the logic's reset
registers, so the wake count is 4 word clocks and the idle limit 500 units of 2 ns.

.. list-table::
   :header-rows: 1

   * - Wake
     - Idle
     - Logic's path
   * - short
     - 500 word clocks (1000 ns), the longest idle that the reset limit still takes as short
     - Rearm the detector, traffic after the wake count
   * - long
     - 10000 word clocks (20 us)
     - long_wake set, vctrl preset and the lock step run before traffic

During the idle the model's DLL has its clock stopped and its pump held, and vctrl drifts at the
droop that the held charge pump gives at that corner (dll_hold_droop_mv_per_us, measured by
``dll_lock.hold_droop`` at the locked vctrl). The line delay follows the drift through the line's
gain near lock.

The lane prints each figure with the prefix ``model_``. The short wake's figures feed the rows
wake_errors, wake_read_errors, wake_word_clocks and idle_length, and the long wake's are printed
and judge nothing.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - idle_ns, long_idle_ns
     - The idle from the logic's IDLE_TIME register, in ns
   * - wake_errors, long_wake_errors
     - Bits of the burst that the DRAM took wrong, of the 64 sent
   * - wake_read_errors, long_wake_read_errors
     - Bits of the four words read back that differ from those sent
   * - wake_word_clocks, long_wake_word_clocks
     - Word clocks from the wake to the launch of the burst's first word
   * - wake_phase_error_ps, long_wake_phase_error_ps
     - The model DLL's line delay less the period less its static error, at the launch of bit 0
   * - wake_codes_kept, long_wake_codes_kept
     - 1 when ZQ, VREF, DQS delay, bit offset, rd_phase and read latency are as trained
   * - wake_relocked, long_wake_relocked
     - The logic's long_wake status after each wake, 0 and 1 when right

The DRAM's samples between the write's command and the park of the read that follows are compared
in order with the bits sent. A bit taken wrong, a bit sent and never sampled and a sample beyond
the 64th each count as one error, so a lost strobe edge fails the burst. A word that never comes
back counts 16 read errors. The logic counts the idle from the word after the one that stops the
clock, so IDLE_TIME is one less than the word clocks with clk_en low. The figures are checked
against this to the word. The word clocks to the burst are counted as the logic bench's wake case
counts them: the logic wakes on the edge after the register write, and the first word is taken on
the edge after cmd_ready and launched on the next.

The wake rows alone cannot see a line that comes back short. DQ and the strobe leave on the same
phases, so a line at its fast end after the idle (91 ps short at ss) still writes all 64 bits
right, and only the read-back fails (Design notes, Link model, Wake row blind to a line that comes
back short). A line at its slow end (+170 ps) fails the write with 38 errors. The phase error at
the first burst is therefore judged on its own, on transistors by the idle bench (Blocks of the
slice, DLL idle and wake) and on the model by the hold bench below.

A wake that does not run or finish (a stalled cmd_ready, a missing launch, an unknown output), or
a figure that is garbled, leaves its own figures out with the reason on stderr, and the other
wake, the codes and the lane stand. The wakes add about 5 CPU s to the bring-up's simulation
(model_stage_wake_cpu_s, not counted in model_stage_bring_up_cpu_s).

Hold bench
~~~~~~~~~~

The hold bench (``benches/hold_bench.py``, ``make hold``) gives the row wake_phase_model: the phase
error of the model's DLL at the first burst after 1 us of idle, with the line's gain, the pump's
currents and its leakage in hold measured at the corner. Its block runs are short and open-loop,
and none locks from preset.

- The line's slow end, from a copy of the line at vctrl = 0 in a deck of its own (3.8 periods).
- Copies at 0.4 vdd and vdd (2.1 periods), then a pair 10 mV either side of the lock point found
  so far (1.8 periods), and a second pair where the first does not bracket it, as at ff_hot.
- An operating point of three pumps with vctrl forced at the lock point: one forced up, one forced
  down, and one running between pulses, whose ac gives the loop capacitance.
- ``dll_lock.hold_droop`` for the leakage in hold at the lock point.

Each line delay is read by ``dll_lock.launch_delays``, which follows each ck8 rise back phase by
phase to its own ck0 (Design notes, Idle and hold benches, Line's slow end read a period long from
rest). The lock point and the line gain are interpolated in 1/D, and the line gain is
-T^2 d(1/D)/dvctrl. The loop gain is the mean of the up and down currents times the line gain over
the running pump's capacitance. The model's DLL (``model/dll.py``) is then driven cycle by cycle as
the logic drives it: it locks, sleeps on a word_clk edge for 500 word clocks with its clock gated,
its pump held and its detector disarmed, and wakes. model_wake_phase_error_ps is the error of the
eighth launch after wake, as the idle bench counts it, less the model's error before sleep. The
lane's wake_phase_error_ps above is taken at bit 0 of the burst, so the two differ by construction.

The figures below come from the schematic, ``benches/hold_bench.py --corner C`` by hand, on the
hold bench after the line's reading was unified. The wake error and the row are given in Datasheet,
Results.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
   * - Lock point
     - 0.3877 V
     - 0.3934 V
     - 0.3400 V
     - 0.2404 V
   * - Line gain
     - -2.457 ps/mV
     - -2.064 ps/mV
     - -2.933 ps/mV
     - -2.443 ps/mV
   * - Up and down current
     - 93.7, 95.4 uA
     - 85.9, 87.4 uA
     - 86.1, 86.3 uA
     - 51.2, 48.5 uA
   * - Loop capacitance
     - 2.011 pF
     - 2.311 pF
     - 1.711 pF
     - 1.711 pF
   * - Loop gain
     - 0.116
     - 0.077
     - 0.148
     - 0.071
   * - Droop in hold
     - -0.055 mV/us
     - -0.064 mV/us
     - -0.053 mV/us
     - +0.123 mV/us
   * - CPU
     - 41 s
     - 44 s
     - 63 s
     - 59 s

The open-loop loop gain lies 5 to 25% under the closed-loop gain that the DLL bench reads near lock
(0.124 to 0.157, 0.081 to 0.103, 0.176 to 0.198 and 0.080 to 0.091), which leaves the wake row on
the pessimistic side. The open-loop lock point at ss lies 2.1 mV from the closed loop's 0.3955 V.
The droop here is the steady leakage alone. The transistor idle also carries the charge that the
hold switches put on vctrl as they turn, and the detector's first pulses after wake, which is why
the signs differ at ss. The model's detector keeps pairing the right edges beyond 2 T, where the
circuit's would not (Design review, R1). ``make hold-fault CORNER=C`` runs the same bench on a copy
of the tree with the planted hold fault, which must print model_wake_phase_error_ps outside
+-5 ps.

Wake figures
~~~~~~~~~~~~

In the lane bench at tt, run by hand (``benches/lane.py --corner tt``, model on schematic block
runs), the short wake gives 0 write and 0 read errors of 64, 6 word clocks, 1000 ns of idle and a
model phase error of +0.020 ps at bit 0, and the long wake 0 and 0 errors, 104 word clocks,
relocked, with every code kept. The wakes were also run at every corner on the parameter sets of
CI's run on commit e943bb7, through ``logic.bench.bringup.run_bringup`` with the two idles, without
new block runs (model and RTL).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake errors, read errors
     - Word clocks
     - Model phase error
     - Long wake errors, word clocks
   * - tt
     - 0, 0
     - 6
     - +0.020 ps
     - 0, 104
   * - ss
     - 0, 0
     - 6
     - +0.039 ps
     - 0, 107
   * - ff
     - 0, 0
     - 6
     - +0.012 ps
     - 0, 99
   * - ff_hot
     - 0, 0
     - 6
     - -0.085 ps
     - 0, 111

With a droop forced on the ss set, the short wake gives the figures below (model and RTL).

.. list-table::
   :header-rows: 1

   * - Droop
     - Phase error at the burst
     - DRAM errors (samples)
     - Read errors
   * - -3000 mV/us (line at its slow end)
     - +170 ps
     - 38 (52)
     - 8
   * - -100 mV/us
     - +58 ps
     - 0 (64)
     - 0
   * - -20 mV/us
     - +11.6 ps
     - 0 (64)
     - 0
   * - +20 mV/us
     - -11.6 ps
     - 0 (64)
     - 0
   * - +100 mV/us
     - -58 ps
     - 0 (64)
     - 0
   * - +3000 mV/us (line at its fast end)
     - -91 ps
     - 0 (64)
     - 13

Write margin and its bathtub
----------------------------

write_margin_ui comes from the model's own write of the lane's burst at the corner with the
logic's codes. The parts of the eye that are fixed by the design enter as below.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Effect
     - Parameter
     - Where it enters
   * - DLL phase error of each of ck1 to ck7 at lock
     - dll_phase_error_ps, from the DLL lock bench at the corner, with its share of the static
       error taken out
     - model/dll.py, each phase at ck0 + i D / 8 plus its own error, for DQ and both strobe lines
   * - DLL static error
     - dll_static_error_ps
     - model/dll.py, the line delay at lock
   * - Serializer bit widths
     - serializer_width_error_ps, serializer_delay_rise_ps and _fall_ps
     - model/serializer.py
   * - Driver edges
     - driver_rise_ps and driver_fall_ps, pad edges 20 to 80% into the DRAM's termination from
       ``pad_measure.pad_edges`` at the corner
     - model/frontend.py, the ramp of the driver's Thevenin level behind the pad's own RC
   * - Driver impedance at the trained codes
     - driver_pu_ohm, driver_pd_ohm
     - model/frontend.py, near-end loads
   * - Channel, pads, termination, far-end crosstalk of two PRBS aggressors
     - Channel model, kL and kC
     - model/channel.py

The margin is an estimate, not a measured error rate, and rests on these assumptions:

- The deterministic eye is the model's write of one 64-bit burst (one period of PRBS6 and one bit)
  at the DRAM pin, with the trained codes and a locked DLL. It holds the channel's intersymbol
  interference and reflections, the far-end crosstalk of two aggressors with their own PRBS, the
  driver's measured edges and impedance, the serializer's bit widths and the DLL's phase errors.
  The aggressors are timed as the lane bench drives them, 0.40 ns after each ser_clk edge
  (AGGRESSOR_LEAD), from a byte before the burst to a byte after it, and DQ is high around the
  burst as the lane's idle words hold it. Patterns longer than six bits are not covered.
- The DRAM samples DQ a quarter strobe period after each crossing of DQS_t and DQS_c, and its
  reference sits in the middle of the eye at those instants, as a trained VREF would. The strobe
  leaves on the same DLL phases as DQ, so a phase error moves both.
- Every DQ edge carries Gaussian random jitter of 2 ps rms, unbounded and independent from edge
  to edge, and the strobe carries none apart from it.
- The DRAM's input carries Gaussian noise of 3 mV rms. It is a stated figure, not one from a noise
  analysis, and it is turned into timing by the slope of DQ at each crossing and added to the
  jitter in quadrature.
- The error ratio at a sampling offset is the sum, over the transitions of the burst, of the
  chance that the transition lands on the wrong side of the offset, divided by the 64 bits. Every
  transition of the burst is taken as equally likely as in random data.
- The margin is the width of the sampling offsets, common to every bit, at which that ratio stays
  at or below 1e-12, in UI of 125 ps.
- Supply noise, jitter of ser_clk, the DLL's error after a wake, device mismatch, and the DRAM's
  own setup and hold and strobe-to-data skew are not included.

``benches/bathtub.py`` draws the bathtub from a model stage's folder (params.json and codes.json),
or the lane's folder above it, which it runs through the same write and the same estimate as the
stage, so its margin is the stage's figure: from the folder of a lane run by hand at tt, before
the model's neighbours and idle DQ changed, it gave 0.573 UI, as that lane did (0.508 UI at tt in
CI on commit 64fcb87). ``make model-bathtub CORNER=C`` draws it from the folder of ``make model-stage``. The plot
at ss in Datasheet, Plots (0.562 UI) was drawn by the same code, then ``model/bathtub.py``, from a
run of the model stage alone at ss (``benches/lane.py --stage model --corner ss``).

Channel check
-------------

The model's channel is checked against the ngspice ladder on one pulse through the lane's loads: a
50 ohm source with 200 fF at the slice, the DRAM pin with its termination switched off at 1.6 ns,
and one aggressor stepped. The figure is the worst difference at either end over the far end's
largest excursion (0.41 V). The test's tolerance is 0.01. Command:
``build/venv/bin/python -m pytest -q tests/test_model_channel.py`` (the test
test_pulse_matches_the_ladder). Every figure in this table comes from the model and the ngspice
ladder, with no transistors.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Worst difference
   * - Model as built
     - 0.0030 on dq and on dqs (1.24 mV, at the termination's switch)
   * - 17 or 19 microstrip sections instead of 18
     - 0.0176 or 0.0164 (dq), 0.0208 or 0.0183 (dqs)
   * - One package section
     - 0.098
   * - Skin coefficient 10% high (-6.20 against -5.86 dB at 4 GHz on dqs)
     - 0.0171 (dq), 0.0179 (dqs)
   * - No DRAM pad, no slice pad
     - 0.64, 0.17
   * - dq without coupling
     - 0.060

The rows below the first come from the tests that the check must fail (test_tolerance_catches and
test_tolerance_catches_missing_coupling). The dqs line's S-parameters from a 10 ns pulse response
of the model agree with the ngspice .ac sweep, both read with scikit-rf: S21 is -5.861 against
-5.857 dB at 4 GHz, the largest S21 difference is 0.029 dB to 10 GHz and 0.16 dB to 20 GHz, and the
largest S11 difference is 0.0024 to 10 GHz (test_sparameters_match_the_ladder, limits 0.05 dB and
0.01 to 10 GHz).

An 11 ns dq solve takes 0.2 CPU s. A 64-bit write burst (dq with aggressors, DQS_t and DQS_c, 9.8 ns
each) takes 0.50 to 0.59 CPU s, and 0.8 to 1.1 s on the first call, which builds both ladders
(``make model-burst CORNER=tt``, burst_cpu_s and burst_first_cpu_s).

Write burst from ideal drivers
------------------------------

``make model-burst CORNER=C`` sends a 64-bit write burst (PRBS6 and one bit) through the model's
channel from ideal drivers of 50 ohm each way with 20 ps conductance ramps, behind the slice's
200 fF pad, with both aggressors carrying PRBS at the near end. The margin assumes 2 ps rms random
jitter and 3 mV rms receiver noise. These figures come from the model alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Opening at the DRAM's sampling instants
     - Eye height
     - Timing margin at 1e-12 (estimate)
   * - tt
     - 152.7 mV
     - 166.6 mV
     - 0.528 UI
   * - ss (vddq 0.665 V)
     - 145.1 mV
     - 158.3 mV
     - 0.526 UI

A sweep at ss with the same ideal driver (``run/model_channel/sweep.py``, a working script that is
not committed) gave eye
heights of 158.3, 152.3, 143.6 and 132.1 mV for conductance ramps of 20, 40, 60 and 80 ps with a
50 ohm pull-down, and 149.7, 144.0, 135.6 and 124.6 mV with 55 ohm.

The drivers differ from the transistor driver, so these figures are no agreement figure. The
model's write eye with the characterised driver against the transistor lane is given under Model
stage, Characterised figures.

Characterisation figures
------------------------

Slicer, ladder and deserializer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Schematic, one corner a run. Command: ``build/venv/bin/python benches/characterise.py --corner C
--dir run/model_frontend/char --parts slicer,ladder,deserializer --base tests/cases/model_C.json
--out run/model_frontend/char_C.json`` (then ``model/characterise.py``).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Slicer offset at 0.745 vddq, nominal cell (resolution 0.25 mV)
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
   * - Comparator offset at vddq/2, nominal cell
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
   * - Slicer resolution, clock to the later output, 5 mV
     - 45.1 ps
     - 60.3 ps
     - 35.5 ps
   * - Slicer aperture (resolution 1.25 ps)
     - 6.3 ps
     - 8.8 ps
     - 6.3 ps
   * - Slicer sampling instant after its clock
     - 5.3 ps
     - 6.4 ps
     - 3.3 ps
   * - vref at code 0 and 63, share of vddq
     - 55.000%, 89.999%
     - 55.001%, 89.990%
     - 55.000%, 90.000%
   * - vhalf
     - 0.3500 V
     - 0.3325 V
     - 0.3675 V
   * - vref time constant
     - 1.69 ns
     - 2.50 ns
     - 1.13 ns
   * - Deserializer capture after the strobe edge
     - 122.7 ps
     - 166.5 ps
     - 97.9 ps
   * - Move after the odd position 3 edge
     - 182.9 ps
     - 247.7 ps
     - 145.4 ps
   * - Holding register to byte register setup (10 ps of it assumed)
     - 31.4 ps
     - 39.1 ps
     - 26.5 ps
   * - Byte register clock to q
     - 52.7 ps
     - 69.1 ps
     - 42.4 ps
   * - characterise_cpu_s
     - 104.7
     - 121.3
     - 129.4

These agree with the block benches' own figures where those give one: slicer resolution of 46.1,
61.1 and 36.5 ps at 5 mV, capture of 122 to 124, 166 to 169 and 97 to 99 ps, move of 182 to 183,
246 to 249 and 144 to 145 ps, clock to q of 55, 73 and 44 ps, and vref time constants of 1.54, 2.54
and 1.15 ns. The offsets are those of the nominal cell. The mismatch seeds are not part of the
characterisation.

Driver
~~~~~~

Schematic. Command: ``build/venv/bin/python benches/driver/run_driver.py C --dir run/zq/driver``.
The impedance table comes from one operating point in which every leg works alone between its rail
and the pad, held at vddq/2, so a code's current is code 0's plus the share of each leg that is on.
Codes are in half steps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss
     - ff
     - tt
     - ff_hot
   * - Code nearest 50 ohm, pull-up and pull-down
     - 106, 98
     - 24, 30
     - 55, 57
     - 32, 37
   * - Impedance at code 0, pull-up and pull-down
     - 119.6, 118.6 ohm
     - 65.5, 71.2 ohm
     - 86.3, 90.6 ohm
     - 71.1, 76.1 ohm
   * - Impedance at code 127
     - 44.8, 42.2 ohm
     - 24.5, 25.3 ohm
     - 32.3, 32.2 ohm
     - 26.6, 27.0 ohm
   * - Whole-code step near 50 ohm, share of 50 ohm
     - 1.1%, 1.2%
     - 2.03%, 2.03%
     - 1.55%, 1.60%
     - 1.89%, 1.90%
   * - Pad rise and fall into the ideal line and 48 ohm
     - 13.4, 12.7 ps
     - 10.7, 10.7 ps
     - 11.5, 11.4 ps
     - 10.6, 11.0 ps
   * - Delay from din to pad, fall and rise
     - 43.4, 42.4 ps
     - 28.7, 29.2 ps
     - 34.5, 34.9 ps
     - 30.8, 31.5 ps
   * - IP capacitance at the pad, termination on
     - 36.3 fF
     - 35.0 fF
     - 34.4 fF
     - 36.4 fF
   * - Return loss to 4 GHz with the 200 fF pad
     - 13.53 dB
     - 14.94 dB
     - 14.26 dB
     - 14.69 dB

Into the DRAM's termination through the DQ channel (``pad_measure.pad_edges`` at ss, codes 106 and
97) the pad rises in 15.3 ps and falls in 27.4 ps (20 to 80%), 44.2 ps after din. The fall's first
step lands on a shelf near 0.41 V, set by the driver against the package's 45 ohm, and the 20% level
(0.405 V) sits at that shelf. The fall still meets 30 ps at ss.

ZQ replica and pad bench
~~~~~~~~~~~~~~~~~~~~~~~~

The replica table takes code 0 and the fourteen one-hot codes in one swept run, with the zq pin and
the pair's middle held by a source from 0.1 to 0.9 vddq in 2 mV steps, and checks four codes run
outright with the 240 ohm resistor through the mux, with and without swap, to within 0.5 mV. It
takes about 25 CPU s a corner.

The pad bench runs the logic's ZQ calibration on the model against the replica table of its corner
with +15 mV and with -15 mV of comparator offset, then measures the driver at the codes found.
Schematic, except the codes, which bagsel_ctrl finds on the model. Command:
``build/venv/bin/python benches/pad_bench.py --corner C --dir run/zq/final_C``.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - ss
     - ff
     - tt
     - ff_hot
   * - ron_pu_ohm, worse of +15 and -15 mV
     - 49.943
     - 49.780
     - 49.709
     - 50.023
   * - ron_pd_ohm
     - 49.724
     - 49.334
     - 49.564
     - 49.779
   * - return_loss_db, worst to 4 GHz
     - 13.532
     - 14.939
     - 14.350
     - 14.687
   * - replica_pu_ohm, driver where the pull-up step balances exactly
     - 50.017
     - 50.007
     - 49.997
     - 50.002
   * - replica_pd_ohm, the same for the pull-down step
     - 49.991
     - 49.996
     - 49.996
     - 50.014
   * - Codes pu and pd in half steps, both offsets
     - 106, 97
     - 24, 31
     - 56, 58
     - 32, 37
   * - pad_cpu_s (budget 120)
     - 57.4
     - 69.1
     - 62.6
     - 65.3

The logic returned the same codes with +15 and -15 mV at every corner. At ss, for example, the
pull-up passes gave 60 and 46 and the pull-down passes 43 and 54. CI on commit 64fcb87 gave the
same codes, impedances and return loss at every corner, in 51 to 56 CPU s a corner.

The planted fault ``tests/faults/zq_replica_wrong_ratio.patch`` scales the pull-up replica's
resistors by 24/4 instead of 24/5. On a copy of the tree, with the same command:

.. list-table::
   :header-rows: 1

   * - Corner
     - replica_pu_ohm
     - ron_pu_ohm
     - ron_pd_ohm
     - return_loss_db
     - zq_fail
   * - ss
     - 46.368
     - 64.924
     - 61.971
     - 10.096
     - 1, both offsets
   * - tt
     - 45.666
     - 45.567
     - 49.954
     - 15.565
     - 0
   * - ff
     - 45.124
     - 45.254
     - 50.331
     - 16.148
     - 0

At ss the first pass runs into the top code with +15 mV of offset, because the replica would need
a code past 127. The logic sets zq_fail and keeps the reset codes, and the pull-up, pull-down and
return-loss rows fail. At tt and ff the fault moves the pull-up to 45.6 and 45.3 ohm, inside the
45 to 55 ohm row, so there it is not caught. ff_hot was not run with the fault.

DLL
~~~

Schematic. Command: ``build/venv/bin/python benches/dll_lock.py --corner C --model --dir
run/dll/final5/C`` (lock from preset, the two wakes, the line's range and the held pump), in band 0.
The error is ck8's rising edge less the ck0 edge one period after its launch. Loop gain is the
share of the remaining error, less the final static error, removed each cycle. It is read on every
cycle from the first cycle that removes 1% of the error, leaving out the first two of those, down to
where the error falls under 10 ps. The cycles to lock and to settle from a wake are given in
Datasheet, Results (Figures of CI on commit e943bb7).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ss
     - tt
     - ff
     - ff_hot
   * - Loop gain, least, median and largest
     - 0.081, 0.096, 0.103
     - 0.124, 0.144, 0.157
     - 0.176, 0.187, 0.198
     - 0.073, 0.092, 0.149
   * - Static phase error, mean of the last 4 cycles
     - -0.97 ps
     - +0.76 ps
     - +1.01 ps
     - -1.69 ps
   * - Late offset (late falls this long before lock)
     - 19.5 ps
     - 12.6 ps
     - 9.8 ps
     - 10.8 ps
   * - Worst ck i against i T/8 at lock
     - -0.95 ps
     - +0.59 ps
     - +0.91 ps
     - -1.40 ps
   * - ck0 after ser_clk
     - 306.3 ps
     - 298.9 ps
     - 298.0 ps
     - 320.7 ps
   * - Line delay range, D(vdd) to D(0)
     - 0.661 to 1.630 T
     - 0.589 to 1.682 T
     - 0.489 to 1.522 T
     - 0.433 to 1.259 T
   * - vctrl at lock
     - 0.3955 V
     - 0.3893 V
     - 0.3416 V
     - 0.2434 V
   * - Droop of vctrl in hold at the locked vctrl
     - -0.066 mV/us
     - -0.056 mV/us
     - -0.054 mV/us
     - +0.110 mV/us
   * - CPU s: lock, early wake, late wake, whole command
     - 453, 282, 229, 1020
     - 285, 210, 206, 757
     - 328, 199, 194, 787
     - 541, 384, 228, 1212

The range in both bands also comes from ``make dll-range`` (``benches/dll_lock.py --range``), with
no lock, reading each end launch by launch: the same ends to the third decimal at every corner,
and at tt and ss 1.775 and 1.667 T for the first launch from rest that gets through at vctrl = 0
(schematic, by hand). Where the line passes no clock at vctrl = 0, as with the wire loads doubled,
the slow end is read at the lowest vctrl that passes one: the lowest of six levels from 0.05 to
0.3 V that passes, then the lowest of a 10 mV grid below it. The model stage then still gets a
range (Doubled wire loads).

In the 4 Gb/s band (T = 2 ns) the loop was run by hand from preset at every corner
(``benches/dll_lock.py --corner C --band 1 --no-wake --model``, schematic). It misses the static
error at ss and ff_hot and the loop gain at tt, ff and ff_hot (Design notes, DLL in the 4 Gb/s
band).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure, band 1
     - ss
     - tt
     - ff
     - ff_hot
   * - Line delay range, D(vdd) to D(0)
     - 0.609 to 1.583 T
     - 0.558 to 1.668 T
     - 0.472 to 1.559 T
     - 0.411 to 1.249 T
   * - Cycles to lock within 2 ps
     - never, settled in 47
     - 20
     - 14
     - never, settled in 41
   * - Static phase error
     - -4.42 ps
     - -0.44 ps
     - -0.09 ps
     - -3.96 ps
   * - Loop gain, least, median and largest
     - 0.174, 0.185, 0.192
     - 0.279, 0.308, 0.318
     - 0.403, 0.447, 0.456
     - 0.152, 0.175, 0.294
   * - Cycle of late's fall
     - 23
     - 15
     - 11
     - 26
   * - vctrl at lock
     - 0.368 V
     - 0.377 V
     - 0.338 V
     - 0.234 V
   * - Droop of vctrl in hold at the locked vctrl
     - -0.043 mV/us
     - -0.050 mV/us
     - -0.052 mV/us
     - +0.154 mV/us
   * - CPU s: lock, whole command
     - 686, 851
     - 291, 397
     - 407, 617
     - 675, 831

Read training sweeps
~~~~~~~~~~~~~~~~~~~~

On the hand-entered sets, with the slicer, ladder and deserializer figures above put in, a sweep of
the 64 delay codes at each rd_phase (one read each, 12 word clocks apart, channel with aggressors)
reads the burst right at these codes. The delay line, receiver and DLL figures are still the
hand-entered ones. These come from the model, run by a working script that is not committed
(``build/venv/bin/python run/model_frontend/sweep.py C 12 --real``, about 5 CPU s a corner, three
solves and 128 reads).

.. list-table::
   :header-rows: 1

   * - Parameter set
     - First bit offset
     - Next offset
     - Third offset
   * - tt
     - Codes 0 to 27
     - 38 to 63
     -
   * - ss
     - 0 to 9
     - 17 to 40
     - 47 to 63
   * - ff
     - 6 to 46
     - 60 to 63
     -

rd_phase 1 gives the same codes with every byte one period earlier.
