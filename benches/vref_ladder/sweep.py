#!/usr/bin/env python3
"""Run the vref ladder decks over corners and print the code table, kickback and settling."""

import argparse
import re
import resource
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
ROW = re.compile(r"code (\d+)\s*\n\s*supply = (\S+)\s*\n\s*ref = (\S+)\s*\n\s*half = (\S+)\s*\n\s*current = (\S+)")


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
    """Rows of (supply, vref, vhalf, current) by code; every code must be present once."""
    rows = {}
    for match in ROW.finditer(log):
        rows[int(match[1])] = tuple(float(value) for value in match.groups()[1:])
    if sorted(rows) != list(range(CODES)):
        raise ValueError(f"code table holds {len(rows)} of {CODES} codes")
    return [rows[code] for code in range(CODES)]


def operating_figures(rows):
    supply = rows[0][0]
    levels = [row[1] for row in rows]
    steps = [(high - low) / supply * 100 for low, high in zip(levels, levels[1:])]
    ideal = [supply * (0.55 + 0.35 * code / (CODES - 1)) for code in range(CODES)]
    return {"code0_pct": levels[0] / supply * 100, "code63_pct": levels[-1] / supply * 100,
            "step_min_pct": min(steps), "step_max_pct": max(steps), "monotonic": int(min(steps) > 0),
            "dc_error_uv": max(abs(level - target) for level, target in zip(levels, ideal)) * 1e6,
            "vhalf_error_uv": max(abs(row[2] - 0.5 * supply) for row in rows) * 1e6,
            "current_ua": max(row[3] for row in rows) * 1e6}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--dir", default=str(ROOT / "run" / "vref_ladder"))
    parser.add_argument("--settling", default=None, help="corners of the settling runs, about 10 CPU minutes each "
                                                        "(default: every corner of --corners)")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    settling = arguments.settling.split(",") if arguments.settling else corners

    # leakage sets the dc error, so the hot fast corner joins the code table
    jobs = [(OPERATING, corner, {}) for corner in dict.fromkeys(corners + ["ff_hot"])]
    jobs += [(KICKBACK, corner, {"code": code}) for corner in corners for code in KICK_CODES]
    jobs += [(SETTLING, corner, {}) for corner in settling]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            logs = list(pool.map(lambda job: simulate(*job, arguments.dir), jobs))
    except RuntimeError as error:
        sys.exit(f"sweep: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for (deck, corner, overrides), log in zip(jobs, logs):
        if deck == OPERATING:
            for name, value in operating_figures(code_table(log)).items():
                print(f"{corner}_{name} = {value:.6g}")
        elif deck == KICKBACK:
            found = run_deck.measures(log)
            peak = max(found["ref_max"] - found["ref_dc"], found["ref_dc"] - found["ref_min"])
            half = max(found["half_max"] - found["half_dc"], found["half_dc"] - found["half_min"])
            tag = f"{corner}_code{overrides['code']}"
            print(f"{tag}_vref_v = {found['ref_dc']:.6g}")
            print(f"{tag}_kick_peak_mv = {peak * 1e3:.4g}")
            print(f"{tag}_kick_ripple_mv = {(found['ref_end_max'] - found['ref_end_min']) * 1e3:.4g}")
            print(f"{tag}_vhalf_kick_mv = {half * 1e3:.4g}")
        else:
            found = run_deck.measures(log)
            for name in ("settle_mid", "settle_up", "settle_full"):
                print(f"{corner}_{name}_ns = {found[name] * 1e9:.4g}")
            print(f"{corner}_overshoot_mid_mv = {found['overshoot_mid'] * 1e3:.4g}")
            print(f"{corner}_undershoot_mid_mv = {found['undershoot_mid'] * 1e3:.4g}")
    print(f"vref_ladder_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")


if __name__ == "__main__":
    main()
