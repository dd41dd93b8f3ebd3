Crossed corners
===============

The four named corners of the specification (tt, ss, ff and ff_hot) hold process, supply,
temperature and passives together. The specification's ranges also allow the crossings below, and
each block's shortest bench was run once at each of them, outside CI. Every figure here comes from
the schematic (ngspice 45, no layout), from runs made on the working tree of this round before its
commit, with wire_factor 1.0. The blocks of the strobe path and the serializer bench were still
being changed while these runs were made, so each took those files as they then stood.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res_factor
     - cap_factor
     - Crossing
   * - ss_cold
     - ss
     - 0.665 V
     - 0 C
     - 1.2
     - 1.15
     - slow and cold
   * - ff_hot_lowvdd
     - ff
     - 0.665 V
     - 100 C
     - 0.8
     - 0.85
     - fast and hot at low supply
   * - ss_fastrc
     - ss
     - 0.665 V
     - 100 C
     - 0.8
     - 0.85
     - slow transistors, fast passives
   * - ff_slowrc
     - ff
     - 0.735 V
     - 0 C
     - 1.2
     - 1.15
     - fast transistors, slow passives

``benches/crossed/run.py`` adds these corners to the corner lookup of ``benches/run_deck.py`` in its
own process, so that each bench builds its decks as it does at a named corner. The command of each
row below is ``build/venv/bin/python benches/crossed/run.py --corner CORNER --block BLOCK --jobs 1``
(``make crossed`` runs every block at the four corners), and the DLL loop's row is
``benches/crossed/run.py --corner CORNER -- benches/dll_lock.py --corner CORNER --no-wake``.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 30 34 20

   * - Block
     - Shortest bench
     - ss_cold / ff_hot_lowvdd / ss_fastrc / ff_slowrc
     - Works
   * - bias
     - ``benches/bias/bias_dc.sp``
     - 31.9 to 32.9 uA from vdd, output currents within 2.3%
     - yes
   * - dll_line
     - ``dll_lock.delay_range`` (line with the bias block, vctrl at vdd and 0)
     - no ck8 edge at vctrl = 0 / 0.484 to 1.355 T / 0.570 to 1.533 T / 0.586 to 1.631 T
     - no at ss_cold
   * - dll_pd
     - transfer over 21 short transients
     - dead zone 0 ps, gain 0.99 to 1.036, offset under 0.26 ps
     - yes
   * - dll_cp
     - ``benches/dll_cp/dll_cp_dc.sp``
     - up-down mismatch within 1.6 points of ss and ff from 0.25 to 0.40 V
     - yes
   * - DLL loop
     - ``benches/dll_lock.py --no-wake``
     - no lock, +8.40 ps / 59 cycles, -1.74 ps / -2.18 ps, never within 2 ps for 16 cycles /
       44 cycles, +0.75 ps
     - no at ss_cold
   * - serializer
     - ``benches/serializer_block/width.py --pattern short``
     - worst bit 1.27 / 0.98 / 2.29 / 1.00 ps from 125 ps
     - yes
   * - driver, zq_replica
     - ``benches/pad_bench.py``
     - ron_pu 50.11 / 49.78 / 49.82 / 49.86 ohm, ron_pd 50.00 / 49.38 / 50.27 / 50.56 ohm,
       return loss 13.56 / 14.40 / 11.77 / 16.18 dB
     - no at ss_fastrc (return loss)
   * - slicer
     - resolve time at 5 mV, kickback, hold
     - 56.3 / 42.9 / 60.3 / 35.6 ps
     - yes
   * - vref_ladder
     - ``benches/vref_ladder/vref_ladder_dc.sp``
     - 55% to 90% of vddq, largest step 0.556%, monotonic
     - yes
   * - dqs_receiver
     - one transient through the channel (seed 0), park, DC offset
     - duty error -0.62 / +0.37 / -0.39 / -0.13 ps, park clean
     - yes
   * - dqs_delay
     - codes 0 to 15 and 48 to 63
     - range 190.5 / 203.9 / 215.7 / 179.0 ps, largest step 4.06 ps, every 110 ps pulse passes
     - yes
   * - deserializer
     - ``read_burst`` case, ck0 early, rd_phase 0
     - every byte right
     - yes
   * - gearbox
     - ``benches/gearbox/check_netlist.py``
     - 0 errors
     - yes

The pad bench at ff_hot_lowvdd first gave 41.2 ohm on the pull-up. The bench took the model's
vhalf from the parameter file of the process corner, 0.3675 V, against 0.3325 V at that supply, so
the logic's calibration compared against the wrong level. The bench now sets vhalf to half the
corner's supply, and the row above is that run (codes 39 and 42). The named corners were not
affected, because each file's supply is its corner's.

What failed
-----------

Delay line at its slow end, ss_cold
   At vctrl = 0 the line passes the clock to ck4 and no further. Each stage shortens the high
   phase (464, 452, 428, 377 and 222 ps at ck0 to ck4), and stage 5 swallows the rest. At 0.3 V
   every phase toggles (D = 1.561 T). The rising and falling edges of a stage are starved unequally
   once the floor current alone runs it, and at ss, 0.665 V and 0 C the stages are slow enough for
   the difference to build up along the line. The loop locks at 0.483 V, far from this region, but
   a line below about 0.3 V gives the detector no ck8 edge. The block is unchanged, and the case is
   listed in ``signoff/pending``.

Static phase error, ss_cold
   The loop settles 8.40 ps late and stays there for 90 cycles. The line is slower cold, so it locks
   at vctrl = 0.483 V (0.396 V at ss), where the up pump at 0.665 V has lost headroom (up-down
   mismatch -6.6% at 0.45 V and -14% at 0.50 V). With 56 ps reset pulses that mismatch accounts for
   about 6 ps. The lock point would have to move down, or the up pump keep its current to about
   0.5 V at this supply. The block is unchanged, and the case is listed in ``signoff/pending``.

Static phase error with doubled wire loads, ss
   The slower line with doubled wire loads moves the lock point at ss up into the same loss of the
   up pump's headroom as at ss_cold, and the loop settles 6.3 ps late. Every margin with doubled
   loads is given in Doubled wire loads.

Return loss, ss_fastrc
   11.77 dB against the 12 dB row, with both sides calibrated to 49.8 and 50.3 ohm. The legs'
   series resistors are 20% low at this corner, so a calibrated leg takes more of its resistance
   from its slow pfet, whose incremental resistance at vddq/2 lies far above its large-signal
   value, and the termination's small-signal resistance is 73.6 ohm. The case is listed in
   ``signoff/pending``.

Not run at the crossed corners: the lane, the idle and hold benches, the DLL's wake runs and hold
droop, the slicer's offset over 30 seeds, the ladder's kickback and settling, the driver's edges,
dqs_delay codes 16 to 47, and the 4 Gb/s band of every block.
