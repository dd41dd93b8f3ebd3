#!/usr/bin/env python3
"""Measure the DQS delay line at all 64 codes and report delay, range, steps, duty-cycle distortion and energy."""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

DECK = HERE / "dqs_delay_codes.sp"
WORKERS = 2
COPIES = 16
EDGES_PER_WINDOW = 4


def deck_text(corner, values):
    lines = DECK.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    for name, value in values.items():
        body = re.sub(rf"(?m)^(\.param .*\b{name}=)[^\s]+", rf"\g<1>{value:.6g}", body)
    text = "\n".join([lines[0], run_deck.header(corner), body, ".end", ""])
    return re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{DECK.parent / m[2]}"', text)


def simulate(corner, first, skew, folder):
    name = f"{corner}_codes{first}" + (f"_skew{skew * 1e12:.0f}" if skew else "")
    log = run_deck.run(deck_text(corner, {"first": first, "skew": skew}), Path(folder) / name, "deck")
    found = run_deck.measures(log)
    supply = run_deck.corner(corner)["vdd"]
    rows = []
    for copy in range(COPIES):
        rows.append({"code": first + copy, "rise": found[f"rise{copy}"], "fall": found[f"fall{copy}"],
                     "first": found[f"first{copy}"],
                     "energy": -found[f"charge{copy}"] * supply / EDGES_PER_WINDOW})
    return corner, rows


def summary(rows):
    rows = sorted(rows, key=lambda row: row["code"])
    if [row["code"] for row in rows] != list(range(64)):
        raise SystemExit("sweep: the runs did not cover codes 0 to 63")
    figures = {}
    for edge in ("rise", "fall"):
        delays = [row[edge] for row in rows]
        steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
        figures[edge] = {"code0": delays[0], "code63": delays[-1], "range": delays[-1] - delays[0],
                         "step_max": max(steps), "step_max_at": steps.index(max(steps)),
                         "step_min": min(steps), "step_min_at": steps.index(min(steps))}
    distortion = [row["rise"] - row["fall"] for row in rows]
    figures["dcd_min"] = min(distortion)
    figures["dcd_max"] = max(distortion)
    figures["first_edge_max"] = max(abs(row["first"] - row["rise"]) for row in rows)
    figures["energy_code0"] = rows[0]["energy"]
    figures["energy_code63"] = rows[-1]["energy"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--skew", type=float, default=0.0, help="extra high time of the strobe, seconds")
    parser.add_argument("--first", type=int, action="append", default=[], help="first code of a run of 16")
    parser.add_argument("--dir", default=str(ROOT / "run" / "dqs_delay"))
    parser.add_argument("--out", default=None, help="json file for the results")
    arguments = parser.parse_args()
    corners = arguments.corner or ["tt", "ss", "ff"]
    firsts = arguments.first or [0, 16, 32, 48]

    jobs = [(corner, first) for corner in corners for first in firsts]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(lambda job: simulate(*job, arguments.skew, arguments.dir), jobs))
    table = {corner: [row for name, rows in done if name == corner for row in rows] for corner in corners}

    for corner, rows in table.items():
        for row in sorted(rows, key=lambda row: row["code"]):
            print(f"{corner:3s} code {row['code']:2d}  rise {row['rise'] * 1e12:7.2f}  fall {row['fall'] * 1e12:7.2f}  "
                  f"first {row['first'] * 1e12:7.2f} ps  energy {row['energy'] * 1e15:5.1f} fJ")
    if len(firsts) == 4:
        for corner, rows in table.items():
            figures = summary(rows)
            for edge in ("rise", "fall"):
                item = figures[edge]
                print(f"{corner:3s} {edge}: code 0 {item['code0'] * 1e12:.1f} ps, code 63 {item['code63'] * 1e12:.1f} ps, "
                      f"range {item['range'] * 1e12:.1f} ps, largest step {item['step_max'] * 1e12:.2f} ps "
                      f"({item['step_max_at']} to {item['step_max_at'] + 1}), smallest step "
                      f"{item['step_min'] * 1e12:.2f} ps ({item['step_min_at']} to {item['step_min_at'] + 1})")
            print(f"{corner:3s} rise minus fall {figures['dcd_min'] * 1e12:.2f} to {figures['dcd_max'] * 1e12:.2f} ps, "
                  f"first edge after park off by up to {figures['first_edge_max'] * 1e12:.2f} ps, "
                  f"energy per edge {figures['energy_code0'] * 1e15:.1f} fJ at code 0 and "
                  f"{figures['energy_code63'] * 1e15:.1f} fJ at code 63")
            table[corner] = {"rows": rows, "figures": figures}
    if arguments.out:
        Path(arguments.out).write_text(json.dumps(table, indent=1))


if __name__ == "__main__":
    main()
