Design notes
============

Each note records a design failure met while the slice was built, with its cause and the fix.

Lane and benches
----------------

Strobe delay read off the wrong edge
   The first strobe-path measurement used a free-running 4 GHz strobe and counted edges from the
   start of the run. Once the delay passed one strobe period, the edge counted belonged to the
   strobe edge before, and the delay read short or failed. The bench now sends a short burst of
   strobe edges and measures from the last strobe edge to the last delayed edge.

rd_en released before the parked strobe arrived
   rd_en was timed from the moment the DRAM parks DQS, but the parked edge reaches the slice
   0.54 ns later through the channel, so the odd ring counted it and every read byte was off by a
   bit. rd_en now rises 1 ns after the DRAM parks DQS, and the strobe's flight time is measured
   with the delay table and used in the read timing.

ngspice crash on a second run
   A control block that altered the delay code and ran the transient again crashed ngspice
   (malloc) once the deck held the channel's T lines. The strobe bench now places one copy of the
   path for each code in a single transient.

DLL lock bench out of memory
   The lock bench kept every node of a 150 ns transient at 1 ps steps, grew past 1.5 GB and ran
   for tens of minutes. Every bench deck now saves only the vectors that it reads.

Bring-up delay line not monotonic
   The bring-up view of dqs_delay first used an RC whose time constant exceeded the strobe's half
   period, so the node never settled and the delay hardly grew with code. It now uses six
   slew-limited ramps, each of which settles within half a period.

Operating point of the strobe path
   The strobe bench (driver, DQS channel, DRAM pin, ladder, receiver, delay line and slicers) found
   no operating point: gmin stepping, source stepping and ngspice's transient fallback at its
   default 100 ns steps all failed, with any one of the ladder or the receiver and the delay line
   replaced by ideal parts converging. The fallback now runs 2 ns in 5 ps steps for every deck,
   and the strobe and lane decks start it from rest with no Newton iteration or stepping before
   it (a first Newton iteration left amperes in the channel's inductors and the fallback failed
   from there); the strobe deck's operating point then takes 39 s.

Lane started with its bias unsettled
   With its operating point taken from the 2 ns transient fallback, the lane started with the
   line's bias input at 0.07 V against 0.24 V at a true operating point: the pfet reference's
   100 fF node is pulled down by 5 uA only and takes over 10 ns. ck0 stopped for 3.4 ns, the phase
   detector saw the wrong edge order and vctrl ran from 0.400 to 0.47 V, so the write strobe never
   formed. A 10 ns fallback and .ic lines under the fallback did not help, and uic with the
   bias nodes alone set put the pfet gate 0.7 V high, since its capacitor to vdd started
   uncharged. The DLL bench now records the bias, pump and line nodes that carry large capacitors
   at lock, and the lane skips the operating point (uic) and starts the supplies, vctrl and those
   nodes at their values.

Write bytes taken from the previous word
   In the first transistor lane at tt and ff the DRAM received bytes 0, 1, 0, 3, 2, 5, 4, 7: the
   serializer's ck6 register loads a byte about 45 ps after every word_clk edge (the low byte after
   the rising edge, the high byte after the falling one), and the bench launched each word 50 ps
   after the rising edge, so the load took the old word's low byte (at ff_hot the race went the
   other way). Launching 50 ps after the falling edge raced the high byte instead and sent each
   word's high byte first. The bench now changes words and dqs_en midway between the falling edge
   and the rising edge that starts their word, 0.5 ns from both loads, and the gearbox's
   description states that window. The select itself still switches only 45 ps before each load
   at tt, which is listed as open until the logic's timing is closed.

Write strobe level taken over the whole run
   The DRAM-side strobe threshold was the middle of the strobe's whole excursion, whose low end
   came from the read, when the DRAM parks DQS at 0 V; the write strobe never crossed it. The level
   is now the middle of the strobe while the slice drives it.

Duplicate driver in the ZQ search
   The coarse code list held code 63 twice, so the deck named one driver twice and ngspice
   stopped. The list is now a set.

Serializer widths read a bit off
   The serializer bench placed each bit by the dout edge nearest a guessed delay of 30 ps after
   the clock; the true delay is about 70 ps, so on the 1010 pattern it took the edge of the bit
   before and printed width errors of a whole run. It also took the pad's high level from an idle
   low. The bench now finds each node's delay by aligning the whole pattern (its PRBS part allows
   one alignment only), takes the levels from the middles of the bits, and starts each group's
   window in the middle of its first bit, so that the edge at a group's boundary is left out.

Strobe path duty cycle under the real strobe (open)
   In the lane's strobe bench at tt the DQS pad, after the channel, swings only 0.31 to 0.64 V at
   4 GHz, so its middle sits about 44 mV under the receiver's 75% tap. The receiver's output then
   falls about 35 ps later after its input than it rises (high 155 ps, low 86 ps of each 250 ps
   period); its block bench had driven it symmetrically about the tap and met 1 ps. The delay line
   at code 63 swallows the 86 ps low pulse and passes only the first edge. The lane's code search
   now uses only the codes up to the first whose delay fails to grow, and the slicers' clocks
   carry about 21 ps of duty-cycle error at tt. Not fixed yet: the receiver needs a faster fall
   path (its pull-down runs through two mirrors, its pull-up through one) and a check with the
   strobe through the channel, and the line a check of the narrowest pulse that it passes.

DLL lock bench stopped at ff
   The lock bench ran with a largest step of 10 ps to save time; at ff and ff_hot ngspice stopped
   a few nanoseconds in with a time step too small at the reference current's node (gear
   integration, the sparse solver and a looser truncation tolerance all stopped too). At 5 ps,
   the step of every other bench deck, the run goes on; the lock bench now takes it.

Channel
-------

Skin and dielectric fits
   Branch corners starting at 20 MHz gave 45% error at the low band edge. Six corners spread over
   5 MHz to 60 GHz bring it to 2.5%, and the generator refuses a fit worse than 5%.

Return loss of a section
   With the whole T segment ahead of the lumped part, S11 at 4 GHz was -15 dB. Splitting the T
   segment into two halves around the lumped loss and coupling gives -18.6 dB.

Loss target
   A 60 mm microstrip needed an implausible skin coefficient to reach 6 dB at 4 GHz, so the line
   is 75 mm long.

ngspice batch decks
   Without ``quit`` at the end of a control block, ngspice ran the analyses again and reported
   aborted simulations. The channel's decks end their control blocks with ``quit``.

Gearbox
-------

Flop count
   The first gearbox registered both directions on ser_clk: 43 flops and 1736 transistors, about
   290 CPU seconds for 1.3 ns. The write path is now a byte select on word_clk with no register,
   and the read registers run on word_clk, leaving 24 flops.

Buffers inserted by synthesis
   Yosys left BUFx2 cells on tie cells that drive ports and on every rx_word bit after flop mapping.
   ``opt_clean -purge`` between hilomap and insbuf, and ``opt -purge`` after dfflibmap, remove them.
   rx_word is stored as its complement so that each flop's QN pin drives its port directly.

Simulation cost of the extracted cells
   The kit's extracted cell view took about 56 CPU seconds per simulated nanosecond, most of the
   lane's budget. The gearbox's netlist now carries the kit's schematic (CDL) cells with every
   transistor under the project's junction rule and a wire load on each inner net, and all lane
   decks use the KLU solver.

Slicer
------

Latch input load
   A NAND SR latch wired straight to the StrongARM's outputs loaded them by an amount that
   depended on its state, so each decision leaned towards the previous one by more than 5 mV.
   Inverters now separate the two, and the latch is NOR-based.

Unequal bench sources
   Inputs with unequal source impedance took the clock's kickback unequally, so 1 mV seemed not to
   resolve. Both inputs now have 50 ohm and 200 fF.

Charge pump
-----------

Floating source node
   With plain switches at the mirrors' sources, the source node drained into vctrl for the whole
   period after each pulse, adding about half again to an up pulse's charge and about 12 ps of
   static phase offset. The output cascode is now the switch, so its source stays at the rail
   between pulses.

Reverse path through a clamp
   A clamp of the mid node to the bias line opened a DC path of up to 200 nA from vctrl, through
   the output device conducting in reverse, into the bias pins. The clamp was removed.

Leakage in hold
   With the cascode gate at the rail and one off enable device, hold leaked 40 nA at ff_hot
   (20 mV per us), because lvt off current is 2 to 4 nA a fin and a stack gains only about a
   factor of 2. In hold the cascode's source is now parked at the opposite rail and the preset
   stack's middle node at vss, which reverse-biases the device on vctrl: 0.13 mV per us at
   0.5 V, ff_hot.

Unequal pulse charge
   The up turn-off had one more logic stage than the down, so a 50 ps up pulse carried 9% (tt)
   to 23% (ss) more charge than a down pulse. Resizing the up path's inverter and turn-off device
   matched them within 2 ps.

Preset too slow
   A preset stack of two 16-fin devices did not reach 98% of vdd within 7 ns at ss; it is two
   48-fin devices.

Driver
------

Code sweep did not converge
   A ``.dc`` sweep of the code bits fell back on gmin stepping at almost every code and aborted,
   because the code logic flips between points. The impedance bench steps the codes in a
   transient instead.

Slow pull-down gate
   The first pull-down gate was driven by a NOR with series pfets, so it rose in 15 ps and fell in
   8 ps, and an isolated 0 came out 5 ps short at tt and 9 ps at ss. The code gating moved to the
   second predriver stage, each leg gate is driven by a plain inverter, and the pull-down turn-on
   leads by about 2 ps at mid-rail so that the pad delays match.

Pull-up overlap
   The first cut turned the pull-up off 7 ps after the pull-down turned on. The same restructure
   and a strong-rise input NOR on the pull-up side make the pull-up let go 2.5 to 3 ps before the
   pull-down turns on.

Transient ending on a sliver of a step
   Runs with the lossless line stopped with "timestep too small" at the stop time, because 1 ps
   steps summed to a few ulps short of it. The stop time is now off the step grid.

Phase detector
--------------

Skewed clock buffers
   The up and dn edges were 1.1 ps apart at zero phase error, because the ck0 buffer also drove
   the lock flop's clock gates and the ck8 buffer did not. The lock flop now has a small clock
   inverter of its own, balanced by the late-data inverter on the ck8 side: 0.03 to 0.27 ps.

Lock bit too early
   late first changed at T - 22 ps, because its data passed two inverters after the ck8 buffer on
   top of the flop's setup time. The data is now taken from ck8b through one inverter, which puts
   the change at T - 8 to T - 17 ps.

Runt pulses on arming
   Arming on the first rising edge of ck4 after rst_n rises lets a release close to that edge
   leave the arming flop undecided. A first flop now takes rst_n on the falling edge of ck4 and a
   second passes it on at the next rising edge, which gives it half a period to settle.

Strobe receiver
---------------

Output stuck at high common mode
   A pair with a plain mirror load and an inverter chain could not reach the inverter's threshold
   at high input common mode: -20 mV of offset at 0.55 V, failure at 0.65 V, and -8 ps of duty
   error at ss. Both diode loads are now copied 1:1 to a rail-to-rail output node, and the duty
   error is under 1 ps at every corner.

Serializer
----------

Short isolated ones
   Isolated ones came out 16 ps short at tt, because the start edge went through a three-nfet
   stack with the phase at the bottom and weak single pfets in the OR tree. The phase now sits next
   to the output, and each stage is sized for equal rise and fall.

Long runs of ones
   Runs of ones came out 6.5 ps longer than isolated ones: at a run's end the look-ahead term and
   the last term released the OR tree together, and a split-stack gate is slower with both inputs
   moving. The look-ahead branch is now driven from the early complement of the phase, so every
   falling edge of dout is timed by one complement alone.

Even bits short at ss
   When a phase rose on an idle term, the nodes under it dipped the term's output and slowed the
   neighbour's edge, so even-position bits came out about 2 ps short at ss. The data input now
   sits directly under the phase, so an idle term shares one node with the output.

Planted fault not caught by the width row
   A serializer without its look-ahead term gives bits only 5.4% of a UI off at tt (6.5% at ss),
   because true and complement phases are aligned within about 1 ps and no glitch crosses half
   supply. The patch stays in tests/faults as a listed miss, and the design was not changed to
   expose it.

Bias
----

Drain pull of plain mirrors
   Two-high stacked mirrors were 6% low at ss (in_rx near 0.42 V) and 7% high at ff_hot (in_dll
   at 0.24 V), and three-high stacks still left 5.7%. Every mirror is now cascoded.

Cascode bias branch
   A separate branch biasing the pfet cascodes left 4.5% of error at ff_hot, because the
   turnaround's drain sat 0.17 V above the nfet reference's and single cascodes let the mirror
   drains follow the outputs. Resistor-shifted cascode gates and two-high cascodes fix it and save
   that branch's 2.5 uA.

Turnaround headroom at ss
   At 1.25 uA a pfet fin the turnaround's cascode ran out of headroom at ss and every pfet output
   fell 4 to 6%. The pfet side runs at 0.625 uA a fin, which raises its gate lines.

Operating point noise
   The currents moved by about 0.5% between runs under the default reltol, because 1 mV on a gate
   in weak inversion is about 3% of current. The bias bench sets reltol=1e-6.

Deserializer
------------

Keepers on the wrong phase
   The flops' feedback keepers were wired to the opposite clock phase, so they fought the pass
   gates and the rings stuck. Swapping the keepers' clock phases fixed it.

Load clock close to the next ring step
   With the delayed strobe itself as the capture clock, its falling edge came within about 10 ps of
   the next ring step at ss, so a late step could load the wrong position or send a false move.
   Captures now use a pulse of about 45 ps, which leaves 83 ps at ss.

Move pulse lost in the delay chain
   Stacked delay stages narrowed the 45 ps pulse until the move clock never fired. The move chain
   uses plain inverters, which pass it.

Reference ladder
----------------

Binary tree mux too slow
   A six-level tree of small transmission gates put about 28 kohm in series at ss, a 14 ns time
   constant and about 65 ns to settle to 1% after a code step. A decoded mux with two levels of
   wider switches has two switches in series and settles in 11.7 ns at ss.

Kickback bench started both clocks low
   With both slicer clocks low at the start, the even slicer's first decision stepped vref by
   1.1 mV with nothing to offset it. In the parked state the odd clock is high, and the two slicers'
   kicks largely cancel because one precharges while the other decides; the bench now starts so.

Delay line
----------

Range too short and band ratio too low
   The first cut, with the full floor current, 2-fin band capacitors and a 15 kohm degeneration,
   gave D = 1.12 T at vctrl = 0 (tt) and only 1.71 times the delay in band 1. A smaller floor
   mirror, 40 kohm and 4-fin band capacitors give 1.49 T and about 1.98 times.

Floor mirror in weak inversion
   Going from a 2/3 to a 5/8 floor mirror added 1 to 2% of delay instead of 6%, because the
   subthreshold mirror gains current from its higher drain voltage (about 0.4 V against 0.2 V on
   the diode).

Edges lost at the longest delay
   A 1/2 floor mirror stretched each stage at vctrl = 0 to about 0.22 T; the node ramp then took
   half a period, the swing collapsed and an edge was lost between ck3 and ck4. The floor is back
   at 5/8, which keeps D below about 1.5 T at vctrl = 0.

Loop gain at the bottom of its window
   With the line's 1.8 to 2.5 ps/mV at lock, the first pump current of 20 uA gave a loop gain of
   0.018 (ss) to 0.025 (ff) a cycle, under the 0.02 limit at ss, and a lock from preset that took
   over 200 cycles. The pump now runs at 35 uA, which gives 0.032 to 0.044.

Strobe delay line
-----------------

Mid-code step from merged cells
   A code bit built as one load cell of 2^k times the fins carries less than 2^k times the
   per-device parasitics of the single cells, so the step at the carry into a high bit came out
   short. Each code bit is now built from 2^k whole cells, spread so that every node and both edge
   directions see a similar load; the sweep of all 64 codes at tt gives steps of 1.9 to 3.7 ps
   (benches/dqs_delay/sweep.py, schematic).

