#!/usr/bin/env python3
"""Run the gearbox's cell netlist in ngspice with a few words each way and check what comes out.

--band half runs ser_clk at 500 MHz and word_clk at 250 MHz. --behavioural runs the bring-up view
of benches/behavioural instead of the cell netlist. A run is budgeted at 10 CPU minutes.
"""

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
from bench_common import MAX_STEP  # noqa: E402

PERIODS = {"full": 1e-9, "half": 2e-9}
FIRST_EDGE = 0.5e-9
EDGE = 20e-12
LAUNCH = 50e-12
RELEASE = 300e-12
# write bytes must have settled this long after a falling edge of ser_clk
TX_SETTLED = 200e-12
RX_SETTLED = 300e-12
CLOCK_OHMS = 100
DATA_OHMS = 200
LOAD = "1f"
SEED = 11
PORTS = (["ser_clk", "word_clk", "rst_n", "dqs_en"] + [f"tx_word{i}" for i in range(16)]
         + [f"rx_byte{i}" for i in range(8)] + [f"tx_byte{i}" for i in range(8)]
         + [f"dqst_byte{i}" for i in range(8)] + [f"dqsc_byte{i}" for i in range(8)]
         + [f"rx_word{i}" for i in range(16)])
OUTPUTS = PORTS[28:]
WRITE_OUTPUTS = OUTPUTS[:24]
READ_OUTPUTS = OUTPUTS[24:]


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


def strobe_bytes(strobe):
    """DQS_t and DQS_c bytes for a level of dqs_en."""
    return (0x55, 0xAA) if strobe else (0x00, 0xFF)


@dataclasses.dataclass
class Stimulus:
    """Word j is launched after word edge j + 1 and sampled on word edge j + 2; byte k leaves the
    deserializer in ser_clk period k. The parked word stands on tx_word from the start."""
    parked: int
    words: list
    strobes: list
    rx_bytes: list
    rx_changes: list
    period: float = PERIODS["full"]

    def edge(self, index):
        """50% point of ser_clk rising edge number index; the even ones are word_clk edges too."""
        return FIRST_EDGE + index * self.period

    @property
    def release(self):
        return self.edge(1) + RELEASE

    @property
    def stop(self):
        return self.edge(2 * len(self.words) + 4) + 0.45 * self.period

    def launches(self):
        return [self.edge(2 * index + 2) + LAUNCH for index in range(len(self.words))]

    def word_changes(self):
        return [(0.0, self.parked)] + list(zip(self.launches(), self.words))

    def strobe_changes(self):
        return [(0.0, 1)] + [(time, int(strobe)) for time, strobe in zip(self.launches(), self.strobes)]

    def write_bytes(self):
        """{ser_clk rising edge: (tx_byte, dqst_byte, dqsc_byte)} that the serializer's ck6 load
        after that edge must see. Reset clears the bytes until the falling edge after the release."""
        expected = {1: (0x00, *strobe_bytes(False)), 2: (self.parked >> 8, *strobe_bytes(True))}
        for index, (word, strobe) in enumerate(zip([self.parked] + self.words, [True] + self.strobes)):
            expected[2 * index + 3] = (word & 0xFF, *strobe_bytes(strobe))
            expected[2 * index + 4] = (word >> 8, *strobe_bytes(strobe))
        return expected


def stimulus(count, seed=SEED, band="full"):
    """A word and dqs_en are already up in reset, where the write side must hold zeros. Bytes
    change at the earliest ck0 time for the first half of the run and at the latest ck4 time after it."""
    rng = random.Random(seed)
    period = PERIODS[band]
    parked = rng.getrandbits(16)
    words = [rng.getrandbits(16) for _ in range(count)]
    periods = 2 * count + 6
    rx_bytes = [rng.getrandbits(8) for _ in range(periods)]
    rx_changes = [FIRST_EDGE + index * period + (0.07 if index < periods // 2 else 0.6) * period
                  for index in range(periods)]
    return Stimulus(parked, words, [index % 2 == 0 for index in range(count)], rx_bytes, rx_changes, period)


def deck(plan, netlist, klu=True):
    lines = [f".include {netlist}", "", "vdd vdd 0 {vdd}", "vss vss 0 0", ""]
    period = plan.period

    # clocks
    lines.append(f"vser ser_drive 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                 f"{period / 2 - EDGE:.4e} {period:.4e})")
    lines.append(f"rser ser_drive ser_clk {CLOCK_OHMS}")
    lines.append(f"vword word_drive 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
                 f"{period - EDGE:.4e} {2 * period:.4e})")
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

    # klu halves the run time on the cells, but the bring-up view's event-driven parts fail with it
    lines += ["", ".options klu" if klu else "", f".tran 1p {plan.stop:.4e} 0 {MAX_STEP}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run",
              "wrdata gearbox_waves.txt " + " ".join(f"v({name})" for name in ["ser_clk", "word_clk"] + OUTPUTS),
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
    """Interpolated times at which values passes threshold; a point on the threshold counts as below."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before > threshold) != (after > threshold):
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
    period = plan.period

    def value(prefix, width, time):
        bits = [level_at(times, waves[f"{prefix}{bit}"], time, vdd) for bit in range(width)]
        return None if None in bits else sum(bit << index for index, bit in enumerate(bits))

    errors = []

    def expect(prefix, width, time, wanted):
        got = value(prefix, width, time)
        if got != wanted:
            shown = "unknown" if got is None else f"{got:#06x}"
            errors.append(f"{prefix} at {time * 1e9:.3f} ns is {shown}, not {wanted:#06x}")

    # write side, a quarter period either side of each rising edge of ser_clk
    for index, wanted in plan.write_bytes().items():
        for offset in (-period / 4, period / 4):
            for prefix, byte in zip(("tx_byte", "dqst_byte", "dqsc_byte"), wanted):
                expect(prefix, 8, plan.edge(index) + offset, byte)
    tx_delays = []
    for name in WRITE_OUTPUTS:
        for time in crossings(times, waves[name], vdd / 2):
            delay = (time - FIRST_EDGE - period / 2) % period
            if time > plan.edge(1):
                tx_delays.append(delay)
                if delay > TX_SETTLED:
                    errors.append(f"{name} moves at {time * 1e9:.3f} ns, "
                                  f"{delay * 1e12:.0f} ps after ser_clk fell")

    if not tx_delays:
        errors.append("no write byte moved")

    # read side: the word after word edge n holds bytes 2n - 2 (low) and 2n - 1
    rx_bytes = plan.rx_bytes
    for number in range(2, len(plan.words) + 2):
        expect("rx_word", 16, plan.edge(2 * number) + RX_SETTLED, rx_bytes[2 * number - 1] << 8 | rx_bytes[2 * number - 2])
    rx_delays = []
    for name in READ_OUTPUTS:
        for time in crossings(times, waves[name], vdd / 2):
            delay = (time - FIRST_EDGE) % (2 * period)
            if time > plan.edge(2):
                rx_delays.append(delay)
                if delay > RX_SETTLED:
                    errors.append(f"{name} moves at {time * 1e9:.3f} ns, {delay * 1e12:.0f} ps after word_clk rose")
    if not rx_delays:
        errors.append("no read word moved")
    return errors, max(tx_delays, default=0.0), max(rx_delays, default=0.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "run/gearbox/netlist"))
    parser.add_argument("--words", type=int, default=3)
    parser.add_argument("--band", choices=sorted(PERIODS), default="full")
    parser.add_argument("--behavioural", action="store_true")
    arguments = parser.parse_args()

    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = ROOT / ("benches/behavioural/gearbox.sp" if arguments.behavioural else "build/gearbox/gearbox.sp")

    plan = stimulus(arguments.words, band=arguments.band)
    title = f"gearbox {'bring-up view' if arguments.behavioural else 'cell netlist'}, {arguments.words} words each way\n"
    text = title + run_deck.header(arguments.corner) + deck(plan, netlist, klu=not arguments.behavioural) + ".end\n"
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
    print(f"ser_clk_period_ns = {plan.period * 1e9:.1f}")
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
