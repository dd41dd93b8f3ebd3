#!/usr/bin/env python3
"""Run the gearbox's cell netlist in ngspice with a few words each way and check what comes out."""

import argparse
import bisect
import dataclasses
import random
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

PERIOD = 1e-9
FIRST_EDGE = 0.5e-9
EDGE = 20e-12
LAUNCH = 50e-12
WINDOW = (600e-12, 950e-12)
RX_SETTLED = 300e-12
CLOCK_OHMS = 100
DATA_OHMS = 200
LOAD = "1f"
SEED = 11
PORTS = (["ser_clk", "word_clk", "rst_n", "dqs_en"] + [f"tx_word{i}" for i in range(16)]
         + [f"rx_byte{i}" for i in range(8)] + [f"tx_byte{i}" for i in range(8)]
         + [f"dqs_byte{i}" for i in range(8)] + [f"rx_word{i}" for i in range(16)])
OUTPUTS = PORTS[28:]


def edge(index):
    """50% point of ser_clk rising edge number index; the even ones are word_clk edges too."""
    return FIRST_EDGE + index * PERIOD


def source(name, node, changes):
    """A logic level through the data source resistor, each change centred on its time."""
    points, level = ["0 0"], 0
    for time, value in changes:
        if time <= EDGE:
            points = [f"0 {{{value}*vdd}}"]
        elif value != level:
            points.append(f"{time - EDGE / 2:.5e} {{{level}*vdd}} {time + EDGE / 2:.5e} {{{value}*vdd}}")
        level = value
    return [f"v{name} {node}_drive 0 pwl({' '.join(points)})", f"r{name} {node}_drive {node} {DATA_OHMS}"]


@dataclasses.dataclass
class Stimulus:
    """Word j follows word edge j + 1, and byte k leaves the deserializer in ser_clk period k."""
    parked: int
    words: list
    strobes: list
    rx_bytes: list
    rx_changes: list
    release: float = edge(1) + 300e-12

    @property
    def stop(self):
        return edge(2 * len(self.words) + 2) + RX_SETTLED + 100e-12

    def launches(self):
        return [edge(2 * index + 2) + LAUNCH for index in range(len(self.words))]

    def word_changes(self):
        return [(0.0, self.parked)] + list(zip(self.launches(), self.words))

    def strobe_changes(self):
        return [(0.0, 1)] + [(time, int(strobe)) for time, strobe in zip(self.launches(), self.strobes)]


def stimulus(count, seed=SEED):
    """A word and dqs_en are already up in reset, where the write side must hold zeros. Bytes
    change at the earliest ck0 time for the first half of the run and at the latest ck4 time after it."""
    rng = random.Random(seed)
    parked = rng.getrandbits(16)
    words = [rng.getrandbits(16) for _ in range(count)]
    periods = 2 * count + 4
    rx_bytes = [rng.getrandbits(8) for _ in range(periods)]
    rx_changes = [edge(index) + (70e-12 if index < periods // 2 else 600e-12) for index in range(periods)]
    return Stimulus(parked, words, [index % 2 == 0 for index in range(count)], rx_bytes, rx_changes)


def deck(plan):
    lines = [f".include {ROOT / 'build/gearbox/gearbox.sp'}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", ""]

    # clocks
    lines.append(f"vser ser_drive 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                 f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
    lines.append(f"rser ser_drive ser_clk {CLOCK_OHMS}")
    lines.append(f"vword word_drive 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                 f"{PERIOD - EDGE:.4e} {2 * PERIOD:.4e})")
    lines.append(f"rword word_drive word_clk {CLOCK_OHMS}")
    lines += source("rst", "rst_n", [(plan.release, 1)])

    # write side
    for bit in range(16):
        lines += source(f"tx{bit}", f"tx_word{bit}", [(time, word >> bit & 1) for time, word in plan.word_changes()])
    lines += source("dqs", "dqs_en", plan.strobe_changes())

    # read side
    for bit in range(8):
        lines += source(f"rx{bit}", f"rx_byte{bit}",
                        [(time, byte >> bit & 1) for time, byte in zip(plan.rx_changes, plan.rx_bytes)])

    lines += ["", f"xgearbox {' '.join(PORTS)} vdd vss gearbox", ""]

    # next stages: serializer byte registers and controller flops
    lines += [f"cl_{name} {name} vss {LOAD}" for name in OUTPUTS]

    # klu halves the run time on the extracted cells
    lines += ["", ".options klu", f".tran 1p {plan.stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata gearbox_waves.txt " + " ".join(f"v({name})" for name in ["ser_clk", "word_clk"] + OUTPUTS),
              ".endc"]
    return "\n".join(lines) + "\n"


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    rows = [row for row in Path(path).read_text().split("\n") if row.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path} holds no waveforms")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in rows[0].split()]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        values = row.split()
        if len(values) != len(names):
            raise ValueError(f"{path}, line {number}: {len(values)} values for {len(names)} columns")
        for name, value in zip(names, values):
            columns[name].append(float(value))
    return columns


def level_at(times, values, time, vdd):
    """Logic level at a time, or None while the node sits between 20% and 80% of vdd."""
    value = values[min(bisect.bisect_left(times, time), len(times) - 1)]
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def crossings(times, values, threshold):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before - threshold) * (after - threshold) < 0:
            found.append(times[index - 1] + (threshold - before) / (after - before) * (times[index] - times[index - 1]))
    return found


def check(waves, vdd, plan):
    """Errors found in the waveforms, and the latest output edges after their clock edge."""
    missing = [name for name in ["time", *OUTPUTS] if name not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    times = waves["time"]
    if not times or times[-1] < plan.stop * 0.999:
        raise ValueError(f"the waveforms end at {times[-1] if times else 0:.3e} s, before {plan.stop:.3e} s")

    def value(prefix, width, time):
        bits = [level_at(times, waves[f"{prefix}{bit}"], time, vdd) for bit in range(width)]
        return None if None in bits else sum(bit << index for index, bit in enumerate(bits))

    errors = []

    def expect(prefix, width, time, wanted):
        got = value(prefix, width, time)
        if got != wanted:
            shown = "unknown" if got is None else f"{got:#06x}"
            errors.append(f"{prefix} at {time * 1e9:.3f} ns is {shown}, not {wanted:#06x}")

    # write side: zeros in reset, the parked word's high byte after it, then word by word
    for offset in WINDOW:
        expect("tx_byte", 8, edge(0) + offset, 0)
        expect("dqs_byte", 8, edge(0) + offset, 0)
        expect("tx_byte", 8, edge(1) + offset, plan.parked >> 8)
        expect("dqs_byte", 8, edge(1) + offset, 0x55)
    for index, (word, strobe) in enumerate(zip(plan.words, plan.strobes)):
        for half, wanted in enumerate((word & 0xFF, word >> 8)):
            for offset in WINDOW:
                expect("tx_byte", 8, edge(2 * index + 2 + half) + offset, wanted)
                expect("dqs_byte", 8, edge(2 * index + 2 + half) + offset, 0x55 if strobe else 0)
    tx_delays = []
    for name in OUTPUTS[:16]:
        for time in crossings(times, waves[name], vdd / 2):
            delay = (time - FIRST_EDGE) % PERIOD
            if time > edge(2):
                tx_delays.append(delay)
            if WINDOW[0] <= delay <= WINDOW[1]:
                errors.append(f"{name} moves at {time * 1e9:.3f} ns, inside the capture window")

    # read side: the word after word edge n holds bytes 2n - 2 (low) and 2n - 1
    rx_bytes = plan.rx_bytes
    for number in range(2, len(plan.words) + 2):
        expect("rx_word", 16, edge(2 * number) + RX_SETTLED, rx_bytes[2 * number - 1] << 8 | rx_bytes[2 * number - 2])
    rx_delays = []
    for name in OUTPUTS[16:]:
        for time in crossings(times, waves[name], vdd / 2):
            delay = (time - FIRST_EDGE) % (2 * PERIOD)
            if time > edge(2):
                rx_delays.append(delay)
                if delay > RX_SETTLED:
                    errors.append(f"{name} moves at {time * 1e9:.3f} ns, {delay * 1e12:.0f} ps after word_clk rose")
    return errors, max(tx_delays, default=0.0), max(rx_delays, default=0.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "run/gearbox/netlist"))
    parser.add_argument("--words", type=int, default=3)
    arguments = parser.parse_args()

    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)

    plan = stimulus(arguments.words)
    title = f"gearbox cell netlist, {arguments.words} words each way\n"
    text = title + run_deck.header(arguments.corner) + deck(plan) + ".end\n"
    waves_path = folder / "gearbox_waves.txt"
    waves_path.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run_deck.run(text, folder, "gearbox_" + arguments.corner)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        errors, tx_latest, rx_latest = check(read_waves(waves_path), run_deck.corner(arguments.corner)["vdd"], plan)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"check_netlist: {error}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    print(f"corner = {arguments.corner}")
    print(f"words_each_way = {arguments.words}")
    print(f"simulated_ns = {plan.stop * 1e9:.2f}")
    print(f"tx_latest_edge_ps = {tx_latest * 1e12:.1f}")
    print(f"rx_latest_edge_ps = {rx_latest * 1e12:.1f}")
    print(f"errors = {len(errors)}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    for error in errors[:20]:
        print("  " + error)
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
