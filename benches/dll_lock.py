#!/usr/bin/env python3
"""The DLL's block bench: bias, line, phase detector and charge pump, loaded by the serializers' input stages.

lock() starts from preset and returns the settled vctrl, which the lane and half_speed benches start
from. settle() starts the loop at a chosen vctrl, as after a wake. A lock run ends once the phase error has stayed
within LOCK_WINDOW for LOCK_CYCLES cycles (locked), a wake run once it has stayed within
SETTLE_WINDOW as long, and either ends early once the error has stopped moving outside its window
(settled), or at its cap.

open_loop_point() finds the vctrl at which the line alone gives D = T, from copies of the line held
at fixed levels, for benches that start the loop near lock without a lock from preset.

CPU budget: a lock from preset takes at most 10 CPU minutes at any corner, and the command with
both wakes, the line's range and the held pump (--model) at most 25.
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_common  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
CLOCK_START = 0.2e-9
PHASES = [f"ck{index}" for index in range(9)]
# nodes of the bias, charge pump and line that carry the large capacitors (100 fF in the bias,
# 200 fF on the pump's bias and cascode lines, 50 fF on the line's): the lane skips its operating
# point and starts them at their locked values, as it starts vctrl
BIAS_NODES = ["iref", "xbias.ngate", "xbias.pgate", "xbias.pcascode", "ip_cp", "in_cp", "in_rx", "in_dll",
              "xline.vbp", "xline.vbn", "xcp.upcas", "xcp.dncas"]

LOCK_WINDOW = 2e-12
LOCK_CYCLES = 16
LOCK_CAP = 150
WAKE_CAP = 80
SETTLE_WINDOW = 4e-12
WAKE_OFFSET = 40e-12
# the logic's wake count after reset (4 word clocks), which the idle and hold benches run with
WAKE_CYCLES = 8
# settled: within SETTLED_WINDOW of its own mean for LOCK_CYCLES cycles. The window is far below
# LOCK_WINDOW because a loop still closing on lock at the lowest gain of the corners (0.073) moves
# more than 0.2 ps in that count while it is over 0.3 ps from its final error, so no loop that would
# lock is stopped as settled.
SETTLED_WINDOW = 0.1e-12
# open-loop lock point: a coarse set of levels that brackets the band 0 lock point of every corner,
# then a pair either side of its estimate. Each run is read at the last launch that all its copies
# brought to ck8: the coarse copies at their second, up to 4 ps short of the settled delay, and the
# pair at its fourth, within 1 ps. The estimate fell 6 mV below the crossing at ff_hot, where the
# line's floor bends 1/D, so the pair stands 10 mV either side.
OPEN_LOOP_LEVELS = (0.2, 0.3, 0.4, 0.5)
OPEN_LOOP_STEP = 10e-3
OPEN_LOOP_PERIODS = (3, 5)
# the line's range: both ends from rest, each read at its own last launch, which at the slow end
# comes two or more after the first that gets through and lies within 0.3% of the settled delay
RANGE_PERIODS = 6
# where vctrl = 0 passes no clock, the slow end is searched on these levels, then on a finer grid
# below the lowest that passes. Near that level the first three pulses from rest died at ss with
# the wire loads doubled, and the only launch that came through in RANGE_PERIODS read 1.79 T, so
# the search runs longer to read two or more launches after the first.
FLOOR_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
FLOOR_STEP = 0.01
FLOOR_PERIODS = 9
# per-cycle gains are read only where the error is well clear of the pump's ripple
GAIN_FLOOR = 10e-12
# phases averaged over the last cycles of the locked stretch, and the static error over the last few
PHASE_CYCLES = 8
STATIC_CYCLES = 4
# cycles after the first pump action that the gain leaves out
SETTLING_CYCLES = 2
# the stop check sits this far into each ser_clk period, clear of every ck0 and ck8 edge near lock
CHECK_PHASE = 0.7


SERIALIZERS = ("dq", "dqst", "dqsc")
LOOP_VECTORS = ["v(ck0)", "v(ck8)", "v(vctrl)", "v(late)"]


def period_of(band):
    return PERIOD * (1 + band)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def phase_loads(copies=SERIALIZERS):
    """Each phase feeds the input inverter (3+3 fins) of a serializer for each copy named, and ck0
    and ck4 also feed the deserializer's clock select (a 2+2 gate)."""
    lines = []
    for index in range(8):
        for copy in copies:
            lines += [f"xload{copy}{index}n load{copy}{index} ck{index} 0 0 nfet nfin=3",
                      f"xload{copy}{index}p load{copy}{index} ck{index} vdd_core vdd_core pfet nfin=3",
                      f"cload{copy}{index} load{copy}{index} 0 0.5f"]
    for index in (0, 4):
        lines += [f"xmux{index}n mux{index} ck{index} 0 0 nfet nfin=2",
                  f"xmux{index}p mux{index} ck{index} vdd_core vdd_core pfet nfin=2",
                  f"cmux{index} mux{index} 0 0.5f"]
    return lines


def schedule(release, cap, band=0):
    """Times of the lock checks: one a period, from two periods after release to cap periods after it."""
    period = period_of(band)
    first = CLOCK_START + (np.ceil((release - CLOCK_START) / period) + 2 + CHECK_PHASE) * period
    count = int(np.ceil((release + cap * period - first) / period)) + 1
    return first, first + (count - 1) * period


def control(vdd, release, cap, band, window=LOCK_WINDOW, settled_only=False):
    """ngspice control lines that pause the run once a period and end it on lock, once settled outside
    the window, or at the cap; with settled_only, once settled wherever it lies, or at the cap.

    Each check takes the last rising edges of ck0 and ck8 and wraps their difference into one
    period, which is exact near lock; far from lock only its size matters, and it is large. The
    last count errors are kept in history0 (newest) to history<count - 1> for the settled test.
    """
    period = period_of(band)
    first, last = schedule(release, cap, band)
    level = vdd / 2
    # a hair stricter than the bench's own counts, so that the run never stops a cycle short of them
    inside_window = window - 0.02e-12
    still_window = SETTLED_WINDOW - 0.002e-12
    count = LOCK_CYCLES + 1
    history = [f"history{index}" for index in range(count)]
    lines = [f"let period = {period:.6e}", f"let check = {first:.6e}", f"let last = {last:.6e}",
             "let inside = 0", "let filled = 0", "let settled = 0",
             *[f"let {name} = 0" for name in history],
             "stop when time > $&check", "run",
             "while check < last",
             f"  meas tran rise0 when v(ck0)={level:.5f} rise=last",
             f"  meas tran rise8 when v(ck8)={level:.5f} rise=last",
             "  let error = rise8 - rise0 - period * floor((rise8 - rise0) / period + 0.5)",
             f"  if abs(error) < {inside_window:.4e}",
             "    let inside = inside + 1",
             "  else",
             "    let inside = 0",
             "  end"]
    # settled test over the history
    lines += [f"  let {history[index]} = {history[index - 1]}" for index in range(count - 1, 0, -1)]
    lines += ["  let history0 = error", "  let filled = filled + 1",
              f"  let centre = ({' + '.join(history)}) / {count}", "  let still = 0",
              f"  if filled >= {count}", "    let still = 1"]
    for name in history:
        lines += [f"    if abs({name} - centre) > {still_window:.4e}", "      let still = 0", "    end"]
    lines += ["  end",
              # phase rows on the last checks of a locked stretch, and wherever the error has stopped
              # moving, so that a settled run has them too
              "  let printing = 0",
              f"  if inside > {count - PHASE_CYCLES}", "    let printing = 1", "  end",
              "  if filled > 1",
              f"    if abs(history0 - history1) < {2 * still_window:.4e}", "      let printing = 1", "    end",
              "  end",
              "  if printing > 0",
              f"    meas tran riseser when v(ser_clk)={level:.5f} rise=last"]
    lines += [f"    meas tran rise{index} when v(ck{index})={level:.5f} rise=last" for index in range(1, 8)]
    # echo keeps six digits, a whole picosecond past 100 ns, so the edges go out against the check time
    lines += [f"    let edge{name} = rise{name} - check" for name in ["ser"] + list(range(9))]
    lines += ["    echo phases " + " ".join(f"$&edge{name}" for name in ["ser"] + list(range(9))),
              "  end"]
    if settled_only:
        lines += ["  if still > 0", "    let settled = 1", "    break", "  end"]
    else:
        lines += [f"  if inside >= {count}", "    break", "  end",
                  "  if still > 0", f"    if abs(centre) >= {window:.4e}", "      let settled = 1", "      break",
                  "    end", "  end"]
    lines += ["  let check = check + period",
              "  delete all",
              "  stop when time > $&check",
              "  resume",
              "end",
              "let lock_stop = check",
              "let lock_inside = inside",
              "let lock_settled = settled",
              "print lock_stop",
              "print lock_inside",
              "print lock_settled"]
    return lines


def body(setup, preset_until, release, vctrl_start=None, band=0, cap=LOCK_CAP, save="dll", window=LOCK_WINDOW):
    vdd = setup.vdd
    period = period_of(band)
    lines = [
        "vdd_dll vdd_dll 0 {vdd}",
        "vdd_core vdd_core 0 {vdd}",
        "iref vdd_core iref 20u",
        "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias",
        "xrxload in_rx in_rx 0 0 nfet nfin=2",
        f"vser ser_src 0 pulse(0 {vdd} {CLOCK_START:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        "rser ser_src ser_clk 100",
        "xline ser_clk vctrl band in_dll " + " ".join(PHASES) + " vdd_dll 0 dll_line",
        "xpd ck0 ck4 ck8 rst_n up dn late vdd_dll 0 dll_pd",
        "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp",
        f"vband band_src 0 {vdd if band else 0}",
        "rband band_src band 100",
        "vhold hold_src 0 0",
        "rhold hold_src hold 100",
        "vpreset preset_src 0 " + ("0" if preset_until is None else
                                   bench_common.pwl([(0, vdd), (preset_until, vdd), (preset_until + 20e-12, 0)])),
        "rpreset preset_src preset 100",
        f"vrst rst_src 0 {bench_common.pwl([(0, 0), (release, 0), (release + 20e-12, vdd)])}",
        "rrst rst_src rst_n 100",
        "clate late 0 1f",
    ]
    lines += phase_loads()
    if vctrl_start is not None:
        lines.append(f".ic v(vctrl)={vctrl_start:.5f}")
    lines += loop_tail(vdd, release, cap, band, save, window)
    return "\n".join(lines), list(LOOP_VECTORS)


def loop_tail(vdd, release, cap, band, save, window=LOCK_WINDOW, settled_only=False):
    """The .save, .tran and control lines that end a loop deck: the stop checks of control(), the
    levels of vctrl and BIAS_NODES over the last LOCK_CYCLES periods, and LOOP_VECTORS written to
    save.txt. The deck must name ser_clk, ck0 to ck8, vctrl, late and BIAS_NODES as the lock deck does."""
    period = period_of(band)
    saved = LOOP_VECTORS + ["v(ser_clk)"] + [f"v(ck{index})" for index in range(1, 8)] + [f"v({node})" for node in BIAS_NODES]
    _, last = schedule(release, cap, band)
    lines = [".save " + " ".join(saved), f".tran 1p {last + period:.4e} 0 {bench_common.MAX_STEP}", ".control",
             *control(vdd, release, cap, band, window, settled_only), *level_lines(band)]
    return lines + [*bench_common.wrdata(save + ".txt", LOOP_VECTORS), ".endc"]


def level_lines(band=0):
    """Control lines that measure vctrl and BIAS_NODES as level0 to levelN over the last LOCK_CYCLES
    periods before the check where control() stopped, for a start at the loop's levels."""
    lines = [f"let window = check - {LOCK_CYCLES * period_of(band):.6e}"]
    return lines + [f"meas tran level{index} avg v({node}) from=$&window to=$&check" for index, node in
                    enumerate(["vctrl"] + BIAS_NODES)]


def phase_errors(columns, vdd, period=PERIOD):
    """Phase error of each ck8 rising edge: its time less that of the ck0 edge one period after its launch.

    Rising edges are counted from the start of the run, so ck8's edge k, launched with ck0's edge
    k, meets ck0's edge k + 1. Any line delay between 0 and 2T reads right this way, including a
    preset below T/2, where the nearest ck0 edge would be the wrong one.
    """
    ck0, direction0 = measure.crossings(columns["time"], columns["v(ck0)"], vdd / 2)
    ck8, direction8 = measure.crossings(columns["time"], columns["v(ck8)"], vdd / 2)
    rise0, rise8 = ck0[direction0 > 0], ck8[direction8 > 0]
    if rise0.size < 3 or rise8.size < 2:
        raise measure.MeasureError("the line gave too few edges")
    if rise8[0] <= rise0[0]:
        raise measure.MeasureError("ck8 rose before ck0's first edge: the line's edges can't be paired")
    count = min(rise8.size, rise0.size - 1)
    errors = rise8[:count] - rise0[1:count + 1]
    if np.any(np.abs(errors) >= period):
        raise measure.MeasureError("a phase error of a whole period: an edge was lost or gained")
    return rise8[:count], errors


def lock_index(errors, window=LOCK_WINDOW, count=LOCK_CYCLES):
    """Index of the first error of the first run of count errors within window; None if there is none."""
    inside = np.abs(np.asarray(errors, dtype=float)) < window
    run = 0
    for index, flag in enumerate(inside):
        run = run + 1 if flag else 0
        if run == count:
            return index - count + 1
    return None


def settled_index(errors, window=SETTLED_WINDOW, count=LOCK_CYCLES):
    """Index of the first error of the last count errors if each lies within window of their mean; None
    if any strays or there are fewer than count."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count or not np.all(np.isfinite(errors)):
        return None
    tail = errors[-count:]
    return errors.size - count if np.all(np.abs(tail - np.mean(tail)) <= window) else None


def cycles_after(time, release, period=PERIOD):
    return int(np.ceil((time - release) / period))


def settle_cycles(times, errors, release, limit=SETTLE_WINDOW, period=PERIOD):
    """Cycles after release until the phase error stays within limit to the end; None if it never does."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return cycles_after(times[outside[-1] + 1], release, period)


def loop_gains(errors, final=0.0, floor=GAIN_FLOOR, skip=SETTLING_CYCLES):
    """The fraction of the remaining phase error removed in each cycle, 1 - r[k+1] / r[k], where r is
    the error less the loop's final (static) error.

    The path starts at the first cycle that removes a hundredth of the error or more; its first skip
    cycles, in which the line's bias and the pump's references are still catching up with the first
    pulses, are left out. Only cycles with r above floor that keep its sign into the next count.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or not np.all(np.isfinite(errors)) or not np.isfinite(final):
        raise measure.MeasureError("a gain needs three finite errors or more")
    remaining = errors - final
    now, after = remaining[:-1], remaining[1:]
    acting = np.nonzero((np.abs(now) > floor) & (np.abs(after) < 0.99 * np.abs(now)) &
                        (np.sign(after) == np.sign(now)))[0]
    if acting.size == 0:
        raise measure.MeasureError("the phase error never moved towards lock")
    now, after = now[acting[0] + skip:], after[acting[0] + skip:]
    usable = (np.abs(now) > floor) & (np.sign(now) == np.sign(after))
    if not np.any(usable):
        raise measure.MeasureError(f"no cycle with an error above {floor * 1e12:.0f} ps to read a gain from")
    return 1 - after[usable] / now[usable]


def late_fall(columns, edges, errors, release, vdd, period=PERIOD):
    """Cycle of the first fall of late from 1 to 0 after release, and the late bit's offset x there.

    late reads 1 while T/2 - x < D <= T - x, so it falls between the ck8 edge whose error was
    still below -x and the next; x is the mean of their two errors, negated. (None, None) if late
    never falls.
    """
    changes, directions = measure.crossings(columns["time"], columns["v(late)"], vdd / 2)
    falls = changes[(directions < 0) & (changes > release)]
    if falls.size == 0:
        return None, None
    index = int(np.searchsorted(edges, falls[0])) - 1
    if index < 1 or index >= errors.size:
        raise measure.MeasureError("late fell outside the edges that were measured")
    return cycles_after(falls[0], release, period), -float(errors[index - 1] + errors[index]) / 2


def phase_rows(log):
    """Rows of the rising edges of ser_clk and ck0 to ck8 that the run printed over the locked stretch."""
    rows = []
    for line in log.split("\n"):
        if line.startswith("phases "):
            try:
                rows.append([float(field) for field in line.split()[1:]])
            except ValueError:
                raise measure.MeasureError(f"an unreadable phase row: {line}") from None
    if any(len(row) != 10 for row in rows):
        raise measure.MeasureError("a phase row without ten edges")
    return np.array(rows).reshape(-1, 10)


def phase_offsets(rows, period=PERIOD):
    """Mean error of each ck_i against i*T/8 after ck0 (i = 1 to 8), and ck0's delay after ser_clk.

    Each edge is wrapped into [-T/16, 15T/16) after ck0, because the last edge of a late phase can
    belong to the period before.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != 10 or not np.all(np.isfinite(rows)):
        raise measure.MeasureError("no complete phase row")
    ser, ck0, phases = rows[:, 0], rows[:, 1], rows[:, 2:]
    delay = phases - ck0[:, None]
    delay -= period * np.floor(delay / period + 1 / 16)
    targets = np.arange(1, 9) * period / 8
    # ck8 belongs one period later
    delay[:, 7] += np.where(delay[:, 7] < period / 2, period, 0)
    offset = (ck0 - ser) % period
    return np.mean(delay - targets, axis=0), float(np.mean(offset))


def analyse(columns, log, vdd, release, period=PERIOD, window=LOCK_WINDOW):
    """Every figure of one loop run from its waveforms and the lines its control block printed.

    within_window is the lock rule, count errors in a row within window of zero; settled means the
    last count errors lie within SETTLED_WINDOW of their own mean, wherever that is. locked, which
    the benches behind the loop wait for, is either of the two.
    """
    values = bench_common.measured(log, ["lock_stop", "lock_inside"] +
                                   [f"level{index}" for index in range(len(BIAS_NODES) + 1)])
    times, errors = phase_errors(columns, vdd, period)
    index = lock_index(errors, window)
    within = index is not None and values["lock_inside"] >= LOCK_CYCLES
    still = settled_index(errors)
    tail = errors[-STATIC_CYCLES:]
    late_cycle, late_offset = late_fall(columns, times, errors, release, vdd, period)
    result = {"times": times, "errors": errors, "columns": columns, "release": release, "period": period,
              "locked": within or still is not None,
              "within_window": within,
              "settled": still is not None,
              "lock_cycles": cycles_after(times[index], release, period) if index is not None else None,
              "settled_cycles": cycles_after(times[still], release, period) if still is not None else None,
              "stop_cycles": cycles_after(values["lock_stop"], release, period),
              "vctrl_end": values["level0"],
              "bias_end": {node: values[f"level{position + 1}"] for position, node in enumerate(BIAS_NODES)},
              "error_end": float(np.mean(tail)),
              "settle": settle_cycles(times, errors, release, period=period),
              "late_cycles": late_cycle, "late_offset": late_offset}
    if result["locked"]:
        result["phase_errors"], result["ck0_offset"] = phase_offsets(phase_rows(log)[-PHASE_CYCLES:], period)
    return result


def run(setup, name, preset_until, release, vctrl_start=None, band=0, cap=LOCK_CAP, window=LOCK_WINDOW):
    """One loop run that ends on lock, once settled or at the cap, with its figures."""
    text, vectors = body(setup, preset_until, release, vctrl_start, band, cap, save=name, window=window)
    return run_loop(setup, name, text, vectors, release, band, window)


def run_loop(setup, name, text, vectors, release, band=0, window=LOCK_WINDOW):
    """Run a loop deck that ends in loop_tail(name) and analyse it."""
    before = cpu_seconds()
    log = setup.run(name, text)
    # the setup reads each run's own CPU where it can, which stays right with other runs going
    cpu = getattr(setup, "cpu", {}).get(name, cpu_seconds() - before)
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", vectors)
    return {**analyse(columns, log, setup.vdd, release, period_of(band), window), "cpu_s": cpu}


def lock(setup, band=0):
    """Lock from preset; the figures and the settled vctrl and bias nodes."""
    return run(setup, "dll_lock" + ("_band1" if band else ""), preset_until=2e-9, release=3e-9, band=band)


def settle(setup, name, vctrl_start, band=0):
    """Restart the loop at vctrl_start, as after a wake, and track it until it has stayed within
    SETTLE_WINDOW for LOCK_CYCLES cycles, has settled outside it, or WAKE_CAP cycles."""
    return run(setup, name, preset_until=None, release=1e-9, vctrl_start=vctrl_start, band=band, cap=WAKE_CAP,
               window=SETTLE_WINDOW)


def wake_starts(locked, offset=WAKE_OFFSET):
    """vctrl for D = T - offset and T + offset, from the lock trajectory's slope near lock.

    vctrl is read at each ck8 edge; the slope comes from the cycles that were between 5 and 100 ps
    away, and both starts are placed from the locked vctrl along it.
    """
    times, errors = locked["times"], locked["errors"]
    columns = locked["columns"]
    vctrl = np.interp(times, columns["time"], columns["v(vctrl)"])
    approach = (np.abs(errors) < 100e-12) & (np.abs(errors) > 5e-12)
    if np.count_nonzero(approach) < 3:
        raise measure.MeasureError("the lock trajectory holds too few points near lock to place the wake starts")
    slope = np.polyfit(vctrl[approach], errors[approach], 1)[0]
    if not slope < 0:
        raise measure.MeasureError("the phase error does not fall as vctrl rises")
    early = locked["vctrl_end"] + (-offset - locked["error_end"]) / slope
    late = locked["vctrl_end"] + (offset - locked["error_end"]) / slope
    return early, late, slope


def line_copy(suffix, vdd, band, level):
    """A line of its own with its own bias, held at vctrl = level, loaded as in the loop."""
    phases = " ".join(f"ck{index}{suffix}" for index in range(9))
    lines = [f"iref{suffix} vdd_core iref{suffix} 20u",
             f"xbias{suffix} iref{suffix} ip{suffix} in{suffix} rx{suffix} dll{suffix} vdd_core 0 bias",
             f"xipload{suffix} ip{suffix} ip{suffix} vdd_core vdd_core pfet nfin=8",
             f"xinload{suffix} in{suffix} in{suffix} 0 0 nfet nfin=4",
             f"xrxload{suffix} rx{suffix} rx{suffix} 0 0 nfet nfin=2",
             f"rser{suffix} ser_src ser{suffix} 100",
             f"vctrl{suffix} vctrl{suffix} 0 {level:.5f}",
             f"vband{suffix} band{suffix} 0 {vdd if band else 0}",
             f"xline{suffix} ser{suffix} vctrl{suffix} band{suffix} dll{suffix} {phases} vdd_dll 0 dll_line"]
    # the phase detector's input inverters
    for index, fins in ((0, 2), (4, 1), (8, 2)):
        lines += [f"xpd{index}n{suffix} pd{index}{suffix} ck{index}{suffix} 0 0 nfet nfin={fins}",
                  f"xpd{index}p{suffix} pd{index}{suffix} ck{index}{suffix} vdd_dll vdd_dll pfet nfin={fins}"]
    for line in phase_loads():
        name, *nodes = line.split()
        lines.append(" ".join([name + suffix] + [re.sub(r"^((?:load|mux)\w+|ck\d)$", rf"\g<1>{suffix}", node)
                                                 for node in nodes]))
    return lines


def line_deck(vdd, levels, periods, name, band=0):
    """Line copies, one a vctrl level, from one ser_clk source, run from rest for periods clock
    periods with every phase of every copy saved."""
    period = period_of(band)
    lines = ["vdd_dll vdd_dll 0 {vdd}", "vdd_core vdd_core 0 {vdd}",
             f"vser ser_src 0 pulse(0 {vdd} {CLOCK_START:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})"]
    vectors = []
    for index, level in enumerate(levels):
        lines += line_copy(f"_{index}", vdd, band, level)
        vectors += [f"v(ck{phase}_{index})" for phase in range(9)]
    lines += [".save " + " ".join(vectors),
              f".tran 1p {CLOCK_START + periods * period:.4e} 0 {bench_common.MAX_STEP}",
              ".control", "run", *bench_common.wrdata(name + ".txt", vectors), ".endc"]
    return "\n".join(lines), vectors


def launch_delays(time, phases, level, period=PERIOD):
    """D of every launch that reached ck8, as arrays of launches (ck0's rises counted from rest) and
    delays.

    Each ck8 rise is followed back one phase at a time to the latest rise of the phase before, so
    the reading holds while every stage takes under a period, for any D up to 8 T with matched
    stages. A count of edges from rest would pair ck8 with the wrong launch wherever a pulse dies
    on its way from rest, as the first one does at vctrl = 0 in band 0 at tt and ss.
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in phases]
    if len(waves) != 9:
        raise measure.MeasureError(f"{len(waves)} phases given, ck0 to ck8 needed")
    if any(wave.shape != time.shape for wave in waves) or not all(np.all(np.isfinite(wave)) for wave in waves):
        raise measure.MeasureError("a phase waveform is garbled or holds values that are not numbers")
    if any(wave[0] > level for wave in waves):
        raise measure.MeasureError("the line did not start at rest with every phase low")
    rises = []
    for phase, wave in enumerate(waves):
        times, directions = measure.crossings(time, wave, level)
        rises.append(times[directions > 0])
        if rises[-1].size == 0:
            raise measure.MeasureError(f"ck{phase} never rose")

    # back from ck8 to ck0
    edges = rises[8]
    for phase in range(7, -1, -1):
        index = np.searchsorted(rises[phase], edges) - 1
        if np.any(index < 0):
            raise measure.MeasureError(f"ck{phase + 1} rose ahead of every ck{phase} edge")
        if np.any(edges - rises[phase][index] >= period):
            raise measure.MeasureError(f"a stage took a period or more from ck{phase} to ck{phase + 1}: an edge was lost")
        edges = rises[phase][index]
    launches = index
    delays = rises[8] - edges

    if np.any(np.diff(launches) < 1):
        raise measure.MeasureError("two ck8 edges from one launch: an edge was gained")
    if np.any(np.diff(launches) > 1):
        raise measure.MeasureError("a launch between two that reached ck8 never did: a pulse was lost")
    if np.any(np.abs(np.diff(delays)) > period / 2):
        raise measure.MeasureError("the delay moved by half a period between launches")
    return launches, delays


def same_launch(found):
    """From each copy's launches and delays, the delay of the last launch that every copy brought to
    ck8, so that the copies of a deck compare like with like; a copy whose pulses came through only
    after that launch goes to the failures."""
    if not found:
        return {}, {}
    common = min(int(launches[-1]) for launches, _ in found.values())
    delays, failures = {}, {}
    for level, (launches, values) in found.items():
        hit = np.nonzero(np.asarray(launches) == common)[0]
        if hit.size:
            delays[level] = float(values[hit[0]])
        else:
            failures[level] = f"launch {common} never reached ck8"
    return delays, failures


def line_launches(setup, name, levels, periods, band=0):
    """Run line copies held at levels and read every launch of each, as level: (launches, delays),
    with the reason for each level whose copy gave no delay."""
    text, vectors = line_deck(setup.vdd, levels, periods, name, band)
    setup.run(name, text)
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", vectors)
    found, failures = {}, {}
    for index, level in enumerate(levels):
        try:
            found[float(level)] = launch_delays(columns["time"], [columns[f"v(ck{phase}_{index})"] for phase in range(9)],
                                                setup.vdd / 2, period_of(band))
        except measure.MeasureError as error:
            failures[float(level)] = str(error)
    return found, failures


def line_delays(setup, name, levels, periods, band=0):
    """D of a line copy held at each vctrl of levels, at the last launch that every copy of the run
    brought to ck8, as level: D, and the reason for each level whose copy gave no delay."""
    found, failures = line_launches(setup, name, levels, periods, band)
    delays, missed = same_launch(found)
    return delays, {**failures, **missed}


def range_launches(setup, band=0):
    """Every launch of the line held at vctrl = vdd and at its slow end in one run from rest, as
    fast and slow: (launches, delays), and the slow end's vctrl as slow_level.

    The slow end is vctrl = 0 wherever the line passes a clock there. Where it does not (the wire
    loads doubled), it is the lowest level that passes one, found by slow_floor.
    """
    vdd = setup.vdd
    name = f"dll_range_band{band}"
    levels = {"fast": float(vdd), "slow": 0.0}
    found, failures = line_launches(setup, name, list(levels.values()), RANGE_PERIODS, band)
    if levels["fast"] not in found:
        raise measure.MeasureError(f"the line at the fast end gave no delay: {failures[levels['fast']]}")
    ends = {"fast": found[levels["fast"]], "slow_level": 0.0}
    if 0.0 in found:
        return {**ends, "slow": found[0.0]}
    level, launches = slow_floor(setup, name, band, failures[0.0])
    return {**ends, "slow": launches, "slow_level": level}


def slow_floor(setup, name, band=0, reason=""):
    """The lowest vctrl at which the line passes a clock to ck8, and its launches there: the lowest of
    FLOOR_LEVELS whose copy gives a delay, then the lowest of a FLOOR_STEP grid below it."""
    found, _ = line_launches(setup, f"{name}_floor_coarse", FLOOR_LEVELS, FLOOR_PERIODS, band)
    if not found:
        raise measure.MeasureError(f"the line at the slow end gave no delay ({reason}), nor at any level up to "
                                   f"{FLOOR_LEVELS[-1]:.2f} V")
    lowest = min(found)
    below = max([0.0] + [level for level in FLOOR_LEVELS if level < lowest])
    grid = [float(level) for level in np.round(np.arange(below + FLOOR_STEP, lowest - FLOOR_STEP / 2, FLOOR_STEP), 6)]
    if grid:
        fine, _ = line_launches(setup, f"{name}_floor_fine", grid, FLOOR_PERIODS, band)
        if fine:
            lowest = min(fine)
            return lowest, fine[lowest]
    return lowest, found[lowest]


def range_cpu(setup, band=0):
    """CPU seconds of the range's runs in the band, the slow end's search included."""
    name = f"dll_range_band{band}"
    return sum(seconds for run, seconds in getattr(setup, "cpu", {}).items()
               if run == name or run.startswith(name + "_floor"))


def delay_range(setup, band=0):
    """Line delay D at vctrl = vdd and at the slow end (range_launches), each at its copy's last launch."""
    ends = range_launches(setup, band)
    fast, slow = (float(ends[which][1][-1]) for which in ("fast", "slow"))
    if not fast > 0.2 * period_of(band):
        raise measure.MeasureError(f"the line at the fast end gave D = {fast * 1e12:.0f} ps")
    return fast, slow


def lock_point(delays, period=PERIOD):
    """vctrl where D = period, dD/dvctrl there (s/V) and the width of the bracket, from the two
    nearest levels either side.

    1/D is taken as straight between them, because the degenerated control device makes the line's
    current nearly linear in vctrl above threshold.
    """
    points = sorted((float(level), float(delay)) for level, delay in dict(delays).items())
    if len(points) < 2:
        raise measure.MeasureError("a lock point needs the delay at two levels or more")
    if not all(np.isfinite(level) and np.isfinite(delay) and delay > 0 for level, delay in points):
        raise measure.MeasureError("a delay that is not a positive number")
    pairs = list(zip(points, points[1:]))
    falling = [(low, high) for low, high in pairs if low[1] >= period > high[1]]
    rising = [(low, high) for low, high in pairs if low[1] < period <= high[1]]
    if not falling and not rising:
        raise measure.MeasureError(f"no two levels bracket D = {period * 1e12:.0f} ps "
                                   f"({', '.join(f'{level:.3f} V: {delay * 1e12:.0f} ps' for level, delay in points)})")
    if len(falling) + len(rising) > 1:
        raise measure.MeasureError("D crosses the period more than once: the line is not monotonic in vctrl")
    if rising:
        raise measure.MeasureError("the delay does not fall as vctrl rises")
    (low, slow), (high, fast) = falling[0]
    slope = (1 / fast - 1 / slow) / (high - low)
    return low + (1 / period - 1 / slow) / slope, -period ** 2 * slope, high - low


def open_loop_point(setup, band=0):
    """vctrl at which the line alone gives D = T, from a coarse run of line copies and a fine pair
    either side of its estimate. Returns vctrl, the delays by level and the CPU seconds."""
    period = period_of(band)
    coarse_periods, fine_periods = OPEN_LOOP_PERIODS
    name = "dll_open_loop" + ("_band1" if band else "")
    # A copy far beyond T at the low end can give no ck8 edge in the coarse run, and only the copies
    # either side of the crossing are needed.
    coarse, failures = line_delays(setup, name + "_coarse", OPEN_LOOP_LEVELS, coarse_periods, band)
    try:
        estimate = lock_point(coarse, period)[0]
    except measure.MeasureError as error:
        lost = "; ".join(f"{level:.3f} V: {reason}" for level, reason in failures.items())
        raise measure.MeasureError(f"{error}{' (no delay at ' + lost + ')' if lost else ''}") from None
    fine, _ = line_delays(setup, name + "_fine", (estimate - OPEN_LOOP_STEP, estimate + OPEN_LOOP_STEP),
                          fine_periods, band)
    # the coarse copies read an earlier launch, so they serve only where the pair misses the crossing
    try:
        vctrl = lock_point(fine, period)[0]
    except measure.MeasureError:
        vctrl = lock_point({**coarse, **fine}, period)[0]
    cpu = sum(getattr(setup, "cpu", {}).get(f"{name}_{part}", 0.0) for part in ("coarse", "fine"))
    return {"vctrl": vctrl, "estimate": estimate, "coarse": coarse, "fine": fine, "cpu_s": cpu}


def hold_droop(setup, vctrl):
    """Drift of vctrl with the pump held, in V/s (upward positive): the pump's leakage at vctrl over the
    capacitance of its vctrl node, from an operating point and a 1 MHz small-signal run."""
    vdd = setup.vdd
    lines = ["vdd_dll vdd_dll 0 {vdd}", "vdd_core vdd_core 0 {vdd}", "iref vdd_core iref 20u",
             "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias",
             "xrxload in_rx in_rx 0 0 nfet nfin=2", "xdllload in_dll in_dll 0 0 nfet nfin=8",
             "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp",
             "vup up_src 0 0", "rup up_src up 100", "vdn dn_src 0 0", "rdn dn_src dn 100",
             f"vhold hold_src 0 {vdd}", "rhold hold_src hold 100",
             "vpreset preset_src 0 0", "rpreset preset_src preset 100",
             f"vforce force 0 dc {vctrl:.5f} ac 1", "vsense force vctrl 0",
             ".control", "op", "let leak = i(vsense)", "print leak",
             "ac lin 1 1meg 1meg", "let capacitance = imag(i(vsense)) / (2 * pi * 1e6)", "print capacitance",
             ".endc"]
    log = setup.run("dll_hold", "\n".join(lines))
    found = bench_common.measured(log, ["leak", "capacitance"])
    if not found["capacitance"] > 0:
        raise measure.MeasureError(f"the vctrl node shows a capacitance of {found['capacitance']:.3g} F")
    # i(vsense) flows into vctrl from the forcing source, so a positive leak would pull a free vctrl down
    return -found["leak"] / found["capacitance"], found["capacitance"]


def gain_figures(result):
    gains = loop_gains(result["errors"], result["error_end"])
    return {"min": float(gains.min()), "max": float(gains.max()), "median": float(np.median(gains)),
            "count": int(gains.size)}


def model_parameters(setup, bands=(0, 1), lock=None):
    """The DLL's parameters for the link model at the setup's corner, from lock runs in each band,
    a short run of the line at both ends of vctrl, and the held pump's leakage at the locked vctrl.

    lock, a lock() result made in the same process at this corner, stands for band 0's lock run.
    """
    given = lock
    lock_from_preset = globals()["lock"]
    if given is not None:
        missing = [key for key in ("locked", "period", "errors", "error_end", "vctrl_end", "late_offset")
                   if key not in given]
        if missing or given["period"] != period_of(0):
            raise measure.MeasureError("the lock given is not a band 0 lock() result: "
                                       + (f"it lacks {', '.join(missing)}" if missing else "its period is not band 0's"))
    locks = {band: given if band == 0 and given is not None else lock_from_preset(setup, band) for band in bands}
    for band, result in locks.items():
        if not result["locked"]:
            raise measure.MeasureError(f"the loop neither locked nor settled in band {band} within {LOCK_CAP} cycles")
    if locks[bands[0]]["late_offset"] is None:
        raise measure.MeasureError("late never fell from 1 to 0 on the way to lock")
    ranges = {band: delay_range(setup, band) for band in bands}
    droop, _ = hold_droop(setup, locks[bands[0]]["vctrl_end"])
    slopes = {band: wake_starts(result)[2] for band, result in locks.items()}
    # a lock made by the caller is the caller's cost
    runs = [f"dll_lock{'_band1' if band else ''}" for band in bands if band or given is None]
    cpu = sum(getattr(setup, "cpu", {}).get(name, 0.0) for name in runs + ["dll_hold"])
    cpu += sum(range_cpu(setup, band) for band in bands)
    pick = lambda function: [function(band) for band in bands]
    return {"dll_loop_gain": pick(lambda band: gain_figures(locks[band])["median"]),
            "dll_static_error_ps": pick(lambda band: locks[band]["error_end"] * 1e12),
            "dll_phase_error_ps": [0.0] + [float(value) * 1e12 for value in locks[bands[0]]["phase_errors"][:7]],
            "dll_ck0_offset_ps": locks[bands[0]]["ck0_offset"] * 1e12,
            "dll_delay_min_ps": pick(lambda band: ranges[band][0] * 1e12),
            "dll_delay_max_ps": pick(lambda band: ranges[band][1] * 1e12),
            "dll_line_gain_ps_per_mv": pick(lambda band: slopes[band] * 1e9),
            "dll_hold_droop_mv_per_us": droop * 1e-3,
            "dll_late_offset_ps": locks[bands[0]]["late_offset"] * 1e12,
            "cpu_s": cpu}


def figures(locked, wakes=None, prefix="dll"):
    """The figures of a lock from preset and of the wake runs, as name: value."""
    never = lambda value: 999 if value is None else value
    found = {f"{prefix}_lock_cycles": never(locked["lock_cycles"]),
             f"{prefix}_locked_within_window": int(bool(locked.get("within_window", locked["locked"]))),
             f"{prefix}_settled": int(bool(locked.get("settled", locked["locked"]))),
             f"{prefix}_settled_cycles": never(locked.get("settled_cycles")),
             f"{prefix}_stop_cycles": never(locked.get("stop_cycles")),
             f"{prefix}_lock_error_ps": locked["error_end"] * 1e12,
             f"{prefix}_vctrl_lock_v": locked["vctrl_end"],
             f"{prefix}_settle_preset_cycles": never(locked["settle"]),
             f"{prefix}_late_fall_cycles": never(locked["late_cycles"]),
             f"{prefix}_late_offset_ps": 999 if locked["late_offset"] is None else locked["late_offset"] * 1e12}
    # a path with too few cycles to read a gain from keeps the other figures
    try:
        gains = gain_figures(locked)
    except measure.MeasureError as error:
        print(f"no {prefix} loop gain: {error}", flush=True)
    else:
        found.update({f"{prefix}_gain_min": gains["min"], f"{prefix}_gain_max": gains["max"],
                      f"{prefix}_gain_median": gains["median"]})
    if "phase_errors" in locked:
        for index, value in enumerate(locked["phase_errors"][:7], start=1):
            found[f"{prefix}_phase{index}_error_ps"] = value * 1e12
        found[f"{prefix}_ck0_offset_ps"] = locked["ck0_offset"] * 1e12
    found[f"{prefix}_lock_cpu_s"] = locked["cpu_s"]
    for name, wake in (wakes or {}).items():
        found[f"{prefix}_wake_{name}_start_error_ps"] = wake["errors"][0] * 1e12
        found[f"{prefix}_settle_wake_{name}_cycles"] = never(wake["settle"])
        found[f"{prefix}_wake_{name}_cpu_s"] = wake["cpu_s"]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--band", type=int, choices=(0, 1), default=0)
    parser.add_argument("--no-wake", action="store_true", help="lock from preset only")
    parser.add_argument("--model", action="store_true", help="also the line's range in both bands and the held pump's droop")
    parser.add_argument("--range", action="store_true", help="the line's range in both bands only, with no lock")
    parser.add_argument("--wire-factor", type=float, default=None, help="wire loads of the DLL line and serializer times this, outside signoff")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or f"run/dll_lock_{arguments.corner}",
                               overrides=bench_common.wire_overrides(arguments.wire_factor))
    start = cpu_seconds()
    if arguments.range:
        failed = line_ranges(setup)
        print(f"dll_bench_cpu_s = {cpu_seconds() - start:.1f}")
        if failed:
            sys.exit("dll_lock: " + "; ".join(failed))
        return
    try:
        locked = lock(setup, arguments.band)
        wakes = {}
        if not arguments.no_wake:
            early, late, _ = wake_starts(locked)
            for name, vctrl in (("early", early), ("late", late)):
                wakes[name] = settle(setup, f"dll_wake_{name}" + ("_band1" if arguments.band else ""), vctrl,
                                     arguments.band)
        found = figures(locked, wakes)
        found["dll_line_gain_ps_per_mv"] = wake_starts(locked)[2] * 1e9
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"dll_lock: {error}")
    show(found)

    # the loop's figures stand even where a part of the model's fails, which then fails the command
    failed = []
    if arguments.model:
        for band in (0, 1):
            try:
                fast, slow = delay_range(setup, band)
            except (RuntimeError, measure.MeasureError) as error:
                failed.append(f"the line's range in band {band}: {error}")
                continue
            found = {f"dll_delay_min_band{band}_t": fast / period_of(band), f"dll_delay_max_band{band}_t": slow / period_of(band)}
            if band == arguments.band:
                found.update({"dll_delay_min_ps": fast * 1e12, "dll_delay_max_ps": slow * 1e12})
            show(found)
        try:
            droop, capacitance = hold_droop(setup, locked["vctrl_end"])
            show({"dll_hold_droop_mv_per_us": droop * 1e-3, "dll_vctrl_capacitance_pf": capacitance * 1e12})
        except (RuntimeError, measure.MeasureError) as error:
            failed.append(f"the held pump: {error}")
    print(f"dll_bench_cpu_s = {cpu_seconds() - start:.1f}")
    if failed:
        sys.exit("dll_lock: " + "; ".join(failed))


def line_ranges(setup):
    """Print the line's range in both bands as fractions of the period, with the first launch from
    rest at the slow end and the count of launches that died before it; return the ngspice failures.
    A band whose range can't be read is left out with its reason."""
    failed = []
    for band in (0, 1):
        period = period_of(band)
        try:
            ends = range_launches(setup, band)
        except RuntimeError as error:
            failed.append(f"the line's range in band {band}: {error}")
            continue
        except measure.MeasureError as error:
            print(f"dll_lock: no range in band {band}: {error}", file=sys.stderr)
            continue
        (_, fast), (launches, slow) = ends["fast"], ends["slow"]
        found = {f"dll_delay_min_band{band}_t": fast[-1] / period, f"dll_delay_max_band{band}_t": slow[-1] / period,
                 f"dll_delay_max_first_band{band}_t": slow[0] / period, f"dll_delay_max_died_band{band}": int(launches[0])}
        if ends.get("slow_level"):
            found[f"dll_delay_max_vctrl_band{band}_v"] = ends["slow_level"]
        show({**found, f"dll_range_band{band}_cpu_s": range_cpu(setup, band)})
    return failed


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
