#!/usr/bin/env python3
"""Input-referred offset of the read slicer over fixed mismatch seeds, at one corner.

Run by hand: python3 benches/slicer_bench.py --corner ss --dir run/slicer/ss
It takes about 3 CPU minutes a corner.
"""

import argparse
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_common  # noqa: E402
import run_deck  # noqa: E402
from lane_common import READ_COMMON  # noqa: E402

SEEDS = tuple(range(1, 31))
SIGMA_ONE_FIN = 10e-3

# both thresholds are bisected together over +-SPAN (over 5 sigma of the offset), and STEPS
# halvings leave a 0.2 mV bracket
SPAN = 25.6e-3
STEPS = 8
RESOLUTION = 0.2e-3
# presetting decisions sit this far outside the span, so they decide their own way at any offset found
PRESET_MARGIN = 5e-3

# one decision a clock period, read after the clock falls, when the next input is applied too
PERIOD = 250e-12
FIRST_EDGE = 100e-12
READ_AFTER = 150e-12
INPUT_EDGE = 20e-12
# trap at 1 ps put the largest offsets of every corner within 0.04 mV of a 0.5 ps gear run, where
# trap at 2 ps was 0.4 mV off for one seed at ff and gear at 1 ps 0.2 mV
MAX_STEP = "1p"
METHOD = "trap"
TIMEOUT = 1800

DEVICE = re.compile(r"^(x\S+)((?:\s+\S+){4}\s+)(nfet|pfet)\b(.*)$", re.I)


class SlicerBenchError(RuntimeError):
    """A run or a log that can't give an offset."""


def inline(path, seen=()):
    """Netlist text with its relative .include lines replaced by the files they name."""
    path = Path(path).resolve()
    if path in seen:
        raise SlicerBenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if match and not Path(match[1]).is_absolute():
            lines.append(inline(path.parent / match[1], (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def slicer_span(lines):
    """First and last line index of the slicer subcircuit."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"(?i)^\s*\.subckt\s+slicer\s", line)), None)
    if start is None:
        raise SlicerBenchError("the netlist holds no .subckt slicer")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"(?i)^\s*\.ends\b", lines[index])), None)
    if end is None:
        raise SlicerBenchError("the slicer subcircuit has no .ends")
    return start, end


def slicer_devices(netlist):
    """(name, fins) of every nfet and pfet in the slicer, in netlist order."""
    lines = netlist.split("\n")
    start, end = slicer_span(lines)
    devices = []
    for line in lines[start + 1:end]:
        match = DEVICE.match(line.split("$")[0].rstrip())
        if match:
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", match[4])
            if not fins:
                raise SlicerBenchError(f"no nfin on {match[1]}")
            devices.append((match[1].lower(), int(fins[1])))
    if not devices:
        raise SlicerBenchError("the slicer subcircuit holds no nfet or pfet")
    return devices


def draw(seed, devices):
    """Threshold shift of every device, drawn in netlist order from numpy's default_rng(seed)."""
    generator = np.random.default_rng(seed)
    return {name: float(generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins))) for name, fins in devices}


def with_shifts(netlist, shifts):
    """The netlist with dvt set on the slicer's devices; a device left out of shifts gets none."""
    lines = netlist.split("\n")
    start, end = slicer_span(lines)
    unknown = set(shifts) - {name for name, _ in slicer_devices(netlist)}
    if unknown:
        raise SlicerBenchError(f"no slicer device named {', '.join(sorted(unknown))}")
    for index in range(start + 1, end):
        match = DEVICE.match(lines[index].split("$")[0].rstrip())
        if match:
            rest = re.sub(r"(?i)\s+dvt\s*=\s*\S+", "", match[4])
            shift = shifts.get(match[1].lower(), 0.0)
            lines[index] = f"{match[1]}{match[2]}{match[3]}{rest} dvt={shift:.6e}"
    return "\n".join(lines)


def pause_times(count):
    """When each decision is read and the next input applied."""
    return [FIRST_EDGE + index * PERIOD + READ_AFTER for index in range(count)]


def schedule(steps=STEPS):
    """Role of each decision: a step presets high, tries the high side, presets low, tries the low side."""
    return ["preset_high", "high", "preset_low", "low"] * steps


def control(vdd, common, steps, span, planted):
    """The ngspice control block: one transient, paused after every decision to read it and set the next input.

    The pins see the bench's trial value less planted, so a planted offset p is found as +p.
    """
    roles = schedule(steps)
    preset = span + PRESET_MARGIN
    pauses = pause_times(len(roles))
    lines = [".control"]
    lines += [f"stop when time = {pause:.6e}" for pause in pauses[:-1]]
    lines += [f"let top_high = {span}", f"let bottom_high = {-span}",
              f"let top_low = {span}", f"let bottom_low = {-span}",
              f"let data_level = {common + (preset - planted) / 2}",
              f"let reference_level = {common - (preset - planted) / 2}",
              f"echo input 0 {preset}",
              f"tran {MAX_STEP} {pauses[-1]:.6e} 0 {MAX_STEP}"]
    for index, role in enumerate(roles):
        if index:
            lines.append("resume")
        lines += ["let last = length(time) - 1", "let level = v(outp)[last]", "let now = time[last]",
                  f"echo decision {index} $&level $&now"]
        if role in ("high", "low"):
            lines += [f"if level > {vdd / 2}", f"let top_{role} = trial_{role}", "else",
                      f"let bottom_{role} = trial_{role}", "end"]
        if index + 1 == len(roles):
            break
        after = roles[index + 1]
        if after == "preset_high":
            lines.append(f"let trial = {preset}")
        elif after == "preset_low":
            lines.append(f"let trial = {-preset}")
        else:
            lines += [f"let trial_{after} = (top_{after} + bottom_{after}) / 2", f"let trial = trial_{after}"]
        at = pauses[index]
        lines += [f"let data_next = {common} + (trial - {planted}) / 2",
                  f"let reference_next = {common} - (trial - {planted}) / 2",
                  f"alter @vdata[pwl] = [ {at:.6e} $&data_level {at + INPUT_EDGE:.6e} $&data_next ]",
                  f"alter @vreference[pwl] = [ {at:.6e} $&reference_level {at + INPUT_EDGE:.6e} $&reference_next ]",
                  "let data_level = data_next", "let reference_level = reference_next",
                  f"echo input {index + 1} $&trial"]
    lines.append(".endc")
    return lines


def deck(header, netlist, vdd, common, steps=STEPS, span=SPAN, planted=0.0):
    preset = span + PRESET_MARGIN
    lines = [header, netlist,
             "vsupply vdd 0 {vdd}",
             f"vclock clksource 0 pulse(0 {{vdd}} {FIRST_EDGE - 10e-12:.4e} 20p 20p 105p {PERIOD:.4e})",
             "rclock clksource clk 100",
             f"vdata datasource 0 pwl(0 {common + (preset - planted) / 2})",
             f"vreference refsource 0 pwl(0 {common - (preset - planted) / 2})",
             "rdata datasource inp 50", "cdata inp 0 200f",
             "rreference refsource inn 50", "creference inn 0 200f",
             "xslicer clk inp inn outp outn vdd 0 slicer",
             # outp drives the data inputs of four capture flops, lumped as one master stage at four
             # times the fins with its clock held transparent; outn is open, as in the lane
             "xcapturepassn outp vdd master 0 nfet nfin=4",
             "xcapturepassp outp 0 master vdd pfet nfin=4",
             "xcaptureinvp masterb master vdd vdd pfet nfin=4",
             "xcaptureinvn masterb master 0 0 nfet nfin=4",
             "xcaptureholdp master vdd holdp vdd pfet nfin=4",
             "xcaptureholdpp holdp masterb vdd vdd pfet nfin=4",
             "xcaptureholdn master 0 holdn 0 nfet nfin=4",
             "xcaptureholdnn holdn masterb 0 0 nfet nfin=4",
             "cmaster master 0 0.6f", "cmasterb masterb 0 0.6f", "choldp holdp 0 0.6f", "choldn holdn 0 0.6f",
             f".option method={METHOD}",
             ".save v(outp)",
             *control(vdd, common, steps, span, planted)]
    return "\n".join(lines)


def parse(log, vdd, steps=STEPS):
    """Thresholds after a high and after a low decision, in volts of trial input, from a run's echo lines."""
    roles = schedule(steps)
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
    inputs = {int(index): float(value) for index, value in re.findall(rf"(?mi)^input (\d+) {number}\s*$", log)}
    levels, times = {}, {}
    for index, level, time in re.findall(rf"(?mi)^decision (\d+) {number} {number}\s*$", log):
        levels[int(index)], times[int(index)] = float(level), float(time)
    missing = [index for index in range(len(roles)) if index not in inputs or index not in levels]
    if missing:
        raise SlicerBenchError(f"the run printed no input or decision for decisions {missing[:5]}")
    for index, pause in enumerate(pause_times(len(roles))):
        if abs(times[index] - pause) > 0.1e-12:
            raise SlicerBenchError(f"decision {index} was read at {times[index] * 1e12:.2f} ps, not at "
                                   f"{pause * 1e12:.2f} ps")
        if abs(levels[index] - vdd / 2) < 0.3 * vdd:
            raise SlicerBenchError(f"decision {index} stood at {levels[index]:.3f} V, between the rails")

    trials = {"high": [], "low": []}
    for index, role in enumerate(roles):
        decided = levels[index] > vdd / 2
        if role == "preset_high" and not decided or role == "preset_low" and decided:
            raise SlicerBenchError(f"presetting decision {index} went the wrong way, so the offset lies "
                                   f"beyond the search span")
        if role in trials:
            trials[role].append((inputs[index], decided))
    return {side: bracket(trials[side]) for side in trials}


def bracket(trials):
    """The threshold between the highest input that decided 0 and the lowest that decided 1."""
    lows = [value for value, decided in trials if not decided]
    highs = [value for value, decided in trials if decided]
    if not lows or not highs:
        raise SlicerBenchError("the trials never decided both ways, so the offset lies beyond the search span")
    below, above = max(lows), min(highs)
    if below >= above:
        raise SlicerBenchError(f"a trial at {below * 1e3:.3f} mV decided 0 and one at {above * 1e3:.3f} mV "
                               f"decided 1")
    if above - below > RESOLUTION + 1e-9:
        raise SlicerBenchError(f"the search left a bracket of {(above - below) * 1e3:.3f} mV")
    return (below + above) / 2


def worst(offsets):
    """Seed and signed offset of the largest magnitude."""
    if not offsets:
        raise SlicerBenchError("no offsets to pick from")
    seed = max(offsets, key=lambda key: abs(offsets[key]))
    return seed, offsets[seed]


def slicer_setup(corner=None, folder=None):
    """A setup holding the slicer alone, or signoff's cells under signoff."""
    corner = corner or "tt"
    return bench_common.Setup(corner, folder or ROOT / "run" / "slicer" / corner, blocks=["slicer"])


def slicer_netlist(setup):
    """The setup's cells as one text, which the seeds edit."""
    return "\n".join(inline(path) for path in setup.netlist_files)


def common_mode(setup):
    return READ_COMMON * setup.vdd


def offset(setup, name, shifts, steps=STEPS, span=SPAN, planted=0.0):
    """Offset and hysteresis in volts of one mismatch draw."""
    text = deck(setup.header, with_shifts(slicer_netlist(setup), shifts), setup.vdd, common_mode(setup), steps, span,
                planted)
    log, setup.cpu[name] = bench_common.run_timed(f"* slicer offset, {name} at {setup.corner}\n{text}\n.end\n",
                                                  Path(setup.folder).resolve() / name, name, TIMEOUT, run_deck.OPTRAN)
    found = parse(log, setup.vdd, steps)
    return (found["high"] + found["low"]) / 2, found["high"] - found["low"]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder, run/slicer/CORNER if not given")
    arguments = parser.parse_args()
    started = clock.process_time()

    try:
        setup = slicer_setup(arguments.corner, arguments.dir)
        devices = slicer_devices(slicer_netlist(setup))
        offsets, hysteresis = {}, {}
        for seed in SEEDS:
            # a seed whose offset can't be found is left out, and the count of seeds shows it
            try:
                offsets[seed], hysteresis[seed] = offset(setup, f"seed_{seed:02d}", draw(seed, devices))
            except SlicerBenchError as error:
                print(f"slicer_bench: seed {seed}: {error}", file=sys.stderr)
    except (SlicerBenchError, RuntimeError, OSError) as error:
        print(f"slicer_bench: {error}", file=sys.stderr)
        return 1

    print(f"{'seed':>4} {'offset_mv':>10} {'hysteresis_mv':>14} {'cpu_s':>6}")
    for seed in offsets:
        print(f"{seed:>4} {offsets[seed] * 1e3:>10.2f} {hysteresis[seed] * 1e3:>14.2f} "
              f"{setup.cpu[f'seed_{seed:02d}']:>6.1f}")
    cpu = sum(setup.cpu.values()) + clock.process_time() - started
    if offsets:
        values = np.array(list(offsets.values()))
        seed, value = worst(offsets)
        print(f"offset_worst_mv = {abs(value) * 1e3:.3f}")
        print(f"offset_worst_signed_mv = {value * 1e3:.3f}")
        print(f"offset_worst_seed = {seed}")
        print(f"offset_mean_mv = {values.mean() * 1e3:.3f}")
        if values.size > 1:
            print(f"offset_sigma_mv = {values.std(ddof=1) * 1e3:.3f}")
    print(f"seeds = {len(offsets)}")
    print(f"common_mode_v = {common_mode(setup):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
