#!/usr/bin/env python3
"""Run the vref ladder decks over corners and print the code table, kickback and settling."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

WORKERS = 2
CODES = 64
OPERATING = HERE / "vref_ladder_dc.sp"
KICKBACK = HERE / "vref_ladder_kick.sp"
SETTLING = HERE / "vref_ladder_step.sp"
KICK_CODES = (0, 35, 63)
ROW = re.compile(r"code (\d+)\s*\n\s*supply = (\S+)\s*\n\s*ref = (\S+)\s*\n\s*ref75 = (\S+)\s*\n\s*half = (\S+)"
                 r"\s*\n\s*current = (\S+)")


def deck_text(deck, corner, overrides):
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    after = "".join(f".param {key}={value}\n" for key, value in overrides.items())
    text = "\n".join([lines[0], run_deck.header(corner), body, after, ".end", ""])
    return text.replace(".include ../../", f".include {ROOT}/")


def simulate(deck, corner, overrides, folder):
    name = "_".join([deck.stem, corner] + [f"{key}{value}" for key, value in overrides.items()])
    return run_deck.run(deck_text(deck, corner, overrides), Path(folder) / name, "deck")


def code_table(log):
    """Rows of (supply, vref, vref75, vhalf, current) by code; every code must be present once."""
    rows = {}
    for match in ROW.finditer(log):
        rows[int(match[1])] = tuple(float(value) for value in match.groups()[1:])
    if sorted(rows) != list(range(CODES)):
        raise ValueError(f"code table holds {len(rows)} of {CODES} codes")
    return [rows[code] for code in range(CODES)]


def print_operating(corner, rows):
    supply = rows[0][0]
    levels = [row[1] for row in rows]
    steps = [(high - low) / supply * 100 for low, high in zip(levels, levels[1:])]
    ideal = [supply * (0.55 + 0.35 * code / (CODES - 1)) for code in range(CODES)]
    error = max(abs(level - target) for level, target in zip(levels, ideal))
    ref75 = max(abs(row[2] - 0.75 * supply) for row in rows)
    half = max(abs(row[3] - 0.5 * supply) for row in rows)
    current = max(row[4] for row in rows)
    print(f"{corner:7s} {levels[0] / supply * 100:6.2f} %  {levels[-1] / supply * 100:6.2f} %  "
          f"{min(steps):6.3f} %  {max(steps):6.3f} %  {'yes' if min(steps) > 0 else 'NO ':3s}  "
          f"{error * 1e6:7.1f} uV  {ref75 * 1e6:7.1f} uV  {half * 1e6:7.1f} uV  {current * 1e6:6.1f} uA")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--dir", default=str(ROOT / "run" / "vref_ladder"))
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    # leakage sets the dc error, so the hot fast corner joins the code table
    jobs = [(OPERATING, corner, {}) for corner in corners + ["ff_hot"]]
    jobs += [(KICKBACK, corner, {"code": code}) for corner in corners for code in KICK_CODES]
    jobs += [(SETTLING, corner, {}) for corner in corners]
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = list(pool.map(lambda job: simulate(*job, arguments.dir), jobs))

    print("corner  code 0    code 63   step min  step max  mono  dc error    vref75 err  vhalf err   current")
    for (deck, corner, _), log in zip(jobs, logs):
        if deck == OPERATING:
            print_operating(corner, code_table(log))

    print("\ncorner  code  vref       kick peak  ripple end  vref75 kick  vhalf kick")
    for (deck, corner, overrides), log in zip(jobs, logs):
        if deck != KICKBACK:
            continue
        found = run_deck.measures(log)
        peak = max(found["ref_max"] - found["ref_dc"], found["ref_dc"] - found["ref_min"])
        ripple = found["ref_end_max"] - found["ref_end_min"]
        ref75 = max(found["ref75_max"] - found["ref75_dc"], found["ref75_dc"] - found["ref75_min"])
        half = max(found["half_max"] - found["half_dc"], found["half_dc"] - found["half_min"])
        print(f"{corner:7s} {overrides['code']:4d}  {found['ref_dc']:.4f} V  {peak * 1e3:6.2f} mV  {ripple * 1e3:6.2f} mV"
              f"   {ref75 * 1e3:6.2f} mV    {half * 1e3:6.2f} mV")

    print("\ncorner  31 to 32  32 to 63  63 to 0   31 to 32 over  under")
    for (deck, corner, _), log in zip(jobs, logs):
        if deck != SETTLING:
            continue
        found = run_deck.measures(log)
        print(f"{corner:7s} {found['settle_mid'] * 1e9:5.1f} ns  {found['settle_up'] * 1e9:5.1f} ns  "
              f"{found['settle_full'] * 1e9:5.1f} ns  {found['overshoot_mid'] * 1e3:6.2f} mV  "
              f"{found['undershoot_mid'] * 1e3:6.2f} mV")

if __name__ == "__main__":
    main()
