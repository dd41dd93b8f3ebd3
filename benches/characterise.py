#!/usr/bin/env python3
"""The link model's parameters at one corner, from short block runs.

Run by hand: python3 benches/characterise.py --corner ss --out run/characterise/model_ss.json
"""

import argparse
import re
import sys
import threading
from concurrent.futures import Future, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import measure  # noqa: E402
import pad_measure  # noqa: E402
import run_deck  # noqa: E402
import serializer_bench  # noqa: E402
import strobe_path  # noqa: E402
from lane_common import READ_COMMON  # noqa: E402
from model.params import FIELDS, load_params, save_params, validate  # noqa: E402

PS = 1e-12

# slicer runs: one decision every clock period, the clock rising through vdd/2 at CLOCK_EDGE into it
CLOCK_PERIOD = 250e-12
CLOCK_EDGE = 100e-12
# the decision is read this long into the period, just before the next rising edge
READ_AT = 330e-12
# offset sweep at the read common mode
OFFSET_SPAN = 1.5e-3
OFFSET_STEP = 0.25e-3
# presetting decisions before each offset trial, also the input of the resolution time
PRESET = 5e-3
# largest step of the slicer runs: at tt, 0.5 ps gave the same decisions and a resolution time 0.01 ps
# apart, for almost four times the CPU
MAX_STEP = "1p"
# aperture: a step of +-STEP_SIZE at a swept time against the clock, under three biases
STEP_SIZE = 20e-3
STEP_TIMES = np.arange(-12e-12, 28.1e-12, 1e-12)
FRACTIONS = (0.1, 0.5, 0.9)

# deserializer run: a short read burst at the slice, as in its block bench
UI = 125e-12
DES_PARK = 0.3e-9
DES_ENABLE = 0.6e-9
DES_FIRST = 0.9e-9
DES_BITS = 16
DES_SLICER = 60e-12
DES_EDGE = 20e-12
# largest step: at tt, 2 ps gave every delay within 0.4 ps of a 1 ps run for half its CPU, and 5 ps put
# the move 3 ps late
DES_MAX_STEP = "2p"
DES_CLOCK = 0.75e-9
# The run ends this long after the ck0 edge that loads the last byte, the first edge at least
# DES_MOVE_LIMIT after the last strobe edge. That covers the byte register's clock to q with room,
# and the last byte is read 10 ps before the end.
DES_MOVE_LIMIT = 0.3e-9
DES_SETTLED = 0.3e-9
# the byte flop's own setup and hold are not run; these stand for them beside the holding register's
# measured clock to output
BYTE_FLOP_SETUP = 10e-12
BYTE_FLOP_HOLD = 5e-12

# The strobe part runs 16 of the delay line's 64 codes, one deck instead of four, and fits the rest
# with a share for each bit and for each pair of neighbouring bits, because a bit's cells share
# nodes with the others'. Against tables of all 64 codes the fit came within 1 ps at every corner,
# for steps of 2 to 4 ps, and the logic's training found the same codes on it.
DELAY_BITS = 6
DELAY_CODES = (0, 1, 2, 4, 8, 16, 32, 3, 6, 12, 24, 48, 21, 42, 31, 63)
DELAY_FIT_LIMIT = 0.5e-12


class CharacteriseError(measure.MeasureError):
    """A block run that gives no parameter."""


# slicer

def slicer_offset_deck(vdd, common):
    """Offset staircase: each trial value v follows a +PRESET decision and, later, a -PRESET one."""
    values = np.arange(-OFFSET_SPAN, OFFSET_SPAN + OFFSET_STEP / 2, OFFSET_STEP)
    sequence = []
    for value in values:
        sequence += [PRESET, value, -PRESET, value]
    return values, sequence


def differential_sources(sequence, common, period, change, edge=10e-12):
    """PWL points of inp and inn holding sequence[k] across decision k, changed change into period k - 1."""
    positive, negative = [(0.0, common + sequence[0] / 2)], [(0.0, common - sequence[0] / 2)]
    for index, value in enumerate(sequence[1:], start=1):
        at = (index - 1) * period + change
        positive += [(at, positive[-1][1]), (at + edge, common + value / 2)]
        negative += [(at, negative[-1][1]), (at + edge, common - value / 2)]
    return positive, negative


def slicer_lines(vdd, positive, negative, decisions, source_ohm, source_cap):
    stop = decisions * CLOCK_PERIOD + 120e-12
    return [
        "vsupply vdd 0 {vdd}",
        f"vclock clksource 0 pulse(0 {vdd} {CLOCK_EDGE - 10e-12:.4e} 20p 20p 105p {CLOCK_PERIOD:.4e})",
        "rclock clksource clk 100",
        f"vdata datasource 0 {bench_common.pwl(positive)}",
        f"vreference refsource 0 {bench_common.pwl(negative)}",
        f"rdata datasource inp {source_ohm}", f"rreference refsource inn {source_ohm}",
        f"cdata inp 0 {source_cap}", f"creference inn 0 {source_cap}",
        "xslicer clk inp inn outp outn vdd 0 slicer",
        # the capture flop's input on each output
        "xloadpp loadp outp vdd vdd pfet nfin=2", "xloadpn loadp outp 0 0 nfet nfin=2",
        "xloadnp loadn outn vdd vdd pfet nfin=2", "xloadnn loadn outn 0 0 nfet nfin=2",
        "cloadp outp 0 0.5f", "cloadn outn 0 0.5f",
        ".option method=gear",
        ".save v(clk) v(outp)", f".tran 0.5p {stop:.4e} 0 {MAX_STEP}", ".control", "run",
        *bench_common.wrdata("slicer.txt", ["v(clk)", "v(outp)"]), ".endc"]


def run_slicer(setup, name, lines):
    setup.run(name, "\n".join(lines))
    columns = bench_common.read_columns(setup.folder / name / "slicer.txt", ["v(clk)", "v(outp)"])
    return columns["time"], columns["v(clk)"], columns["v(outp)"]


def decisions_of(time, clk, outp, vdd, count):
    """Each decision as read just before the next rising clock edge, and each clock crossing."""
    rises, directions = measure.crossings(time, clk, vdd / 2)
    rises = rises[directions > 0]
    if rises.size < count:
        raise CharacteriseError(f"the slicer's clock rose {rises.size} times, {count} expected")
    instants = np.arange(count) * CLOCK_PERIOD + READ_AT
    if instants[-1] > time[-1]:
        raise CharacteriseError("the slicer run ends before its last decision is read")
    levels = np.interp(instants, time, outp)
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise CharacteriseError("a slicer output stood between the rails when it was read")
    return (levels > vdd / 2).astype(int), rises[:count]


def threshold(values, decisions):
    """The input at which decisions change from 0 to 1 along rising values, between the two values."""
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.size != decisions.size or values.size < 2 or np.any(np.diff(values) <= 0):
        raise CharacteriseError("a threshold needs decisions at rising input values")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise CharacteriseError("the decisions do not change from 0 to 1 within the sweep")
    first_one = int(np.argmax(decisions == 1))
    if np.any(decisions[first_one:] == 0):
        raise CharacteriseError("the decisions change more than once along the sweep")
    return float((values[first_one - 1] + values[first_one]) / 2)


def resolve_time(time, outp, rises, vdd, toggles):
    """Latest clock-to-output crossing over the decisions that changed the output."""
    crossings, _ = measure.crossings(time, outp, vdd / 2)
    worst = None
    for index in toggles:
        after = crossings[(crossings > rises[index]) & (crossings < rises[index] + CLOCK_PERIOD)]
        if not after.size:
            raise CharacteriseError(f"decision {index} changed the output, but no crossing follows its clock")
        worst = max(worst or 0.0, float(after[0] - rises[index]))
    if worst is None:
        raise CharacteriseError("no decision changed the output, so the resolution time is unknown")
    return worst


def slicer_offset(setup, common, name="slicer_offset"):
    """Input-referred offset of the nominal cell at a common mode, and its resolution time for PRESET."""
    vdd = setup.vdd
    values, sequence = slicer_offset_deck(vdd, common)
    positive, negative = differential_sources(sequence, common, CLOCK_PERIOD, CLOCK_EDGE + 100e-12)
    time, clk, outp = run_slicer(setup, name, slicer_lines(vdd, positive, negative, len(sequence), 50, "200f"))
    decisions, rises = decisions_of(time, clk, outp, vdd, len(sequence))
    after_high = threshold(values, decisions[1::4])
    after_low = threshold(values, decisions[3::4])
    if np.any(decisions[0::4] != 1) or np.any(decisions[2::4] != 0):
        raise CharacteriseError("a presetting decision went the wrong way")
    toggles = [index for index in range(1, len(sequence)) if decisions[index] != decisions[index - 1]
               and index % 2 == 0]
    return {"offset_mv": (after_high + after_low) / 2 * 1e3, "hysteresis_mv": (after_high - after_low) * 1e3,
            "resolve_ps": resolve_time(time, outp, rises, vdd, toggles) / PS}


def aperture_sequence(offset):
    """For each bias fraction, the step times and the bias that puts the flip at that weight."""
    runs = []
    for fraction in FRACTIONS:
        bias = offset + STEP_SIZE - 2 * STEP_SIZE * fraction
        runs.append((fraction, bias))
    return runs


def aperture_sources(common, bias, count):
    """inp and inn: each decision's input steps from bias - STEP_SIZE to bias + STEP_SIZE at its swept
    time against the clock, and falls back after the clock falls."""
    edge = 2e-12
    positive, negative = [(0.0, common + (bias - STEP_SIZE) / 2)], [(0.0, common - (bias - STEP_SIZE) / 2)]
    for index in range(count):
        at = index * CLOCK_PERIOD + CLOCK_EDGE + STEP_TIMES[index]
        back = index * CLOCK_PERIOD + CLOCK_EDGE + 135e-12
        for points, sign in ((positive, 1), (negative, -1)):
            low = common + sign * (bias - STEP_SIZE) / 2
            high = common + sign * (bias + STEP_SIZE) / 2
            points += [(at - edge / 2, low), (at + edge / 2, high), (back, high), (back + edge, low)]
    return positive, negative


def step_flip(step_times, decisions):
    """The step time at which decisions change from 1 (early step) to 0 (late step)."""
    flipped = 1 - np.asarray(decisions)
    return threshold(step_times, flipped)


def aperture_figures(flips, fractions=FRACTIONS):
    """Sample delay and aperture from the step times that carry the given weights.

    A latch that averages its input evenly over a window of width a centred at t0 gives a step at t
    the weight (t0 + a/2 - t) / a, so the weights 0.1 and 0.9 fall 0.8 a apart.
    """
    flips = dict(zip(fractions, flips))
    if not flips[0.1] > flips[0.5] > flips[0.9]:
        raise CharacteriseError(f"the step times of weight 0.1, 0.5 and 0.9 are not in order: {flips}")
    return {"sample_delay_ps": flips[0.5] / PS, "aperture_ps": (flips[0.1] - flips[0.9]) / 0.8 / PS}


def slicer_aperture(setup, common, offset):
    vdd = setup.vdd
    flips = []
    for fraction, bias in aperture_sequence(offset):
        positive, negative = aperture_sources(common, bias, STEP_TIMES.size)
        name = f"slicer_aperture_{int(round(fraction * 10))}"
        time, clk, outp = run_slicer(setup, name, slicer_lines(vdd, positive, negative, STEP_TIMES.size, 10, "5f"))
        decisions, rises = decisions_of(time, clk, outp, vdd, STEP_TIMES.size)
        # the clock's crossing at the pin, not the source's, is the reference
        late = float(np.mean(rises - (np.arange(STEP_TIMES.size) * CLOCK_PERIOD + CLOCK_EDGE)))
        flips.append(step_flip(STEP_TIMES, decisions) - late)
    return aperture_figures(flips)


# reference ladder

def subckt_ports(setup, name):
    """Ports of a subcircuit, from the netlists the setup includes."""
    for path in re.findall(r'\.include\s+"?([^"\s]+)"?', setup.netlist):
        for line in Path(path).read_text().split("\n"):
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
                return fields[2:]
    raise CharacteriseError(f"no subcircuit {name} in the netlist")


def ladder_instance(setup, name, bits, vref, vhalf):
    ports = subckt_ports(setup, "vref_ladder")
    nodes = {f"c{i}": bit for i, bit in enumerate(bits)}
    nodes.update({"vddq": "vddq", "vss": "0", "vref": vref, "vhalf": vhalf})
    return f"x{name} " + " ".join(nodes.get(port, f"{name}_{port}") for port in ports) + " vref_ladder"


def ladder_codes():
    """Both end codes of each group of eight taps behind one group switch."""
    return sorted({group * 8 for group in range(8)} | {group * 8 + 7 for group in range(8)})


def ladder_table(setup):
    """vref at every code and the vhalf tap, from one operating point with a ladder for each end code of
    the eight tap groups.

    Within a group only the tap select changes, along a string of equal resistors, so the codes between
    the two ends are taken on the straight line through them. The operating point's cost grows with the
    number of ladders (about a second each, in gmin stepping over the off switches' floating nodes).
    """
    codes = ladder_codes()
    lines = ["vsupply vddq 0 {vdd}", "vhigh high 0 {vdd}"]
    for code in codes:
        bits = ["high" if code >> i & 1 else "0" for i in range(6)]
        lines.append(ladder_instance(setup, f"ladder{code}", bits, f"vref{code}", f"vhalf{code}"))
    lines += [".control", "op"]
    for code in codes:
        lines += [f"let ref{code} = v(vref{code})", f"let half{code} = v(vhalf{code})", f"print ref{code} half{code}"]
    lines += [".endc"]
    return parse_ladder(setup.run("ladder_table", "\n".join(lines)), codes)


def parse_ladder(log, codes):
    found = run_deck.measures(log)
    missing = [code for code in codes if f"ref{code}" not in found or f"half{code}" not in found]
    if missing:
        raise CharacteriseError(f"the ladder run printed no vref or vhalf for codes {missing}")
    vref = np.interp(np.arange(64), codes, [found[f"ref{code}"] for code in codes])
    if np.any(np.diff(vref) <= 0):
        raise CharacteriseError("vref does not rise with code")
    return {"vref_v": [float(value) for value in vref],
            "vhalf_v": float(np.mean([found[f"half{code}"] for code in codes]))}


def settling_tau(time, value, start, final, begin, band=0.01):
    """Time constant that settles within band of a step as late as value does: the last time outside
    the band, after begin, over ln(1/band)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    step = final - start
    if abs(step) < 1e-6:
        raise CharacteriseError("the step is too small to time")
    outside = np.nonzero((time >= begin) & (np.abs(value - final) > band * abs(step)))[0]
    if not outside.size or outside[0] != np.argmax(time >= begin):
        raise CharacteriseError("the waveform starts inside the settling band")
    if outside[-1] == time.size - 1:
        raise CharacteriseError("the waveform never settles within the band")
    return float((time[outside[-1] + 1] - begin) / np.log(1 / band))


def ladder_tau(setup, table, stop=16e-9):
    """vref's time constant towards code 32 from code 31's level, with the code held.

    vref starts from an initial condition instead of a code step: every run with a code edge, whatever
    its edge time, integration or solver, stopped with a time step too small at the edge at one corner
    or another. The decoder switches in picoseconds, so the settling is the same path's.
    """
    lines = ["vsupply vddq 0 {vdd}", "vhigh high 0 {vdd}"]
    bits = ["high" if 32 >> i & 1 else "0" for i in range(6)]
    lines.append(ladder_instance(setup, "ladder", bits, "vref", "vhalf"))
    lines += [f".ic v(vref)={table['vref_v'][31]:.6f}", ".save v(vref)", f".tran 5p {stop:.4e} 0 20p", ".control",
              "run", *bench_common.wrdata("ladder_step.txt", ["v(vref)"]), ".endc"]
    setup.run("ladder_step", "\n".join(lines))
    columns = bench_common.read_columns(setup.folder / "ladder_step" / "ladder_step.txt", ["v(vref)"])
    return settling_tau(columns["time"], columns["v(vref)"], table["vref_v"][31], table["vref_v"][32], 0.0) / 1e-9


# deserializer

def deserializer_stimulus(vdd, clock_at, bits):
    """Parked strobe, rd_en, two preamble cycles and a short burst, with the slicer outputs and clocks."""
    edges = DES_FIRST + np.arange(4 + len(bits)) * UI
    dqs = [(0, vdd), (DES_PARK - DES_EDGE / 2, vdd), (DES_PARK + DES_EDGE / 2, 0)]
    for number, at in enumerate(edges, start=1):
        before, after = (0, vdd) if number % 2 else (vdd, 0)
        dqs += [(at - DES_EDGE / 2, before), (at + DES_EDGE / 2, after)]
    dqsb = [(at, vdd - value) for at, value in dqs]
    decisions = [1, 1, 0, 1] + list(bits)
    even, odd = [(0, 0)], [(0, 0)]
    for number, at in enumerate(edges, start=1):
        trace = even if number % 2 else odd
        trace += [(at + DES_SLICER - DES_EDGE / 2, trace[-1][1]), (at + DES_SLICER + DES_EDGE / 2, vdd * decisions[number - 1])]
    lines = [f"vdqs dqs_src 0 {bench_common.pwl(dqs)}", "rdqs dqs_src dqs 100",
             f"vdqsb dqsb_src 0 {bench_common.pwl(dqsb)}", "rdqsb dqsb_src dqsb 100",
             f"vse se_src 0 {bench_common.pwl(even)}", "rse se_src se 100",
             f"vso so_src 0 {bench_common.pwl(odd)}", "rso so_src so 100",
             f"vrden rden_src 0 {bench_common.pwl([(0, 0), (DES_ENABLE, 0), (DES_ENABLE + DES_EDGE, vdd)])}",
             "rrden rden_src rd_en 100", "vphase phase_src 0 0", "rphase phase_src rd_phase 100",
             f"vck0 ck0_src 0 pulse(0 {vdd} {clock_at - DES_EDGE / 2:.4e} {DES_EDGE:.4e} {DES_EDGE:.4e} "
             f"{0.5e-9 - DES_EDGE:.4e} 1e-9)", "rck0 ck0_src ck0 100",
             f"vck4 ck4_src 0 pulse(0 {vdd} {clock_at + 0.5e-9 - DES_EDGE / 2:.4e} {DES_EDGE:.4e} {DES_EDGE:.4e} "
             f"{0.5e-9 - DES_EDGE:.4e} 1e-9)", "rck4 ck4_src ck4 100"]
    return lines, edges


DES_VECTORS = (["v(dqs)", "v(dqsb)", "v(ck0)", "v(xdes.move)"] + [f"v(q{i})" for i in range(8)]
               + [f"v(xdes.h{i})" for i in range(8)]
               + [f"v(xdes.x{side}.load{position})" for side in ("even", "odd") for position in range(4)])


def deserializer_stop(edges):
    """The end of the burst run: DES_SETTLED after the first ck0 edge that follows the last byte's move."""
    moved = edges[-1] + DES_MOVE_LIMIT
    clock = DES_CLOCK + np.ceil((moved - DES_CLOCK) / 1e-9) * 1e-9
    return float(clock + DES_SETTLED)


def deserializer_timing(setup):
    """Capture and move delays from the strobe edges, the holding register's clock to output and the
    byte register's clock to q, from one short read burst."""
    vdd = setup.vdd
    bits = [int(bit) for bit in measure.prbs6(DES_BITS)]
    lines, edges = deserializer_stimulus(vdd, DES_CLOCK, bits)
    outputs = " ".join(f"q{i}" for i in range(8))
    lines += [f"xdes se so dqs dqsb rd_en rd_phase ck0 ck4 {outputs} vdd 0 deserializer", "vdd vdd 0 {vdd}"]
    for i in range(8):
        lines += [f"xloadp{i} gear{i} q{i} vdd vdd pfet nfin=2", f"xloadn{i} gear{i} q{i} 0 0 nfet nfin=2",
                  f"cload{i} q{i} 0 0.5f"]
    lines += [".save " + " ".join(DES_VECTORS), f".tran 1p {deserializer_stop(edges):.4e} 0 {DES_MAX_STEP}", ".control", "run",
              *bench_common.wrdata("burst.txt", list(DES_VECTORS)), ".endc"]
    setup.run("deserializer_burst", "\n".join(lines))
    columns = bench_common.read_columns(setup.folder / "deserializer_burst" / "burst.txt", list(DES_VECTORS))
    return deserializer_figures(columns, vdd, edges, bits)


def _rises(time, value, level):
    times, directions = measure.crossings(time, value, level)
    return times[directions > 0]


def deserializer_figures(columns, vdd, edges, bits):
    time = columns["time"]
    half = vdd / 2
    loads = {side: np.sort(np.concatenate([_rises(time, columns[f"v(xdes.x{side}.load{position})"], half)
                                           for position in range(4)])) for side in ("even", "odd")}
    captures = []
    for side, strobe in (("even", edges[0::2]), ("odd", edges[1::2])):
        if loads[side].size < strobe.size:
            raise CharacteriseError(f"the {side} ring loaded {loads[side].size} times for {strobe.size} edges")
        captures += list(loads[side][np.searchsorted(loads[side], strobe)] - strobe)
    moves = _rises(time, columns["v(xdes.move)"], half)
    last = edges[3::8]
    if moves.size != last.size:
        raise CharacteriseError(f"{moves.size} moves for {last.size} bytes")
    move = moves - last

    # holding register out after each move, byte register out after each ck0 edge that takes a new byte
    holding = []
    for moved in moves:
        changes = np.concatenate([measure.crossings(time, columns[f"v(xdes.h{i})"], half)[0] for i in range(8)])
        changes = changes[(changes > moved) & (changes < moved + 200e-12)]
        if changes.size:
            holding.append(changes.max() - moved)
    clocks = _rises(time, columns["v(ck0)"], half)
    to_q = []
    for edge in clocks:
        changes = np.concatenate([measure.crossings(time, columns[f"v(q{i})"], half)[0] for i in range(8)])
        changes = changes[(changes > edge) & (changes < edge + 300e-12)]
        if changes.size:
            to_q.append(changes.max() - edge)
    if not holding or not to_q:
        raise CharacteriseError("no holding register or byte register output changed")

    # the last burst byte must reach q
    expected = bits[-8:]
    final = [int(measure.sample(time, columns[f"v(q{i})"], [time[-1] - 10e-12])[0] > half) for i in range(8)]
    if final != expected:
        raise CharacteriseError(f"the last byte at q is {final}, {expected} was sent")
    return {"capture_ps": float(np.mean(captures)) / PS, "move_ps": float(np.mean(move)) / PS,
            "setup_ps": (max(holding) + BYTE_FLOP_SETUP) / PS, "hold_ps": BYTE_FLOP_HOLD / PS,
            "clock_to_q_ps": float(max(to_q)) / PS}


# the whole set

def first_failure(errors):
    """The error to raise of several: a failed simulation before a measurement that found nothing."""
    return next((error for error in errors if not isinstance(error, ValueError)), errors[0])


def lock_value(lock):
    """A lock given as it is, as a Future of one, or as a function that returns one."""
    if isinstance(lock, Future):
        return lock.result()
    return lock() if callable(lock) else lock


class Once:
    """A value that the first caller makes and later callers, on any thread, wait for."""

    def __init__(self, make):
        self.make = make
        self.guard = threading.Lock()
        self.made = None

    def __call__(self):
        with self.guard:
            if self.made is None:
                self.made = Future()
                try:
                    self.made.set_result(self.make())
                except Exception as error:
                    self.made.set_exception(error)
        return self.made.result()


def measure_dll(setup, bands=(0, 1), lock=None):
    """The DLL's fields; with band 0 alone, each field by band holds band 0's value only. lock, a
    band 0 lock made earlier in this process, stands in for the bench's own."""
    found = dll_lock.model_parameters(setup, bands=tuple(bands), lock=lock_value(lock))
    params = {name: found[name] for name in FIELDS if name.startswith("dll_")}
    # the bench takes each phase against i T / 8 and the model places it at i D / 8, D being T plus the
    # static error at lock, so that share comes off
    static = params["dll_static_error_ps"][0]
    params["dll_phase_error_ps"] = [error - i * static / 8 for i, error in enumerate(params["dll_phase_error_ps"])]
    return params


def delay_terms(code):
    bits = [code >> bit & 1 for bit in range(DELAY_BITS)]
    return [1] + bits + [bits[bit] * bits[bit + 1] for bit in range(DELAY_BITS - 1)]


def delay_table(codes, delays):
    """Every code's delay from the codes measured: a share for each bit and for each pair of
    neighbouring bits, fitted by least squares. A fit that misses a measured code by more than
    DELAY_FIT_LIMIT fails, and so do too few codes to fit or a delay that is not a finite number."""
    codes = [int(code) for code in codes]
    delays = np.asarray(delays, dtype=float)
    if len(set(codes)) != len(codes) or any(not 0 <= code < 2 ** DELAY_BITS for code in codes):
        raise CharacteriseError(f"the delay line's codes {codes} repeat or lie outside 0 to {2 ** DELAY_BITS - 1}")
    terms = np.array([delay_terms(code) for code in codes], dtype=float)
    if delays.shape != (len(codes),) or not np.all(np.isfinite(delays)):
        raise CharacteriseError(f"{len(codes)} finite delays are needed, one for each code")
    if np.linalg.matrix_rank(terms) < terms.shape[1] or len(codes) == terms.shape[1]:
        raise CharacteriseError(f"the codes {codes} can't fit the bits and their neighbouring pairs with a check")
    shares, *_ = np.linalg.lstsq(terms, delays, rcond=None)
    misfit = np.max(np.abs(terms @ shares - delays))
    if misfit > DELAY_FIT_LIMIT:
        raise CharacteriseError(f"the delay line's fit misses a measured code by {misfit / PS:.2f} ps")
    return np.array([delay_terms(code) for code in range(2 ** DELAY_BITS)], dtype=float) @ shares


def measure_strobe(setup, impedance=None):
    """impedance, a function that returns the driver's impedance table, gives the termination's code
    in place of the strobe bench's own run."""
    code = None
    if impedance is not None:
        code = int(np.argmin(np.abs(np.asarray(impedance()["pu_ohm"]) - strobe_path.TARGET_OHM)))
    found = strobe_path.measure(setup, codes=DELAY_CODES, termination_half_steps=code)
    table = {name: found[name] for name in FIELDS if name.startswith("dqs_") and name in found}
    for field, key in (("dqs_delay_rise_ps", "line_rise"), ("dqs_delay_fall_ps", "line_fall")):
        table[field] = [float(value) / PS for value in delay_table(found["codes"], found[key])]
    return table


def measure_serializer(setup, lock=None, impedance=None):
    """impedance, a function that returns the driver's impedance table, saves the bench its own run."""
    if impedance is None:
        found = serializer_bench.model_parameters(setup, lock=lock_value(lock))
    else:
        found = serializer_bench.model_parameters(setup, lock=lock_value(lock),
                                                  drive=serializer_bench.codes_from_table(impedance())[0])
    return {name: found[name] for name in FIELDS if name.startswith("serializer_") or name == "driver_delay_ps"}


def measure_driver(setup, impedance=None):
    impedance = impedance() if impedance is not None else pad_measure.driver_impedance(setup)
    table = pad_measure.replica_table(setup)
    if abs(table["resistor_ohm"] - 240.0) > 1e-9:
        raise CharacteriseError(f"the replica table was taken with {table['resistor_ohm']} ohm, not 240")
    code = int(np.argmin(np.abs(np.asarray(impedance["pu_ohm"]) - 50.0)))
    pull_down = int(np.argmin(np.abs(np.asarray(impedance["pd_ohm"]) - 50.0)))
    edges = pad_measure.pad_edges(setup, code, pull_down)
    loss = pad_measure.return_loss(setup, code, pull_down)
    return {"driver_pu_ohm": [float(value) for value in impedance["pu_ohm"]],
            "driver_pd_ohm": [float(value) for value in impedance["pd_ohm"]],
            "driver_rise_ps": edges["rise_ps"], "driver_fall_ps": edges["fall_ps"],
            "driver_pad_cap_ff": loss["c_ip_ff"],
            "zq_pu_node_v": [float(value) for value in table["pu_step_v"]],
            "zq_pd_node_v": [[float(value) for value in row] for row in table["pd_step_v"]]}


def measure_slicer(setup):
    read = slicer_offset(setup, READ_COMMON * setup.vdd, "slicer_offset")
    comparator = slicer_offset(setup, setup.vdd / 2, "comparator_offset")
    aperture = slicer_aperture(setup, READ_COMMON * setup.vdd, read["offset_mv"] * 1e-3)
    return {"slicer_offset_mv": read["offset_mv"], "slicer_resolve_ps": read["resolve_ps"],
            "slicer_aperture_ps": aperture["aperture_ps"], "slicer_sample_delay_ps": aperture["sample_delay_ps"],
            "zq_comparator_offset_mv": comparator["offset_mv"]}


def measure_ladder(setup):
    table = ladder_table(setup)
    return {**table, "vref_tau_ns": ladder_tau(setup, table)}


def measure_deserializer(setup):
    found = deserializer_timing(setup)
    return {f"deserializer_{name}": value for name, value in found.items()}


PARTS = {"slicer": measure_slicer, "ladder": measure_ladder, "deserializer": measure_deserializer,
         "driver": measure_driver, "strobe": measure_strobe, "dll": measure_dll, "serializer": measure_serializer}
# Parts run at once start in this order, the longest chain of runs first. The DLL and serializer
# parts wait for the lock, and the serializer and strobe parts for the driver's impedance table.
START_ORDER = ("strobe", "driver", "deserializer", "slicer", "ladder", "dll", "serializer")


def characterise(setup, base=None, parts=None, dll_bands=(0, 1), lock=None, costs=None):
    """The parameter set at the setup's corner.

    Every part in parts (all by default) is measured, and a part that can't be fails the whole; of
    parts run at once, a failed simulation is raised ahead of a measurement that found nothing.
    Fields left over come from base, a parameter set, and the source field says which they are;
    with no base every field must be measured. dll_bands (0, 1) or (0,) chooses the DLL's bands,
    band 1's figures coming from base when it is left out. lock, a band 0 DLL lock made earlier in
    this process (or a Future of one, or a function that returns one), serves the DLL and serializer
    parts in place of their own. costs, a dict, gains the CPU seconds of each part. With setup.jobs
    above 1 every part runs on a thread of its own, and the setup holds the runs to jobs at a time.
    """
    started = bench_common.thread_cpu(setup)
    chosen = list(PARTS) if parts is None else list(parts)
    unknown = [part for part in chosen if part not in PARTS]
    if unknown:
        raise CharacteriseError(f"no part named {', '.join(unknown)}")
    params = {"corner": setup.corner, "vdd_v": setup.vdd, "vddq_v": setup.vdd}
    costs = {} if costs is None else costs
    # one impedance run serves the driver, the serializer and the strobe's termination
    own = {"driver": measure_driver, "serializer": measure_serializer, "strobe": measure_strobe}
    sharing = [part for part in chosen if own.get(part) is not None and PARTS.get(part) is own[part]]
    shared = {}
    if len(sharing) > 1:
        shared["impedance"] = Once(lambda: pad_measure.driver_impedance(setup))

    def measure_part(part):
        given = shared if part in sharing else {}
        if part == "dll":
            return PARTS[part](setup, dll_bands, lock)
        if part == "serializer":
            return PARTS[part](setup, lock, **given)
        return PARTS[part](setup, **given)

    together = getattr(setup, "jobs", 1) > 1 and len(chosen) > 1
    if together:
        order = [part for part in START_ORDER if part in chosen] + [part for part in chosen if part not in START_ORDER]
        running = {part: bench_common.in_background(setup, measure_part, part) for part in order}
        wait(list(running.values()))
        for part in chosen:
            costs[part] = running[part].cpu_s
        failed = [running[part].exception() for part in chosen if running[part].exception() is not None]
        if failed:
            raise first_failure(failed)
        for part in chosen:
            params.update(running[part].result())
    else:
        for part in chosen:
            begun = bench_common.thread_cpu(setup)
            params.update(measure_part(part))
            costs[part] = bench_common.thread_cpu(setup) - begun
    measured = list(chosen)
    partial = [name for name, (_, length) in FIELDS.items()
               if length == 2 and isinstance(params.get(name), list) and len(params[name]) == 1]
    if partial and base is None:
        raise CharacteriseError(f"band 1 not measured and no base to take it from: {', '.join(partial)}")
    for name in partial:
        params[name] = params[name] + base[name][1:]
    left = [name for name in FIELDS if name not in params and name != "source"]
    if left:
        if base is None:
            raise CharacteriseError(f"not measured and no base to take them from: {', '.join(left)}")
        params.update({name: base[name] for name in left})
    params["source"] = [f"Block runs at {setup.corner} (schematic): {', '.join(measured)}, by benches/characterise.py."]
    if left:
        params["source"].append(f"Taken from the base set of corner {base['corner']}, not measured: {', '.join(left)}.")
    if partial:
        params["source"].append(f"Band 1 taken from the base set of corner {base['corner']}, not measured: "
                                f"{', '.join(partial)}.")
    seconds = bench_common.thread_cpu(setup) - started + (sum(costs[part] for part in chosen) if together else 0.0)
    print(f"characterise_cpu_s = {seconds:.1f}")
    return validate(params)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "run" / "characterise"))
    parser.add_argument("--parts", default=",".join(PARTS), help="parts to measure, comma-separated")
    parser.add_argument("--base", default=None, help="parameter file for the fields not measured")
    parser.add_argument("--dll-bands", default="0,1", help="the DLL's bands to lock: 0,1 or 0 (band 1 from --base)")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, Path(arguments.dir) / arguments.corner, jobs=arguments.jobs)
    base = load_params(arguments.base) if arguments.base else None
    try:
        params = characterise(setup, base, [part for part in arguments.parts.split(",") if part],
                              tuple(int(band) for band in arguments.dll_bands.split(",")))
    except (CharacteriseError, RuntimeError, ValueError) as error:
        # ValueError also covers a bad parameter file and the benches' own measurement errors
        sys.exit(f"characterise: {error}")
    save_params(params, arguments.out)
    for name in FIELDS:
        value = params[name]
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
