#!/usr/bin/env python3
"""Serializer at 8 Gb/s behind a locked DLL: every bit's width at the driver input and at the pad,
and the byte's setup and hold at the ck6 load with the bytes coming from the gearbox's cell netlist.
Then the band change to 4 Gb/s from that lock, and every bit's width of a PRBS6 burst at 4 Gb/s
through the gearbox, the serializer and the driver.

The band change runs on transistors from the 8 Gb/s lock's vctrl and bias nodes: ser_clk stops, the
band and preset rise with the detector disarmed, ser_clk restarts at 500 MHz, preset falls, the
detector is released and the loop relocks, ending on the DLL bench's lock criterion. The 4 Gb/s
width run then starts from the band 1 lock's vctrl and bias nodes, as the 8 Gb/s run starts from its
own lock.

CPU budget: 40 CPU minutes a corner for the 8 Gb/s part, the lock from preset and both wakes
included, and 1500 CPU seconds for the band change and the 4 Gb/s run.
"""

import argparse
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
HALF = Rate(2 * UI, 2 * SER, 2 * WORD, 1)
EDGE = 20e-12
SUPPLIES = ("vdd_dll", "vdd_ser", "vdd_core", "vddq_drv", "vddq_term")
# the loop's detector leaves reset here, and the first bytes are zeros until it has settled
DETECTOR_RELEASE = 1.2e-9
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
# the 4 Gb/s run holds the gearbox's cell netlist too, which doubles the cost of a time point, so
# it takes the model run's 3 ps; at twice the UI the step's error is half the share of a bit
HALF_STEP = "3p"
HALF_CPU_BUDGET = 1500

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

# at 4 Gb/s one word clock holds as many bytes of settling as two do at 8 Gb/s
HALF_FIRST_WORD = 1
HALF_BYTES = 8

# band change from the 8 Gb/s lock: two 1 GHz cycles, then ser_clk stops low while band and preset
# rise, and restarts at 500 MHz on the dll_lock clock grid. Preset stands for two 2 ns periods
# (vctrl is at its rail in 2.5 ns at ss) rather than the logic's 16 word clocks, which wait for
# the late bit only. The detector stays disarmed from the change until a period after preset falls.
CHANGE_CYCLES = 2
CHANGE_TIME = dll_lock.CLOCK_START + CHANGE_CYCLES * SER
RESTART_TIME = dll_lock.CLOCK_START + 3 * HALF.ser
PRESET_END = RESTART_TIME + HALF.ser
HALF_RELEASE = PRESET_END + HALF.ser / 2
# edges of the 1 GHz cycles have left the line by then, so phase pairing starts clean
PAIRING_START = RESTART_TIME - SER
LOOP_VECTORS = ["v(ck0)", "v(ck8)", "v(vctrl)", "v(late)"]

COSTS = {"timepoints": "Transient timepoints", "iterations": "Transient iterations", "total_s": r"Total analysis time \(seconds\)",
         "transient_s": r"Transient analysis time", "load_s": "Transient load time", "factor_s": "Transient factor time",
         "solve_s": "Transient solve time"}
WIDTH_VECTORS = ["v(dout)", "v(pad)"] + [f"v(ck{index})" for index in range(9)]
TIMING_VECTORS = ["v(ck0)", "v(ck6)", "v(ck8)"] + [f"v(d{bit})" for bit in range(8)]


def prbs_bytes(count):
    bits = measure.prbs6(8 * count)
    return [int("".join(str(bit) for bit in bits[8 * index:8 * index + 8][::-1]), 2) for index in range(count)]


def stream_bits(data_bytes):
    """The bits on the line, bit 0 of each byte first."""
    return np.array([byte >> bit & 1 for byte in data_bytes for bit in range(8)], dtype=int)


def width_stream(model=False, half=False):
    """The bytes of a width run, leading and trailing zeros included, and each group's span in bytes.
    The 4 Gb/s run (half) carries PRBS6 alone, one 64-bit burst."""
    if half:
        groups = {"prbs": prbs_bytes(HALF_BYTES)}
    else:
        groups = {"model": MODEL_BYTES} if model else {**PATTERNS, "prbs": prbs_bytes(PRBS_BYTES)}
    data_bytes = [0x00] * LEAD_BYTES
    spans = {}
    for name, group in groups.items():
        spans[name] = (len(data_bytes), len(data_bytes) + len(group))
        data_bytes += group
    return data_bytes + [0x00] * TAIL_BYTES, spans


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
    lines += [f".ic v(vctrl)={lock['vctrl_end']:.5f}",
              ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in lock["bias_end"].items())]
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


def timing_stop():
    """The ck6 edge after the last change of the byte, the falling edge that loads the idle word's low byte."""
    return (FIRST_WORD + len(TIMING_WORDS)) * WORD + SER + 0.2e-9


def timing_deck(setup, lock, name):
    lines = loop(setup, lock) + gearbox(setup.vdd, TIMING_WORDS) + serializer() + predriver_load()
    return "\n".join(lines + transient(TIMING_VECTORS, timing_stop(), name))


def half_width_deck(setup, lock, drive, name):
    """The 4 Gb/s width run: PRBS6 words through the gearbox, the DQ serializer and the driver, with
    the loop started at the band 1 lock."""
    data_bytes, spans = width_stream(half=True)
    start, stop = spans["prbs"]
    lines = loop(setup, lock, HALF) + gearbox(setup.vdd, words_of(data_bytes[start:stop]), HALF, HALF_FIRST_WORD)
    lines += serializer() + driver(setup.vdd, drive)
    return "\n".join(lines + transient(WIDTH_VECTORS, width_stop(data_bytes, HALF), name, HALF_STEP))


def change_clock(vdd):
    """ser_clk for the band change: CHANGE_CYCLES cycles at 1 GHz from CLOCK_START, stopped low, then
    500 MHz from RESTART_TIME. Two sources in series, so that the long 500 MHz part stays a pulse."""
    points = [(0.0, 0.0)]
    for cycle in range(CHANGE_CYCLES):
        rise = dll_lock.CLOCK_START + cycle * SER
        points += [(rise, 0), (rise + EDGE, vdd), (rise + SER / 2, vdd), (rise + SER / 2 + EDGE, 0)]
    return [f"vserfull ser_full 0 {bench_common.pwl(points)}",
            f"vserhalf ser_src ser_full pulse(0 {vdd} {RESTART_TIME:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{HALF.ser / 2 - EDGE:.4e} {HALF.ser:.4e})"]


def band_change_deck(setup, lock, name):
    """The DLL loop as in dll_lock's lock run, started at the 8 Gb/s lock, through the band change
    to a relock at 500 MHz that ends on the lock criterion or at the cap."""
    vdd = setup.vdd
    high = lambda start, stop=None: bench_common.pwl([(0, 0), (start, 0), (start + EDGE, vdd)] +
                                                    ([] if stop is None else [(stop, vdd), (stop + EDGE, 0)]))
    lines = ["vdd_dll vdd_dll 0 {vdd}", "vdd_core vdd_core 0 {vdd}", "iref vdd_core iref 20u",
             "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias", "xrxload in_rx in_rx 0 0 nfet nfin=2",
             *change_clock(vdd), "rser ser_src ser_clk 100",
             f"xline ser_clk vctrl band in_dll {' '.join(dll_lock.PHASES)} vdd_dll 0 dll_line",
             "xpd ck0 ck4 ck8 rst_n up dn late vdd_dll 0 dll_pd",
             "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp", "clate late 0 1f",
             f"vband band_src 0 {high(CHANGE_TIME)}", "rband band_src band 100",
             "vhold hold_src 0 0", "rhold hold_src hold 100",
             f"vpreset preset_src 0 {high(CHANGE_TIME, PRESET_END)}", "rpreset preset_src preset 100",
             f"vrst rst_src 0 {high(HALF_RELEASE)}", "rrst rst_src rst_n 100"]
    lines += dll_lock.phase_loads()
    lines += [f".ic v(vctrl)={lock['vctrl_end']:.5f}",
              ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in lock["bias_end"].items())]
    saved = LOOP_VECTORS + ["v(ser_clk)"] + [f"v(ck{index})" for index in range(1, 8)]
    saved += [f"v({node})" for node in dll_lock.BIAS_NODES]
    _, last = dll_lock.schedule(HALF_RELEASE, dll_lock.LOCK_CAP, HALF.band)
    lines += [".save " + " ".join(saved), f".tran 1p {last + HALF.ser:.4e} 0 {bench_common.MAX_STEP}", ".control",
              *dll_lock.control(vdd, HALF_RELEASE, dll_lock.LOCK_CAP, HALF.band)]
    # levels over the last LOCK_CYCLES periods, for the width run's start
    lines += [f"let window = check - {dll_lock.LOCK_CYCLES * HALF.ser:.6e}"]
    lines += [f"meas tran level{index} avg v({node}) from=$&window to=$&check"
              for index, node in enumerate(["vctrl"] + dll_lock.BIAS_NODES)]
    lines += [*bench_common.wrdata(f"{name}.txt", LOOP_VECTORS), ".endc"]
    return "\n".join(lines)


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


def byte_timing(setup, columns):
    """Least setup and hold of the byte at the serializer's d inputs against ck6, at vdd/2."""
    start = FIRST_WORD * WORD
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
    log = setup.run(name, width_deck(setup, lock, data_bytes, drive, name, step))
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", WIDTH_VECTORS)
    return {**analyse_widths(setup.vdd, columns, data_bytes, spans, lock["error_end"]), "costs": run_costs(log)}


def timing_run(setup, lock, name="serializer_timing"):
    log = setup.run(name, timing_deck(setup, lock, name))
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", TIMING_VECTORS)
    error = loop_error(columns, setup.vdd / 2, FIRST_WORD * WORD)
    drift = loop_error(columns, setup.vdd / 2, FIRST_WORD * WORD, lock["error_end"])
    if abs(drift) > dll_lock.SETTLE_WINDOW:
        raise measure.MeasureError(f"the loop's phase error reached {error * 1e12:.1f} ps in the timing run, "
                                   f"{drift * 1e12:+.1f} ps from its lock: it is off lock")
    return {**byte_timing(setup, columns), "timing_loop_error_ps": error * 1e12, "costs": run_costs(log)}


def from_time(columns, start):
    """The columns from start on."""
    keep = columns["time"] >= start
    return {name: values[keep] for name, values in columns.items()}


def band_change(setup, lock, name="serializer_band_change"):
    """The band change from the 8 Gb/s lock and the relock at 500 MHz, with dll_lock's figures."""
    log = setup.run(name, band_change_deck(setup, lock, name))
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", LOOP_VECTORS)
    found = dll_lock.analyse(from_time(columns, PAIRING_START), log, setup.vdd, HALF_RELEASE, HALF.ser)
    return {**found, "cpu_s": setup.cpu[name]}


def half_width_run(setup, lock, drive, name="serializer_width_4g"):
    data_bytes, spans = width_stream(half=True)
    log = setup.run(name, half_width_deck(setup, lock, drive, name))
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", WIDTH_VECTORS)
    found = analyse_widths(setup.vdd, columns, data_bytes, spans, lock["error_end"], HALF, fields=False)
    found.pop("fields")
    return {**found, "costs": run_costs(log)}


def half_speed(setup, lock, drive):
    """Band change and relock, then the 4 Gb/s width run from the band 1 lock."""
    relocked = band_change(setup, lock)
    if not relocked["locked"]:
        raise measure.MeasureError(f"the DLL did not relock in band 1 within {dll_lock.LOCK_CAP} cycles")
    return relocked, half_width_run(setup, relocked, drive)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--behavioural", default="")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--wire-factor", type=float, default=None, help="wire loads of the DLL line and serializer times this, outside signoff")
    parser.add_argument("--no-half-speed", action="store_true", help="leave out the band change and the 4 Gb/s run")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or "run/serializer_bench",
                               [b for b in arguments.behavioural.split(",") if b],
                               overrides=bench_common.wire_overrides(arguments.wire_factor),
                               jobs=arguments.jobs)
    started = clock.process_time()

    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            # the driver's codes come from a short operating point while the loop locks
            locking = pool.submit(checked_lock, setup, None) if arguments.jobs > 1 else None
            drive, ohms = drive_codes(setup)
            lock = locking.result() if locking else checked_lock(setup, None)
            early, late, slope = dll_lock.wake_starts(lock)
            # the longest chain goes first
            half = None if arguments.no_half_speed else pool.submit(half_speed, setup, lock, drive)
            widths = pool.submit(width_run, setup, lock, drive, "serializer_width")
            timing = pool.submit(timing_run, setup, lock)
            wakes = {name: pool.submit(dll_lock.settle, setup, f"dll_wake_{name}", start)
                     for name, start in (("early", early), ("late", late))}
            widths, timing = widths.result(), timing.result()
            wakes = {name: job.result() for name, job in wakes.items()}
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"serializer_bench: {error}")

    fields = widths.pop("fields")
    costs = {"serializer_width": widths.pop("costs"), "serializer_timing": timing.pop("costs")}
    for name, value in {**widths, **timing}.items():
        print(f"{name} = {value:.2f}")
    print(f"serializer_delay_rise_ps = {fields['serializer_delay_rise_ps']:.2f}",
          f"serializer_delay_fall_ps = {fields['serializer_delay_fall_ps']:.2f}", sep="\n")
    for index, value in enumerate(fields["serializer_width_error_ps"]):
        print(f"serializer_width_error_bit{index}_ps = {value:.2f}")
    print(f"driver_delay_ps = {fields['driver_delay_ps']:.2f}")
    print(f"drive_pu_code = {drive[0]}", f"drive_pd_code = {drive[1]}", sep="\n")
    print(f"drive_pu_ohm = {ohms[0]:.2f}", f"drive_pd_ohm = {ohms[1]:.2f}", sep="\n")
    for name, value in dll_lock.figures(lock, wakes).items():
        print(f"{name} = {value:.4g}")
    print(f"dll_gain_ps_per_mv = {slope * 1e9:.3f}")
    for name in ("driver_impedance", "serializer_width", "serializer_timing"):
        print(f"{name}_cpu_s = {setup.cpu[name]:.1f}")
    for name, found in costs.items():
        for part, value in found.items():
            print(f"{name}_{part} = {value:.0f}" if part in ("timepoints", "iterations") else f"{name}_{part} = {value:.3f}")
    python = clock.process_time() - started
    print(f"serializer_python_cpu_s = {python:.1f}")
    print(f"serializer_bench_cpu_s = {sum(setup.cpu.values()) + python:.1f}")
    if half is not None:
        show_half_speed(setup, half)


def show_half_speed(setup, job):
    """The 4 Gb/s figures; a failed band change or width run fails the command after the 8 Gb/s figures."""
    runs = ("serializer_band_change", "serializer_width_4g")
    try:
        relocked, widths = job.result()
    except (RuntimeError, measure.MeasureError) as error:
        print(f"half_speed_cpu_s = {sum(setup.cpu.get(name, 0.0) for name in runs):.1f}")
        sys.exit(f"serializer_bench: 4 Gb/s: {error}")
    costs = widths.pop("costs")
    for name, value in widths.items():
        print(f"{name if name.startswith('width_error_') else 'half_' + name} = {value:.2f}")
    for name, value in dll_lock.figures(relocked, prefix="dll_band1").items():
        print(f"{name} = {value:.4g}")
    for part, value in costs.items():
        print(f"serializer_width_4g_{part} = {value:.0f}" if part in ("timepoints", "iterations")
              else f"serializer_width_4g_{part} = {value:.3f}")
    for name in runs:
        print(f"{name}_cpu_s = {setup.cpu[name]:.1f}")
    print(f"half_speed_cpu_budget_s = {HALF_CPU_BUDGET}")
    print(f"half_speed_cpu_s = {sum(setup.cpu[name] for name in runs):.1f}")


if __name__ == "__main__":
    main()
