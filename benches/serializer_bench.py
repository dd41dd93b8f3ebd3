#!/usr/bin/env python3
"""Serializer at 8 Gb/s behind a locked DLL: the width of every bit at the driver input and at the pad.

The DLL first locks from preset on its block bench, then restarts at D = T - 40 ps and T + 40 ps as
after a wake; each run reports the cycles the loop takes to settle within 4 ps.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import measure  # noqa: E402

UI = 125e-12
SER = 1e-9
START_BYTE = 6
PATTERNS = {
    "alternate": [0x55] * 4,
    "isolated_one": [0x10, 0x04, 0x40, 0x01],
    "isolated_zero": [0xEF, 0xFB, 0xBF, 0xFE],
}


def prbs_bytes(count):
    bits = measure.prbs6(8 * count)
    return [int("".join(str(bit) for bit in bits[8 * index:8 * index + 8][::-1]), 2) for index in range(count)]


def wake_starts(lock):
    """vctrl for D = T - 40 ps from the lock trajectory, and for T + 40 ps by the slope near lock."""
    times, errors = lock["times"], lock["errors"]
    columns = lock["columns"]
    vctrl = np.interp(times, columns["time"], columns["v(vctrl)"])
    approach = (errors > -100e-12) & (errors < -5e-12)
    if np.count_nonzero(approach) < 3:
        raise RuntimeError("the lock trajectory holds too few points near lock to place the wake starts")
    slope = np.polyfit(vctrl[approach], errors[approach], 1)[0]
    early = lock["vctrl_end"] + (-40e-12 - lock["error_end"]) / slope
    late = lock["vctrl_end"] + (40e-12 - lock["error_end"]) / slope
    return early, late, slope


def body(setup, vctrl, data_bytes):
    vdd = setup.vdd
    phases = " ".join(f"ck{index}" for index in range(9))
    ck = " ".join(f"ck{index}" for index in range(8))
    lines = [f"{name} {name} 0 {{vdd}}" for name in ("vdd_dll", "vdd_ser", "vdd_core", "vddq_drv", "vddq_term")]
    lines += ["iref vdd_core iref 20u", "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias", "xrxload in_rx in_rx 0 0 nfet nfin=2",
              f"vser ser_src 0 pulse(0 {vdd} 0 20p 20p {SER / 2 - 20e-12:.4e} {SER:.4e})", "rser ser_src ser_clk 100",
              f"xline ser_clk vctrl band in_dll {phases} vdd_dll 0 dll_line",
              "xpd ck0 ck4 ck8 rst_n up dn late vdd_dll 0 dll_pd",
              "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp", "clate late 0 1f",
              f"vrst rst_src 0 {bench_common.pwl([(0, 0), (1.2e-9, 0), (1.22e-9, vdd)])}", "rrst rst_src rst_n 100",
              f".ic v(vctrl)={vctrl:.5f}"]
    lines += bench_common.code_sources("band", ["band"], 0, vdd)
    lines += bench_common.code_sources("hold", ["hold"], 0, vdd)
    lines += bench_common.code_sources("preset", ["preset"], 0, vdd)

    # bytes change 100 ps after ser_clk, as the gearbox launches them, and ck6 takes them
    for bit in range(8):
        points = [(0.0, 0.0)]
        for index, byte in enumerate(data_bytes):
            level = vdd if byte >> bit & 1 else 0
            if level != points[-1][1]:
                start = (START_BYTE + index) * SER + 100e-12
                points += [(start, points[-1][1]), (start + 20e-12, level)]
        lines += [f"vd{bit} d{bit}_src 0 {bench_common.pwl(points)}", f"rd{bit} d{bit}_src d{bit} 100"]
    lines += [f"xserdq {' '.join(f'd{i}' for i in range(8))} {ck} dout vdd_ser 0 serializer",
              *dll_lock.phase_loads(("dqs",))]

    # driver into pad, channel and the DRAM's termination
    lines += ["xdrv dout oe odt " + " ".join(f"pu{i}" for i in range(6)) + " " + " ".join(f"pd{i}" for i in range(6)) +
              " pad vddq_drv vdd_core 0 driver", "cpad pad 0 200f",
              "xch agg1 pad agg2 far1 far far2 0 channel_dq",
              "ragg1 agg1 vddq_term 50", "ragg2 agg2 vddq_term 50", "rfar1 far1 vddq_term 48", "rfar2 far2 vddq_term 48",
              "xdram far odt_dram 0 0 vddq_term 0 dram_pin", f"vodtdram odt_dram 0 {vdd}"]
    lines += bench_common.code_sources("oe", ["oe"], 1, vdd)
    lines += bench_common.code_sources("odt", ["odt"], 0, vdd)
    return lines


def figures(setup, columns, data_bytes, codes):
    """Worst width error at the driver input and at the pad for each pattern group.

    Each group's window runs from the middle of its first bit to the middle of its last, so that the
    edge at a group's boundary, which belongs to neither group's runs, is left out.
    """
    bits = np.array([byte >> bit & 1 for byte in data_bytes for bit in range(8)])
    time = columns["time"]
    first = codes["first"]
    results = {}
    for node, level, delay in (("dout", codes["dout_level"], codes["dout_delay"]),
                               ("pad", codes["pad_level"], codes["pad_delay"])):
        errors = []
        for name, (start_byte, stop_byte) in codes["groups"].items():
            group = bits[8 * start_byte:8 * stop_byte]
            start = first + delay + (8 * start_byte + 0.5) * UI
            stop = first + delay + (8 * stop_byte - 0.5) * UI
            widths = measure.run_widths(time, columns[f"v({node})"], level, group, UI, start, stop)
            errors.append(measure.worst(widths))
            results[f"{node}_{name}_ps"] = measure.worst(widths) * 1e12
        results[f"{node}_worst_ps"] = measure.worst(errors) * 1e12
    return results


def analyse(setup, columns, data_bytes, groups):
    """Every figure of the serializer run: widths at dout and pad, pad edges, delays and levels."""
    time = columns["time"]
    ck0, directions = measure.crossings(time, columns["v(ck0)"], setup.vdd / 2)
    ser, ser_directions = measure.crossings(time, columns["v(ser_clk)"], setup.vdd / 2)
    clock_offset = float(np.median(ck0[directions > 0][5:10] - ser[ser_directions > 0][5:10]))
    # the ck0 edge after the byte's ser_clk edge starts its bit 0; the clock-to-pad delays are found
    # by aligning the whole pattern, whose PRBS part allows one alignment only
    first = (START_BYTE + 1) * SER + clock_offset
    bits = np.array([byte >> bit & 1 for byte in data_bytes for bit in range(8)])
    dout_level = setup.vdd / 2
    dout_delay = measure.bit_start(time, columns["v(dout)"], dout_level, bits, first, UI, 2 * UI)
    window = (time > first) & (time < first + bits.size * UI)
    rough = (np.percentile(columns["v(pad)"][window], 98) + np.percentile(columns["v(pad)"][window], 2)) / 2
    pad_delay = measure.bit_start(time, columns["v(pad)"], rough, bits, first, UI, 3 * UI)
    middles = measure.sample(time, columns["v(pad)"], first + pad_delay + (np.arange(bits.size) + 0.5) * UI)
    high, low = float(np.median(middles[bits == 1])), float(np.median(middles[bits == 0]))
    pad_level = (high + low) / 2
    codes = {"first": first, "dout_delay": dout_delay, "pad_delay": pad_delay, "dout_level": dout_level,
             "pad_level": pad_level, "groups": groups}
    results = {f"width_{name}": value for name, value in figures(setup, columns, data_bytes, codes).items()}
    rise, fall = measure.edge_times(time[window], columns["v(pad)"][window], high, low)
    worst = max(abs(results["width_dout_worst_ps"]), abs(results["width_pad_worst_ps"]))
    return {"width_error_8g_pct": worst / (UI * 1e12) * 100, **results,
            "pad_rise_20_80_ps": rise * 1e12, "pad_fall_20_80_ps": fall * 1e12,
            "dout_delay_ps": dout_delay * 1e12, "pad_delay_ps": pad_delay * 1e12, "pad_high_v": high, "pad_low_v": low}



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--behavioural", default="")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or "run/serializer_bench",
                               [b for b in arguments.behavioural.split(",") if b])

    lock = dll_lock.lock(setup)
    early, late, slope = wake_starts(lock)
    wakes = {}
    for name, start in (("early", early), ("late", late)):
        wake = dll_lock.run(setup, f"dll_wake_{name}", 80e-9, preset_until=None, release=1e-9, vctrl_start=start)
        wakes[name] = wake

    data_bytes = PATTERNS["alternate"] + PATTERNS["isolated_one"] + PATTERNS["isolated_zero"] + prbs_bytes(8)
    groups = {"alternate": (0, 4), "isolated_one": (4, 8), "isolated_zero": (8, 12), "prbs": (12, 20)}
    lines = body(setup, lock["vctrl_end"], data_bytes + [0x00] * 2)
    stop = (START_BYTE + len(data_bytes) + 3) * SER
    vectors = ["v(dout)", "v(pad)", "v(ck0)", "v(ser_clk)"]
    lines += [".save " + " ".join(vectors), f".tran 1p {stop:.4e} 0 {bench_common.MAX_STEP}", ".control", "run", *bench_common.wrdata("serializer.txt", vectors), ".endc"]
    setup.run("serializer", "\n".join(lines))
    columns = bench_common.read_columns(setup.folder / "serializer" / "serializer.txt", vectors)

    results = analyse(setup, columns, data_bytes, groups)

    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    print(f"dll_vctrl_lock_v = {lock['vctrl_end']:.4f}", f"dll_lock_error_ps = {lock['error_end'] * 1e12:.2f}", sep="\n")
    print(f"dll_settle_preset_cycles = {lock['settle'] if lock['settle'] is not None else 999}")
    print(f"dll_gain_ps_per_mv = {slope * 1e9:.3f}")
    for name, wake in wakes.items():
        print(f"dll_wake_{name}_start_error_ps = {wake['errors'][0] * 1e12:.1f}")
        print(f"dll_settle_wake_{name}_cycles = {wake['settle'] if wake['settle'] is not None else 999}")


if __name__ == "__main__":
    main()
