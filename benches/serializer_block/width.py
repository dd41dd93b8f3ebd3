#!/usr/bin/env python3
"""Width of every serialised bit at the serializer output, from ideal DLL phases, at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import run_deck  # noqa: E402

START = 200e-12
DATA_DELAY = 60e-12
EDGE = 15e-12
DATA_EDGE = 20e-12

# stream on the line, bit 0 of each byte first
LEAD = [0] * 8
PATTERNS = {
    "full": [
        ("0101", [0, 1] * 8),
        ("1010", [1, 0] * 8),
        ("runs", [int(bit) for bit in "11001110001111000001111111111111110110001111111010000000"]),
        ("prbs6", list(measure.prbs6(64))),
    ],
    "short": [
        ("0101", [0, 1] * 4),
        ("1010", [1, 0] * 4),
        ("runs", [int(bit) for bit in "1100111000111111111111010"]),
    ],
}
TAIL = [0] * 8

DECK = """serializer bit widths
.include {netlist}

vbench bench 0 {{vdd}}
vserial serial 0 {{vdd}}

* ideal phases, each through two inverters
{phases}

* byte from the gearbox
{data}

xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 dout serial 0 serializer

* predriver input
xloadp load dout bench bench pfet nfin=6
xloadn load dout 0 0 nfet nfin=6
cload dout 0 0.5f

.tran 1p {stop} 0 1p
.control
set wr_singlescale
run
wrdata {waves} v(dout) i(vserial)
.endc
.end
"""

PHASE = """vphase{i} source{i} 0 pulse(0 {{vdd}} {delay} {edge} {edge} {high} {period})
xphase{i}p1 inner{i} source{i} bench bench pfet nfin=3
xphase{i}n1 inner{i} source{i} 0 0 nfet nfin=3
xphase{i}p2 ck{i} inner{i} bench bench pfet nfin=6
xphase{i}n2 ck{i} inner{i} 0 0 nfet nfin=6"""


def stream(segments):
    bits = LEAD + [bit for _, segment in segments for bit in segment]
    bits += TAIL + [0] * (-len(bits) % 8)
    return np.array(bits, dtype=int)


def data_sources(bits, period):
    """PWL sources, byte n held from DATA_DELAY after the n-th ck0 source edge."""
    lines = []
    bytes_ = bits.reshape(-1, 8)
    for k in range(8):
        points = [(0.0, bytes_[0, k])]
        for n in range(1, len(bytes_)):
            if bytes_[n, k] != bytes_[n - 1, k]:
                change = START + n * period + DATA_DELAY
                points += [(change, bytes_[n - 1, k]), (change + DATA_EDGE, bytes_[n, k])]
        text = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"vdata{k} datasource{k} 0 pwl({text})\nrdata{k} datasource{k} d{k} 200")
    return "\n".join(lines)


def deck(netlist, bits, period, waves):
    ui = period / 8
    phases = "\n".join(PHASE.format(i=i, delay=f"{START + i * ui:.4e}", edge=f"{EDGE:.3e}",
                                    high=f"{period / 2 - EDGE:.4e}", period=f"{period:.4e}") for i in range(8))
    stop = START + (len(bits) // 8 + 1) * period
    return DECK.format(netlist=netlist, phases=phases, data=data_sources(bits, period), stop=f"{stop:.4e}",
                       waves=waves)


def edge_times(time, value, level_low, level_high, centres):
    """20 to 80% time of the edge at each 50% crossing."""
    results = []
    for centre in centres:
        window = (time > centre - 60e-12) & (time < centre + 60e-12)
        low, _ = measure.crossings(time[window], value[window], level_low)
        high, _ = measure.crossings(time[window], value[window], level_high)
        if low.size and high.size:
            results.append(abs(high[np.argmin(abs(high - centre))] - low[np.argmin(abs(low - centre))]))
    return np.array(results)


def analyse(time, volts, amps, bits, segments, period, vdd):
    ui = period / 8
    level = vdd / 2
    first = len(LEAD)
    ideal = START + period + np.arange(len(bits)) * ui  # bit j leaves in the cycle after its byte is held
    times, directions = measure.crossings(time, volts, level)
    if not times.size:
        raise measure.MeasureError("dout never crosses half supply")
    # the registers power up at random, so look for the first one of the pattern only
    first_one = ideal[first + segments[0][1].index(1)]
    latency = times[times > first_one - 20e-12][0] - first_one
    last = first + sum(len(segment) for _, segment in segments)
    start, stop = ideal[first - 1] + latency + ui / 2, ideal[last] + latency + ui / 2
    inside = (times > start) & (times < stop)
    expected = int(np.count_nonzero(bits[first:last + 1] != bits[first - 1:last]))

    errors = measure.run_widths(time, volts, level, bits[first - 1:last + 1], ui, start, stop)
    report = {"latency_ps": latency * 1e12, "crossings": int(np.count_nonzero(inside)), "expected": expected}
    if errors.size == 1 and expected != 2:
        report["worst_ps"] = float(errors[0]) * 1e12
    else:
        # runs are listed in order; give each to the segment where it starts
        edges = np.nonzero(bits[first:last + 1] != bits[first - 1:last])[0] + first
        owner = []
        for index in edges[:-1]:
            offset = index - first
            for name, segment in segments:
                if offset < len(segment):
                    owner.append(name)
                    break
                offset -= len(segment)
        for name, _ in segments:
            picked = [error for error, who in zip(errors, owner) if who == name]
            if picked:
                report[f"{name}_ps"] = measure.worst(picked) * 1e12
        report["worst_ps"] = measure.worst(errors) * 1e12
        rising = times[inside][directions[inside] > 0]
        falling = times[inside][directions[inside] < 0]
        report["rise_ps"] = float(edge_times(time, volts, 0.2 * vdd, 0.8 * vdd, rising).max()) * 1e12
        report["fall_ps"] = float(edge_times(time, volts, 0.2 * vdd, 0.8 * vdd, falling).max()) * 1e12
    report["worst_pct_ui"] = abs(report["worst_ps"]) / (ui * 1e12) * 100

    # deepest notch inside a run, a glitch too small to cross half supply
    notch = 0.0
    for index in range(first, last):
        window = (time > ideal[index] + latency + ui / 4) & (time < ideal[index] + latency + 3 * ui / 4)
        if bits[index]:
            notch = max(notch, vdd - volts[window].min())
        else:
            notch = max(notch, volts[window].max())
    report["notch_mv"] = notch * 1e3

    # supply current over the last segment
    offset = first + sum(len(segment) for _, segment in segments[:-1])
    begin = ideal[offset]
    end = begin + len(segments[-1][1]) * ui
    joules = measure.energy(time, vdd, -amps, begin, end)
    report["current_ua"] = joules / vdd / (end - begin) * 1e6
    report["energy_pj_bit"] = joules / len(segments[-1][1]) * 1e12
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "run" / "serializer" / "width"))
    parser.add_argument("--netlist", default=str(ROOT / "circuits" / "serializer.sp"))
    parser.add_argument("--pattern", default="full", choices=sorted(PATTERNS))
    parser.add_argument("--period", type=float, default=1e-9, help="ck period, 1 ns at 8 Gb/s")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the corner's own")
    arguments = parser.parse_args()

    folder = Path(arguments.dir) / arguments.corner
    overrides = dict(item.split("=", 1) for item in arguments.param)
    segments = PATTERNS[arguments.pattern]
    bits = stream(segments)
    text = deck(Path(arguments.netlist).resolve(), bits, arguments.period, "waves.txt")
    text = text.replace("\n", "\n" + run_deck.header(arguments.corner, overrides), 1)
    run_deck.run(text, folder, "width")

    data = np.loadtxt(folder / "waves.txt")
    vdd = float(overrides.get("vdd", run_deck.corner(arguments.corner)["vdd"]))
    report = analyse(data[:, 0], data[:, 1], data[:, 2], bits, segments, arguments.period, vdd)
    for name, value in report.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
