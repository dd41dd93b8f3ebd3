#!/usr/bin/env python3
"""Half-speed band: the DLL preset and locked in band 1 at 500 MHz, then the width of every bit of a
PRBS6 burst at 4 Gb/s at the driver input and at the pad. --band-change locks at 1 GHz first and
changes band on transistors as the logic does, and --byte-timing adds the byte's setup and hold at
the ck6 load through the gearbox's cell netlist; neither feeds a row.

CPU budget: 1000 CPU s a corner for the lock and the width run.
"""

import argparse
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import measure  # noqa: E402
import serializer_bench as serial  # noqa: E402
from serializer_bench import attempt, show  # noqa: E402

HALF = serial.Rate(2 * serial.UI, 2 * serial.SER, 2 * serial.WORD, 1)
EDGE = serial.EDGE
BURST_BYTES = 8
# at twice the UI a 3 ps step carries half the width error that it does at 8 Gb/s
WIDTH_STEP = "3p"
# one word clock at 500 MHz holds as many bytes of settling as two do at 1 GHz
TIMING_FIRST_WORD = 1

# The width run takes its bytes from the gearbox's byte register alone. The whole cell netlist made
# each time point about three times as dear, and with it KLU's operating point failed at ff. The
# gearbox clocks ten flops on the falling edge of ser_clk (the byte, word_clk's sample and the
# strobe), each with its QN output on a 0.15 fF wire, and nothing else.
REGISTER_FLOPS = 10
FLOP = "DFFLQNx1_ASAP7_75t_L"
BYTE_VECTORS = [f"v(d{bit})" for bit in range(8)]
# the loop's state, read at the start of the width run and once the detector has acted
PROBES = {"v(vctrl)": "vctrl", "v(xline.vbp)": "line_vbp", "v(xline.vbn)": "line_vbn", "v(up)": "up", "v(dn)": "dn"}
PROBE_TIMES = (0.0, 5e-9)
WIDTH_VECTORS = serial.WIDTH_VECTORS + BYTE_VECTORS + [name for name in PROBES if name not in serial.WIDTH_VECTORS]

# Band change from the 1 GHz lock: two 1 GHz cycles, then ser_clk stops low while band and preset
# rise, and restarts at 500 MHz on the dll_lock clock grid. Preset stands for two 2 ns periods
# (vctrl is at its rail in 2.5 ns at ss) rather than the logic's 16 word clocks, which wait for
# the late bit only. The detector stays disarmed from the change until a period after preset falls.
CHANGE_CYCLES = 2
CHANGE_TIME = dll_lock.CLOCK_START + CHANGE_CYCLES * serial.SER
RESTART_TIME = dll_lock.CLOCK_START + 3 * HALF.ser
PRESET_END = RESTART_TIME + HALF.ser
CHANGE_RELEASE = PRESET_END + HALF.ser / 2
# edges of the 1 GHz cycles have left the line by then, so phase pairing starts clean
PAIRING_START = RESTART_TIME - serial.SER
LOOP_VECTORS = ["v(ck0)", "v(ck8)", "v(vctrl)", "v(late)"]
CHANGE_VECTORS = LOOP_VECTORS + [vector for vector in serial.START_VECTORS if vector not in LOOP_VECTORS]


def width_stream():
    return serial.padded({"prbs": serial.prbs_bytes(BURST_BYTES)})


# decks

def byte_register(vdd, data_bytes, rate=HALF):
    """The gearbox's byte register alone, clocked from ser_src through the gearbox's own 100 ohm.

    The complement of byte n stands at D from BYTE_DELAY after rising edge n - 1 of ser_clk, half a
    period from the falling edges on either side, so byte n leaves on falling edge n - 1 as
    byte_sources place it. Byte 0 is the flops' state at the operating point.
    """
    lines = ["rsergear ser_src ser_gear 100"]
    for bit in range(8):
        levels = [(0.0, 0 if data_bytes[0] >> bit & 1 else vdd)]
        for index, byte in enumerate(data_bytes[1:], start=1):
            level = 0 if byte >> bit & 1 else vdd
            if level != levels[-1][1]:
                middle = (index - 1) * rate.ser + serial.BYTE_DELAY
                levels += [(middle - EDGE / 2, levels[-1][1]), (middle + EDGE / 2, level)]
        lines += [f"vbyten{bit} byte_n{bit}_src 0 {bench_common.pwl(levels)}", f"rbyten{bit} byte_n{bit}_src byte_n{bit} 100",
                  f"xbyte{bit} 0 vdd_core ser_gear byte_n{bit} d{bit} {FLOP}", f"cwbyte{bit} d{bit} 0 0.15f"]
    for index in range(8, REGISTER_FLOPS):
        lines += [f"xspare{index} 0 vdd_core ser_gear 0 spare{index} {FLOP}", f"cwspare{index} spare{index} 0 0.15f"]
    return lines


def width_deck(setup, lock, drive, name):
    data_bytes, _ = width_stream()
    lines = serial.loop(setup, lock, HALF) + byte_register(setup.vdd, data_bytes) + serial.serializer()
    lines += serial.driver(setup.vdd, drive)
    return "\n".join(lines + serial.transient(WIDTH_VECTORS, serial.width_stop(data_bytes, HALF), name, WIDTH_STEP))


def change_clock(vdd):
    """ser_clk for the band change: CHANGE_CYCLES cycles at 1 GHz from CLOCK_START, stopped low, then
    500 MHz from RESTART_TIME. Two sources in series, so that the long 500 MHz part stays a pulse."""
    points = [(0.0, 0.0)]
    for cycle in range(CHANGE_CYCLES):
        rise = dll_lock.CLOCK_START + cycle * serial.SER
        points += [(rise, 0), (rise + EDGE, vdd), (rise + serial.SER / 2, vdd), (rise + serial.SER / 2 + EDGE, 0)]
    return [f"vserfull ser_full 0 {bench_common.pwl(points)}",
            f"vserhalf ser_src ser_full pulse(0 {vdd} {RESTART_TIME:.4e} {EDGE:.3e} {EDGE:.3e} "
            f"{HALF.ser / 2 - EDGE:.4e} {HALF.ser:.4e})"]


def band_change_deck(setup, lock, name):
    """The DLL loop as in dll_lock's lock run, started at the 1 GHz lock, through the band change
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
             f"vrst rst_src 0 {high(CHANGE_RELEASE)}", "rrst rst_src rst_n 100"]
    lines += dll_lock.phase_loads()
    lines += [f".ic v(vctrl)={lock['vctrl_end']:.5f}",
              ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in lock["bias_end"].items())]
    saved = LOOP_VECTORS + ["v(ser_clk)"] + [f"v(ck{index})" for index in range(1, 8)]
    saved += [f"v({node})" for node in dll_lock.BIAS_NODES]
    _, last = dll_lock.schedule(CHANGE_RELEASE, dll_lock.LOCK_CAP, HALF.band)
    lines += [".save " + " ".join(saved), f".tran 1p {last + HALF.ser:.4e} 0 {bench_common.MAX_STEP}", ".control",
              *dll_lock.control(vdd, CHANGE_RELEASE, dll_lock.LOCK_CAP, HALF.band)]
    # levels over the last LOCK_CYCLES periods, for the width run's start
    lines += [f"let window = check - {dll_lock.LOCK_CYCLES * HALF.ser:.6e}"]
    lines += [f"meas tran level{index} avg v({node}) from=$&window to=$&check"
              for index, node in enumerate(["vctrl"] + dll_lock.BIAS_NODES)]
    lines += [*bench_common.wrdata(f"{name}.txt", CHANGE_VECTORS), ".endc"]
    return "\n".join(lines)


# measurements

def start_levels(columns, instants=PROBE_TIMES):
    """The probed nodes at each instant, as name: volts."""
    time = columns["time"]
    found = {}
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise measure.MeasureError(f"the record does not reach {instant * 1e9:g} ns")
        for vector, label in PROBES.items():
            found[f"{label}_at_{instant * 1e9:g}ns_v"] = float(np.interp(instant, time, columns[vector]))
    return found


def first_rise(columns, vdd, vector="v(ck0)"):
    times, directions = measure.crossings(columns["time"], columns[vector], vdd / 2)
    rises = times[directions > 0]
    if rises.size == 0:
        raise measure.MeasureError(f"{vector[2:-1]} never rises")
    return float(rises[0])


def from_time(columns, start):
    """The columns from start on."""
    keep = columns["time"] >= start
    return {name: values[keep] for name, values in columns.items()}


# runs

def width_run(setup, lock, drive, name="width_4g"):
    """The 4 Gb/s width run from the band 1 lock, with its figures; those it can't measure are left
    out with the reason printed."""
    data_bytes, spans = width_stream()
    log, columns, problem = serial.started_run(setup, name, width_deck(setup, lock, drive, name), WIDTH_VECTORS, lock)
    found = attempt("start levels", start_levels, columns) or {}
    rise = attempt("ck0 edge", first_rise, columns, setup.vdd)
    if rise is not None:
        found["first_ck0_rise_ns"] = rise * 1e9
    if problem:
        print(f"no 4 Gb/s width: {problem}", flush=True)
        return {**found, **costs(log)}
    timing = attempt("byte timing at ck6", serial.byte_timing, setup, columns, HALF.ser)
    found.update({f"register_{key}": value for key, value in (timing or {}).items()})
    widths = attempt("4 Gb/s width", serial.analyse_widths, setup.vdd, columns, data_bytes, spans, lock["error_end"],
                     HALF, False)
    if widths is not None:
        found.update(serial.width_figures(widths, HALF))
    return {**found, **costs(log)}


def costs(log):
    return {f"width_4g_{part}": value for part, value in (attempt("run costs", serial.run_costs, log) or {}).items()}


def band_change(setup, lock, name="dll_band_change"):
    """The band change from the 1 GHz lock and the relock at 500 MHz, with dll_lock's figures."""
    log, columns, problem = serial.started_run(setup, name, band_change_deck(setup, lock, name), CHANGE_VECTORS, lock)
    if problem:
        raise measure.MeasureError(problem)
    found = dll_lock.analyse(from_time(columns, PAIRING_START), log, setup.vdd, CHANGE_RELEASE, HALF.ser)
    return {**found, "cpu_s": setup.cpu[name] + setup.cpu.get(name + "_sparse", 0.0)}


def changed_lock(setup):
    """A lock from preset at 1 GHz, its figures, and the band change from it."""
    full = dll_lock.lock(setup)
    show(dll_lock.figures(full))
    if not full["locked"]:
        raise measure.MeasureError(f"the DLL neither locked nor settled at 1 GHz within {dll_lock.LOCK_CAP} cycles")
    return band_change(setup, full)


def bench(setup, arguments):
    with ThreadPoolExecutor(arguments.jobs) as pool:
        locking = pool.submit(changed_lock if arguments.band_change else dll_lock.lock, setup,
                              *(() if arguments.band_change else (1,)))
        found = attempt("driver codes", serial.drive_codes, setup)
        lock = attempt("band 1 lock", locking.result)
        if found is not None:
            drive, ohms = found
            show({"drive_pu_code": drive[0], "drive_pd_code": drive[1], "drive_pu_ohm": ohms[0], "drive_pd_ohm": ohms[1]})
        if lock is None:
            return
        show(dll_lock.figures(lock, prefix="dll_band1"))
        if not lock["locked"]:
            print(f"no width: the DLL neither locked nor settled in band 1 within {dll_lock.LOCK_CAP} cycles", flush=True)
            return

        widths = pool.submit(width_run, setup, lock, drive) if found is not None else None
        timing = pool.submit(serial.timing_run, setup, lock, "timing_4g", HALF, TIMING_FIRST_WORD) if arguments.byte_timing else None
        if timing is not None:
            result = attempt("byte timing through the gearbox", timing.result)
            if result is not None:
                show({f"gearbox_{name}": value for name, value in result.items() if name != "costs"})
        if widths is not None:
            show(attempt("4 Gb/s run", widths.result) or {})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--wire-factor", type=float, default=None, help="wire loads of the DLL line and serializer times this, outside signoff")
    parser.add_argument("--band-change", action="store_true", help="lock at 1 GHz and change band, rather than preset in band 1")
    parser.add_argument("--byte-timing", action="store_true", help="also the byte's setup and hold at ck6 through the gearbox's cells")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or "run/half_speed_bench",
                               overrides=bench_common.wire_overrides(arguments.wire_factor), jobs=arguments.jobs)
    started = clock.process_time()
    serial.printed.clear()
    failure = None
    try:
        bench(setup, arguments)
    except RuntimeError as error:
        failure = error

    serial.show_cpu(setup, "half_speed", started, failure)
    if failure is not None:
        sys.exit(f"half_speed_bench: {failure}")


if __name__ == "__main__":
    main()
