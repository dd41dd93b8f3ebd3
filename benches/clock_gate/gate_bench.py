#!/usr/bin/env python3
"""Block bench of the ser_clk gate: the enable toggled at several phases of the clock.

The enable falls and rises at each phase in PHASES after a clock rise, holding each level for
HOLD_CYCLES, and every gated pulse is checked against the clock edge that should start it. A
phase closer than SETUP_CLEARANCE before the next rise is outside what the logic can produce (its
clk_en changes just after a word_clk edge, which is a ser_clk rise) and is not driven.

CPU budget: 60 CPU s at any corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench_common  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
CLOCK_START = 0.2e-9
EDGE = 20e-12
PHASES = (0.05, 0.1, 0.25, 0.45, 0.55, 0.75, 0.9)
HOLD_CYCLES = 2
FIRST_CHANGE = 3
SETUP_CLEARANCE = 0.08
# a pulse of the gated clock must be wider than this share of the period
WIDTH_LIMIT = 0.45
# ten gearbox flops with a 2 + 2 clock inverter each, and the line's splitter input
GEARBOX_FLOPS = 10


def include_line(setup):
    """The gate's own include, unless the setup's cells already hold it."""
    text = setup.netlist
    if setup.signoff:
        path = Path(text.split('"')[1])
        text = path.read_text() if path.exists() else ""
    if ".subckt clock_gate" in text.lower():
        return []
    return [f'.include "{ROOT / "circuits" / "clock_gate.sp"}"']


def gearbox_loads(node, supply):
    """The gearbox's ser_clk flops on node, a 2 + 2 clock inverter each."""
    lines = []
    for index in range(GEARBOX_FLOPS):
        lines += [f"xflopload{index}p {node}_flop{index} {node} {supply} {supply} pfet nfin=2",
                  f"xflopload{index}n {node}_flop{index} {node} 0 0 nfet nfin=2"]
    return lines


def gate_loads(node, supply):
    """What gclk drives in the slice: the DLL line's splitter (a 2 + 2 inverter and its always-on
    pass pair into another) and the gearbox's ser_clk flops."""
    lines = [f"xsplitload_p {node}_split {node} {supply} {supply} pfet nfin=2",
             f"xsplitload_n {node}_split {node} 0 0 nfet nfin=2",
             f"xpassload_n {node} {supply} {node}_pass 0 nfet nfin=2",
             f"xpassload_p {node} 0 {node}_pass {supply} pfet nfin=2",
             f"xpassload_inv_p {node}_passout {node}_pass {supply} {supply} pfet nfin=2",
             f"xpassload_inv_n {node}_passout {node}_pass 0 0 nfet nfin=2"]
    return lines + gearbox_loads(node, supply)


def enable_schedule(phases=PHASES, hold=HOLD_CYCLES, first=FIRST_CHANGE, period=PERIOD):
    """Midpoints and levels of the enable's changes: for each phase a fall, then a rise hold cycles
    later, each that phase of a period after a clock rise. The enable starts high."""
    changes = []
    cycle = first
    for phase in phases:
        if not 0 < phase < 1 - SETUP_CLEARANCE:
            raise measure.MeasureError(f"a phase of {phase} is outside the gate's use")
        for level in (0, 1):
            changes.append((CLOCK_START + EDGE / 2 + (cycle + phase) * period, level))
            cycle += hold
    return changes, cycle + hold


def expected_passes(changes, count, period=PERIOD):
    """Whether each of the first count clock rises should pass, from the enable's level at that rise."""
    rises = CLOCK_START + EDGE / 2 + period * np.arange(count)
    level = np.ones(count, dtype=bool)
    for time, value in changes:
        level[rises > time] = bool(value)
    return level


def gated_pulses(time, clk, gclk, vdd, expected):
    """Pulses of the gated clock against the clock rises that should start them.

    expected holds one flag for every clock rise in the record, in order. A passing rise owns the
    gclk pulse that rises in the first half period after it; every other gclk pulse is extra. The
    peak is the highest gclk level over the periods whose rise is gated. Returns widths, delays (clock
    rise to gclk rise), missing, extra and peak.
    """
    expected = np.asarray(expected, dtype=bool)
    level = vdd / 2
    clock, direction = measure.crossings(time, clk, level)
    rises = clock[direction > 0]
    if rises.size < 2:
        raise measure.MeasureError("the clock rose fewer than twice")
    if rises.size != expected.size:
        raise measure.MeasureError(f"{rises.size} clock rises against {expected.size} expected flags")
    if not np.any(expected):
        raise measure.MeasureError("no clock rise is meant to pass")
    period = float(np.median(np.diff(rises)))
    gated, direction = measure.crossings(time, gclk, level)
    if gated.size and direction[0] < 0:
        gated, direction = gated[1:], direction[1:]
    starts = gated[direction > 0]
    ends = gated[direction < 0]
    starts = starts[:ends.size]
    widths, delays, extra = [], [], 0
    owned = np.zeros(expected.size, dtype=bool)
    for start, end in zip(starts, ends):
        widths.append(end - start)
        index = int(np.searchsorted(rises, start)) - 1
        if index >= 0 and expected[index] and not owned[index] and start - rises[index] < period / 2:
            owned[index] = True
            delays.append(start - rises[index])
        else:
            extra += 1
    # a rise whose period runs past the record can't be judged
    judged = rises + period <= time[-1]
    missing = int(np.count_nonzero(expected & judged & ~owned))
    peak = 0.0
    for rise in rises[~expected & judged]:
        window = (time >= rise) & (time < rise + period)
        if np.any(window):
            peak = max(peak, float(np.max(gclk[window])))
    if not widths:
        raise measure.MeasureError("the gated clock never pulsed")
    return np.array(widths), np.array(delays), missing, extra, peak


def deck(setup, changes, cycles):
    vdd = setup.vdd
    enable = [(0.0, vdd)]
    for time, level in changes:
        enable += [(time - EDGE / 2, enable[-1][1]), (time + EDGE / 2, vdd * level)]
    stop = CLOCK_START + cycles * PERIOD
    lines = include_line(setup)
    lines += ["vdd_gate vdd_gate 0 {vdd}", "vdd_load vdd_load 0 {vdd}",
              f"vclk clk_src 0 pulse(0 {vdd} {CLOCK_START:.4e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
              "rclk clk_src clk 100",
              f"ven en_src 0 {bench_common.pwl(enable)}", "ren en_src en 100",
              "xgate clk en gclk vdd_gate 0 clock_gate"]
    lines += gate_loads("gclk", "vdd_load")
    vectors = ["v(clk)", "v(gclk)"]
    lines += [".save " + " ".join(vectors), f".tran 1p {stop:.4e} 0 {bench_common.MAX_STEP}", ".control", "run",
              *bench_common.wrdata("clock_gate.txt", vectors), ".endc"]
    return "\n".join(lines), vectors


def measure_gate(setup):
    changes, cycles = enable_schedule()
    text, vectors = deck(setup, changes, cycles)
    setup.run("clock_gate", text)
    columns = bench_common.read_columns(setup.folder / "clock_gate" / "clock_gate.txt", vectors)
    clock, direction = measure.crossings(columns["time"], columns["v(clk)"], setup.vdd / 2)
    expected = expected_passes(changes, int(np.count_nonzero(direction > 0)))
    widths, delays, missing, extra, peak = gated_pulses(columns["time"], columns["v(clk)"], columns["v(gclk)"],
                                                        setup.vdd, expected)
    return {"clock_gate_min_width_t": float(widths.min() / PERIOD),
            "clock_gate_max_width_t": float(widths.max() / PERIOD),
            "clock_gate_pulses": int(widths.size),
            "clock_gate_expected_pulses": int(np.count_nonzero(expected)),
            "clock_gate_missing": missing,
            "clock_gate_extra": extra,
            "clock_gate_gated_peak_v": peak,
            "clock_gate_delay_ps": float(np.mean(delays) * 1e12) if delays.size else 999.0,
            "clock_gate_cpu_s": setup.cpu["clock_gate"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--dir", default=None)
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or ROOT / "run" / f"clock_gate_{arguments.corner}")
    try:
        found = measure_gate(setup)
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"clock_gate: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    failed = found["clock_gate_min_width_t"] <= WIDTH_LIMIT or found["clock_gate_missing"] or found["clock_gate_extra"]
    if failed:
        sys.exit(f"clock_gate: a gated pulse of {found['clock_gate_min_width_t']:.3f} T, "
                 f"{found['clock_gate_missing']} missing and {found['clock_gate_extra']} extra")


if __name__ == "__main__":
    main()
