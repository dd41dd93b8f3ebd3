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
   description stated that window. The gearbox now sends its bytes from a register (Gearbox,
   Write bytes from a register on the falling edge of ser_clk), and the window is no longer
   needed.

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

Strobe duty error from the pads' ringing
   The strobe path's first code table took the third and fourth strobe crossings after a park.
   After the park the pads' half periods ring for about ten edges (113 and 131 ps for the first
   two at ss), because the channel's skin loss has a long tail, and the delay line turned the
   uneven halves into a duty error that grew with code to 4.6 ps at ss. The table is now taken on
   the pads' steady period, replayed as a sum of 11 harmonics fitted to the last period of 24
   toggles (misfit under 0.2 mV).

Time step held near 1 ps by a replayed waveform
   Replaying the recorded pads as a PWL source put a breakpoint at every point, so 1.1 ns took
   1029 steps. The harmonic sum has no breakpoints and takes 298.

Park check tied to the pads' edge
   The receiver bench counted output crossings from 50 ps before the pads were 100 mV apart, which
   opened the window only 10 ps before they were 2 mV apart. The outputs of those runs fell 16 to
   52 ps after that point, so nothing was missed, but a slower park edge would have hidden a fall
   or a glitch. The check now opens at the last point where DQS_t is less than 2 mV under DQS_c,
   which does not depend on the edge. The park figures of the first receiver sweep came from the
   earlier check and were measured again from the saved waveforms (``--reread``).

Runs at ff stopped with a time step too small
   The delay line's varactors leave internal device nodes with no conductance while their channel
   is off, and ngspice warned of a singular matrix. Runs of 64 or 16 copies of the strobe path at
   ff, and some receiver and delay line runs, stopped with a time step too small. Gear
   integration, tighter tolerances and a 1 Tohm shunt did not help. A 100 Mohm shunt on every node
   (``rshunt=1e8``) lets most runs finish, and a deck that still stops is run again with a largest
   step of 2 ps. At ff the delays at 5 ps lie 2.9 ps above those at 0.5 ps, and at 2 ps 0.5 ps
   above, so the code table runs all its codes at 2 ps once one of them needs it.

Read burst compared at the typical corner's position at ss
   The first lane at ss wrote cleanly but read 30 of 64 bits wrong. The read stream held the whole
   burst without an error 21 bits after bit 0 of the word at read latency 5, while the run compared
   it at bit 15 (read latency 5, bit offset 15), guessed from the position of 14 at tt. From a
   crossing of the pair at the slice's pad to the delayed strobe at the slicers the strobe path
   took 2.5 UI at tt (code 7) and 3.48 UI at ss (code 15), so each bit was taken on the delayed copy
   of the strobe edge three UI before its own instead of two, and bit 0 sat at position 5 of its
   byte instead of 6. That byte also reached the ck0 register one ser_clk period later, so bit 0
   landed at 16 + 5 = 21 instead of 8 + 6 = 14. No block was at fault. The read latency and bit
   offset now come from the logic's training on the model at the corner, and at ss they are read
   latency 6 and bit offset 5, with which the lane reads without error.

Model stage output among the lane's figures
   The model stage printed its own CPU lines, model_stage_cpu_s among them, which the lane printed
   too, so a signoff run would have read two values of one figure. The lane sends the model
   stage's printing to stderr and prints the model's figures and CPU itself.

DLL lock bench stopped at ff
   The lock bench ran with a largest step of 10 ps to save time; at ff and ff_hot ngspice stopped
   a few nanoseconds in with a time step too small at the reference current's node (gear
   integration, the sparse solver and a looser truncation tolerance all stopped too). At 5 ps,
   the step of every other bench deck, the run goes on; the lock bench now takes it.

DLL bench ran a fixed window
   The lock bench ran a fixed 180 ns, 17 CPU minutes at tt. Its control block now pauses the
   transient once a period, measures the last rising edges of ck0 and ck8, and ends the run when
   the error has stayed within 2 ps for 17 checks, or at 150 cycles after release (80 for a
   wake). The bench then recomputes every figure from the saved waveforms and needs 16 cycles
   within 2 ps itself. The check inside ngspice counts one cycle more and uses 1.98 ps, because
   at a static error of 1.8 ps the two counts differed by one cycle. The lock now takes 4.7 CPU
   minutes at tt and at most 9 (ff_hot).

Phase error paired with the wrong ck0 edge
   The DLL bench took the error of each ck8 edge against the nearest ck0 edge, which for a line
   below T/2 is the wrong one. It now takes ck8's edge k against ck0's edge k + 1, one period
   after its own launch, which reads right for any delay between 0 and 2 T.

Driver codes left open in the serializer bench
   The serializer bench left the driver's code inputs unconnected. ngspice settled those nodes
   at 0.44 V at ss, between the logic levels, so the legs' enable gates were partly on and the
   pad's levels and edges came from no defined code. A fixed code of 28 at ss, tried next, gave a
   pull-down of about 70 ohm, a 27.5 ps fall and a width error of 9.56% of a UI. The bench now
   takes the codes nearest 50 ohm at its corner from the driver's impedance table and drives
   them through 100 ohm.

Model stage ran its blocks in turn
   The lane bench locked the DLL, then measured the model stage's seven blocks one after another,
   about 40 minutes of its 50 on one core, which made it the longest path of CI. The blocks that
   need no lock now run beside the lock, two ngspice runs at a time, and the setup holds every run
   of the bench to that count. At ff the lane bench took 27.9 minutes in place of 53.7 (the old
   figure under CI's load), with every figure equal to the last printed digit.

Driver impedance run twice
   The model stage ran the driver's impedance table for the driver's fields and again inside the
   serializer's short run, for its drive codes. One run now serves both, 19 to 25 CPU s less a
   stage.

Strobe codes runs ended on their edges
   A control block that paused the strobe codes runs every 5 ps, to end them on their last clock
   edge, put a time point at each pause and restarted the step, so the runs took more points than
   the fixed window and no longer matched it. The codes runs keep their fixed end.

Width run at 3 ps
   At ff the serializer's width run at 3 ps took 30% less CPU than at 2 ps, but moved the widths by
   up to 0.22 ps and ck0's delay after ser_clk by 0.87 ps. The width run keeps 2 ps.

DLL bench ran to its cap on a settled loop
   A loop that settles outside the 2 ps lock window never met the bench's lock rule, so it ran to
   the 150-cycle cap and the benches behind it refused it, although its error had stopped moving
   long before (flat to 0.03 ps over the last 70 cycles at ss with doubled wire loads). The bench
   now tells a loop locked (16 errors in a row within 2 ps of zero, as before) from one settled
   (the last 16 errors within 0.1 ps of their own mean), stops on either, and prints both with the
   static error. The settled window is far below the lock window, so that at the lowest loop gain
   of the corners no loop that would lock is stopped early. At wire_factor 1.0 every corner stops
   on the same check as before with the same figures.

Wake runs to the lock rule
   The two wake runs (from D = T - 40 ps and T + 40 ps) ran until the 2 ps lock rule was met,
   although what they show is settling within 4 ps in 50 cycles. They now end once the error has
   stayed within 4 ps for 16 cycles, and simulate 7 to 25% fewer cycles with the same figures.

Serializer bench refused a settled loop
   The serializer bench judged the loop's phase error over its runs against zero, so a loop
   settled 6.3 ps late (ss with doubled wire loads) was refused as off lock before any width was
   measured. It now judges the error against the lock's own static error, which is what shows the
   loop leaving its lock, and prints the error itself as before.

Late bit counted in nanoseconds
   The DLL bench counted the cycles to the late bit's fall in 1 ns units whatever the band, so a
   band 1 lock printed twice its count (46 at ss for 23 cycles of 2 ns). The count now uses the
   loop's period.

Phase rows at a picosecond past 100 ns
   The lock run's control block echoed each edge's time, and echo keeps six digits, which past
   100 ns is a whole picosecond. A band 1 lock ends 60 to 130 ns into its run, so its per-phase
   errors came out in steps of 1 ps (the ss and ff runs of ``benches/dll_lock.py --band 1``). The
   edges are now echoed as their difference from the check time.

4 Gb/s width run ended before its alignment search
   The first 4 Gb/s width run at ss, then a part of the serializer bench, failed after its
   transient. The bit alignment samples up to two UI past ck0 beyond the burst, and ck0 follows
   ser_clk by 0.59 ns at 500 MHz against 0.3 ns at 1 GHz, so the last samples fell after the end of
   the run. The run now ends 0.3 of the extra period later (23.1 ns in all). Command:
   ``benches/half_speed_bench.py --corner ss --jobs 1``.

4 Gb/s width run started from rest at ff
   In CI on ba12798 the 4 Gb/s width run at ff passed its first ck0 edge only at 5.5 ns and ran its
   line at 1.64 T, which was put down to a loop pumped away from lock by a lost start. That was
   wrong. The run held the gearbox's cell netlist, and its operating point, seeded by .ic at the
   band 1 lock, failed under KLU through dynamic gmin, true gmin and source stepping. ngspice then
   took its transient operating point, which drops every .ic, so the run began from rest: vctrl at
   0.0295 V against the lock's 0.3384 V, in_dll at 0.085 V against 0.239 V and the line's bias
   near off (xline.vbp 0.626 V against 0.448 V, xline.vbn 0.027 V against 0.274 V). The detector
   arms on the first ck4 edge, which came at 14.9 ns, so up and dn stayed low and vctrl did not
   move in the first 5 ns. The line itself starts: alone at ff in band 1 at vctrl 0.338 V from DC
   its first edge comes at 2.002 ns. The 4 Gb/s run now takes its bytes from the gearbox's byte
   register alone (below), whose deck converges at ff and ss. Every run seeded from a lock checks
   vctrl, xline.vbp and xline.vbn at its first point against the lock to 5 mV, is made once more
   without KLU where the start was lost, and gives no widths, with the reason, if it is still off.
   From the band 1 lock at ff the run now starts at vctrl 0.3384 V and gives 0.85% of a UI.
   Command: ``make bench-half-speed CORNER=ff``.

Byte register in place of the gearbox netlist at 4 Gb/s
   The gearbox's netlist made each time point of the 4 Gb/s width run about three times as costly,
   and its operating point failed at ff. The run now uses the ten kit flops that the gearbox clocks
   on the falling edge of ser_clk, behind the gearbox's 100 ohm clock resistor and with its output
   wires. At ff in band 1 their bytes change 23.7 and 23.9 ps after the falling edge (rise and
   fall) against 25.3 and 25.5 ps through the whole netlist, over all 36 changes, and the byte's
   setup and hold at ck6 are 1054 and 944 ps against 1051 and 948 ps. The width run takes 400 to
   500 CPU s at ff, against 785 s for the failing run with the netlist.

One bench's failure hid a met row
   The serializer bench ran its 4 Gb/s part after the 8 Gb/s widths and exited non-zero when that
   part failed at ff, so signoff took none of its figures there and the met row bit_width_8g went
   to signoff/pending (Design review, U1). The 8 Gb/s and 4 Gb/s runs are now the serializer and
   half_speed benches. The byte timing, the DLL's wakes from T +- 40 ps and the band change are
   make targets (``make serializer-timing``, ``make band-change``), outside signoff.

Strobe codes runs tried at 5 ps at ff
   The strobe path's codes runs at ff stopped with a time step too small at 5 ps and then ran all
   four groups again at 2 ps, which cost 230 CPU s in each lane and model bench at ff. The codes
   runs never shorten their step, because every node charge lies far under chgtol, so each step
   carries a whole edge. Where a 5 ps run stops at ff moves with the codes in the deck (395 ps in
   codes 32 to 47, 34.5 ps in codes 40 to 47), so no order of the groups avoids it. The codes runs
   at ff now start at 2 ps, which gives the same 256 entries of the table to 0.01 ps, and the other
   corners keep 5 ps with the retry. Command: ``benches/strobe_path.py --corner ff``.

One measurement voided every figure of a bench
   The lane exited non-zero on any measurement error (a closed eye, a failed model part, a failed
   wake), so signoff took none of its figures at that corner. The stretch lane at ss with doubled
   wire loads stopped that way in its model stage, because the line at vctrl = 0 passes no clock
   there ("ck8 never rose"). Every bench now exits non-zero only when ngspice or the logic
   simulator fails. A measurement that finds nothing leaves its figure out and says why, and the
   other figures stand. The pad bench follows the same rule, and the slicer bench leaves out a
   seed whose offset it cannot find, which the count in slicer_seeds then shows.

A measurement failure could hide a crash
   Among parts run at once, the characterisation raised the first failed part in part order, so a
   part that found nothing could mask another part's ngspice failure. A failed simulation is now
   raised ahead of any measurement failure.

A pad measurement taken for a failed simulation
   The pad measurements raised their own error as a kind of RuntimeError, which is how a failed
   ngspice run shows, so a driver table or pad edge that found nothing would have ended the lane's
   model stage and the serializer benches as a crash. It was found by reading the code after CI on
   commit dcda025, in which no pad measurement failed. The pad's error is now a measurement error,
   and a DLL lock with too few cycles to read a loop gain from leaves out the gain alone.

Imports in a circle
   The lane imported model_stage lazily, with a fallback, and model_stage imported the lane for its
   code limits, code check and burst. The model package also reached into the benches:
   model/characterise.py ran the block benches through importlib, and the eye, write burst and
   bathtub code put benches/ on sys.path. The shared lane pieces now sit in
   benches/lane_common.py below both, and the characterisation, the write burst from ideal
   drivers, the eye measurement and the bathtub command live in benches/. model/ imports nothing
   from benches/.

Transistor idle in the lane's model stage
   One wake flag ran both the model's wakes and the transistor DLL's 1 us idle, 260 to 868 CPU s a
   corner in every lane (Design review, V5). The model stage now runs the model's wakes only, in
   the bring-up's own simulation for about 5 CPU s, and the transistor idle belongs to the idle
   bench.

Bench CPU time (unmet)
~~~~~~~~~~~~~~~~~~~~~~

The plan gives the lane 1800 CPU s a corner, the serializer bench 800, the half_speed bench 1000
and the idle bench 400 (BAGSEL architecture, Budgets). Run by hand on the schematic, the lane,
serializer and idle benches miss their budgets, and the half_speed bench meets it except at
ff_hot.

- The lane at tt took 2048 CPU s (``benches/lane.py --corner tt``): the DLL's lock from preset
  197 s, the model stage 520 s, the write half 619 s for 12.65 ns and the read half 712 s for
  14.35 ns. Each half still holds every block of the slice (5257 transistors, Blocks of the slice,
  Lane), and halves that hold only the blocks they exercise are not built.
- The serializer bench at ff took 893 CPU s (``make bench-serializer CORNER=ff``): its lock from
  preset 221 s and the 8 Gb/s width run at 2 ps steps 653 s. Its lock took about 450 s at ss, so
  about 1100 s are expected there. A start from the line's open-loop lock point is not built in
  this bench.
- The half_speed bench took 633 to 982 CPU s at ff, tt and ss, and 1002 s at ff_hot (lock 507 s,
  widths 496 s) (``make bench-half-speed CORNER=C``).
- The idle bench took 376 to 592 CPU s a corner (Idle and hold benches, Idle bench without a
  lock from preset).

The write half needs 2.5 ns before the burst's first word is sampled (the idle word and the parked
strobe), then 1 ns to bit 0, 8 ns of burst and 1.15 ns of flight. The read half reaches its first
compared word 6 to 8 ns into the run and then needs the 8 ns of the burst.

The cost is set by the device count. Device evaluation is about nine tenths of the transient's
CPU, 53 ms a Newton iteration for 16375 equations at tt. Each attempt below changed one setting of
the write half and ran it over the same 6 ns window at tt (schematic, ``run/lane/profile.py``, a
working script that is not committed), against 56.6 CPU s a simulated nanosecond for the deck as
it runs. None moved the cost by more than the run-to-run spread, so the deck keeps a 5 ps largest
step, KLU and trapezoidal integration.

.. list-table::
   :header-rows: 1

   * - Change
     - CPU s a simulated ns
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

Idle and hold benches
---------------------

The transistor DLL's idle failed at ss
   In the first model bench at ss the DLL's idle and wake run, which the model stage then made,
   stopped at 0.32 ns with a time step too small at node xbias.turnmirrormid, and the whole stage
   failed with it, so the model's figures were lost. The model stage no longer runs a transistor
   idle, and the idle bench prints every figure it found before it exits non-zero on a failed
   ngspice run.

Idle run too costly at the lock bench's steps
   The ASAP7 models need a largest step of 5 ps wherever the loop switches. The idle run failed
   with a time step too small 0.3 ns in at a largest step of 1 ns, and 4.7 ns in at 20 ps, while at
   5 ps a held microsecond would cost about 200,000 steps. A pacer outside the loop, a 28 GHz sine
   and cosine each on an ideal 1 pF capacitor, now holds the step at 4.4 to 5 ps by its own
   truncation error while the loop runs, and is flat in the idle, where the step grows to 10 ns.
   Against a run at 5 ps (40 ns idle at ss) it moved the error before sleep by 0.03 ps and the
   error at the burst by 0.003 ps. A single 40 GHz sine held the step near 3 ps and cost more than
   the 5 ps run.

Gated clock source still costs steps
   With ser_clk running at the clock gate's input through the idle, every clock edge cut the step
   to 2 ps, about 20 steps a ns, and the idle run passed 330 CPU s before the wake. ser_clk is now
   held low at its source from the first period that starts 2 ns after sleep until two periods
   before the wake edge. Only the gate's input stage would move in that time, and it has no path
   to vctrl.

Idle run too short for a line at its slow end
   With the planted down-side pump fault (Charge pump, Hold fault moved to the down side) the
   held pump took vctrl to vss and the line to its slow end, and the idle run at ss stopped with
   too few ck8 edges, because it ended on the ck0 edge that closes the ninth cycle after wake and
   ck8 came more than a period later. The run now stops two periods after that ck0 edge. The line
   was first thought to run at 2.64 T there, which came from the count of edges slipping by a
   launch (Wake errors read a period long after a drained hold). It runs at about 1.63 T, and the
   longer run stays.

Idle bench without a lock from preset
   The first idle bench locked the loop from preset before its idle, 285 to 541 CPU s for the lock
   alone. The idle run at ff_hot, started from vctrl 0.24 V, took 145 CPU s: about 5.5 CPU s a
   simulated ns wherever the loop switches (40.5 s for the 7.3 ns locked before sleep, 74.2 s for
   the 12.6 ns after wake) and 1.4 s for 995 ns of idle. The bench now finds the line's lock point
   open-loop, closes the loop there in the idle run's own circuit and runs it until its error has
   settled, which gives the static error, and starts the idle run from the settled vctrl and bias
   levels. It takes 376 to 592 CPU s a corner, over the plan's 400 at ss, ff and ff_hot (Lane and
   benches, Bench CPU time).

Fine pair that missed the crossing at ff_hot
   With 1/D taken as straight between 0.2 and 0.3 V, the coarse estimate of the lock point fell
   6 mV below the crossing at ff_hot (0.2369 V against about 0.2427 V), where the line's floor
   current bends 1/D. A pair of line copies 5 mV either side gave 1027.2 and 1002.2 ps, both above
   T. The pair now stands 10 mV either side, and where it still misses, the crossing is taken from
   the closest bracket of every level measured.

Coarse line copy without a ck8 edge at tt
   The copy at 0.2 V reached ck4 at 1.51 ns but gave no ck8 edge within the coarse run's 3.2 ns, and
   the bench stopped with no lock point. A copy that gives no delay is now left out and named, and
   the lock point fails only when the remaining copies do not bracket T.

Lock point below the coarse levels at ff_hot
   The hold bench brackets the lock point between line copies at vctrl = 0, 0.4 vdd and vdd and
   interpolates in 1/D, which the degenerated control device makes nearly straight in vctrl above
   threshold (at tt 1/D rose by 0.117 to 0.122 GHz for each 50 mV from 0.30 to 0.55 V). At ff_hot
   the lock lies at 0.240 V, below the coarse level of 0.294 V, and the bracket from 0 V put the
   first estimate 65 mV low. A second pair now follows any pair that does not bracket the lock.

Line's slow end read a period long from rest
   The hold bench first read the line's delay by pairing the k-th rise of ck8 with the k-th rise
   of ck0 from rest, and gave 2.75 T at tt and 2.64 T at ss at vctrl = 0. There the first pulse
   from rest narrows along the line and dies, at ck5 at tt and at ck6 at ss (at tt ck4's first
   pulse is 250 ps wide, and ck5 first rises 216 ps after ck4's second rise), so the count paired
   ck8 with the next launch. The DLL bench's range run, which chains ck8's last rise back through
   the ck4 and ck0 rises before it, read right, because each half of the line stays under a period.
   One reading (``dll_lock.launch_delays``) now follows each ck8 rise back phase by phase to its
   own ck0, leaves out a launch that died, and serves the line's range, the idle bench's lock point
   and wake errors and the hold bench. It holds while every stage takes under a period (about
   216 ps at most in band 0 and 417 ps in band 1). The slow end is 1.682 T at tt and 1.630 T at
   ss, and 1.775 and 1.667 T for the first launch that gets through (``make dll-range``,
   schematic). The line's block sweep (``benches/dll_line/sweep.py``, in ``make dll-blocks``)
   still pairs edges by count from rest and would read a period long, or nothing, at vctrl = 0 at
   tt and ss.

Wake errors read a period long after a drained hold
   On a patched copy with the hold fault at ss, vctrl fell to 1.5 mV in the idle, and the idle
   bench's count of cycles from wake read 1665 to 1625 ps, so its wake_phase_error_ps of
   +1624.5 ps was a period long. With the reading above, cycle 1 is absent because its pulse died in
   the line, and cycles 2 to 9 read 666 to 625 ps, which puts the line at about 1.63 T, its slow
   end.

First pulse from rest lost at the slow end (open)
   In band 0 at tt and ss the first launch from rest dies in the line at vctrl = 0. After a wake
   with vctrl drained, the detector, armed on that launch's ck4, would meet a later launch's ck8
   and read the error a period long, in the direction that speeds the line up. This follows from
   the pairing rule and was not simulated. Normal operation never gets there, because preset goes
   to vdd and lock sits at 0.24 to 0.39 V. The circuit is unchanged.

Capacitance of vctrl in hold
   With the planted fault the ac at vctrl in hold read 1.69 pF at tt against 2.01 pF for the
   design, because the down mirror conducts. The loop capacitance that sets the model's loop gain
   is therefore taken from a pump running between pulses, and the figure in hold only divides the
   leakage.

Hold fault caught by the hold bench
   The patched pump leaves the open-loop figures unchanged and drains vctrl at -37,000 to
   -61,000 mV/us, so the model's line sits at its slow end after the idle, and the eighth launch
   after wake is 165 to 1099 ps late at the four corners (model, on schematic block runs,
   ``make hold-fault CORNER=C``). These runs were made before the line's reading was unified, when
   the model's slow end was 2.75 T at tt and 2.64 T at ss against 1.775 and 1.667 T now, and the
   patched copy was not run again.

Doubled wire loads
------------------

Up pump out of headroom at a higher lock point
   With the wire loads of the DLL line and serializer doubled, the line is 15 to 16% slower at a
   given vctrl, and at ss the loop locks at 0.470 V instead of 0.396 V. The up side then has 0.19 V
   from vdd to vctrl for its mirror and its cascode and switch, the mirror takes 0.13 V, the
   cascode falls into triode and the up current comes out 13% short of the down current, so the
   loop settles 6.3 ps late against the 3 ps limit. At ff_hot it settles 3.7 ps early, although its
   pump mismatch improves, and that cause was not found. Seven variants of the pump (a wider up
   cascode and switch, a denser cascode bias diode, every up pfet 1.5 times wider, the switch and
   cascode swapped, and no cascode) were screened on its DC deck at ss and, where it mattered, at
   ff_hot, tt and ff. Each moves the whole mismatch curve by about as much at the lock points of
   wire_factor 1.0 as at 0.47 V, so each would trade margin at 1.0 (ff_hot's -1.69 ps would pass
   3 ps with every up pfet wider) for less error at 2.0. None went on to the loop. A fix needs an
   up side whose reference sees the output's own drain voltage, which is a new pump. Not mended.

Line's slow end lost with doubled loads
   With doubled wire loads the line passes no clock to ck8 at vctrl = 0 at tt, ss and ff. With the
   floor current alone each stage starves its rising and falling edges unequally, the high time
   shrinks along the line and a stage swallows it (at ss the clock dies by ck5 at 0.1 V and reaches
   ck8 at 0.2 V). It is the fault of the line at ss, 0.665 V and 0 C (Crossed corners). The loop
   never comes near that region, but the range measurement and the lane's model stage read the slow
   end at vctrl = 0 and stop there. Not mended.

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
   290 CPU seconds for 1.3 ns. The next one kept only the read registers, on word_clk (24 flops),
   and selected the write byte with word_clk itself, which raced the serializer's load (below).
   The present write path adds a word register on word_clk and a byte register on ser_clk's
   falling edge, for 51 flops and 1414 transistors. The read path is unchanged.

Write bytes from a register on the falling edge of ser_clk
   The byte select switched with word_clk about 45 ps before the serializer's ck6 load at tt, so
   the bench had to launch words midway between word_clk edges. The gearbox now registers each
   word on word_clk and sends its bytes from a register on ser_clk. ck6 follows the rising edge of
   ser_clk by the line's splitter and phase buffer only, so a byte register on that rising edge
   would change within about 40 ps of the load. On the falling edge it changes half a period from
   it. The serializer bench's byte timing run (``make serializer-timing``) feeds words through the
   gearbox's netlist and measures the byte's setup and hold at the ck6 load.

Netlist check at 1 ps steps
   The gearbox's netlist check ran its transient with a 1 ps step and no largest step, so ngspice
   never stepped past 1 ps and 11 ns at ss took 443 CPU seconds. It now takes the benches' largest
   step of 5 ps.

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

Offset search at 2 ps steps
   The offset bench first ran trapezoidal integration at a 2 ps largest step. At ss its offsets
   agreed with a 0.5 ps gear run within 0.04 mV, but at tt, ff and ff_hot seed 18 came out 0.24 to
   0.36 mV high (9.22 against 8.86 mV at ff), more than the 0.2 mV that the search must hold. The
   step sat at its limit throughout the regeneration, so the error came from too few steps there,
   which the truncation control does not see. Gear at 1 ps was still 0.18 mV high. The bench now
   runs trap at 1 ps, within 0.04 mV of gear at 0.5 ps for the largest offsets at every corner,
   for about one and a half times the CPU of the 2 ps runs.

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

Loop gain out of its window
   With a fixed pump current of 20 uA the loop gain was 0.018 (ss) to 0.025 (ff) a cycle, under
   the first plan's 0.02 at ss, and lock from preset took over 200 cycles. At 35 uA it was 0.032
   to 0.044, and lock still took 147 cycles at tt. The plan now asks for 0.08 to 0.2 over the
   whole path from preset. A fixed current also gave near vctrl = vdd a fifth of the gain at lock,
   because the line's delay slope falls with the square of its bias current (1.7 ps/mV at lock
   and 0.35 ps/mV at vctrl = vdd, ss). The pump's references now carry, on top of 2.5 uA from the bias, the
   current of a replica of the line's control device (four copies, degenerated by a little under
   a quarter of its resistor). The pump current then grows towards preset as the slope falls, and
   the gain stays within a factor of 1.3 from preset to lock at each corner.

Up and down references copied unequally
   The replica current first reached the up reference through a plain nfet diode, whose low
   drain voltage left the up pump 8 to 14% stronger than the down pump. The return mirror is now
   stacked like the down reference, so both copies of the replica see the same drain voltage.

Mirror in triode under its cascode
   With the cascode gated from the mirror's own bias the mirror device sat at 15 to 60 mV of drain
   voltage, so the cascode gained little and the output currents moved 8% for 100 mV of vctrl, up
   against down. The cascode gates now come from diodes at about sixteen times the mirror's
   density, which gives the mirror 0.1 V and halves that slope.

Hold through a series device
   The series hold device on each side took about 0.1 V of headroom at the top of the lock range.
   Hold now turns the mirror off at its gate (a transmission gate from the reference and a pull to
   the rail), and the switch source is parked as before.

Switch leakage at 100 C
   Between pulses the up switch (80 fins) leaked 240 nA more into vctrl than the down switch took
   out at ff_hot, and 150 nA at ss, against a pump current of about 45 uA at the ff_hot lock point,
   so the loop settled several ps early. Each switch is now a stack of two (88 nA at ff_hot, 62 nA
   at ss), and an off nfet stack of three times the down switch's width takes most of the rest out
   of vctrl. It is parked off in hold, as the switches are.

Steered pump current (not kept)
   Steering the mirror current into a dummy switch between pulses, instead of stopping it, was
   tried to keep the mirror's drain from swinging. With the dummy drains at the rails the loop's
   static phase error grew to about -4.5 ps at ss and -7 ps at ff_hot, so the pump stops its
   current between pulses as before.

Planted hold fault that stopped the lock
   Each switch enable is the pump direction and holdb through a nand, and hold also turns the
   mirror off at its gate and parks the switch source. A hold enable of one side with the wrong
   sense in that form turns the side off outside hold as well, so the loop never locks and the
   fault is caught by the lock, not by the wake. The planted fault
   (``tests/faults/dll_cp_hold_wrong_sense.patch``) therefore turns one side's nand into a nor of
   the direction and hold, so that the switch follows its pulses outside hold and is on in hold,
   and ties that side's hold gating and park to their running state.

Fault nor that moved the lock
   The fault was first built on the up side. A nor that kept the nand's 4-fin devices turned the
   up switch off later through its two-high pfets, and the loop settled 11.7 ps early at ss
   (vctrl 0.4007 V against 0.3955 V), outside the 2 ps window. 8-fin pfets and a 2-fin nfet
   settled 7.8 ps late, 6-fin pfets and a 3-fin nfet 2.3 ps early, and 7-fin pfets and a 3-fin
   nfet locked as the design does (57 cycles and -0.55 ps at ss, 66 cycles and -1.20 ps at
   ff_hot). In the DLL bench's idle run of the time, since replaced by the idle bench, that
   up-side fault held a droop of +31,850 mV/us at ss and +24,140 mV/us at ff_hot, took vctrl to
   vdd within the 1 us idle and left -217.2 ps (ss) and -254.5 ps (ff_hot) at the burst, against
   -0.17 and -1.10 ps for the design (schematic, on a patched copy).

Hold fault moved to the down side
   The up-side fault sends the line to its fast end, which the model's wake row cannot see (Link
   model, Wake row blind to a line that comes back short), so it could not stand as a fault of
   wake_errors. The planted fault now acts on the down side: the down switch's nand of dn and
   holdb is a nor of dn and hold (6-fin pfets, a 3-fin nfet on dn and a 2-fin nfet on hold), and
   the down mirror's hold gating and park are tied to their running state, so in hold the down
   pump drains vctrl to vss, the line's slow end. On a patched copy at ss it locks from preset in
   51 cycles at +0.055 ps, within the 2 ps window, and the held pump's droop
   (``dll_lock.hold_droop``) is -45,550 mV/us against -0.066 mV/us for the design
   (``benches/dll_lock.py --corner ss --no-wake --model`` on the copy, schematic). The fault now
   stands on the hold bench's row wake_phase_model (Idle and hold benches, Hold fault caught by
   the hold bench).

Driver
------

Impedance sweep
   A ``.dc`` sweep of the code bits fell back on gmin stepping at almost every code and aborted,
   because the code logic flips between points. A transient that stepped the codes took 170 CPU
   seconds at ss for 64 codes. The impedance table now comes from one operating point in which
   every leg works alone between its rail and the pad, held at vddq/2 by a source, so a code's
   current is code 0's plus the share of each input that is set. Code 0, the seven one-hot codes
   and three codes measured outright, which must agree with the sum within 0.2%, run in one deck
   on each side in about 25 CPU seconds. That operating point needs gmin stepping. A
   transient-only operating point took 41 s, rshunt 30 s and a larger itl1 61 s.

Half-step pull-up leg
   Half a pull-up unit would be 2.5 fins. The half-step leg is two unit devices (5 fins each) in
   series behind 3 kohm. Each device sees about half the drain voltage, so the stack conducts
   0.517 of a unit rather than 0.5 at tt, ss and ff, an error of 0.03 of a half step. The
   pull-down's half leg is 2 fins behind 3 kohm, an exact half.

Pad fall slower through the channel
   Into the DRAM's termination through the DQ channel the pad falls in 27.4 ps at ss (20 to 80%)
   and rises in 15.3 ps, against 12.7 and 13.4 ps into the ideal 50 ohm line of the driver's own
   testbench. The first step of a fall lands on a shelf near 0.41 V, set by the driver against
   the package's 45 ohm, and the pad reaches its low level of 0.34 V only when the far end's
   reflection returns. The 20% level (0.405 V) sits at that shelf, while the rise's shelf lies
   above its 80% level. The fall still meets 30 ps at ss, so the driver was not changed.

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

ZQ replica
----------

Scaled fin counts not whole
   A replica leg has 5/24 of the driver leg's fins and 24/5 of its resistance, which keeps the
   driver's unit cell per fin. Only multiples of 24 driver fins scale to whole fins, so every
   leg's count is rounded (33.33 to 33, 0.83 to 1) and its resistor is trimmed so that the leg
   carries 5/24 of the driver leg's current with vddq/2 across it. Trims from the one-fin
   transistor resistance at tt (8.9 kohm pfet, 6.7 kohm nfet) left the smaller pull-down legs 3 to
   4% off, because a transistor's resistance changes with its share of the leg's voltage. Two
   passes of trimming from simulated leg currents at tt brought every leg within 0.1% at tt. Over
   the corners the rounding leaves each leg within 2.2% (2.8% for the pull-down's half leg at
   ss), and the replica's total at the balance code within 0.04%.

Pull-down half leg too strong
   The pull-down's half leg (0.42 fins scaled) was first one fin behind 24 kohm, 6% strong at ss.
   Two single fins in series act as about half a fin, like the driver's pull-up half leg, and
   leave 2.8% at ss.

Flat and reversed steps far from balance
   With the pull-down's bit 2 rounded down (3 fins for 3.33) and bits 0 and 1 rounded up (1 and 2
   fins for 0.83 and 1.67), the step from 7 to 8 half steps was nearly flat at ss where the pair's
   middle sits near 0.45 V, far above vhalf, and 45 of the 16384 entries of the pull-down table
   step the wrong way there. Rounding bit 2 up to 4 fins made the weights consistent, but the
   smallest step within 25 mV of vhalf fell from 0.70 to 0.43 of the mean at ss, so bit 2 went back
   to 3 fins. Near vhalf every step runs the right way, and the search needs only the sign of the
   node away from balance, so the table check asks for a single crossing of vhalf rather than a
   monotonic table.

Phase detector
--------------

Skewed clock buffers
   The up and dn edges were 1.1 ps apart at zero phase error, because the ck0 buffer also drove
   the lock flop's clock gates and the ck8 buffer did not. The lock flop now has a small clock
   inverter of its own, balanced by the late-data inverter on the ck8 side: 0.03 to 0.27 ps.

Lock bit too early, then too late
   late first changed at T - 22 ps, because its data passed two inverters after the ck8 buffer on
   top of the flop's setup time. Taking the data from ck8b through one inverter put the change at
   T - 8 to T - 17 ps in the detector's bench, with 20 ps source edges. In the loop, with the
   line's own edges on ck0 and ck8, late then changed within 1 ps of lock, so a loop that settled
   a picosecond early never cleared it (ss and ff both held late at 1 after lock). Two more
   minimum inverters in the data path put the change 10 to 19 ps before lock in the loop.

Runt pulses on arming
   Arming on the first rising edge of ck4 after rst_n rises lets a release close to that edge
   leave the arming flop undecided. A first flop now takes rst_n on the falling edge of ck4 and a
   second passes it on at the next rising edge, which gives it half a period to settle.

Strobe receiver
---------------

Fixed 75% reference under the real strobe
   The first receiver compared DQS with a fixed tap of the ladder at 75% of vddq, chosen over the
   trained VREF (Design review, R6). In the lane's strobe bench at tt the pad swung only 0.31 to
   0.64 V at 4 GHz after the channel, so its middle sat about 44 mV under the tap. The output fell
   about 35 ps later after its input than it rose (high 155 ps, low 86 ps of each 250 ps period),
   the delay line at high codes swallowed the low pulse, and the slicers' clocks carried about
   21 ps of duty-cycle error. At ss no delay code reached a sampling point. DQS is now a
   differential pair, the receiver compares DQS_t with DQS_c, and the ladder's 75% tap is removed.

Output stuck at high common mode
   A pair with a plain mirror load and an inverter chain could not reach the inverter's threshold
   at high input common mode: -20 mV of offset at 0.55 V, failure at 0.65 V, and -8 ps of duty
   error at ss. Both diode loads are now copied 1:1 to output nodes that swing rail to rail.

Output latch with a dead band
   The first differential cell joined its two mirror-image output nodes through cross-coupled
   inverters as strong as the inverters that drove them. Its duty error through the channel was
   0.6 ps at ss, but an upward DC sweep found its threshold 12 mV off, and a dead band that wide
   hides a small strobe. The two nodes now drive one node through a direct inverter and through a
   second inverter, weighted 2:1, with no feedback. This gives 0.3 ps at ss and no hysteresis.

Threshold at high common mode
   With 8-fin pfet loads the pair's drains sat so close to its tail at ss that the threshold moved
   28 mV at a common mode of 0.6 V, and no trip was found at 0.63 V. The loads are now 16 fins,
   which need less gate voltage. The threshold moves 5.0 mV at 0.6 V and 21 mV at vdd (ss), and
   the pads cross near 0.51 V at ss.

Input pair too small for a large seed
   With 16-fin input devices, seed 3 (11.5 mV of pair offset, 3.2 sigma) gave -5.6 ps of duty
   error at ss. With 64 fins a side the same seed gives 5.7 mV and -2.9 ps.

Duty error with mismatch on every amplifier device (unmet)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan limits the receiver's duty-cycle distortion to 4 ps with the strobe pair through the
channel at every corner. With mismatch on the input pair alone, from seeds of both signs, the limit
is met: the worst is 2.94 ps, and 3.40 ps at the slicer clocks (Design review, T1). With mismatch on
every device ahead of the output inverter it is not met. Two seeds at about +3 and -3 sigma of
threshold shift at ss give the figures below (schematic, ``benches/dqs_receiver/sweep.py --corners
ss,ff --seeds 1350,1975 --every-device``). These are the best figures, those of the present design.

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

Every one of these runs parks cleanly. The input pair, with 64 fins a side, has a sigma of 1.8 mV.
Shifting every device ahead of the output inverter by one sigma in turn
(``benches/dqs_receiver/offset.py``, schematic, at the pads' crossing level of each corner) gives a
sigma of 4.03 mV at ss, 4.26 mV at tt, 4.53 mV at ff and 4.72 mV at ff_hot. The largest terms come
from the 4-fin turnaround diodes and pull-downs (xdiodet, xdiodec, xdownt and xdownc, up to 2.2 mV
each), and the 16-fin loads, turnarounds and pull-ups add 0.1 to 1.7 mV each. Over the input-pair
seeds the duty error follows the offset at about 0.45 ps/mV, so 4 ps at 3 sigma needs a total sigma
near 3 mV.

One attempt was made, and the design was not changed.

.. list-table::
   :header-rows: 1

   * - Change
     - Result at ss (schematic, same deck and seeds)
   * - xdiodet, xdiodec, xdownt and xdownc at 12 fins in place of 4
     - +6.73 ps (seed 1350) and -6.80 ps (seed 1975), +0.49 ps matched, about 3 ps more delay.
       A simple widening of the mirrors is not the fix.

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

Bit places moved by the time step at ff
   At 5 ps steps the serializer bench's width run at ff failed its lock check: the loop's phase
   error jumped from 1 ps to -2.8 ps and +5.0 ps on single cycles. The delay from ser_clk to ck0 read
   297.8 ps on most cycles and 301.1 to 301.5 ps on six of them, on every phase at once, so each of
   those cycles shifted the bits that it launched by 3.3 ps. At 2 ps steps it read 300.4 to 300.6 ps
   on every cycle, and the worst run width of the 010 and 101 group at dout moved from -5.41 ps to
   -2.35 ps. The width run now takes 2 ps steps at about 2.5 times its CPU. The byte timing run,
   with margins over 470 ps, and the model's run, which takes each delay from the bit's own phase
   edge, keep 5 ps.

Serializer runs started off lock
   The earlier ff and ff_hot runs started while the DLL was still settling, and ck6 moved by up to
   100 ps against ser_clk through the pattern, so their widths of 50.9% and 38.5% of a UI measured
   the loop. Every run now starts from the lock made at the same corner in the same process,
   checks its start against that lock (Lane and benches, 4 Gb/s width run started from rest at
   ff), and gives no widths, with the reason, when the loop's error leaves 4 ps over the pattern.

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
   half a period, the swing collapsed and an edge was lost between ck3 and ck4. The floor went
   back to 5/8, which kept D below about 1.5 T at vctrl = 0. Its present form is given under
   Floor too large at ff_hot.

Control device in triode near vdd
   The control device drained straight into vbp, which sits a stage pfet's gate drop below vdd,
   so above about 0.55 V (ss) it went into triode and the delay slope at vctrl = vdd fell to a
   quarter of its value at lock. It now drains into a wide pfet diode of its own, and a pfet copy
   and an nfet mirror return its current to vbp.

Floor too large at ff_hot
   The floor that bounds the longest delay held the loop at vctrl = 0.23 V at ff_hot, against
   0.39 V at ss. There the pump current was a third of that at ss, and the slow end of the line
   reached only 1.19 T. Part of the floor now comes from a device with its gate at vdd and a
   1 Mohm resistor, which grows with vdd and a fast process, and the fixed part is smaller (3 of
   8 fins of the in_dll diode). A version that fed back a copy of the control current at vdd/2 to
   centre every lock point near vdd/2 was dropped, because it moved the loop gain at ff_hot to
   0.35 against 0.12 at ss.

Phases loaded unequally
   ck8 carried three 4 + 4 fin loads inside the line and ck0 the bench's serializer inputs (3 + 3),
   the clock select and the phase detector, so ck8's edge was 5 ps slower at ss and the detector
   saw ck8 1.9 ps later than the phases it locks. Every phase now carries 26 fins of gate: the
   three serializers (DQ, DQS_t and DQS_c) on all eight, the clock select on ck0 and ck4, the
   detector on ck0, ck4 and ck8, and the line's own loads for the rest.

Strobe delay line
-----------------

Mid-code step from merged cells
   A code bit built as one load cell of 2^k times the fins carries less than 2^k times the
   per-device parasitics of the single cells, so the step at the carry into a high bit came out
   short. Each code bit is now built from 2^k whole cells, spread so that every node and both edge
   directions see a similar load.

Short pulses lost in resistor-limited stages
   With a 2 kohm resistor in every stage each node settled as an RC, which needs about 6.7 delays
   to come within 1% of its rail. At code 63 at ss a 110 ps pulse vanished in 12 stages and came
   out 71 ps wide from 16. Plain inverters ramp their node and settle in about 2.5 delays, and
   with 16 of them a 110 ps pulse comes out 4 to 6 ps narrower at code 63 at ss.

Corner spread of pass-gate cells
   Cells of MOS capacitors behind pass gates spread 1.58 to 1 in range between ss and ff, so a
   range of 175 ps at ff gave steps up to 5.7 ps at ss against the 6 ps limit. Each cell is now two
   varactors whose channels are tied to the rails through the code lines when on and to the
   opposite rails when off. Only the inversion charge switches, and it shrinks at ss where the
   stages are slow, so the range spreads 1.22 to 1. The overlap capacitance stays when the cell is
   off, which doubled the delay at code 0 (338 ps at ss for the line alone, against 168 ps with
   pass gates).

Carry steps from code-line bounce
   The varactors' channel charge flows through the code lines at every edge. With decoupling in
   proportion to each bit's cells, bit 0's line had 4 fF and bounced under its one cell, which
   weakened the low bits, so the steps into codes 16, 32 and 48 were 5.3 to 5.7 ps at ss. Each line
   now has 200 fF (400 fF for bit 5, which has two cells on every node), and the largest step is
   4.1 ps at ss.

Control logic
-------------

Read window ahead of the burst
   The first bring-up on the model (tt) set train_fail, with 23 to 33 errors at every offset of
   every code. The window opened 4 word clocks after rd_en, and the burst's bit 0 arrived in the
   byte that the gearbox took 9 ser_clk periods after the command, one word before the window. The
   window now opens one word after rd_en (READ_LATENCY reset 2), which puts bit 0 at offsets 14 to
   23 on all three parameter sets.

Controller inputs changed on the clock edge
   PRBS writes in the logic bench sent their first word twice. The bench returned from each period
   at the next rising edge and changed wr_en there, so the generator's advance raced the edge. The
   bench now changes every controller input at three quarters of a ser_clk period.

Band change search after a write
   The delay search of the band change set train_fail whenever a burst had been written before it,
   because the DRAM answers a read with the last burst written. The bench now puts the DRAM in its
   training mode around the search, as a controller must.

Bench time per period
   The first logic bench took 0.9 ms of CPU a ser_clk period with a stand-in front end, because
   cocotb built a 149-bit LogicArray for each read of the probe and both clocks were driven from
   Python. The probe is now read as the handle's bit string and the clocks are GPI clocks, which
   gives 0.085 ms a period, so the model's front end takes most of the bench's time.

ZQ check against the wrong table
   The ZQ offset cases first failed on a check that used the replica table taken with 240 ohm,
   while the cases use 242.4 ohm. The logic's codes were right. The check now builds the node table
   through the model's own node voltage with the case's resistor.

Logic layout
------------

Checker ripple through half adders
   The self-synchronising checker's error count came out of synthesis as a chain of about 35 half
   adders in series, because the flow maps adders to the kit's full and half adder cells before
   abc. The chain took 2.25 ns at the slow corner against the 2 ns word_clk period. With
   ADDER_MAP_FILE empty, abc maps the arithmetic as gates and the path is 1.30 ns after synthesis.

Slice outputs within 300 ps
   With 300 ps from the word_clk edge for the DLL, ZQ and driver controls, the slow corner missed
   by 60 ps after the flow's repair. The word_clk tree is about 200 ps deep there (four buffer
   levels to 1121 flops), and a flop's clock to output with its port buffer adds about 140 ps.
   rd_en's window leaves about 0.5 ns after the edge, so the budget is now 400 ps.

Reset release into the gearbox
   rst_n reached the gearbox's falling-edge byte register on ser_clk 8.6 ps late at the slow
   corner after clock tree synthesis, because the word_clk tree is about 160 ps deeper than the
   ser_clk tree and the flow does not balance them. tx_word and dqs_en are held at 0 from reset
   until the first write, so the release is checked at the second falling edge.

Slow detailed routing
   Detailed routing costs about 4000 CPU s of the flow's 5000, with about 2450 violations left
   after its first iteration (mostly end-of-line spacing and shorts on M2), at 45% and at 35%
   utilisation alike. The design holds about 11,000 cells, 1078 of them tie cells on the unused
   set inputs of the kit's only asynchronous-reset flop. Not fixed, and listed with the cost of CI.

Planted flow fault not caught
   The planted slip leaves the fast corner out of the flow's corners, so that hold is repaired at
   the slow corner alone. It inserted 48 hold buffers instead of 194, and the routed design's
   worst hold slack at the fast corner stayed at +2.1 ps (+1.5 ps at global routing, on wr_word[8]
   into the controller's write hold register), because the 20 ps hold margin applied at the slow
   corner covers what the fast corner needs. No path of the constraints needs more hold at the fast corner than that margin buys at
   the slow one. The constraints were not made worse to catch it, and it stays a listed miss.

Detailed routing on two threads
   The flow routed on two threads (NUM_CORES 2), and detailed routing took 2781 s of the 3427 s
   that the flow's step log gave for the hand run in run/flow/bench. On four threads the routed
   database has the same checksum after detailed routing, and the route violations, slacks, cell
   count and area are equal to the last printed digit (0, 0.0307 and 0.0457 ns at the slow corner,
   0.1439 and 0.0178 ns at the fast corner, 10975 cells, 1412.49 um2). Detailed routing took 2080 s
   and the flow 2919 s of wall time, for 5798 CPU s against 5550 in CI on two threads. The flow
   now takes four threads (flow/config.mk). Command: ``flow/run.py`` on a copy of the tree, routed
   layout. The wall times come from runs under different machine loads.

Link model
----------

Sparse LU at every step
   The channel was planned as one prefactored sparse LU solve of the whole ladder (about 1000 nodes
   for dq) at each 1 ps step, with the end conductances as a rank-two update. On a prototype of
   that size a whole step took about 230 us, 2.5 s for an 11 ns solve. The segments' delays
   decouple the ladder, so the lumped parts are now stepped ten steps at a time through
   precomputed matrices, and the end nodes by a recurrence solved for the window. An 11 ns dq
   solve takes 0.2 CPU s.

numpy.linalg.solve under threads
   A 132 by 132 ``numpy.linalg.solve`` took 2 to 3 s of wall time and 4 to 5 CPU s on the loaded
   machine, because numpy's bundled OpenBLAS starts its threads, against 1 ms for
   ``scipy.linalg.solve``. The channel uses scipy.linalg throughout and builds its operating-point
   matrix term by term. Other model code can meet the same stall.

Receiver toggled by a settled pair
   Once the DRAM released the strobe pair, both pads settled to vddq and their difference wandered
   within a millivolt of zero, so the model's receiver, with no offset, toggled on rounding noise
   and the rings counted edges after the burst. The receiver now changes state only when the
   difference passes its offset by 5 mV.

Write bytes applied half a period early
   The front end applied the gearbox's bytes 50 ps after the rising edge of ser_clk, as it applies
   the word_clk flops' outputs, while the gearbox's byte register loads on the falling edge. With
   the characterised ss parameters the serializer's ck6 load falls 55.5 ps after a rising edge, so
   the model loaded the next period's byte and every write left a period early. A loopback can't
   see it, because the strobe bytes move with DQ. The logic bench's case write_timing_ss checks the
   first write's arrival at the DRAM against the shared timeline and failed. The bytes now switch
   at the falling edge plus 50 ps, and the case passes (logic bench, 18 cases, 0 failures,
   ``logic/bench/run.py``).

Rings kept their count between reads
   The model held the rings at position 1 only when a strobe edge arrived while rd_en was low, so a
   read that followed one with an odd count started from the wrong position and only every fourth
   read of a sweep landed. A fall of rd_en now clears both rings at once, as in the circuit.

Cache lookups cost more than solves
   Building and hashing each solve's load arrays for the cache took 5 of the 8.6 CPU seconds of a
   128-read sweep. The key is now the list of load changes in the window, with times taken from
   its start and rounded to 1 fs. The sweep takes 3.9 s, of which 1.7 s are the three solves.

Ladder operating point
   One operating point per code took 98 CPU seconds at tt, and 64 ladders in one operating point
   72 s, most of it in gmin stepping over the off switches' floating nodes. A shunt on every node
   did not help, because the singular nodes are inside the device model, and the transient
   fallback took 218 s without settling. The characterisation now holds a ladder at each end code
   of the eight tap groups (16 s at tt) and takes the codes between on the line through the
   group's ends.

Ladder step stopped at the code edge
   A step of the code from 31 to 32 stopped with a time step too small at the code edge at ff with
   KLU or the sparse solver, trapezoidal or gear integration, and 50 or 200 ps edges, and at tt
   with the sparse solver. The run now holds code 32 and starts vref at code 31's level by an
   initial condition. The decoder switches in picoseconds, so the settling is that of the same
   path.

Slicer and deserializer runs too long
   The slicer runs at a 0.5 ps largest step took 36 CPU s for the offset alone, and 1 ps gives the
   same decisions and a resolution time 0.01 ps apart in 10 s. The deserializer's burst took 142 s
   at 1 ps. 2 ps keeps every delay within 0.4 ps in 67 s, while 5 ps put the move 3 ps late.

Loss-free test line rang after a write
   The first stand-in line for the model's unit tests had no loss. After the driver let go, the
   reflection between its open end and the DRAM's pin capacitance crossed the DRAM's 20 mV strobe
   hysteresis and added samples to the write. The stand-in now loses a tenth of its wave each way,
   and the write test uses the channel model.

Wake row blind to a line that comes back short
   The wake row counts the errors of the first burst at the DRAM. With a droop of +3000 mV/us
   forced on the model (CI's parameter set at ss), vctrl ran up until the line sat at its fast end
   (D = 0.66 T). The first burst after a 1 us idle left with the DLL 91 ps short, and the DRAM
   still took all 64 bits right, because DQ and the strobe leave on the same shortened phases.
   Only the read-back of the same burst failed (13 bit errors). With the line at its slow end the error was +170 ps, and the
   DRAM took 38 bits wrong and lost 12 strobe edges. A droop of 100 mV/us either way (58 ps at the
   burst) gave no error on either side. The read-back errors of the same burst are now a row of
   their own (wake_read_errors), logic/tests/test_wake_burst.py holds both rails, and the planted
   pump fault drains vctrl towards vss (Charge pump, Hold fault moved to the down side). A drift
   that moves DQ and the strobe alike is judged by the phase error at the first burst, on
   transistors in the idle bench and on the model in the hold bench (Design review, U2).

Idle count one word short of the gated clock
   The first check of the idle compared IDLE_TIME with the word clocks during which clk_en was low
   and found 500 against 501. The logic's counter is cleared on the word that stops the clock and
   counts from the next, so the bench now expects exactly one word more of gated clock than
   IDLE_TIME and fails on any other difference.

Bring-up with relative paths
   The first bring-up called from a script ended with "No module named 'logic'" and then with a
   missing request file. The cocotb runner starts the simulator in its build folder and passes the
   caller's sys.path as PYTHONPATH, so a relative entry and a relative work folder point elsewhere
   from there. The bring-up now resolves its work folder, and the logic bench's simulator start
   makes every sys.path entry absolute, with the project's root on it, while the runner starts.

A second DLL lock in the serializer's part
   The characterisation takes no lock, and the serializer bench's model parameters lock the DLL
   from preset when given none, so a model stage would have locked twice (328 CPU s at tt and
   452 s at ss for one lock). The DLL bench's and the serializer bench's model parameters now take
   a lock, and the characterisation passes the model stage's lock to both. Band 1 is
   taken from the hand-entered base set, which saves a band 1 lock.

DLL loop gain at ff_hot (unmet)
-------------------------------

The plan asks for a loop gain of 0.08 to 0.2 a cycle at every corner over the whole path from
preset. At ff_hot the gain falls to 0.073 at its lowest cycle, and the limit is not met. Over the
last ten counted cycles, 10 to 20 ps from lock, it lies between 0.080 and 0.091. Every other DLL
limit is met at every corner in the 8 Gb/s band. The 4 Gb/s band misses its own limits (DLL in
the 4 Gb/s band). The best figures are those of the design in Blocks of the
slice (schematic, ``benches/dll_lock.py --corner ff_hot --model``): gain 0.073, 0.092 and 0.149
(least, median, largest), lock from preset in 76 cycles, static phase error -1.69 ps.

At lock the gain follows the pump current over the loop capacitor times the line's delay slope.
The slope is set by the control resistor, and both scale with the corner's res_factor and
cap_factor, which alone spread the gain by about 2 between ss and ff. ff (0.198 at its highest) and
ff_hot near lock (0.073 to 0.09) sit at the two ends of the window, so no single pump current
places both inside it. The gain at ff_hot falls near lock because its lock point sits at vctrl
0.24 V, where the replica current is smallest.

Each attempt below is one change and what the lock bench gave, without the wakes unless stated.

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
     - ss gain 0.079 to 0.102, static error -3.3 ps, no lock in 150 cycles. ff 0.154 to 0.186,
       -0.6 ps. late never fell at either corner.
   * - lock2
     - Equal phase loads (three serializers), two more inverters on late
     - ss -1.8 ps, 0.076 to 0.095. tt +0.5 ps, 0.118 to 0.139, 40 cycles. ff +1.2 ps, 0.146 to
       0.185, 35 cycles. ff_hot heading for about -11 ps at vctrl 0.23 V.
   * - lock3
     - Hold at the mirror gates, stacked switches, cascode gates from 16x diodes
     - ss -1.6 ps, 72 cycles, 0.078 to 0.095. ff_hot -3.9 ps, no lock, 0.058 to 0.14, vctrl
       0.229 V.
   * - lock4
     - Line fed back the control current at vdd/2 (lock near vdd/2), replica 1.5x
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

DLL in the 4 Gb/s band (unmet)
------------------------------

In band 1 (T = 2 ns) the line meets its range at every corner and the loop locks or settles from
preset well within 100 cycles, but the static phase error misses 3 ps at ss and ff_hot and the loop
gain lies above 0.2 at tt, ff and ff_hot. No fix was attempted. Either fix moves band 0 as well
(dll_cp has no band input) or changes the line's range at every corner (dll_line), and would need
the band 1 lock at four corners and the band 0 lock again, about 100 minutes of one core, which
were not spent. Figures are from the schematic, ``benches/dll_lock.py --corner C --band 1
--no-wake --model`` one corner at a time. The half_speed bench's own lock from preset in band 1
gives the same static errors by hand (-4.42 ps at ss, -3.96 ps at ff_hot, ``make bench-half-speed
CORNER=C``).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - tt
     - ff
     - ff_hot
   * - Static phase error, band 1 (band 0)
     - -4.42 ps (-0.97 ps)
     - -0.44 ps (+0.76 ps)
     - -0.09 ps (+1.01 ps)
     - -3.96 ps (-1.69 ps)
   * - Loop gain, least, median and largest
     - 0.174, 0.185, 0.192
     - 0.279, 0.308, 0.318
     - 0.403, 0.447, 0.456
     - 0.152, 0.175, 0.294

Static phase error that grows with the period
   The loop settles with ck8 early, at -4.42 ps at ss and -3.96 ps at ff_hot, and never enters the
   2 ps window. With dll_pd and dll_cp alone, vctrl forced at the ss band 1 lock point (0.3681 V)
   and clock edges of 20 ps from 100 ohm, the net charge that the pump puts into vctrl each cycle
   is zero at about -0.9 ps for a 1 ns period and -2.9 ps for 2 ns. The pump gains about 0.17 fC a
   cycle for each added nanosecond of period, an average of about 170 nA, against 22 to 32 nA of
   DC leakage of the off switches at ss, so a node of the pump that recovers between pulses (the
   mirror drains or the cascode gate biases) is the likely cause. A read of the pump's nodes at
   1 ns found the mirror drains at the rails before every pulse and the cascode gate biases moving
   by about 6 mV a pulse. Its 2 ns run stopped with a time step too small, so the node that changes
   with the period was not found. No change was made.

Loop gain doubled by the band load
   The band load doubles every stage delay at a given vctrl, so the line's delay slope doubles,
   while the pump current, which follows a replica of the control device, and the loop capacitor
   stay as they are. The gain is then about twice band 0's at every corner, up to 0.456 at ff
   against the plan's 0.2. The loop stays stable and locks in 14 cycles at ff. Holding the gain in
   band 1 needs the line's relative delay slope halved in that band alone, for example by a
   degeneration resistor switched by band with the band load resized to keep the lock point. An
   extra floor current in band 1 would lower the gain too, but it shortens the slow end, which at
   ff_hot is 1.249 T against the 1.2 T it must reach. No change was made.
