#!/usr/bin/env python3
"""Serializer at 8 Gb/s behind the DLL, closed at the line's open-loop lock point and run in the width
run's own loop until it locks: the width of every bit at the driver input and at the pad.
--byte-timing adds the byte's setup and hold at the ck6 load through the gearbox's cell netlist, and
--wakes the DLL's settling from D = T -+ 40 ps; neither feeds a row.

CPU budget: 800 CPU s a corner for the lock and the width run.
"""

import argparse
import copy
import re
import sys
import time as clock
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import measure  # noqa: E402
import pad_measure  # noqa: E402
from model import timeline  # noqa: E402
from serializer_block.setup_hold import setup_hold  # noqa: E402

UI = timeline.UI
SER = timeline.SER_PERIOD
WORD = timeline.WORD_PERIOD
Rate = namedtuple("Rate", "ui ser word band")
FULL = Rate(UI, SER, WORD, 0)
EDGE = 20e-12
SUPPLIES = ("vdd_dll", "vdd_ser", "vdd_core", "vddq_drv", "vddq_term")
# the loop's detector leaves reset here, and the first bytes are zeros until it has settled
DETECTOR_RELEASE = 1.2e-9
# from the open-loop point the loop locked in 19 cycles at ff_hot, against 93 from preset
SETTLE_CAP = 80
LEAD_BYTES = 3
TAIL_BYTES = 1
# bytes leave a register on the falling edge of ser_clk, half a period from every ck6 load
BYTE_DELAY = timeline.LAUNCH_DELAY
# the driver runs at the codes nearest this impedance at the bench's corner, as calibration would set them
DRIVE_OHMS = 50.0
# at 5 ps steps the ser_clk to ck0 delay jumped by 3.3 ps on some cycles at ff and moved every bit
# those cycles launched. 2 ps steps hold it within 0.2 ps. The model's short run takes 3 ps to stay
# under 3 CPU minutes, and its fields came within 0.6 ps of a 2 ps run at ff.
WIDTH_STEP = "2p"
MODEL_STEP = "3p"

# every position carries 010 and 101, an isolated bit with four of the other value on each side,
# and PRBS6
PATTERNS = {
    "alternate": [0x55, 0x55, 0xAA, 0xAA],
    "isolated_one": [0x10, 0x42, 0x08, 0x21, 0x84, 0x00],
    "isolated_zero": [0xEF, 0xBD, 0xF7, 0xDE, 0x7B, 0xFF],
}
PRBS_BYTES = 8
# the model's run: every position rises and falls at least once
MODEL_BYTES = [0x55, 0xAA, 0x18]

# the gearbox takes the first word on this word_clk edge, once the loop has settled from its start
FIRST_WORD = 2
GEARBOX_RESET = timeline.launch_time(0)
# every bit of the byte rises and falls in both halves of a word, the idle word after them included
TIMING_WORDS = [0x00FF, 0xFF00]

COSTS = {"timepoints": "Transient timepoints", "iterations": "Transient iterations", "total_s": r"Total analysis time \(seconds\)",
         "transient_s": r"Transient analysis time", "load_s": "Transient load time", "factor_s": "Transient factor time",
         "solve_s": "Transient solve time"}
# a run started at a lock must begin at its levels to within START_TOLERANCE
START_NODES = ["vctrl", "xline.vbp", "xline.vbn"]
START_TOLERANCE = 5e-3
START_VECTORS = [f"v({node})" for node in START_NODES]
TRANSIENT_OP = "Transient op started"
WIDTH_VECTORS = ["v(dout)", "v(pad)"] + [f"v(ck{index})" for index in range(9)] + START_VECTORS
TIMING_VECTORS = ["v(ck0)", "v(ck6)", "v(ck8)"] + [f"v(d{bit})" for bit in range(8)] + START_VECTORS


def prbs_bytes(count):
    bits = measure.prbs6(8 * count)
    return [int("".join(str(bit) for bit in bits[8 * index:8 * index + 8][::-1]), 2) for index in range(count)]


def stream_bits(data_bytes):
    """The bits on the line, bit 0 of each byte first."""
    return np.array([byte >> bit & 1 for byte in data_bytes for bit in range(8)], dtype=int)


def padded(groups):
    """The bytes of a width run, leading and trailing zeros included, and each group's span in bytes."""
    data_bytes = [0x00] * LEAD_BYTES
    spans = {}
    for name, group in groups.items():
        spans[name] = (len(data_bytes), len(data_bytes) + len(group))
        data_bytes += group
    return data_bytes + [0x00] * TAIL_BYTES, spans


def width_stream(model=False):
    return padded({"model": MODEL_BYTES} if model else {**PATTERNS, "prbs": prbs_bytes(PRBS_BYTES)})


# decks

def loop(setup, lock, rate=FULL):
    """Supplies, bias and the DLL loop, started at the locked vctrl and bias nodes, with the strobe
    serializers' loads on every phase."""
    vdd = setup.vdd
    lines = [f"{name} {name} 0 {{vdd}}" for name in SUPPLIES]
    lines += ["iref vdd_core iref 20u", "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias",
              "xrxload in_rx in_rx 0 0 nfet nfin=2",
              f"vser ser_src 0 pulse(0 {vdd} 0 {EDGE:.3e} {EDGE:.3e} {rate.ser / 2 - EDGE:.4e} {rate.ser:.4e})",
              "rser ser_src ser_clk 100",
              f"xline ser_clk vctrl band in_dll {' '.join(dll_lock.PHASES)} vdd_dll 0 dll_line",
              "xpd ck0 ck4 ck8 rst_n up dn late vdd_dll 0 dll_pd",
              "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp", "clate late 0 1f",
              f"vrst rst_src 0 {bench_common.pwl([(0, 0), (DETECTOR_RELEASE, 0), (DETECTOR_RELEASE + EDGE, vdd)])}",
              "rrst rst_src rst_n 100"]
    lines += bench_common.code_sources("band", ["band"], rate.band, vdd)
    for name in ("hold", "preset"):
        lines += bench_common.code_sources(name, [name], 0, vdd)
    lines += dll_lock.phase_loads(("dqst", "dqsc"))
    lines.append(f".ic v(vctrl)={lock['vctrl_end']:.5f}")
    if lock.get("bias_end"):
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in lock["bias_end"].items()))
    return lines


def serializer(output="dout"):
    return [f"xserdq {' '.join(f'd{bit}' for bit in range(8))} {' '.join(dll_lock.PHASES[:8])} {output} vdd_ser 0 serializer"]


def byte_sources(vdd, data_bytes):
    """d0 to d7 through 100 ohm, byte n standing from BYTE_DELAY after the falling edge of ser_clk
    before its rising edge n to the same instant a period later."""
    lines = []
    for bit in range(8):
        levels = [(0.0, vdd if data_bytes[0] >> bit & 1 else 0)]
        for index, byte in enumerate(data_bytes[1:], start=1):
            level = vdd if byte >> bit & 1 else 0
            if level != levels[-1][1]:
                middle = (index - 0.5) * SER + BYTE_DELAY
                levels += [(middle - EDGE / 2, levels[-1][1]), (middle + EDGE / 2, level)]
        lines += [f"vd{bit} d{bit}_src 0 {bench_common.pwl(levels)}", f"rd{bit} d{bit}_src d{bit} 100"]
    return lines


def driver(vdd, drive):
    """The driver at the given codes into the pad, the channel and the DRAM's termination."""
    pull_up = [f"pu{i}" for i in range(6)] + ["puh"]
    pull_down = [f"pd{i}" for i in range(6)] + ["pdh"]
    # half-step codes: bit 0 is the half leg, the rest the binary legs
    lines = bench_common.code_sources("pu", pull_up[-1:] + pull_up[:-1], drive[0], vdd)
    lines += bench_common.code_sources("pd", pull_down[-1:] + pull_down[:-1], drive[1], vdd)
    lines += [f"xdrv dout oe odt {' '.join(pull_up)} {' '.join(pull_down)} pad vddq_drv vdd_core 0 driver",
              "cpad pad 0 200f",
              "xch agg1 pad agg2 far1 far far2 0 channel_dq",
              "ragg1 agg1 vddq_term 50", "ragg2 agg2 vddq_term 50", "rfar1 far1 vddq_term 48", "rfar2 far2 vddq_term 48",
              "xdram far odt_dram 0 0 vddq_term 0 dram_pin", f"vodtdram odt_dram 0 {vdd}"]
    lines += bench_common.code_sources("oe", ["oe"], 1, vdd)
    lines += bench_common.code_sources("odt", ["odt"], 0, vdd)
    return lines


def words_of(data_bytes):
    """The words that carry the bytes, the first byte of each pair low."""
    return [data_bytes[index] | data_bytes[index + 1] << 8 for index in range(0, len(data_bytes), 2)]


def launch_time(edge, rate=FULL):
    """timeline.launch_time on the word clock of the rate."""
    return timeline.launch_time(edge) + edge * (rate.word - WORD)


def gearbox(vdd, words, rate=FULL, first_word=FIRST_WORD):
    """The gearbox's cell netlist in front of the serializer, fed as a controller's flops would.

    Word k is launched after word_clk edge first_word - 1 + k and sampled on the next one; zeros
    stand before the first and after the last. The strobe and read sides are idle, each output
    loaded by about a flop.
    """
    word_period = rate.word
    ports = ["ser_gear", "word_clk", "gear_rst", "dqs_en"] + [f"tx_word{i}" for i in range(16)]
    ports += [f"rx_byte{i}" for i in range(8)] + [f"d{i}" for i in range(8)]
    ports += [f"dqst_byte{i}" for i in range(8)] + [f"dqsc_byte{i}" for i in range(8)] + [f"rx_word{i}" for i in range(16)]
    lines = [f"vword word_src 0 pulse(0 {vdd} 0 {EDGE:.3e} {EDGE:.3e} {word_period / 2 - EDGE:.4e} {word_period:.4e})",
             "rword word_src word_clk 100", "rsergear ser_src ser_gear 100",
             f"vgearrst gear_rst_src 0 {bench_common.pwl([(0, 0), (GEARBOX_RESET, 0), (GEARBOX_RESET + EDGE, vdd)])}",
             "rgearrst gear_rst_src gear_rst 100"]

    # words change LAUNCH_DELAY after the middle of word_clk's rising edge
    sequence = [0] * (first_word - 1) + list(words) + [0]
    for bit in range(16):
        levels = [(0.0, 0.0)]
        for edge, word in enumerate(sequence):
            level = vdd if word >> bit & 1 else 0
            if level != levels[-1][1]:
                middle = launch_time(edge, rate) + EDGE / 2
                levels += [(middle - EDGE / 2, levels[-1][1]), (middle + EDGE / 2, level)]
        lines += [f"vtx{bit} tx{bit}_src 0 {bench_common.pwl(levels)}", f"rtx{bit} tx{bit}_src tx_word{bit} 100"]
    lines += bench_common.code_sources("dqsen", ["dqs_en"], 0, vdd)
    lines += bench_common.code_sources("rxb", [f"rx_byte{i}" for i in range(8)], 0, vdd)
    lines += [f"xgear {' '.join(ports)} vdd_core 0 gearbox"]
    lines += [f"c{name} {name} 0 1f" for name in ports[36:]]
    return lines


def predriver_load():
    """The driver's first stage on dout (6 + 6 fins), where no driver follows."""
    return ["xloadp dload dout vdd_core vdd_core pfet nfin=6", "xloadn dload dout 0 0 nfet nfin=6", "cdload dload 0 0.5f"]


def transient(vectors, stop, name, step=bench_common.MAX_STEP):
    return [".save " + " ".join(vectors), f".tran 1p {stop:.4e} 0 {step}", ".control", "run",
            "rusage all", *bench_common.wrdata(f"{name}.txt", vectors), ".endc"]


def width_stop(data_bytes, rate=FULL):
    """The end of a width run: the last pattern byte has left the pad by then at any corner. ck0
    follows ser_clk by about 0.3 ns at 1 GHz and 0.6 ns at 500 MHz, which the end allows for."""
    return (len(data_bytes) - TAIL_BYTES) * rate.ser + 0.8e-9 + 0.3 * (rate.ser - SER)


def width_deck(setup, lock, data_bytes, drive, name, step=WIDTH_STEP):
    lines = loop(setup, lock) + byte_sources(setup.vdd, data_bytes) + serializer() + driver(setup.vdd, drive)
    return "\n".join(lines + transient(WIDTH_VECTORS, width_stop(data_bytes), name, step))


def settle_deck(setup, vctrl, name, cap=SETTLE_CAP):
    """The width run's loop and serializer, closed at vctrl with zeros on the byte inputs, checked once
    a period until it locks or settles (dll_lock.control). The driver's input stage stands for the
    driver, which hangs on dout behind ideal supplies and so cannot move the loop."""
    lines = loop(setup, {"vctrl_end": vctrl}) + byte_sources(setup.vdd, [0x00]) + serializer() + predriver_load()
    lines += dll_lock.loop_tail(setup.vdd, DETECTOR_RELEASE, cap, 0, name)
    return "\n".join(lines), list(dll_lock.LOOP_VECTORS)


def timing_stop(rate=FULL, first_word=FIRST_WORD):
    """The ck6 edge after the last change of the byte, the falling edge that loads the idle word's low byte."""
    return (first_word + len(TIMING_WORDS)) * rate.word + rate.ser + 0.2e-9 + 0.3 * (rate.ser - SER)


def timing_deck(setup, lock, name, rate=FULL, first_word=FIRST_WORD):
    lines = loop(setup, lock, rate) + gearbox(setup.vdd, TIMING_WORDS, rate, first_word) + serializer() + predriver_load()
    return "\n".join(lines + transient(TIMING_VECTORS, timing_stop(rate, first_word), name))


# measurements

def ck0_offset(time, ck0, level, period=SER):
    """ck0's rising edge less the start of its ser_clk period, the median over the run from two
    periods on."""
    edges, directions = measure.crossings(time, ck0, level)
    rises = edges[(directions > 0) & (edges > 2 * period)]
    if rises.size < 3:
        raise measure.MeasureError("ck0 rises fewer than three times")
    return float(np.median(rises - np.floor(rises / period) * period))


def loop_error(columns, level, start, about=0.0, period=SER):
    """The loop's phase error (ck8 less the ck0 edge a period after its launch) from start on, less
    about, of largest size."""
    times, errors = dll_lock.phase_errors(columns, 2 * level, period)
    picked = errors[times > start]
    if picked.size == 0:
        raise measure.MeasureError("no ck8 edge after the start of the pattern")
    return measure.worst(picked - about)


def transitions(time, wave, level, bits, start, first_bit, last_bit, ui=UI):
    """The crossing of wave through level that starts each bit from first_bit to last_bit where the
    pattern changes, bit k being expected near start + k*ui: {k: (time, direction)}.

    Every change must show exactly one crossing in its own direction within half a UI of its place,
    and no crossing may lie where the pattern holds its level.
    """
    if first_bit < 1 or last_bit >= len(bits) or first_bit > last_bit:
        raise measure.MeasureError("the bit span lies outside the pattern")
    times, directions = measure.crossings(time, wave, level)
    inside = (times > start + (first_bit - 0.5) * ui) & (times < start + (last_bit + 0.5) * ui)
    found = {}
    for when, direction in zip(times[inside], directions[inside]):
        index = int(round((when - start) / ui))
        if index in found or bits[index] == bits[index - 1] or direction != (1 if bits[index] else -1):
            raise measure.MeasureError(f"a crossing at {when * 1e12:.1f} ps that the pattern does not hold (bit {index})")
        found[index] = (float(when), int(direction))
    expected = [index for index in range(first_bit, last_bit + 1) if bits[index] != bits[index - 1]]
    missing = [index for index in expected if index not in found]
    if missing:
        raise measure.MeasureError(f"no crossing for bit {missing[0]}, where the pattern changes")
    if not found:
        raise measure.MeasureError("the pattern does not change in the bit span")
    return found


def phase_delays(found, phases, first, ui=UI):
    """Rows (position, direction, delay) of each transition against the rising edge of ck<k mod 8>
    nearest first + k*ui, the instant its bit k is launched; phases[i] holds ck<i>'s rising edges."""
    rows = []
    for index, (when, direction) in sorted(found.items()):
        edges = np.asarray(phases[index % 8], dtype=float)
        target = first + index * ui
        nearest = edges[np.argmin(np.abs(edges - target))] if edges.size else np.nan
        if not abs(nearest - target) < ui / 2:
            raise measure.MeasureError(f"no rising edge of ck{index % 8} within half a UI of bit {index}")
        rows.append((index % 8, direction, when - nearest))
    return np.array(rows, dtype=float).reshape(-1, 3)


def serializer_fields(rows):
    """The link model's serializer fields from rows of (position, direction, delay in s).

    Each delay is taken as a base delay for its direction plus a shift for its position. Means are
    taken over each position and direction first, so that a cell seen more often weighs no more.
    The shifts are referred to position 0, and bit i's width error is the shift of position i + 1
    less its own, position 8 being the next byte's position 0; their mean is then zero.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise measure.MeasureError("rows of position, direction and delay are needed")
    means = np.empty((8, 2))
    for position in range(8):
        for column, direction in enumerate((1, -1)):
            picked = rows[(rows[:, 0] == position) & (rows[:, 1] == direction), 2]
            if picked.size == 0:
                raise measure.MeasureError(f"no {'rising' if direction > 0 else 'falling'} bit at position {position}")
            means[position, column] = picked.mean()
    base = means.mean(axis=0)
    shift = (means - base).mean(axis=1)
    base += shift[0]
    shift -= shift[0]
    widths = np.roll(shift, -1) - shift
    return {"serializer_delay_rise_ps": float(base[0]) * 1e12, "serializer_delay_fall_ps": float(base[1]) * 1e12,
            "serializer_width_error_ps": [float(value) * 1e12 for value in widths]}


def driver_delays(dout, pad):
    """Pad crossing less driver input crossing for every bit that both show, as rising and falling lists."""
    common = sorted(set(dout) & set(pad))
    if not common or len(common) != len(dout) or len(common) != len(pad):
        raise measure.MeasureError("the driver input and the pad do not change on the same bits")
    rising = [pad[index][0] - dout[index][0] for index in common if dout[index][1] > 0]
    falling = [pad[index][0] - dout[index][0] for index in common if dout[index][1] < 0]
    if not rising or not falling:
        raise measure.MeasureError("the pad needs a rising and a falling bit for the driver's delay")
    return np.array(rising), np.array(falling)


def group_widths(columns, node, level, bits, first, delay, spans, ui=UI):
    """Worst width error of each pattern group at one node, in s.

    A group's window runs from the middle of its first bit to the middle of its last, so that the
    edge at a group's boundary, which belongs to neither group's runs, is left out.
    """
    results = {}
    for name, (start_byte, stop_byte) in spans.items():
        group = bits[8 * start_byte:8 * stop_byte]
        start = first + delay + (8 * start_byte + 0.5) * ui
        stop = first + delay + (8 * stop_byte - 0.5) * ui
        results[name] = measure.worst(measure.run_widths(columns["time"], columns[f"v({node})"], level, group, ui,
                                                         start, stop))
    return results


def rate_name(rate):
    """8g or 4g, from the rate's UI."""
    return f"{round(1e-9 / rate.ui)}g"


def analyse_widths(vdd, columns, data_bytes, spans, settled=0.0, rate=FULL, fields=True):
    """Every figure of a width run: widths by group at dout and the pad, the model's fields (unless
    fields is false), pad levels and edges, delays, and the loop's phase error over the pattern,
    which must stay within the settle window of the lock's own static error (settled)."""
    ui, ser = rate.ui, rate.ser
    time = columns["time"]
    bits = stream_bits(data_bytes)
    first = ck0_offset(time, columns["v(ck0)"], vdd / 2, ser)
    start_byte = min(span[0] for span in spans.values())
    stop_byte = max(span[1] for span in spans.values())
    error = loop_error(columns, vdd / 2, start_byte * ser, period=ser)
    drift = loop_error(columns, vdd / 2, start_byte * ser, settled, ser)
    if abs(drift) > dll_lock.SETTLE_WINDOW:
        raise measure.MeasureError(f"the loop's phase error reached {error * 1e12:.1f} ps over the pattern, "
                                   f"{drift * 1e12:+.1f} ps from its lock: it is off lock")

    # bit k starts at first + delay + k*UI; the whole stream from byte 1 fixes the delay
    aligned = bits[8:8 * stop_byte]
    dout_level = vdd / 2
    dout_delay = measure.bit_start(time, columns["v(dout)"], dout_level, aligned, first + 8 * ui, ui, 2 * UI)
    window = (time > first + start_byte * ser) & (time < first + stop_byte * ser)
    pad = columns["v(pad)"]
    rough = (np.percentile(pad[window], 98) + np.percentile(pad[window], 2)) / 2
    pad_delay = measure.bit_start(time, pad, rough, aligned, first + 8 * ui, ui, 3 * UI)
    middles = measure.sample(time, pad, first + pad_delay + (8 * start_byte + np.arange(8 * (stop_byte - start_byte)) + 0.5) * ui)
    pattern = bits[8 * start_byte:8 * stop_byte]
    high, low = float(np.median(middles[pattern == 1])), float(np.median(middles[pattern == 0]))
    pad_level = (high + low) / 2

    results = {}
    for node, level, delay in (("dout", dout_level, dout_delay), ("pad", pad_level, pad_delay)):
        widths = group_widths(columns, node, level, bits, first, delay, spans, ui)
        results.update({f"width_{node}_{name}_ps": value * 1e12 for name, value in widths.items()})
        results[f"width_{node}_worst_ps"] = measure.worst(list(widths.values())) * 1e12
    worst = max(abs(results["width_dout_worst_ps"]), abs(results["width_pad_worst_ps"]))

    # the model's fields over every bit of the pattern
    first_bit, last_bit = 8 * start_byte, 8 * stop_byte - 1
    at_dout = transitions(time, columns["v(dout)"], dout_level, bits, first + dout_delay, first_bit, last_bit, ui)
    at_pad = transitions(time, pad, pad_level, bits, first + pad_delay, first_bit, last_bit, ui)
    rising, falling = driver_delays(at_dout, at_pad)
    found = {}
    if fields:
        phases = []
        for index in range(8):
            edges, directions = measure.crossings(time, columns[f"v(ck{index})"], vdd / 2)
            phases.append(edges[directions > 0])
        found = serializer_fields(phase_delays(at_dout, phases, first, ui))
        found["driver_delay_ps"] = float(np.mean(np.concatenate([rising, falling]))) * 1e12

    rise, fall = measure.edge_times(time[window], pad[window], high, low)
    return {f"width_error_{rate_name(rate)}_pct": worst / (ui * 1e12) * 100, **results, "fields": found,
            "driver_delay_rise_ps": float(np.mean(rising)) * 1e12, "driver_delay_fall_ps": float(np.mean(falling)) * 1e12,
            "pad_rise_20_80_ps": rise * 1e12, "pad_fall_20_80_ps": fall * 1e12,
            "dout_delay_ps": dout_delay * 1e12, "pad_delay_ps": pad_delay * 1e12, "pad_high_v": high, "pad_low_v": low,
            "ck0_after_ser_ps": (first - EDGE / 2) * 1e12, "width_loop_error_ps": error * 1e12}


def start_check(columns, lock, tolerance=START_TOLERANCE):
    """The start levels of a run that the lock's levels seed, as node: volts; an error where one lies
    off its lock. vctrl is always seeded, and the line's bias wherever the lock holds it.

    ngspice's last resort for an operating point, a transient from rest, drops every .ic, so a deck
    whose gmin and source stepping fail starts its loop with the bias block and the line near off.
    """
    wanted = {"vctrl": lock["vctrl_end"], **{node: lock["bias_end"][node] for node in START_NODES[1:]
                                              if node in lock["bias_end"]}}
    found = {}
    for node in wanted:
        found[node] = float(columns[f"v({node})"][0])
        if not abs(found[node] - wanted[node]) <= tolerance:
            raise measure.MeasureError(f"the run started with {node} at {found[node]:.4f} V against the lock's "
                                       f"{wanted[node]:.4f} V: its operating point lost the lock's levels")
    return found


def started_run(setup, name, text, vectors, lock):
    """Run a deck that starts at the lock's levels and read its vectors: (log, columns, problem), the
    problem being None or why its start lies off the lock.

    On these decks KLU's operating point can fail where the default solver's converges (the 4 Gb/s
    width run on the gearbox's cells at ff), and ngspice then falls back to its transient operating
    point, which drops the .ic levels. Such a run is made once more without KLU, under its name
    with _sparse added.
    """
    log = setup.run(name, text)
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", vectors)
    try:
        start_check(columns, lock)
        return log, columns, None
    except measure.MeasureError as error:
        if not (setup.klu and TRANSIENT_OP in log):
            return log, columns, str(error)
        print(f"{name}: {error}; run again without KLU", flush=True)
    sparse = copy.copy(setup)
    sparse.klu = False
    again = name + "_sparse"
    log = sparse.run(again, text.replace(f"{name}.txt", f"{again}.txt"))
    columns = bench_common.read_columns(setup.folder / again / f"{again}.txt", vectors)
    try:
        start_check(columns, lock)
        return log, columns, None
    except measure.MeasureError as error:
        return log, columns, str(error)


def byte_timing(setup, columns, start=FIRST_WORD * WORD):
    """Least setup and hold of the byte at the serializer's d inputs against ck6, at vdd/2, from start on."""
    data = [columns[f"v(d{bit})"] for bit in range(8)]
    worst_setup, worst_hold = setup_hold(columns["time"], data, columns["v(ck6)"], setup.vdd / 2,
                                         start, columns["time"][-1])
    return {"byte_setup_ps": worst_setup * 1e12, "byte_hold_ps": worst_hold * 1e12}


def run_costs(log):
    """Where a transient's time went, from ngspice's rusage report: time points, Newton iterations, and
    the shares of the analysis spent on the operating point, on loading the devices and on the matrix.

    ngspice times these parts by the clock, which runs on while other processes hold the CPU, so only
    their shares are kept.
    """
    values = {}
    for name, pattern in COSTS.items():
        found = re.findall(rf"^{pattern}\s*=\s*([-+\d.eE]+)", log, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"the run's log holds {len(found)} lines of {pattern}")
        values[name] = float(found[0])
    total = values.pop("total_s")
    if not total > 0:
        raise measure.MeasureError("the run's log gives no analysis time")
    values["op_s"] = total - values.pop("transient_s")
    shares = {name[:-2] + "_share": value / total for name, value in values.items() if name.endswith("_s")}
    return {"timepoints": values["timepoints"], "iterations": values["iterations"], **shares}


def drive_codes(setup):
    """Pull-up and pull-down codes in half steps nearest DRIVE_OHMS, with their impedances."""
    return codes_from_table(pad_measure.driver_impedance(setup))


def codes_from_table(table):
    codes = [int(np.argmin(np.abs(np.asarray(table[side]) - DRIVE_OHMS))) for side in ("pu_ohm", "pd_ohm")]
    return codes, [float(table[side][code]) for side, code in zip(("pu_ohm", "pd_ohm"), codes)]


# runs

def width_run(setup, lock, drive, name, model=False):
    data_bytes, spans = width_stream(model)
    step = MODEL_STEP if model else WIDTH_STEP
    log, columns, problem = started_run(setup, name, width_deck(setup, lock, data_bytes, drive, name, step), WIDTH_VECTORS,
                                        lock)
    if problem:
        raise measure.MeasureError(problem)
    return {**analyse_widths(setup.vdd, columns, data_bytes, spans, lock["error_end"]), "costs": run_costs(log)}


def timing_run(setup, lock, name="serializer_timing", rate=FULL, first_word=FIRST_WORD):
    log, columns, problem = started_run(setup, name, timing_deck(setup, lock, name, rate, first_word), TIMING_VECTORS, lock)
    if problem:
        raise measure.MeasureError(problem)
    start = first_word * rate.word
    error = loop_error(columns, setup.vdd / 2, start, period=rate.ser)
    drift = loop_error(columns, setup.vdd / 2, start, lock["error_end"], rate.ser)
    if abs(drift) > dll_lock.SETTLE_WINDOW:
        raise measure.MeasureError(f"the loop's phase error reached {error * 1e12:.1f} ps in the timing run, "
                                   f"{drift * 1e12:+.1f} ps from its lock: it is off lock")
    return {**byte_timing(setup, columns, start), "timing_loop_error_ps": error * 1e12, "costs": run_costs(log)}


def settled_lock(setup, name="serializer_settle"):
    """The open-loop lock point, then the loop closed there in settle_deck: the run's dll_lock.run_loop
    result, with the point's vctrl, CPU seconds and line gain (s/V) under open_loop."""
    point = dll_lock.open_loop_point(setup)
    text, vectors = settle_deck(setup, point["vctrl"], name)
    found = dll_lock.run_loop(setup, name, text, vectors, DETECTOR_RELEASE)
    slope = dll_lock.lock_point(point["fine"])[1] if len(point["fine"]) > 1 else None
    return {**found, "open_loop": {"vctrl": point["vctrl"], "cpu_s": point["cpu_s"], "slope": slope}}


def checked_lock(setup, lock):
    if lock is None:
        lock = dll_lock.lock(setup)
    if not lock.get("locked"):
        raise measure.MeasureError(f"the DLL did not lock within {dll_lock.LOCK_CAP} cycles")
    return lock


def model_parameters(setup, lock=None, drive=None):
    """The serializer's and driver's delays for the link model at the setup's corner, from a short run
    of a few bytes at the driver input and the pad. lock is a dll_lock.lock result made in the same
    process at this corner; without one the DLL locks first. drive, the pull-up and pull-down codes
    that codes_from_table gives for this corner's impedance table, saves the table's run."""
    runs = (["driver_impedance"] if drive is None else []) + ["serializer_model"] + (["dll_lock"] if lock is None else [])
    lock = checked_lock(setup, lock)
    if drive is None:
        drive, _ = drive_codes(setup)
    found = width_run(setup, lock, drive, "serializer_model", model=True)
    return {**found["fields"], "cpu_s": sum(setup.cpu[name] for name in runs)}




# output

# names printed so far, so that a run's CPU is not printed twice
printed = set()


def show(found):
    for name, value in found.items():
        printed.add(name)
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def attempt(what, function, *args):
    """function(*args), or None with the reason printed where its measurement finds nothing. An
    ngspice failure (RuntimeError) goes on up and fails the command."""
    try:
        return function(*args)
    except measure.MeasureError as error:
        print(f"no {what}: {error}", flush=True)
        return None


def width_figures(found, rate=FULL):
    """The printed figures of a width run; the width row's figure keeps its own name."""
    figures = {}
    for name, value in found.items():
        if name == "fields":
            continue
        if name == "costs":
            figures.update({f"width_{rate_name(rate)}_{part}": value for part, value in value.items()})
        else:
            figures[name] = value
    fields = found.get("fields") or {}
    if fields:
        figures["serializer_delay_rise_ps"] = fields["serializer_delay_rise_ps"]
        figures["serializer_delay_fall_ps"] = fields["serializer_delay_fall_ps"]
        for index, value in enumerate(fields["serializer_width_error_ps"]):
            figures[f"serializer_width_error_bit{index}_ps"] = value
        figures["driver_delay_ps"] = fields["driver_delay_ps"]
    return figures


# bench

def wake_starts(lock, offset=dll_lock.WAKE_OFFSET):
    """vctrl for D = T - offset and T + offset, placed from the settled vctrl along the open-loop
    line gain, and that gain (s/V)."""
    slope = lock["open_loop"]["slope"]
    if slope is None or not slope < 0:
        raise measure.MeasureError("the open-loop pair gives no line gain that falls as vctrl rises")
    return (lock["vctrl_end"] + (-offset - lock["error_end"]) / slope,
            lock["vctrl_end"] + (offset - lock["error_end"]) / slope, slope)


def wakes(setup, lock, pool):
    """The DLL restarted at D = T - 40 ps and T + 40 ps, with the line's gain."""
    starts = attempt("wake starts", wake_starts, lock)
    if starts is None:
        return
    early, late, slope = starts
    show({"dll_gain_ps_per_mv": slope * 1e9})
    jobs = {name: pool.submit(dll_lock.settle, setup, f"dll_wake_{name}", start) for name, start in (("early", early), ("late", late))}
    for name, job in jobs.items():
        wake = attempt(f"wake from the {name} start", job.result)
        if wake is not None:
            show({key: value for key, value in dll_lock.figures(lock, {name: wake}).items() if "_wake_" in key})


def bench(setup, arguments):
    with ThreadPoolExecutor(arguments.jobs) as pool:
        # the driver's codes come from a short operating point while the loop settles
        locking = pool.submit(settled_lock, setup)
        found = attempt("driver codes", drive_codes, setup)
        lock = attempt("lock", locking.result)
        if found is not None:
            drive, ohms = found
            show({"drive_pu_code": drive[0], "drive_pd_code": drive[1], "drive_pu_ohm": ohms[0], "drive_pd_ohm": ohms[1]})
        if lock is None:
            return
        show({"open_loop_vctrl_v": lock["open_loop"]["vctrl"], "open_loop_cpu_s": lock["open_loop"]["cpu_s"]})
        show(dll_lock.figures(lock))
        if not lock["locked"]:
            print(f"no width: the DLL neither locked nor settled within {SETTLE_CAP} cycles", flush=True)
            return

        widths = pool.submit(width_run, setup, lock, drive, "serializer_width") if found is not None else None
        timing = pool.submit(timing_run, setup, lock) if arguments.byte_timing else None
        if arguments.wakes:
            wakes(setup, lock, pool)
        if timing is not None:
            result = attempt("byte timing", timing.result)
            if result is not None:
                show({name: value for name, value in result.items() if name != "costs"})
                show({f"serializer_timing_{part}": value for part, value in result["costs"].items()})
        if widths is not None:
            result = attempt("8 Gb/s width", widths.result)
            if result is not None:
                show(width_figures(result))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--behavioural", default="")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--wire-factor", type=float, default=None, help="wire loads of the DLL line and serializer times this, outside signoff")
    parser.add_argument("--byte-timing", action="store_true", help="also the byte's setup and hold at ck6 through the gearbox's cells")
    parser.add_argument("--wakes", action="store_true", help="also the DLL's wakes from D = T -+ 40 ps")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or "run/serializer_bench",
                               [b for b in arguments.behavioural.split(",") if b],
                               overrides=bench_common.wire_overrides(arguments.wire_factor),
                               jobs=arguments.jobs)
    started = clock.process_time()
    printed.clear()
    failure = None
    try:
        bench(setup, arguments)
    except RuntimeError as error:
        failure = error

    show_cpu(setup, "serializer", started, failure)
    if failure is not None:
        sys.exit(f"serializer_bench: {failure}")


def show_cpu(setup, bench_name, started, failure=None):
    """CPU seconds of every run, of the bench's own Python and in all, a failed run's included."""
    for name, seconds in setup.cpu.items():
        if f"{name}_cpu_s" not in printed:
            print(f"{name}_cpu_s = {seconds:.1f}")
    python = clock.process_time() - started
    print(f"{bench_name}_python_cpu_s = {python:.1f}")
    print(f"{bench_name}_bench_cpu_s = {sum(setup.cpu.values()) + getattr(failure, 'cpu_s', 0.0) + python:.1f}", flush=True)


if __name__ == "__main__":
    main()
