#!/usr/bin/env python3
"""Run the charge-pump decks at their corners and print the figures as tables."""

import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import run_deck  # noqa: E402

ROOT = HERE.parent.parent
WIDTHS_PS = (20, 50, 100)
LEVELS = {"low": 0.25, "mid": 0.4, "high": 0.6}
KD_PS_PER_MV = (2, 5, 10)


def cap_factor(corner):
    table = tomllib.loads(run_deck.LIMITS.read_text())
    return next(entry for entry in table["corner"] if entry["name"] == corner)["params"]["cap_factor"]


def deck_text(deck, corner, width_ps=None):
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    if width_ps is not None:
        body = re.sub(r"(?m)^\.param width=\S+", f".param width={width_ps}p", body)
    text = "\n".join([lines[0], run_deck.header(corner), body, ".end", ""])
    return re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{deck.parent / m[2]}"', text)


def simulate(job):
    deck, corner, width_ps, folder = job
    log = run_deck.run(deck_text(HERE / deck, corner, width_ps), folder, Path(deck).stem)
    return job, log


def dc_table(log):
    rows = re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    return [(float(v), float(up) * 1e6, float(dn) * 1e6) for v, up, dn, _ in rows]


def hold_table(log):
    return {float(level): float(value) for level, value in
            re.findall(r"vctrl (\S+)\s*\n\s*leak_na = (\S+)", log)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "run" / "dll_cp"))
    parser.add_argument("--corners", default="tt,ss,ff")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    base = Path(arguments.dir)

    jobs = []
    for corner in corners:
        jobs.append(("dll_cp_dc.sp", corner, None, base / f"dc_{corner}"))
        jobs.append(("dll_cp_preset.sp", corner, None, base / f"preset_{corner}"))
        for width in WIDTHS_PS:
            jobs.append(("dll_cp_step.sp", corner, width, base / f"step_{corner}_{width}"))
    for corner in ("tt", "ff_hot"):
        jobs.append(("dll_cp_hold.sp", corner, None, base / f"hold_{corner}"))
        jobs.append(("dll_cp_hold_tran.sp", corner, None, base / f"holdtran_{corner}"))

    # two ngspice processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = {(job[0], job[1], job[2]): log for job, log in pool.map(simulate, jobs)}

    print("pump current (uA) against vctrl")
    print("vctrl " + " ".join(f"{corner + ' up':>9} {corner + ' dn':>9} {'match %':>8}" for corner in corners))
    tables = {corner: dc_table(results[("dll_cp_dc.sp", corner, None)]) for corner in corners}
    for index, (level, _, _) in enumerate(tables[corners[0]]):
        cells = []
        for corner in corners:
            _, up, dn = tables[corner][index]
            cells.append(f"{up:9.2f} {dn:9.2f} {200 * (up - dn) / (up + dn):8.1f}")
        print(f"{level:5.2f} " + " ".join(cells))

    print("\nstep per pulse (mV) and the fitted slope")
    print("corner vctrl  case " + " ".join(f"{w:>7}ps" for w in WIDTHS_PS)
          + "  mV/ps  I_eff uA  w_offset ps")
    slopes = {}
    for corner in corners:
        capacitance = 2e-12 * cap_factor(corner)
        for level, vctrl in LEVELS.items():
            for case in ("up", "dn", "both"):
                steps = []
                for width in WIDTHS_PS:
                    found = run_deck.measures(results[("dll_cp_step.sp", corner, width)])
                    steps.append((found[f"{case}_{level}_end"] - found[f"{case}_{level}_start"]) * 100)
                slope = (steps[-1] - steps[0]) / (WIDTHS_PS[-1] - WIDTHS_PS[0])
                line = f"{corner:6} {vctrl:5.2f} {case:>5} " + " ".join(f"{s:9.4f}" for s in steps)
                if case != "both":
                    slopes[corner, level, case] = abs(slope)
                    offset = steps[1] / slope - WIDTHS_PS[1]
                    line += f"  {abs(slope):.5f} {abs(slope) * 1e-3 * capacitance / 1e-12 * 1e6:9.2f} {offset:12.1f}"
                print(line)

    print("\nstatic phase offset at lock (ps) and loop gain K_D x slope")
    print("corner vctrl  offset " + " ".join(f"gain@{kd}ps/mV" for kd in KD_PS_PER_MV))
    for corner in corners:
        for level, vctrl in LEVELS.items():
            slope = (slopes[corner, level, "up"] + slopes[corner, level, "dn"]) / 2
            both = [(run_deck.measures(results[("dll_cp_step.sp", corner, w)])[f"both_{level}_end"]
                     - run_deck.measures(results[("dll_cp_step.sp", corner, w)])[f"both_{level}_start"]) * 100
                    for w in WIDTHS_PS]
            offsets = " ".join(f"{-b / slope:6.1f}" for b in both)
            print(f"{corner:6} {vctrl:5.2f}  {offsets}  " + " ".join(f"{kd * slope:13.3f}" for kd in KD_PS_PER_MV))

    print("\nhold leakage into the pump (nA, positive lowers vctrl) and droop (mV/us)")
    for corner in ("tt", "ff_hot"):
        capacitance = 2e-12 * cap_factor(corner)
        leaks = hold_table(results[("dll_cp_hold.sp", corner, None)])
        tran = run_deck.measures(results[("dll_cp_hold_tran.sp", corner, None)])
        cells = " ".join(f"{level}V: {leak:8.3f} nA {-leak * 1e-9 / capacitance * 1e-3:7.3f}" for level, leak in leaks.items())
        print(f"{corner:6} {cells}")
        print(f"{corner:6} transient: 0.3V {tran['droop_low_mv_us']:.3f}  0.5V {tran['droop_high_mv_us']:.3f} mV/us")

    print("\npreset from 0.2 V (ns)")
    for corner in corners:
        found = run_deck.measures(results[("dll_cp_preset.sp", corner, None)])
        print(f"{corner:6} 90%: {found['preset_90'] * 1e9:.2f}  98%: {found['preset_98'] * 1e9:.2f}")


if __name__ == "__main__":
    main()
