Design notes
============

Each note records a design failure met while the slice was built, with its cause and the fix. A
figure comes from the schematic unless the note says otherwise, and the run that showed it is
named where it was not a run by hand on the tree of its time.

Delay line
----------

Range too short and band ratio too low
   The first line gave D = 1.12 T at vctrl = 0 (tt) and 1.71 times the delay in band 1. A smaller
   floor mirror, 40 kohm of degeneration and 4-fin band capacitors give 1.49 T and about 1.98.

Floor mirror in weak inversion
   A 5/8 floor mirror in place of 2/3 added 1 to 2% of delay instead of 6%, because the
   subthreshold mirror gains current from its higher drain voltage.

Edges lost at the longest delay
   A 1/2 floor mirror stretched each stage to about 0.22 T at vctrl = 0, the swing collapsed and
   an edge was lost between ck3 and ck4. The floor went back to 5/8.

Control device in triode near vdd
   Draining into vbp, the control device went into triode above about 0.55 V at ss, and the slope
   at vctrl = vdd fell to a quarter of its value at lock. It now drains into a pfet diode of its
   own, and a pfet copy and an nfet mirror return its current to vbp.

Floor too large at ff_hot
   The floor held the ff_hot lock at vctrl = 0.23 V (0.39 V at ss), with a third of ss's pump
   current and a slow end of 1.19 T. Part of the floor now comes from a device with its gate at vdd
   and 1 Mohm, and the fixed part is 3 of 8 fins of the in_dll diode. A feedback that centred every
   lock near vdd/2 was dropped, because it raised the ff_hot loop gain to 0.35 (0.12 at ss).

Phases loaded unequally
   Unequal loads made ck8's edge 5 ps slower at ss, and the detector saw ck8 1.9 ps later than the
   phases it locks. Every phase now carries 26 fins of gate, made up by the line's own loads.

Phase detector
--------------

Skewed clock buffers
   up and dn were 1.1 ps apart at zero error, because only the ck0 buffer drove the lock flop's
   clock gates. The flop has its own clock inverter, balanced on the ck8 side: 0.03 to 0.27 ps.

Lock bit too early, then too late
   late first changed at T - 22 ps, then at T - 8 to T - 17 ps in the detector's bench but within
   1 ps of lock in the loop, so a loop settled a picosecond early held late at 1 (ss and ff). Two
   more minimum inverters put the change 10 to 19 ps before lock in the loop.

Runt pulses on arming
   Arming on the first ck4 rise after rst_n could leave the arming flop undecided. A first flop
   now takes rst_n on ck4's falling edge and a second passes it on at the next rise.

Charge pump
-----------

Floating source node
   With plain switches the mirrors' source node drained into vctrl after each pulse, about half
   again on an up pulse's charge and 12 ps of static offset. The output cascode is now the switch.

Reverse path through a clamp
   A clamp of the mid node to the bias line let up to 200 nA flow from vctrl into the bias pins.
   It was removed.

Leakage in hold
   Hold leaked 40 nA at ff_hot (20 mV/us), lvt off current being 2 to 4 nA a fin. The cascode's
   source is now parked at the opposite rail in hold and the preset stack's middle node at vss:
   0.13 mV/us at 0.5 V, ff_hot.

Unequal pulse charge
   With one more stage in the up turn-off a 50 ps up pulse carried 9% (tt) to 23% (ss) more charge
   than a down pulse. Resizing the up path matched them within 2 ps.

Preset too slow
   Two 16-fin preset devices did not reach 98% of vdd in 7 ns at ss. They are 48 fins each.

Loop gain out of its window
   A fixed 20 uA pump gave 0.018 (ss) to 0.025 (ff) a cycle and 35 uA 0.032 to 0.044 (147 cycles
   to lock at tt), and near vctrl = vdd a fifth of the gain at lock, since the line's slope falls
   with the square of its current (1.7 ps/mV at lock, 0.35 at vdd, ss). A replica of the line's
   control device now adds to the references' 2.5 uA, and the gain stays within a factor of 1.3
   from preset to lock.

Up and down references copied unequally
   Through a plain nfet diode the replica left the up pump 8 to 14% stronger. The return mirror is
   now stacked like the down reference.

Mirror in triode under its cascode
   At 15 to 60 mV of drain voltage the mirror let the currents move 8% for 100 mV of vctrl. Cascode
   gates from diodes at about sixteen times its density give it 0.1 V and halve that slope.

Hold through a series device
   The series hold device took about 0.1 V of headroom. Hold now turns the mirror off at its gate.

Switch leakage at 100 C
   The 80-fin up switch leaked 240 nA more than the down switch at ff_hot (150 nA at ss), and the
   loop settled several ps early. Each switch is a stack of two (88 and 62 nA), and an off nfet
   stack on vctrl takes most of the rest out.

Steered pump current (not kept)
   Steering the current into dummy switches between pulses gave about -4.5 ps at ss and -7 ps at
   ff_hot, so the pump stops its current between pulses.

Planted hold fault that stopped the lock
   A hold enable of the wrong sense in a switch's nand turns that side off outside hold too, so
   the lock, not the wake, catches it. The planted fault
   (``tests/faults/dll_cp_hold_wrong_sense.patch``) makes one side's nand a nor of the direction
   and hold and ties that side's hold gating and park to their running state.

Fault nor that moved the lock
   On the up side a nor of the nand's 4-fin devices settled 11.7 ps early at ss (vctrl 0.4007 V
   against 0.3955 V), 8-fin pfets with a 2-fin nfet 7.8 ps late and 6-fin pfets with a 3-fin nfet
   2.3 ps early. 7-fin pfets and a 3-fin nfet locked as the design does (57 cycles at -0.55 ps at
   ss, 66 at -1.20 ps at ff_hot), and in the DLL bench's idle run of the time drooped +31,850 and
   +24,140 mV/us and left -217.2 and -254.5 ps at the burst (-0.17 and -1.10 ps for the design).

Hold fault moved to the down side
   An up-side fault sends the line to its fast end, which the wake row cannot see (Wake row blind
   to a line that comes back short, below). The fault makes the down switch's nand a nor of dn and
   hold (6-fin pfets, 3-fin and 2-fin nfets), and the held pump drains vctrl to vss. Patched at ss
   it locks in 51 cycles at +0.055 ps and droops -45,550 mV/us against -0.066 for the design
   (``benches/dll_lock.py --corner ss --no-wake --model``).

Serializer
----------

Short isolated ones
   Isolated ones came out 16 ps short at tt through a three-nfet stack with the phase at the
   bottom. The phase now sits next to the output, and each stage is sized for equal edges.

Long runs of ones
   Runs of ones came out 6.5 ps long, because the look-ahead and last terms released the OR tree
   together. The look-ahead branch is driven from the early complement of the phase.

Even bits short at ss
   A phase rising on an idle term dipped that term's output, and even bits came out about 2 ps
   short at ss. The data input now sits directly under the phase.

Planted fault not caught by the width row
   Without its look-ahead term the serializer gives bits only 5.4% of a UI off at tt (6.5% at ss),
   because true and complement phases align within about 1 ps. The patch stays as a listed miss.

Bit places moved by the time step at ff
   At 5 ps steps ck0 followed ser_clk by 297.8 ps on most cycles and 301.1 to 301.5 ps on six,
   shifting their bits by 3.3 ps, and the lock check failed at ff. At 2 ps it reads 300.4 to
   300.6 ps, and the worst 010 and 101 width at dout moved from -5.41 to -2.35 ps. The width run
   takes 2 ps at about 2.5 times the CPU, and the byte timing and the model's run keep 5 ps.

Serializer runs started off lock
   Runs at ff and ff_hot that started while the loop settled gave 50.9% and 38.5% of a UI. Every
   run starts from a lock made at its corner, checks its start, and gives no widths off lock.

Driver
------

Impedance sweep
   A ``.dc`` sweep of the code bits aborted in gmin stepping, and a stepped transient took 170 CPU s
   at ss. One operating point with every leg alone against the pad at vddq/2 gives the table,
   checked on three codes to 0.2%, in about 25 CPU s a side. A transient-only operating point took
   41 s, rshunt 30 s and a larger itl1 61 s.

Half-step pull-up leg
   Half a pull-up unit would be 2.5 fins. Two 5-fin devices in series behind 3 kohm conduct 0.517
   of a unit (0.03 of a half step off). The pull-down's 2-fin half leg is exact.

Pad fall slower through the channel
   Into the DRAM's termination the pad falls in 27.4 ps at ss (rises in 15.3 ps), against 12.7 ps
   into an ideal line, because its first step lands on a shelf near 0.41 V set against the
   package's 45 ohm. It still meets 30 ps, so the driver was not changed.

Slow pull-down gate
   A NOR with series pfets drove the pull-down gate, and an isolated 0 came out 5 ps short at tt
   and 9 ps at ss. Each leg gate is a plain inverter, with the code gating one stage earlier.

Pull-up overlap
   The pull-up turned off 7 ps after the pull-down turned on. It now lets go 2.5 to 3 ps before.

Transient ending on a sliver of a step
   1 ps steps summed a few ulps short of the stop time, and runs ended with "timestep too small".
   The stop time is off the step grid.

ZQ replica
----------

Scaled fin counts not whole
   Replica legs at 5/24 of the driver's fins round to whole fins, and trims from the one-fin
   resistance left the small pull-down legs 3 to 4% off. Two passes of trimming from simulated leg
   currents bring every leg within 0.1% at tt and 2.2% over the corners (2.8% for the pull-down's
   half leg at ss), and the replica's total at the balance code within 0.04%.

Pull-down half leg too strong
   One fin behind 24 kohm was 6% strong at ss. Two single fins in series leave 2.8%.

Flat and reversed steps far from balance
   With the pull-down's bit 2 rounded down, 45 of the 16384 table entries step the wrong way far
   above vhalf at ss. Rounding it up cut the smallest step near vhalf from 0.70 to 0.43 of the
   mean, so it stays down, and the table check asks for a single crossing of vhalf.

Slicer
------

Latch input load
   A NAND SR latch on the StrongARM's outputs leaned each decision towards the last by over 5 mV.
   Inverters now separate them, and the latch is NOR-based.

Unequal bench sources
   Unequal source impedances took the kickback unequally. Both inputs now have 50 ohm and 200 fF.

Offset search at 2 ps steps
   At 2 ps trap steps seed 18 came out 0.24 to 0.36 mV high at tt, ff and ff_hot against a 0.5 ps
   gear run (9.22 against 8.86 mV at ff), beyond the search's 0.2 mV, and gear at 1 ps was still
   0.18 mV high. The bench runs trap at 1 ps, within 0.04 mV, for about 1.5 times the CPU.

Strobe receiver
---------------

Fixed 75% reference under the real strobe
   At tt the pad swung 0.31 to 0.64 V after the channel, 44 mV under the first receiver's 75%
   tap (Design review, R6). Its output's high and low lasted 155 and 86 ps, and at ss no delay
   code reached a sampling point. DQS is now a differential pair, compared true against complement.

Output stuck at high common mode
   A plain mirror load could not reach the inverter's threshold at high common mode (failure at
   0.65 V). Both diode loads are now copied 1:1 to rail-to-rail output nodes.

Output latch with a dead band
   Cross-coupled output inverters left a 12 mV dead band. The two nodes now drive one node through
   inverters weighted 2:1 with no feedback (0.3 ps of duty error at ss).

Threshold at high common mode
   8-fin loads moved the threshold 28 mV at 0.6 V at ss and found no trip at 0.63 V. 16-fin loads
   move it 5.0 mV.

Input pair too small for a large seed
   With 16-fin inputs seed 3 (3.2 sigma) gave -5.6 ps of duty error at ss. 64 fins give -2.9 ps.

Duty error with mismatch on every amplifier device (unmet)
   With mismatch on every device ahead of the output inverter two seeds of about 3 sigma give
   +5.52 and -7.03 ps at ss against 4 ps (2.94 ps at most with the input pair alone). Widening the
   largest terms, the 4-fin turnaround diodes and pull-downs, to 12 fins gave +6.73 and -6.80 ps,
   and the design was not changed (Blocks of the slice, Strobe receiver duty error).

Strobe delay line
-----------------

Mid-code step from merged cells
   One cell of 2^k times the fins carried less parasitic load than 2^k cells, so carry steps came
   out short. Each bit is now 2^k whole cells spread over the nodes.

Short pulses lost in resistor-limited stages
   With 2 kohm in every stage a 110 ps pulse vanished in 12 stages at code 63 at ss. Sixteen plain
   inverters pass it 4 to 6 ps narrower.

Corner spread of pass-gate cells
   Pass-gate MOS loads spread 1.58 to 1 in range between ss and ff (steps up to 5.7 ps at ss).
   Varactors whose channels the code lines tie to opposite rails spread 1.22 to 1, at twice the
   delay at code 0 (338 ps at ss for the line alone).

Carry steps from code-line bounce
   Bit 0's 4 fF code line bounced under its cell, and the steps into codes 16, 32 and 48 were 5.3
   to 5.7 ps at ss. Each line has 200 fF (400 fF for bit 5): 4.1 ps at most.

Deserializer
------------

Keepers on the wrong phase
   The flops' keepers fought the pass gates on the opposite clock phase and stuck the rings.

Load clock close to the next ring step
   The delayed strobe's fall came within about 10 ps of the next ring step at ss. Captures use a
   pulse of about 45 ps, which leaves 83 ps.

Move pulse lost in the delay chain
   Stacked delay stages narrowed the 45 ps pulse away. The move chain uses plain inverters.

Reference ladder
----------------

Binary tree mux too slow
   A six-level tree put about 28 kohm in series at ss and took about 65 ns to settle. A decoded
   two-level mux settles in 11.7 ns.

Kickback bench started both clocks low
   Both slicer clocks low stepped vref by 1.1 mV. Parked, the odd clock is high and the kicks
   largely cancel, so the bench starts so.

Bias
----

Drain pull of plain mirrors
   Stacked mirrors were 6% low at ss and 7% high at ff_hot. Every mirror is now cascoded.

Cascode bias branch
   A separate cascode bias branch left 4.5% at ff_hot. Resistor-shifted cascode gates and two-high
   cascodes fix it and save the branch's 2.5 uA.

Turnaround headroom at ss
   At 1.25 uA a pfet fin the turnaround's cascode ran out of headroom at ss. It runs at 0.625 uA.

Operating point noise
   The currents moved by about 0.5% between runs under the default reltol. The bench sets 1e-6.

Gearbox
-------

Flop count
   The first gearbox registered both directions on ser_clk (43 flops, 1736 transistors, about
   290 CPU s for 1.3 ns). The present one has 51 flops and 1414 transistors.

Write bytes from a register on the falling edge of ser_clk
   The byte select switched with word_clk about 45 ps before the ck6 load at tt. Each word is now
   registered on word_clk and its bytes leave a register on ser_clk's falling edge, half a period
   from every ck6 load (Control logic, Gearbox timing).

Netlist check at 1 ps steps
   With no largest step 11 ns at ss took 443 CPU s at 1 ps. The check takes 5 ps.

Buffers inserted by synthesis
   Yosys left BUFx2 cells on tie cells and on every rx_word bit. ``opt_clean -purge`` and ``opt
   -purge`` remove them, and rx_word is stored as its complement for the QN pins.

Simulation cost of the extracted cells
   The kit's extracted cells cost about 56 CPU s a simulated ns. The netlist carries the schematic
   (CDL) cells under the project's junction rule, and every lane deck uses KLU.

Leaf modules in one source file
   Verilator's -Wall flagged gearbox_write and gearbox_read because their names differ from the
   file's. The flow and the logic bench read the gearbox as one source, so the warning is switched
   off around the two leaves.

Channel
-------

Skin and dielectric fits
   Branch corners from 20 MHz gave 45% error at the low band edge. Six from 5 MHz to 60 GHz give
   2.5%, and the generator refuses a fit worse than 5%.

Return loss of a section
   A whole T segment ahead of the lumped part gave -15 dB at 4 GHz, and two halves around it
   -18.6 dB.

Loss target
   60 mm of microstrip needed an implausible skin coefficient for 6 dB at 4 GHz. The line is 75 mm.

ngspice batch decks
   Without ``quit`` ngspice ran the analyses again and reported aborted runs.

Control logic
-------------

Read window ahead of the burst
   The first bring-up on the model (tt) set train_fail, as bit 0 came a word before the window.
   The window opens one word after rd_en (READ_LATENCY reset 2), with bit 0 at offsets 14 to 23
   on all three parameter sets.

Controller inputs changed on the clock edge
   PRBS writes sent their first word twice, because wr_en changed on the edge. The logic bench
   changes every input at three quarters of a ser_clk period.

Band change search after a write
   The DRAM answers a read with the last burst written, so the band change's search failed after
   a write. The bench puts the DRAM in training mode around it, as a controller must.

Bench time per period
   Probe reads into 149-bit LogicArrays and clocks driven from Python cost 0.9 ms a ser_clk period.
   Bit-string reads and GPI clocks take 0.085 ms.

ZQ check against the wrong table
   The ZQ offset cases were checked against the 240 ohm table while they use 242.4 ohm. The check
   builds its table with the case's resistor.

Idle count one word short of the gated clock
   The logic counts the idle from the word after the one that stops the clock, so the bench
   expects exactly one word more of gated clock than IDLE_TIME.

Bring-up with relative paths
   The cocotb runner starts the simulator in its build folder, where relative sys.path entries
   point elsewhere. The bring-up makes every entry absolute.

Logic layout
------------

Checker ripple through half adders
   The checker's error count mapped to about 35 half adders in series, 2.25 ns at the slow corner
   against 2 ns. With ADDER_MAP_FILE empty abc maps it as gates: 1.30 ns.

Slice outputs within 300 ps
   The slow corner missed 300 ps from the word_clk edge by 60 ps behind a clock tree about 200 ps
   deep. rd_en's window leaves about 0.5 ns, so the budget is 400 ps.

Reset release into the gearbox
   rst_n reached the falling-edge byte register 8.6 ps late at the slow corner. tx_word and dqs_en
   stay 0 until the first write, so the release is checked at the second falling edge.

Slow detailed routing
   Detailed routing costs about 4000 CPU s of the flow's 5000, with about 2450 violations after its
   first iteration. 1078 of the design's 11,000 cells are tie cells on the set inputs of the kit's
   only asynchronous-reset flop. Removing them did not shorten routing (Tie cells were not the
   cost).

Planted flow fault not caught
   Leaving the fast corner out of the flow's corners inserted 48 hold buffers instead of 194, and
   the fast corner's worst hold slack stayed at +2.1 ps, because the 20 ps hold margin at the slow
   corner covers it. On the flow with the logic's new resets it stayed at +4.0 ps. The constraints
   were not made worse, and the slip is a listed miss.

Detailed routing on two threads
   Detailed routing took 2781 s of the flow's 3427 s of wall time on two threads. Four give the
   same routed design (Control logic, Layout), and the flow takes four.

Tie cells were not the cost
   With asynchronous reset left on the 71 flops behind the slice's controls and ports, 79 tie cells
   of 1078 remained, and the flow still took 5566 CPU s (detailed routing 4311, its first two
   passes 1427 and 1476, pin access 362 twice). The cost follows the logic's 10,000 cells. Open
   (flow_cost in signoff/pending).

A module synthesised alone overstates its share
   Selecting the run tracker's lanes by their group of four halved the module synthesised alone
   and saved 9 cells in the flattened logic, because synthesis already drops the constant low bits
   of the group's base there. The change was taken back. Savings are judged on the flattened logic.

Controls held with no clock
   clk_en gates ser_clk, so the slice's controls must take their reset values with the clocks
   stopped. The sequencer's next state is computed apart, and its controls go into an
   asynchronous-reset register and the rest into a synchronous one. A unit test pulses rst_n with
   the clocks stopped. Verilator's SYNCASYNCNET warning is switched off at bagsel_ctrl's rst_n.

Layout fault caught but too long for CI
   A limit of two passes on detailed routing left 281 violations, which fails flow_violations, but
   its rerun took 4841 CPU s, about 40 minutes on a fault's two cores after the check. It waits in
   signoff/pending for a shorter flow.

Link model
----------

Sparse LU at every step
   One sparse solve of the ladder a 1 ps step took about 230 us, 2.5 s for 11 ns. The lumped parts
   are stepped ten steps at a time between the segments' delays: 0.2 CPU s.

numpy.linalg.solve under threads
   A 132 by 132 ``numpy.linalg.solve`` took 2 to 3 s of wall time as OpenBLAS started its threads,
   against 1 ms for ``scipy.linalg.solve``, which the model uses throughout.

Receiver toggled by a settled pair
   A released pair settled within a millivolt, and the offset-free receiver toggled on rounding
   noise. It changes state only 5 mV past its offset.

Write bytes applied half a period early
   Bytes applied 50 ps after the rising edge left a period early with ss's ck6 at 55.5 ps, which a
   loopback cannot see, and write_timing_ss failed. They switch 50 ps after the falling edge.

Rings kept their count between reads
   A read after an odd count started from the wrong ring position. A fall of rd_en clears both.

Cache lookups cost more than solves
   Hashing the load arrays took 5 of the 8.6 CPU s of a 128-read sweep. The key is the list of load
   changes in the window: 3.9 s.

Ladder operating point
   One operating point per code took 98 CPU s at tt in gmin stepping, 64 ladders in one 72 s and
   the transient fallback 218 s without settling. Ladders at the end codes of the eight tap groups
   (16 s) give the codes between.

Ladder step stopped at the code edge
   A code step from 31 to 32 stopped with a time step too small at ff whatever the solver. The run
   holds code 32 and starts vref at code 31's level.

Slicer and deserializer runs too long
   1 ps steps give the slicer's decisions of a 0.5 ps run in 10 CPU s instead of 36. The
   deserializer's burst runs at 2 ps (67 s, within 0.4 ps), as 5 ps put the move 3 ps late.

Loss-free test line rang after a write
   A lossless stand-in line rang past the DRAM's 20 mV strobe hysteresis. It loses a tenth of its
   wave each way.

Wake row blind to a line that comes back short
   With +3000 mV/us forced on the ss set the line came back 91 ps short, and the DRAM still took
   all 64 bits because DQ and the strobe share the phases. Only the read-back failed. It is now a
   row (wake_read_errors), the pump fault drains vctrl to vss, and the phase error at the first
   burst is judged apart (Link model, Idle and wake).

A second DLL lock in the serializer's part
   The serializer's model parameters locked the DLL again (328 CPU s at tt). Both parts take the
   stage's lock, and band 1 comes from the base set.

Neighbours timed apart from DQ
   The model's write eye was 14.9% above the transistors' at ss. The lane bench drives the two
   neighbours 0.40 ns after each ser_clk edge, which lines them up with DQ at tt only; at ss DQ's
   pad edges trail them by about 35 ps and the crosstalk lands inside DQ's bits (ss write half with
   them lined up at 0.435 ns: 151.2 mV against 132.0 mV). The model timed them from DQ's own path.
   It now takes the bench's lead (AGGRESSOR_LEAD) and pattern start, and the agreement came to
   1.6/0.7/1.4/0.2% at tt/ss/ff/ff_hot with CI's parameters of commit dcda025. The driver, channel
   and termination at ss (block bench, 64 PRBS bits) agreed within 0.3 mV, so they were not the
   cause.

DQ low around the model's burst
   The model's write sent 0x00 before and after the burst while the lane's idle words hold DQ high,
   so its first bits started up to 86 mV low. The model's idle byte is 0xFF.

Strobe delay table from 16 codes
   The strobe part of the model stage ran 64 delay codes in four decks (278 CPU s at ss). One deck
   of 16 codes and a fit of each bit's share gives the table within 0.95 ps at every corner and the
   same trained codes (111 CPU s at ss).

Lane and benches
----------------

Strobe delay read off the wrong edge
   Against a free-running strobe, delays past one period were read from the edge before. The
   bench sends a short burst and measures from its last edge.

rd_en released before the parked strobe arrived
   rd_en rose as the DRAM parked DQS, 0.54 ns before the park reached the slice, and every byte was
   a bit off. rd_en rises 1 ns after the park.

ngspice crash on a second run
   Rerunning the transient with another code crashed ngspice with T lines in the deck. The bench
   places one copy of the path for each code in one transient.

DLL lock bench out of memory
   Saving every node of 150 ns at 1 ps passed 1.5 GB. Every deck saves only the vectors it reads.

Bring-up delay line not monotonic
   An RC slower than the strobe's half period hardly grew with code. Six slew-limited ramps settle.

Operating point of the strobe path
   The strobe deck found no operating point by gmin or source stepping. The fallback runs 2 ns in
   5 ps steps from rest with no Newton iteration before it (39 s).

Lane started with its bias unsettled
   From the 2 ns fallback the line's bias started at 0.07 V against 0.24 V, ck0 stopped for 3.4 ns
   and vctrl ran from 0.400 to 0.47 V. The lane starts by uic with vctrl and the nodes with large
   capacitors at their values at lock.

Write bytes taken from the previous word
   The first lane at tt and ff delivered bytes 0, 1, 0, 3, 2, 5, 4, 7, because the ck6 load raced
   the word launch. The gearbox's byte register removed the race (Gearbox).

Write strobe level taken over the whole run
   The DRAM's strobe threshold took in the read's park at 0 V, and the write strobe never crossed
   it. It is the middle of the strobe while the slice drives it.

Duplicate driver in the ZQ search
   Code 63 appeared twice in the code list, and ngspice stopped. The list is a set.

Serializer widths read a bit off
   Bits placed by a guessed 30 ps delay (about 70 ps in fact) read whole runs wrong. The bench
   aligns the whole pattern and takes levels from the bits' middles.

Strobe duty error from the pads' ringing
   Crossings taken while the pads rang after a park (half periods of 113 and 131 ps at ss) gave up
   to 4.6 ps of duty error. The steady period is replayed as 11 harmonics fitted to 24 toggles
   (misfit under 0.2 mV), 298 steps for 1.1 ns against 1029 for a PWL.

Park check tied to the pads' edge
   The park window opened only 10 ps before the pads were 2 mV apart. It opens where DQS_t is last
   less than 2 mV under DQS_c, and the first sweep was read again (``--reread``).

Runs at ff stopped with a time step too small
   The delay line's varactors leave nodes without conductance. ``rshunt=1e8`` lets most runs
   finish, and a run that stops is made again at 2 ps, within 0.5 ps of a 0.5 ps run at ff
   (2.9 ps at 5 ps).

Read burst compared at the typical corner's position at ss
   The first ss lane read 30 of 64 bits wrong at tt's latency 5 and offset 15, its strobe path
   taking 3.48 UI against 2.5 at tt. Latency and offset come from training on the model (6 and 5).

Model stage output among the lane's figures
   The stage's CPU lines reached the lane's output twice. The stage prints to stderr.

DLL lock bench stopped at ff
   At a 10 ps largest step the lock stopped with a time step too small at ff and ff_hot. 5 ps runs.

DLL bench ran a fixed window
   180 ns took 17 CPU minutes at tt. The run pauses once a period and ends after 17 checks within
   1.98 ps (16 in the bench's reading) or 150 cycles: 4.7 minutes at tt, 9 at ff_hot.

Phase error paired with the wrong ck0 edge
   Pairing ck8 with the nearest ck0 read a line below T/2 wrong. ck8's edge k meets ck0's edge
   k + 1, right for any delay up to 2 T.

Driver codes left open in the serializer bench
   Open code inputs settled at 0.44 V at ss, and a fixed code of 28 gave 70 ohm and 9.56% of a UI.
   The bench drives the codes nearest 50 ohm of its corner.

Model stage ran its blocks in turn
   Seven block runs after the lock took about 40 of the lane's 50 minutes. Those that need no lock
   run beside it, two at a time: 27.9 minutes at ff against 53.7 under CI's load.

Driver impedance run twice
   The serializer's short run repeated the impedance table. One run serves both (19 to 25 CPU s).

Strobe codes runs ended on their edges
   Pausing every 5 ps restarted the step and cost more points than the fixed window, which stays.

Width run at 3 ps
   3 ps saved 30% at ff but moved widths by 0.22 ps and ck0 by 0.87 ps. The run keeps 2 ps.

DLL bench ran to its cap on a settled loop
   A loop settled outside the 2 ps window ran to 150 cycles (flat to 0.03 ps over 70 at ss with
   doubled wire loads). The bench stops on lock or on 16 errors within 0.1 ps of their mean.

Wake runs to the lock rule
   The wakes ran to the 2 ps lock rule. They end after 16 cycles within 4 ps, 7 to 25% sooner.

Serializer bench refused a settled loop
   A loop settled 6.3 ps late (ss, doubled wire loads) was refused against zero. The error is
   judged against the lock's own static error.

Late bit counted in nanoseconds
   A band 1 lock printed twice its cycles (46 for 23 at ss). The count uses the loop's period.

Phase rows at a picosecond past 100 ns
   echo keeps six digits, so band 1 phase errors came in 1 ps steps. Edges are echoed against the
   check time.

4 Gb/s width run ended before its alignment search
   ck0 follows ser_clk by 0.59 ns at 500 MHz, and the last samples fell after the run's end at ss.
   The run is 23.1 ns long (``benches/half_speed_bench.py --corner ss --jobs 1``).

4 Gb/s width run started from rest at ff
   In CI on ba12798 the 4 Gb/s run at ff passed ck0 only at 5.5 ns with the line at 1.64 T, first
   put down to a lost start. Its operating point, with the gearbox's netlist, had failed under KLU,
   and the transient operating point dropped every .ic: vctrl 0.0295 V against 0.3384 V, in_dll
   0.085 V against 0.239 V, xline.vbp 0.626 against 0.448 V and xline.vbn 0.027 against 0.274 V,
   and the first ck4 at 14.9 ns. The line alone starts from DC (first edge at 2.002 ns). The run
   takes the byte register alone, checks vctrl, xline.vbp and xline.vbn against the lock to 5 mV,
   runs again without KLU, and otherwise gives no widths. At ff it gives 0.85% (``make
   bench-half-speed CORNER=ff``).

Byte register in place of the gearbox netlist at 4 Gb/s
   The netlist tripled the cost of each time point and failed its operating point at ff. The ten
   flops of the byte register keep the byte timing within 1.6 ps and take 400 to 500 CPU s at ff
   against 785 s (Control logic, Gearbox timing).

One bench's failure hid a met row
   The serializer bench's failed 4 Gb/s part at ff voided its 8 Gb/s figures (Design review, U1).
   The two are now the serializer and half_speed benches.

Strobe codes runs tried at 5 ps at ff
   Codes runs at ff stopped at 5 ps and reran at 2 ps, 230 CPU s each time, and no order of the
   groups avoids the stop. At ff they start at 2 ps (the same table to 0.01 ps).

One measurement voided every figure of a bench
   The lane exited non-zero on any measurement error, and the stretch lane at ss lost every figure
   ("ck8 never rose"). Benches exit non-zero only when a simulator fails, and a measurement that
   finds nothing leaves its figure out.

A measurement failure could hide a crash
   A part that found nothing could mask another part's ngspice failure. Failures are raised first.

A pad measurement taken for a failed simulation
   The pad measurements raised a RuntimeError, as a failed ngspice run does, so a table that found
   nothing would have ended a bench as a crash. Found by reading after CI on commit dcda025, in
   which none failed. It is a measurement error now, and a lock too short for a gain leaves out
   the gain alone.

Imports in a circle
   The lane and model_stage imported each other, and model/ reached into benches/. The shared
   pieces are in ``benches/lane_common.py``, and model/ imports nothing from benches/.

Transistor idle in the lane's model stage
   One wake flag also ran the transistor idle, 260 to 868 CPU s a corner (Design review, V5). The
   stage runs the model's wakes only.

Bench CPU time (unmet)
   The lane, serializer and idle benches miss their CPU budgets at every corner in CI on commit
   dcda025, and half_speed at ss and ff_hot. The device count sets the cost, and nine solver and
   step settings of the write half moved it by no more than the run-to-run spread (Datasheet, CPU
   cost). The lean halves and the serializer's open-loop start are not built.

Out of memory from an unloaded supply
   The write half first stopped at its first step with "doAnalyses: out of memory". Its deck kept
   vddq_misc and its .ic after the ladder had left it, and KLU cannot add the matrix entry that an
   .ic on a node with no device needs. The write half leaves out that supply.

Clock gate and the neighbours' timing
   With clock_gate in front of the DLL line the tt write eye fell 4.4 mV (158.3 to 153.9 mV with
   CI's codes and lock of commit dcda025), while the lean halves alone moved it +0.3 mV. The gate
   delays DQ 15.6 ps and the neighbours keep their fixed lead, so the crosstalk lands elsewhere in
   the bit (neighbours moved 16 ps with it: 160.1 mV). The neighbours keep the model's lead.

Serializer bench from the open-loop point
   From the line's open-loop lock point the loop settles in 19 cycles against 93 from preset at
   ff_hot, and the first pattern group moves 0.4 to 0.5 ps because it starts at another phase
   error (-1.45 against -1.69 ps). The width figure moved 0.02 ps.

Idle and hold benches
---------------------

The transistor DLL's idle failed at ss
   The model stage's idle run stopped at 0.32 ns at ss (xbias.turnmirrormid) and lost the model's
   figures. The stage runs no transistor idle, and the idle bench prints what it found first.

Idle run too costly at the lock bench's steps
   The idle failed at a 1 ns or 20 ps largest step, and 1 us at 5 ps is about 200,000 steps. A
   28 GHz sine and cosine on ideal 1 pF capacitors hold the step at 4.4 to 5 ps while the loop runs
   and let it grow to 10 ns in the idle, moving the errors by 0.03 and 0.003 ps. A 40 GHz sine
   alone held it near 3 ps and cost more than a 5 ps run.

Gated clock source still costs steps
   A running ser_clk at the gate's input cut the step to 2 ps through the idle (330 CPU s). ser_clk
   is held low at its source from 2 ns after sleep until two periods before the wake.

Idle run too short for a line at its slow end
   With the planted fault the idle run at ss ended before ck8's edges after wake, the line being at
   its slow end (about 1.63 T). The run stops two periods after the ninth cycle's ck0 edge.

Idle bench without a lock from preset
   A lock from preset took 285 to 541 CPU s of the bench. The loop is closed and settled at the
   line's open-loop lock point (Blocks of the slice, DLL idle and wake).

Open-loop lock point missed
   At ff_hot a straight 1/D put the estimate 6 mV under the crossing, and a pair 5 mV either side
   gave 1027.2 and 1002.2 ps. The pair stands 10 mV either side, with the closest bracket as
   fallback. At tt the 0.2 V copy gave no ck8 edge in 3.2 ns, and such a copy is left out and
   named. In the hold bench the bracket from 0 V missed the ff_hot lock (0.240 V) by 65 mV, and a
   second pair follows any pair that misses.

Line's slow end read a period long from rest
   Pairing ck8's k-th rise with ck0's k-th from rest gave 2.75 T at tt and 2.64 T at ss at vctrl =
   0, because the first pulse dies in the line. ``dll_lock.launch_delays`` follows each ck8 rise
   back phase by phase to its own launch for the range, the idle bench and the hold bench (1.682 T
   at tt, 1.630 T at ss), while every stage takes under a period (about 216 ps in band 0, 417 ps
   in band 1). The line's block sweep (``benches/dll_line/sweep.py``) still pairs by count.

Wake errors read a period long after a drained hold
   With the hold fault at ss the idle bench read +1624.5 ps after wake, a period long. Launch by
   launch, cycles 2 to 9 lie 666 to 625 ps late, with cycle 1's pulse lost in the line.

First pulse from rest lost at the slow end (open)
   At vctrl = 0 in band 0 at tt and ss the first launch dies in the line, so after a wake with
   vctrl drained the detector would read a period long, towards a faster line. Not simulated.
   Normal operation locks at 0.24 to 0.39 V, and the circuit is unchanged.

Capacitance of vctrl in hold
   With the fault the ac at vctrl in hold read 1.69 pF at tt against 2.01 pF. The loop capacitance
   comes from a pump running between pulses.

Hold fault caught by the hold bench
   The patched pump drains vctrl at -37,000 to -61,000 mV/us and leaves the eighth launch after
   wake 165 to 1099 ps late (model, ``make hold-fault CORNER=C``), in runs made before the line's
   reading was unified (Datasheet, Results, Figures run by hand).

One transient for settling and idle
   Settling and idling in one run saved nothing, because the idle's clock pacer costs 6.9 CPU s a
   nanosecond against 5.6 in the plain settle. The bench keeps two runs and ends the idle run once
   ck8's last rise is within a tenth of a period of ck0's after the wake.

Doubled wire loads
------------------

Up pump out of headroom at a higher lock point
   With doubled wire loads the ss lock moves from 0.396 to 0.470 V, the up cascode falls into
   triode, the up current comes out 13% short and the loop settles 6.3 ps late (3.7 ps early at
   ff_hot, cause not found). Seven pump variants each moved the mismatch as much at wire_factor
   1.0 (Doubled wire loads, DLL). A fix needs a new pump. Not mended.

Line's slow end lost with doubled loads
   At vctrl = 0 the line passes no clock to ck8 at tt, ss and ff, because the floor current
   starves the edges unequally and a stage swallows the high time (at ss by ck5 at 0.1 V), as at
   ss, 0.665 V and 0 C (Crossed corners). The loop never comes near it, but the range and the
   lane's model stage stop there. Not mended.

No clock at vctrl = 0
   With the wires doubled the line passes no clock at or below 0.19 V at ss, and at 0.2 V its first
   three pulses die. The range reading now searches up for the lowest vctrl that passes and reads
   nine periods there: band 0 at ss from 0.7685 T to 1.746 T.

Stretch lane's eye above the plain lane's
   In CI on commit 64fcb87 the lane at ss with doubled wire loads gave 150.5 mV against 134.6 mV
   with the wires as drawn, and against 119.6 mV by hand earlier with other codes and start. The
   slower line moves DQ against the neighbours' fixed lead, the mechanism found at ss (Link model,
   Neighbours timed apart from DQ), which would explain it; it was not simulated apart.

DLL loop gain at ff_hot (unmet)
-------------------------------

The plan asks for 0.08 to 0.2 a cycle at every corner from preset. At ff_hot the gain falls to
0.073 at its lowest cycle (0.080 to 0.091 over the last ten counted cycles), with lock in 76 cycles
at -1.69 ps (``benches/dll_lock.py --corner ff_hot --model``). res_factor and cap_factor alone
spread the gain by about 2 between ss and ff, so ff (0.198 at most) and ff_hot near lock, whose
lock at 0.24 V takes the least replica current, sit at the two ends of the window. The twelve
attempts, each one change with what the lock bench gave, are listed in Blocks of the slice, DLL
loop gain.

DLL in the 4 Gb/s band (unmet)
------------------------------

In band 1 the loop settles at -4.42 ps at ss and -3.96 ps at ff_hot against 3 ps, and its gain
exceeds 0.2 at tt, ff and ff_hot (Link model, DLL). No fix was attempted, because it moves band 0
too (dll_cp has no band input) or the line's range at every corner, and would need about 100
minutes of one core for the locks.

Static phase error that grows with the period
   With dll_pd and dll_cp alone at the ss band 1 lock point (0.3681 V) the pump's charge balances
   at about -0.9 ps for a 1 ns period and -2.9 ps for 2 ns, about 0.17 fC a cycle more for each
   added ns (170 nA) against 22 to 32 nA of switch leakage, so a pump node that recovers between
   pulses is the likely cause. At 1 ns the mirror drains sat at the rails and the cascode biases
   moved about 6 mV a pulse, and the 2 ns run stopped with a time step too small, so the node was
   not found. No change was made.

Loop gain doubled by the band load
   The band load doubles the line's slope while the pump and the loop capacitor stay, so the gain
   is about twice band 0's, up to 0.456 at ff, where the loop still locks in 14 cycles. A
   degeneration resistor switched by band would halve the slope in band 1, and a band 1 floor
   current would shorten the slow end (1.249 T at ff_hot against 1.2 T). No change was made.
