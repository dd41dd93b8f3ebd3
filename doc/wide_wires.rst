Doubled wire loads
==================

No analog block of the slice is drawn, so the wire loads of its schematics are estimates: every
local net of the DLL line and the serializer carries 0.15 fF times ``wire_factor``, and every other
net 0.15 fF. Doubling ``wire_factor`` stands for the layout step of these two blocks, whose phases
set every bit's width. The DLL bench, the serializer bench and the lane at ss are run with
``wire_factor`` 2.0 by ``make wide-wires`` (``benches/wide_wires.py``), which records every run in
``run/wide/results.csv`` and ``results.md``, failures too, and exits non-zero if any run failed.
Signoff runs the lane at ss with ``wire_factor`` 2.0 once more, for the stretch row of the write
eye.

Every figure below comes from the schematic. Each cell gives the figure with ``wire_factor`` 1.0,
then with 2.0, and the change (for a worst-of figure, the change of its size). The runs:

- DLL, 1.0: ``benches/dll_lock.py --corner C --model --wire-factor 1`` (run/wide/w1/dll_C).
- DLL, 2.0: ``make wide-wires`` (``benches/dll_lock.py --corner C --model --wire-factor 2``,
  run/wide/dll_C).
- Serializer, 1.0: CI's serializer bench on commit f771905, whose DLL and serializer circuits are
  those of this commit.
- Serializer, 2.0: ``make wide-wires`` (run/wide/serializer_C) at tt, ff and ff_hot. At ss that
  run refused the loop, which had settled 6.3 ps late, because the bench then judged the loop's
  error against zero. The bench now judges it against the lock's own static error, and the ss
  column comes from the serializer bench run again by hand at ss with ``--wire-factor 2``
  (run/main/wide). The serializer bench then also ran its byte timing, which ``make wide-wires``
  now asks for with ``--byte-timing``
  (``benches/serializer_bench.py --corner C --wire-factor 2 --jobs 1 --byte-timing``).
- Lane, 1.0 and 2.0: CI's lanes at ss on commit 64fcb87, in which signoff runs the lane bench at
  ss once more with ``wire_factor`` 2.0 for the stretch row, and before that commit by hand
  ``benches/lane.py --corner ss --wire-factor 2 --codes FILE``, with the codes of the CI lane at
  ss with 1.0 (ZQ 106 and 96 half steps, VREF 39, DQS delay 15, read latency 6, bit offset 5).

DLL
---

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
   * - Cycles to lock from preset (2 ps, 16 cycles)
     - 35 -> never
     - 58 -> never
     - 29 -> 23 (-6)
     - 76 -> never
     - under 100
   * - Static phase error
     - +0.76 ps -> +2.61 ps (+1.86)
     - -0.97 ps -> +6.27 ps (+7.24)
     - +1.01 ps -> +1.40 ps (+0.40)
     - -1.69 ps -> -3.69 ps (-1.99)
     - within 3 ps
   * - vctrl at lock
     - 0.389 V -> 0.447 V (+0.057)
     - 0.396 V -> 0.470 V (+0.074)
     - 0.342 V -> 0.385 V (+0.044)
     - 0.243 V -> 0.295 V (+0.051)
     - 
   * - Loop gain, least
     - 0.124 -> 0.139 (+0.016)
     - 0.081 -> 0.094 (+0.013)
     - 0.176 -> 0.197 (+0.021)
     - 0.073 -> 0.138 (+0.065)
     - 0.08 to 0.2
   * - Loop gain, largest
     - 0.157 -> 0.187 (+0.031)
     - 0.103 -> 0.135 (+0.032)
     - 0.198 -> 0.236 (+0.039)
     - 0.149 -> 0.174 (+0.025)
     - 0.08 to 0.2
   * - Worst adjacent phase spacing less T/8
     - +0.44 ps -> +0.70 ps (+0.26)
     - -0.40 ps -> +1.00 ps (+0.60)
     - +0.59 ps -> +0.61 ps (+0.03)
     - -0.50 ps -> -1.06 ps (+0.56)
     - within 4 ps
   * - Worst ck_i less i T/8 after ck0
     - +0.59 ps -> +2.30 ps (+1.71)
     - -0.95 ps -> +5.50 ps (+4.55)
     - +0.91 ps -> +1.27 ps (+0.36)
     - -1.40 ps -> -3.20 ps (+1.80)
     - 
   * - D at vctrl = vdd, 1 GHz
     - 0.589 T -> 0.674 T, read from the run's waveforms
     - 0.661 T -> 0.769 T, read from the run's waveforms
     - 0.488 T -> 0.552 T, read from the run's waveforms
     - 0.433 T -> 0.493 T (+0.060)
     - under 0.85 T
   * - D at vctrl = 0, 1 GHz
     - 1.682 T -> no ck8 edge
     - 1.630 T -> no ck8 edge
     - 1.522 T -> no ck8 edge
     - 1.259 T -> 1.413 T (+0.154)
     - 1.2 to 1.8 T
   * - D at vctrl = vdd, 500 MHz
     - 0.558 T -> not printed, the run stopped at the slow end
     - 0.609 T -> 0.720 T (+0.111)
     - 0.472 T -> 0.541 T (+0.069)
     - 0.411 T -> 0.473 T (+0.062)
     - under 0.85 T
   * - D at vctrl = 0, 500 MHz
     - 1.668 T -> no ck8 edge
     - 1.583 T -> 1.856 T (+0.273)
     - 1.559 T -> 1.763 T (+0.204)
     - 1.249 T -> 1.422 T (+0.173)
     - 1.2 to 1.8 T
   * - Droop of vctrl in hold
     - -0.056 mV/us -> -0.097 mV/us (-0.040)
     - -0.066 mV/us -> -0.302 mV/us (-0.235)
     - -0.054 mV/us -> -0.088 mV/us (-0.035)
     - +0.110 mV/us -> -0.012 mV/us (-0.122)
     - within 3 mV/us
   * - Wake from D = T - 40 ps, cycles to 4 ps
     - 16 -> 13 (-3)
     - 28 -> never
     - 13 -> 11 (-2)
     - 37 -> 26 (-11)
     - 50
   * - Wake from D = T + 40 ps, cycles to 4 ps
     - 18 -> 20 (+2)
     - 23 -> never
     - 14 -> 12 (-2)
     - 23 -> 14 (-9)
     - 50

With doubled loads the line is 15.3 to 16.0% slower at a given vctrl, so the loop locks higher on
vctrl at every corner. At ss the lock point moves from 0.396 V to 0.470 V, where the up pump's
cascode is in triode and the up current falls 13% short of the down current, and the loop settles
6.3 ps late against the 3 ps limit. At ff_hot it settles 3.7 ps early, whose cause was not found,
and at tt 2.6 ps late, inside the limit but outside the bench's 2 ps lock window. The loop gain
rises at every corner with the pump current at the higher lock point, to 0.236 at ff against 0.2,
and the lowest gain at ff_hot moves from 0.073 to 0.138. At vctrl = 0 the line passes no clock to
ck8 at tt, ss and ff, so the slow end of the range cannot be read there, and in the 500 MHz band
ss reads 1.856 T against 1.8 T. The loop never comes near that region: from preset it approaches
from vdd and it locks at 0.30 to 0.47 V, and at ss the line still spans 0.769 T to 1.752 T between
vctrl = vdd and 0.2 V.

Seven variants of the pump (a wider up cascode and switch, a denser cascode bias diode, every up
pfet 1.5 times wider, the switch and cascode swapped, and no cascode) were screened on its DC deck
at ss and, where it mattered, at ff_hot, tt and ff. Each moves the whole up-down mismatch curve by
about as much at the lock points of wire_factor 1.0 as at 0.47 V, so each would trade margin at
1.0 (ff_hot's -1.69 ps would pass 3 ps with every up pfet wider) for less error at 2.0, and none
went on to the loop. A fix needs an up side whose reference sees the output's own drain voltage,
which is a new pump. The circuits are unchanged (Design notes, Doubled wire loads).

Serializer
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
   * - Bit width error, worst at driver input or pad
     - 2.98% -> 4.19% (+1.21%)
     - 6.11% -> 9.27% (+3.16%)
     - 3.18% -> 2.89% (-0.29%)
     - 3.33% -> 3.50% (+0.17%)
     - 10% of a UI
   * - Worst bit at the driver input
     - -2.15 ps -> -3.48 ps (+1.33)
     - +2.16 ps -> -8.31 ps (+6.15)
     - -2.51 ps -> -2.47 ps (-0.04)
     - +2.38 ps -> +2.71 ps (+0.33)
     - 
   * - Worst bit at the pad
     - -3.73 ps -> -5.24 ps (+1.51)
     - +7.64 ps -> -11.59 ps (+3.95)
     - -3.97 ps -> -3.62 ps (-0.35)
     - -4.16 ps -> +4.38 ps (+0.22)
     - 
   * - Byte setup at the ck6 load
     - 520 ps -> 521 ps (+1)
     - 516 ps -> 525 ps (+9)
     - 525 ps -> 525 ps (-0)
     - 545 ps -> 536 ps (-8)
     - 150 ps
   * - Byte hold at the ck6 load
     - 479 ps -> 478 ps (-2)
     - 481 ps -> 472 ps (-9)
     - 474 ps -> 475 ps (+0)
     - 455 ps -> 463 ps (+9)
     - 150 ps
   * - Loop's worst phase error over the width run
     - +1.33 ps -> +3.30 ps (+1.97)
     - -2.11 ps -> +6.58 ps, settled at +6.27 ps
     - +1.50 ps -> +1.73 ps (+0.23)
     - -2.28 ps -> -3.89 ps (-1.61)
     - within 4 ps of the lock's static error

At ss the shortest bit is 11.6 ps short at the pad in the alternating pattern. With the line
6.3 ps longer than a period, the phases ck1 to ck7 sit late against the next byte's ck0, which
shortens the last bit of each byte, and that is the likely main share. The width stays within the
10% row at every corner, with 0.7% of a UI left at ss. The byte's setup and hold move by under 10 ps.

Lane at ss
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - wire_factor 1.0, CI on commit 64fcb87
     - wire_factor 2.0, CI on commit 64fcb87
     - wire_factor 2.0 by hand, with the codes of 1.0
     - Change in CI
     - Limit
   * - Write eye at the DRAM pad
     - 134.6 mV
     - 150.5 mV
     - 119.6 mV
     - +15.9 mV
     - at least 90 mV (stretch row)
   * - Model write eye, agreement with the lane
     - 133.0 mV, 1.2%
     - 133.4 mV, 11.4%
     -
     -
     - at most 20%
   * - Write errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bits compared
     - 128
     - 128
     - 128
     - 0
     - at least 126
   * - DLL static error the lane started from
     - -0.97 ps
     - +6.27 ps (settled outside the lock window)
     - +6.27 ps (settled)
     - +7.24 ps
     - within 3 ps

Signoff's lane at ss with ``wire_factor`` 2.0 reads the DLL line's range in its model stage. The
slow end passes no clock at vctrl = 0, so the range now searches up for the lowest vctrl that
passes a clock, and the stage finds its codes (the same as at 1.0) and runs the transistor lane.
In CI on commit 64fcb87 its write eye was 150.5 mV, which meets the stretch row
write_eye_wide_wires, and the bench took 2259 CPU s against 1866 for the lane at ss with 1.0. The
lane's loop started from its lock at vctrl 0.4698 V, 6.27 ps late. Before the range search, the
stage found no codes and the row had no figure, and the run by hand in the third column started
the loop settled at +6.27 ps with the codes that the logic found on the model at ss with 1.0. That
run's lane still held every block in each half and no clock gate, and why CI's eye is 30.9 mV
higher with the same codes and start was not looked into. The DLL and serializer carry no code, so
the write path runs as it would with codes found at 2.0.
