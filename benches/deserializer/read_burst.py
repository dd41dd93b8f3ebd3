#!/usr/bin/env python3
"""Deserializer on a read burst: every byte at q, its latency, the internal timing and the energy."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bench_common  # noqa: E402
import measure  # noqa: E402
import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
CIRCUIT = ROOT / "circuits" / "deserializer.sp"
UI = 125e-12
SER = 1e-9
EDGE = 20e-12
SLICER = 60e-12
BURST_BITS = 64

# read sequence at the slice
PARK = 0.3e-9
ENABLE = 0.6e-9
FIRST_EDGE = 0.9e-9
FLOAT = 10.0e-9
FLOAT_EDGE = 100e-12
STOP = 12.5e-9

# slicer decisions on the park edge and the four preamble edges
PARK_SAMPLE = 0
PREAMBLE = (1, 1, 0, 1)

# ck0 rising-edge phases within the 1 ns period
PHASES = {"early": 0.10e-9, "late": 0.75e-9}

# q may change only this long after a byte clock edge
SETTLE = 150e-12

CAPTURE_NODES = [f"v(xdes.x{side}.load{position})" for side in ("even", "odd") for position in range(4)]
CAPTURED = ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"]
RING_NODES = [f"v(xdes.x{side}.ring{position})" for side in ("even", "odd") for position in range(4)]


def strobe_edges():
    return FIRST_EDGE + np.arange(4 + BURST_BITS) * UI


def stimulus(vdd, phase, rd_phase):
    edges = strobe_edges()
    dqs = [(0, vdd), (PARK - EDGE / 2, vdd), (PARK + EDGE / 2, 0)]
    for number, time in enumerate(edges, start=1):
        before, after = (0, vdd) if number % 2 else (vdd, 0)
        dqs += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
    dqs += [(FLOAT, 0), (FLOAT + FLOAT_EDGE, vdd)]
    dqsb = [(time, vdd - value) for time, value in dqs]

    # slicer outputs: edge e decides preamble sample e or burst bit e - 5
    bits = measure.prbs6(BURST_BITS)
    decisions = list(PREAMBLE) + list(bits)
    even = [(0, 0)]
    odd = [(0, 0), (PARK + SLICER - EDGE / 2, 0), (PARK + SLICER + EDGE / 2, vdd * PARK_SAMPLE)]
    for number, time in enumerate(edges, start=1):
        trace = even if number % 2 else odd
        level = vdd * decisions[number - 1]
        trace += [(time + SLICER - EDGE / 2, trace[-1][1]), (time + SLICER + EDGE / 2, level)]

    lines = [f"vdqs dqs_src 0 {bench_common.pwl(dqs)}", "rdqs dqs_src dqs 100",
             f"vdqsb dqsb_src 0 {bench_common.pwl(dqsb)}", "rdqsb dqsb_src dqsb 100",
             f"vse se_src 0 {bench_common.pwl(even)}", "rse se_src se 100",
             f"vso so_src 0 {bench_common.pwl(odd)}", "rso so_src so 100",
             f"vrden rden_src 0 {bench_common.pwl([(0, 0), (ENABLE - EDGE / 2, 0), (ENABLE + EDGE / 2, vdd)])}",
             "rrden rden_src rd_en 100",
             f"vphase phase_src 0 {vdd if rd_phase else 0}", "rphase phase_src rd_phase 100"]
    for name, delay in (("ck0", phase), ("ck4", phase + SER / 2)):
        lines += [f"v{name} {name}_src 0 pulse(0 {vdd} {delay % SER:.4e} {EDGE:.4e} {EDGE:.4e} "
                  f"{SER / 2 - EDGE:.4e} {SER:.4e})", f"r{name} {name}_src {name} 100"]
    return lines, bits


def deck(vdd, phase, rd_phase):
    lines, bits = stimulus(vdd, phase, rd_phase)
    outputs = " ".join(f"q{index}" for index in range(8))
    lines += ["vdes vdd_des 0 {vdd}", "vload vdd_load 0 {vdd}",
              f"xdes se so dqs dqsb rd_en rd_phase ck0 ck4 {outputs} vdd_des 0 deserializer"]

    # gearbox inputs
    for index in range(8):
        lines += [f"xloadp{index} gear{index} q{index} vdd_load vdd_load pfet nfin=2",
                  f"xloadn{index} gear{index} q{index} 0 0 nfet nfin=2",
                  f"cload{index} q{index} 0 0.5f", f"cgear{index} gear{index} 0 0.5f"]

    vectors = ["v(dqs)", "v(dqsb)", "v(se)", "v(so)", "v(ck0)", "v(ck4)", "v(rd_en)"]
    vectors += [f"v(q{index})" for index in range(8)] + [f"v(xdes.h{index})" for index in range(8)]
    vectors += ["v(xdes.move)"] + CAPTURE_NODES + RING_NODES + [f"v(xdes.{name})" for name in CAPTURED]
    vectors += ["i(vdes)", "i(vdqs)", "i(vck0)", "i(vck4)"]
    lines += [f".tran 1p {STOP:.4e} 0 1p", ".control", "run",
              *bench_common.wrdata("burst.txt", vectors), ".endc"]
    return "\n".join(lines), vectors, bits


def rises(time, value, level):
    times, directions = measure.crossings(time, value, level)
    return times[directions > 0]


def falls(time, value, level):
    times, directions = measure.crossings(time, value, level)
    return times[directions < 0]


def analyse(columns, vdd, bits, rd_phase):
    time = columns["time"]
    half = vdd / 2
    edges = measure.crossings(time, columns["v(dqs)"], half)[0]
    edges = edges[(edges > ENABLE) & (edges < FLOAT)]
    if edges.size != 4 + BURST_BITS:
        raise RuntimeError(f"{edges.size} strobe edges after rd_en, {4 + BURST_BITS} expected")
    last_edges = edges[3::8]

    # the bytes expected at q, the discarded one known only in its upper nibble
    expected = [[None] * 4 + list(PREAMBLE)]
    expected += [list(bits[8 * index:8 * index + 8]) for index in range(BURST_BITS // 8)]

    clock = rises(time, columns["v(ck4)" if rd_phase else "v(ck0)"], half)
    clock = clock[clock < STOP - SER]
    levels = np.array([measure.sample(time, columns[f"v(q{bit})"], clock + SER - 20e-12) > half for bit in range(8)]).T
    held = levels.astype(int)

    # q changes only just after a byte clock edge
    for bit in range(8):
        changes = measure.crossings(time, columns[f"v(q{bit})"], half)[0]
        changes = changes[changes > clock[0]]
        since = changes - clock[np.searchsorted(clock, changes) - 1]
        if np.any(since > SETTLE):
            raise RuntimeError(f"q{bit} changes {since.max() * 1e12:.0f} ps after a byte clock edge")

    # find the burst's first byte among the held bytes, then demand the rest in order
    first = [index for index in range(1, len(held)) if list(held[index]) == expected[1]]
    if not first:
        raise RuntimeError("the first burst byte never appears at q")
    start = first[0] - 1
    for number, byte in enumerate(expected):
        if start + number >= len(held):
            raise RuntimeError(f"byte {number} did not reach q before the end of the run")
        got = list(held[start + number])
        if any(want is not None and want != bit for want, bit in zip(byte, got)):
            raise RuntimeError(f"byte {number} at q is {got}, expected {byte}")
    tail = held[start + len(expected):]
    if np.any(tail != held[start + len(expected) - 1]):
        raise RuntimeError("q does not keep the last byte after the burst")
    if clock[-1] < FLOAT + FLOAT_EDGE:
        raise RuntimeError("the run ends before a byte clock edge after the strobe floats high")

    # latency from the last strobe edge of each byte: the move, and q settled
    move = rises(time, columns["v(xdes.move)"], half)
    appear = []
    moved = []
    for number, last in enumerate(last_edges):
        after = move[move > last]
        moved.append(after[0] - last)
        edge = clock[start + number]
        changes = [measure.crossings(time, columns[f"v(q{bit})"], half)[0] for bit in range(8)]
        settled = [times[(times > edge) & (times < edge + SETTLE)] for times in changes]
        settled = np.concatenate(settled)
        appear.append((settled.max() if settled.size else edge) - last)
        if edge < last + moved[-1]:
            raise RuntimeError(f"byte {number} reached q before it was moved")

    # capture clocks and ring steps against their strobe edges (even on dqs rising, odd on falling)
    rising = edges[0::2]
    falling = edges[1::2]
    capture = {}
    for side, strobe in (("even", rising), ("odd", falling)):
        loads = np.sort(np.concatenate([rises(time, columns[f"v(xdes.x{side}.load{position})"], half)
                                        for position in range(4)]))
        ring = np.sort(np.concatenate([rises(time, columns[f"v(xdes.x{side}.ring{position})"], half)
                                       for position in range(4)]))
        ends = np.sort(np.concatenate([falls(time, columns[f"v(xdes.x{side}.load{position})"], half)
                                       for position in range(4)]))
        capture[side] = loads[np.searchsorted(loads, strobe)] - strobe
        capture[side + "_ring"] = ring[np.searchsorted(ring, strobe)] - strobe
        # the load pulse must end before the ring steps on the next edge of this slicer
        capture[side + "_clear"] = ring[np.searchsorted(ring, strobe[1:])] - ends[np.searchsorted(ends, strobe[:-1])]

    # move against the capture flops: odd position 3 settled before it, even position 0 not yet overwritten
    captured = [measure.crossings(time, columns[f"v(xdes.{name})"], half)[0] for name in CAPTURED]
    setup = []
    hold = []
    for last, edge in zip(last_edges, move[np.searchsorted(move, last_edges)]):
        before = np.concatenate([times[(times > last) & (times < edge)] for times in captured])
        if before.size:
            setup.append(edge - before.max())
        overwrite = captured[0][(captured[0] > edge) & (captured[0] < edge + 2 * UI)]
        if overwrite.size:
            hold.append(overwrite[0] - edge)
    if not setup or not hold:
        raise RuntimeError("no capture output changed around a move, so its margins are unknown")

    window = (last_edges[0], last_edges[-1])
    energy = measure.energy(time, vdd, -columns["i(vdes)"], *window) / (len(last_edges) - 1)
    loads = {}
    for name, source in (("dqs", "i(vdqs)"), ("ck0", "i(vck0)"), ("ck4", "i(vck4)")):
        node = "v(dqs)" if name == "dqs" else f"v({name})"
        times = rises(time, columns[node], half)
        start_time = times[times > FIRST_EDGE][0] - 40e-12
        charge = np.trapezoid(-columns[source][(time > start_time) & (time < start_time + 100e-12)],
                              time[(time > start_time) & (time < start_time + 100e-12)])
        loads[name] = charge / vdd

    return {"move_ps": np.array(moved) * 1e12, "appear_ps": np.array(appear) * 1e12,
            "capture_even_ps": capture["even"] * 1e12, "capture_odd_ps": capture["odd"] * 1e12,
            "ring_even_ps": capture["even_ring"] * 1e12, "ring_odd_ps": capture["odd_ring"] * 1e12,
            "clear_even_ps": capture["even_clear"] * 1e12, "clear_odd_ps": capture["odd_clear"] * 1e12,
            "setup_ps": np.array(setup) * 1e12, "hold_ps": np.array(hold) * 1e12, "energy_fj_per_byte": energy * 1e15,
            "load_ff": {name: value * 1e15 for name, value in loads.items()}}


def case(corner, phase_name, rd_phase, reuse=False):
    setup_vdd = float(run_deck.corner(corner)["vdd"])
    body, vectors, bits = deck(setup_vdd, PHASES[phase_name], rd_phase)
    include = f'.include "{CIRCUIT}"'
    text = "\n".join([f"deserializer read burst, {corner}, ck0 {phase_name}, rd_phase {rd_phase}",
                      run_deck.header(corner), include, body, ".end", ""])
    folder = ROOT / "run" / "deserializer" / f"{corner}_{phase_name}_{rd_phase}"
    if not (reuse and (folder / "burst.txt").exists()):
        run_deck.run(text, folder, "burst")
    columns = bench_common.read_columns(folder / "burst.txt", vectors)
    return analyse(columns, setup_vdd, bits, rd_phase)


def report(name, figures):
    print(f"{name}: pass")
    print(f"  move after last strobe edge    {figures['move_ps'].min():6.1f} to {figures['move_ps'].max():6.1f} ps")
    print(f"  q settled after last edge      {figures['appear_ps'].min():6.1f} to {figures['appear_ps'].max():6.1f} ps")
    for side in ("even", "odd"):
        print(f"  {side:4s} capture after its edge  {figures[f'capture_{side}_ps'].min():6.1f} to "
              f"{figures[f'capture_{side}_ps'].max():6.1f} ps, ring steps {figures[f'ring_{side}_ps'].min():5.1f} to "
              f"{figures[f'ring_{side}_ps'].max():5.1f} ps, load ends {figures[f'clear_{side}_ps'].min():5.1f} ps ahead of the next step")
    print(f"  move after last capture change {figures['setup_ps'].min():6.1f} ps, "
          f"before even position 0 changes {figures['hold_ps'].min():6.1f} ps, at least")
    print(f"  energy {figures['energy_fj_per_byte']:.1f} fJ per byte, input charge per rising edge as "
          + ", ".join(f"{name} {value:.2f} fF" for name, value in figures["load_ff"].items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--phase", action="append", default=[], choices=sorted(PHASES))
    parser.add_argument("--rd-phase", action="append", default=[], type=int, choices=(0, 1))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="analyse the waveforms of an earlier run")
    arguments = parser.parse_args()
    cases = [(corner, phase, rd_phase) for corner in arguments.corner or ["tt", "ss", "ff"]
             for phase in arguments.phase or sorted(PHASES) for rd_phase in arguments.rd_phase or [0, 1]]

    def attempt(entry):
        try:
            return entry, case(*entry, reuse=arguments.reuse), None
        except (RuntimeError, measure.MeasureError) as error:
            return entry, None, str(error)

    failures = 0
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
        for (corner, phase, rd_phase), figures, error in pool.map(attempt, cases):
            name = f"{corner} ck0 {phase} rd_phase {rd_phase}"
            if error:
                failures += 1
                print(f"{name}: FAIL {error}")
            else:
                report(name, figures)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
