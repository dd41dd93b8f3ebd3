#!/usr/bin/env python3
"""Measure the DQS delay line at all 64 codes: delays, range, steps, rise-fall difference and 110 ps pulses."""

import argparse
import json
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_common  # noqa: E402
import run_deck  # noqa: E402
import strobe_path  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = HERE / "dqs_delay_codes.sp"
WORKERS = 2
COPIES = 16
CODES = 64


def deck_text(corner, values):
    lines = DECK.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    for name, value in values.items():
        body, count = re.subn(rf"(?m)^(\.param .*\b{name}=)[^\s]+", rf"\g<1>{value:.6g}", body)
        if count != 1:
            raise SystemExit(f"sweep: no parameter {name} in {DECK.name}")
    text = "\n".join([lines[0], run_deck.header(corner), body, ".end", ""])
    return re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{DECK.parent / m[2]}"', text)


def simulate(corner, first, width, folder, step="5p"):
    """One run of sixteen codes; raises RuntimeError when ngspice fails."""
    name = f"{corner}_codes{first}"
    place = Path(folder) / name
    text = deck_text(corner, {"first": first, "width": width})
    run_deck.run(text.replace(".tran 1p {tstop} 0 5p", f".tran 1p {{tstop}} 0 {step}"), place, "deck")
    vectors = [f"v({node}{copy})" for copy in range(COPIES) for node in ("in", "out", "outb")]
    columns = bench_common.read_columns(place / "codes.txt", vectors)
    vdd = run_deck.corner(corner)["vdd"]
    rows = {}
    for copy in range(COPIES):
        try:
            rows[first + copy] = strobe_path.line_figures(columns["time"], columns[f"v(in{copy})"], columns[f"v(out{copy})"],
                                                          columns[f"v(outb{copy})"], vdd)
        except MeasureError as error:
            rows[first + copy] = {"error": str(error)}
    return rows


def corner_rows(corner, width, folder, pool, first_step="5p"):
    """All 64 codes at one corner, and the largest step they took.

    A run that stops with a time step too small sends the whole corner again with a largest step of
    2 ps: the delays at 2 ps lie about 2.4 ps under those at 5 ps at ff, which would show as a false
    step between runs of different steps.
    """
    for step in ("5p", "2p") if first_step == "5p" else ("2p",):
        futures = [pool.submit(simulate, corner, first, width, folder, step) for first in range(0, CODES, COPIES)]
        rows, stopped = {}, False
        for future in futures:
            try:
                rows.update(future.result())
            except RuntimeError as error:
                if not strobe_path.stopped_short(error):
                    raise
                stopped = True
        if not stopped:
            return rows, step
    raise RuntimeError(f"{corner}: a run stopped with a time step too small at 2 ps too")


def summary(rows):
    """Range, steps, monotonicity, rise-fall difference and pulses over the 64 codes."""
    if sorted(rows) != list(range(CODES)):
        raise SystemExit("sweep: the runs did not cover codes 0 to 63")
    figures = {"pulse_pass_codes": sum(row.get("pulses_pass", 0) for row in rows.values())}
    measured = [code for code in range(CODES) if "rise" in rows[code]]
    figures["measured_codes"] = len(measured)
    if len(measured) != CODES:
        return figures
    for edge in ("rise", "fall"):
        delays = np.array([rows[code][edge] for code in range(CODES)])
        steps = np.diff(delays)
        figures.update({f"{edge}_code0_ps": delays[0] * 1e12, f"{edge}_code63_ps": delays[-1] * 1e12,
                        f"{edge}_range_ps": (delays[-1] - delays[0]) * 1e12, f"{edge}_step_max_ps": steps.max() * 1e12,
                        f"{edge}_step_max_at": int(steps.argmax()), f"{edge}_step_min_ps": steps.min() * 1e12,
                        f"{edge}_monotonic": int(np.all(steps > 0))})
    figures["dcd_worst_ps"] = strobe_path.worst([rows[code]["rise"] - rows[code]["fall"] for code in range(CODES)]) * 1e12
    errors = [rows[code][f"{pulse}_{node}"] - rows[code][f"{pulse}_in"]
              for code in range(CODES) for pulse in ("high", "low") for node in ("out", "outb")]
    figures["pulse_width_error_worst_ps"] = strobe_path.worst(errors) * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss,ff,tt,ff_hot")
    parser.add_argument("--width", type=float, default=110e-12, help="width of the test pulses, seconds")
    parser.add_argument("--dir", default=str(ROOT / "run" / "dqs_delay"))
    parser.add_argument("--out", default=None, help="json file for the rows")
    parser.add_argument("--step", default="5p", choices=["5p", "2p"], help="largest transient step to try first")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    table, steps = {}, {}
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            for corner in corners:
                table[corner], steps[corner] = corner_rows(corner, arguments.width, arguments.dir, pool, arguments.step)
    except RuntimeError as error:
        sys.exit(f"sweep: {error}")

    for corner in corners:
        for code, row in sorted(table[corner].items()):
            if "error" in row:
                print(f"{corner} code {code}: {row['error']}", file=sys.stderr)
                print(f"{corner}_code{code}_pulses_pass = 0")
                continue
            for name, value in row.items():
                scale, unit = (1, "") if name == "pulses_pass" else (1e12, "_ps")
                print(f"{corner}_code{code}_{name}{unit} = {value * scale:.4g}")
        print(f"{corner}_largest_step_ps = {float(steps[corner][:-1]):g}")
        for name, value in summary(table[corner]).items():
            print(f"{corner}_{name} = {value:.4g}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dqs_delay_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    if arguments.out:
        Path(arguments.out).write_text(json.dumps(table, indent=1))


if __name__ == "__main__":
    main()
