#!/usr/bin/env python3
"""Characterize dll_pd at one corner on dll_pd_tran.sp."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402
from measure import crossings  # noqa: E402

DECK = HERE / "dll_pd_tran.sp"
COLUMNS = ["ck0", "ck4", "ck8", "rst_n", "up", "dn", "late", "armed1", "armed", "rst", "i_vdd"]
PERIOD = 1e-9
START = 0.2e-9
EDGE = 10e-12

ERRORS = [-100, -70, -40, -20, -10, -5, -3, -2, -1, -0.5, 0, 0.5, 1, 2, 3, 5, 10, 20, 40, 70, 100]
FINE = 3
ARM_DELAYS = {"preset 0.85 T": (0.85, 0), "T - 40 ps": (1, -40e-12), "T - 5 ps": (1, -5e-12), "T + 5 ps": (1, 5e-12),
              "T + 40 ps": (1, 40e-12), "1.2 T": (1.2, 0), "1.7 T": (1.7, 0)}
ARM_PHASES = [0.125, 0.375, 0.625, 0.875]
BISECTIONS = 8


def simulate(folder, corner, **params):
    """Run the deck with its .param defaults replaced; return the waveforms as a dict of arrays."""
    lines = DECK.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")

    # ngspice keeps the last .param of a name, so a --param in run_deck's header would lose to
    # the deck's own default. The defaults are rewritten in the deck text instead.
    for name, value in params.items():
        body, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value:.6g}", body)
        if count != 1:
            raise SystemExit(f"characterize: the deck has no .param {name}")
    body = re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", lambda m: f'{m[1]}"{HERE / m[2]}"', body)
    body = re.sub(r"(?m)^\.param period=.*$", f".param period={PERIOD:.6g}", body)
    text = "\n".join([lines[0], run_deck.header(corner), body, ".end", ""])
    run_deck.run(text, folder, "dll_pd_tran")
    data = np.loadtxt(Path(folder) / "waves.txt")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    waves["time"] = data[:, 0]
    waves["vdd"] = run_deck.corner(corner)["vdd"]
    return waves


def pulses(time, value, level):
    """(rise, fall) pairs of the pulses above level."""
    times, signs = crossings(time, value, level)
    found = []
    for index in range(len(times) - 1):
        if signs[index] > 0 and signs[index + 1] < 0:
            found.append((times[index], times[index + 1]))
    return found


def decisions(waves):
    """Each reset event as (first rise, up width, dn width), with the count of pulses left unpaired."""
    level = waves["vdd"] / 2
    ups = pulses(waves["time"], waves["up"], level)
    dns = pulses(waves["time"], waves["dn"], level)
    found = []
    for rise, fall in ups:
        partner = [p for p in dns if abs(p[1] - fall) < 30e-12]
        if partner:
            found.append((min(rise, partner[0][0]), fall - rise, partner[0][1] - partner[0][0]))
    unpaired = len(ups) + len(dns) - 2 * len(found)
    return found, unpaired


def first_rise(waves, name, after=0.0):
    times, signs = crossings(waves["time"], waves[name], waves["vdd"] / 2)
    rising = times[(signs > 0) & (times > after)]
    return rising[0] if rising.size else None


def clock_phase(delay):
    return START + delay / 2 % PERIOD + EDGE


def transfer(corner, folder):
    rows = []
    for error in ERRORS:
        delay = PERIOD + error * 1e-12
        rise = clock_phase(delay) + 0.1 * PERIOD
        stop = rise + 3.8 * PERIOD
        waves = simulate(folder / f"transfer_{error:+g}", corner, delay=delay, rst_rise=rise, stop=stop)
        found, unpaired = decisions(waves)
        widths = np.array([[up, dn] for _, up, dn in found])

        # two whole periods around the first two decisions
        reference = first_rise(waves, "ck0", first_rise(waves, "armed"))
        window = (waves["time"] > reference - 0.4 * PERIOD) & (waves["time"] <= reference + 1.6 * PERIOD)
        area = np.trapezoid(waves["up"][window] - waves["dn"][window], waves["time"][window]) / waves["vdd"] / 2
        current = -np.trapezoid(waves["i_vdd"][window], waves["time"][window]) / (2 * PERIOD)
        rows.append({"error_ps": error, "decisions": len(found), "unpaired": unpaired,
                     "up_ps": widths[:, 0].mean() * 1e12, "dn_ps": widths[:, 1].mean() * 1e12,
                     "net_ps": (widths[:, 0] - widths[:, 1]).mean() * 1e12, "area_ps": area * 1e12,
                     "current_ua": current * 1e6})
        print(f"{corner} transfer {error:+7.1f} ps: up {rows[-1]['up_ps']:6.1f} dn {rows[-1]['dn_ps']:6.1f} "
              f"net {rows[-1]['net_ps']:+7.2f} area {rows[-1]['area_ps']:+7.2f} ps", flush=True)
    fine = [row for row in rows if abs(row["error_ps"]) <= FINE]
    errors = np.array([row["error_ps"] for row in fine])
    nets = np.array([row["net_ps"] for row in fine])
    gains = np.diff(nets) / np.diff(errors)
    zero = [row for row in rows if row["error_ps"] == 0][0]
    summary = {"dead_zone_ps": max(0.0, float((errors[-1] - errors[0]) - (nets[-1] - nets[0]))),
               "gain_min": float(gains.min()), "gain_max": float(gains.max()),
               "offset_ps": float(np.interp(0.0, nets, errors)),
               "reset_up_ps": zero["up_ps"], "reset_dn_ps": zero["dn_ps"], "current_ua": zero["current_ua"]}
    return rows, summary


def arming(corner, folder, phases=ARM_PHASES):
    rows = []
    for label, (fraction, offset) in ARM_DELAYS.items():
        delay = fraction * PERIOD + offset
        for phase in phases:
            rise = clock_phase(delay) + phase * PERIOD
            fall = rise + 2 * PERIOD + max(delay / 2, PERIOD - delay / 2) + 2 * PERIOD + 0.3 * PERIOD
            stop = fall + 1.5 * PERIOD
            waves = simulate(folder / f"arm_{delay * 1e12:.0f}_{phase}", corner, delay=delay, rst_rise=rise,
                             rst_fall=fall, stop=stop)
            armed_at = first_rise(waves, "armed")
            found, unpaired = decisions(waves)
            before = waves["time"] < (armed_at if armed_at else fall)
            after = waves["time"] > fall + 0.2 * PERIOD
            quiet = max(waves["up"][before].max(), waves["dn"][before].max())
            quiet_after = max(waves["up"][after].max(), waves["dn"][after].max())
            signs = [int(np.sign(up - dn)) for _, up, dn in found]
            expected = int(np.sign(delay - PERIOD))
            row = {"case": label, "rst_phase": phase, "armed_ns": armed_at * 1e9 if armed_at else None,
                   "first_net_ps": (found[0][1] - found[0][2]) * 1e12 if found else None,
                   "signs": signs, "right": bool(found) and all(sign == expected for sign in signs),
                   "unpaired": unpaired, "disarmed_peak_mv": quiet * 1e3, "after_fall_peak_mv": quiet_after * 1e3}
            rows.append(row)
            print(f"{corner} arm {label:14s} rst at {phase:.3f} T: armed {row['armed_ns']} ns, "
                  f"first net {row['first_net_ps']} ps, signs {signs}, disarmed peak "
                  f"{row['disarmed_peak_mv']:.1f} mV, after disarm {row['after_fall_peak_mv']:.1f} mV", flush=True)
    return rows


def arm_release(corner, folder):
    """Bisect rst_n onto the falling ck4 edge that the first arm flop samples, and look for runts on armed."""
    delay = PERIOD
    edge = clock_phase(delay) + PERIOD / 2
    stop = edge + 1.9 * PERIOD
    level_low, level_high = 0.2, 0.8

    def outcome(rise, tag):
        waves = simulate(folder / f"release_{tag}", corner, delay=delay, rst_rise=rise, stop=stop)
        vdd = waves["vdd"]
        result = {"rst_rise_ps": rise * 1e12}
        for name in ("armed1", "armed"):
            low, _ = crossings(waves["time"], waves[name], level_low * vdd)
            high, _ = crossings(waves["time"], waves[name], level_high * vdd)
            result[name + "_low_crossings"] = len(low)
            result[name + "_high_crossings"] = len(high)
            result[name + "_settle_ps"] = (high[0] - low[0]) * 1e12 if len(low) and len(high) else None
            result[name + "_ns"] = high[0] * 1e9 if len(high) else None
        if result["armed1_ns"] is not None:
            result["armed1_delay_ps"] = (result["armed1_ns"] * 1e-9 - edge) % PERIOD * 1e12
        result["early"] = result["armed1_ns"] is not None and result["armed1_ns"] * 1e-9 < edge + 0.4 * PERIOD
        return result

    low, high = edge - 40e-12, edge + 40e-12
    rows = [outcome(low, "low"), outcome(high, "high")]
    if rows[0]["early"] == rows[1]["early"]:
        raise SystemExit("characterize: the bracket of the rst_n release does not hold the arm edge")
    for step in range(2 * BISECTIONS):
        middle = (low + high) / 2
        rows.append(outcome(middle, f"{step}"))
        if rows[-1]["early"] == rows[0]["early"]:
            low = middle
        else:
            high = middle
    clean = all(row["armed_low_crossings"] == 1 and row["armed_high_crossings"] == 1 for row in rows)
    worst = max(row["armed1_settle_ps"] or 0 for row in rows)
    delays = [row["armed1_delay_ps"] for row in rows if "armed1_delay_ps" in row]
    print(f"{corner} release: bracket {(high - low) * 1e15:.1f} fs at {(low - edge) * 1e12:+.3f} ps from ck4 fall, "
          f"armed clean {clean}, slowest armed1 edge {worst:.1f} ps, armed1 delay {min(delays):.1f} to "
          f"{max(delays):.1f} ps", flush=True)
    return rows, {"armed_clean": clean, "armed1_slowest_edge_ps": worst,
                  "armed1_delay_min_ps": min(delays), "armed1_delay_max_ps": max(delays),
                  "window_fs": (high - low) * 1e15, "metastable_point_ps": (low - edge) * 1e12}


def late_edges(corner, folder):
    """Bisect the line delay at which late changes, near T and near T/2."""

    def late_at(delay, tag):
        stop = START + 2 * PERIOD + 0.35 * PERIOD
        waves = simulate(folder / f"late_{tag}", corner, delay=delay, stop=stop)
        index = np.searchsorted(waves["time"], START + 2 * PERIOD + 0.3 * PERIOD)
        return waves["late"][index] > waves["vdd"] / 2

    found = {}
    for name, centre in (("late_fall_ps", PERIOD), ("late_rise_ps", PERIOD / 2)):
        low, high = centre - 40e-12, centre + 10e-12
        value_low, value_high = late_at(low, f"{name}_low"), late_at(high, f"{name}_high")
        if value_low == value_high:
            raise SystemExit(f"characterize: late does not change between {low} and {high}")
        for step in range(BISECTIONS):
            middle = (low + high) / 2
            if late_at(middle, f"{name}_{step}") == value_low:
                low = middle
            else:
                high = middle
        found[name] = (low + high) / 2 * 1e12
        found[name.replace("_ps", "_from")] = "1 to 0" if value_low else "0 to 1"
        print(f"{corner} {name}: D = {found[name]:.2f} ps, late {found[name.replace('_ps', '_from')]}", flush=True)
    return found


def main():
    global PERIOD
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "run" / "dll_pd"))
    parser.add_argument("--only", choices=["transfer", "arming", "release", "late"], action="append")
    parser.add_argument("--period", type=float, default=PERIOD, help="clock period in s, 2e-9 for the 500 MHz band")
    parser.add_argument("--phases", type=float, nargs="+", default=ARM_PHASES,
                        help="rst_n release phases after the rising edge of ck4, in periods")
    arguments = parser.parse_args()
    PERIOD = arguments.period
    folder = Path(arguments.dir) / (arguments.corner + ("" if PERIOD == 1e-9 else f"_{PERIOD * 1e9:g}ns"))
    parts = arguments.only or ["transfer", "arming", "release", "late"]
    results = {"corner": arguments.corner, "period_ns": PERIOD * 1e9}
    if "transfer" in parts:
        results["transfer"], results["summary"] = transfer(arguments.corner, folder)
    if "arming" in parts:
        results["arming"] = arming(arguments.corner, folder, arguments.phases)
    if "release" in parts:
        results["release"], results["release_summary"] = arm_release(arguments.corner, folder)
    if "late" in parts:
        results["late"] = late_edges(arguments.corner, folder)
    name = "results" + ("_" + "_".join(parts) if arguments.only else "") + ".json"
    (folder / name).write_text(json.dumps(results, indent=1, default=lambda value: value.item()))
    print(json.dumps({key: value for key, value in results.items() if key in ("summary", "release_summary", "late")},
                     indent=1))


if __name__ == "__main__":
    main()
