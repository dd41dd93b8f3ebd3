#!/usr/bin/env python3
"""The benches with the wire loads of the DLL line and serializer scaled, and one table of their figures.

The DLL bench runs at every corner (lock from preset, the wakes, the line's range in both bands and
the held pump), the serializer bench at every corner and the lane at ss, each in a folder of its own
under --dir, and every run is recorded in results.csv and results.md there, failures with their
reason. The command exits non-zero after all runs if any failed.

CPU budget: 15000 CPU seconds for the nine runs (about 900 a DLL run, 1700 a serializer run and
3000 for the lane), with at most --jobs ngspice processes at once, one a run.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "ff_hot")
FIGURE = re.compile(r"^([A-Za-z]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\s*$")
LOG = "command.log"
# how often the runner looks for finished runs; the runs themselves end on their own criteria
POLL_SECONDS = 5

# figures of each bench for the summary, in order
KEY_FIGURES = {
    "dll": ["dll_locked_within_window", "dll_settled", "dll_lock_cycles", "dll_settled_cycles", "dll_lock_error_ps",
            "dll_vctrl_lock_v", "dll_gain_min", "dll_gain_max", "dll_phase_worst_ps", "dll_adjacent_worst_ps",
            "dll_delay_min_band0_t", "dll_delay_max_band0_t", "dll_delay_min_band1_t", "dll_delay_max_band1_t",
            "dll_hold_droop_mv_per_us", "dll_settle_wake_early_cycles", "dll_settle_wake_late_cycles",
            "dll_lock_cpu_s", "dll_bench_cpu_s", "wide_run_cpu_s"],
    "serializer": ["width_error_8g_pct", "width_dout_worst_ps", "width_pad_worst_ps", "byte_setup_ps", "byte_hold_ps",
                   "width_loop_error_ps", "timing_loop_error_ps", "dll_lock_error_ps", "dll_locked_within_window",
                   "serializer_bench_cpu_s", "wide_run_cpu_s"],
    "lane": ["write_eye_mv", "write_errors", "read_errors", "bits_compared", "eye_agreement_pct", "dll_lock_error_ps",
             "dll_locked", "vctrl_start_v", "bench_cpu_s", "wide_run_cpu_s"],
}


def plan(wire_factor, python=sys.executable):
    """Every run as (name, bench, corner, command), longest first."""
    wire = ["--wire-factor", f"{wire_factor:g}"]
    runs = [("lane_ss", "lane", "ss", [python, "benches/lane.py", "--corner", "ss", *wire, "--jobs", "1"])]
    runs += [(f"serializer_{corner}", "serializer", corner,
              [python, "benches/serializer_bench.py", "--corner", corner, *wire, "--jobs", "1", "--byte-timing"]) for corner in CORNERS]
    runs += [(f"dll_{corner}", "dll", corner,
              [python, "benches/dll_lock.py", "--corner", corner, "--model", *wire]) for corner in CORNERS]
    return runs


def figures(text):
    """The name = number lines of a bench's output, in order; a repeated name keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def derived(bench, found):
    """Figures the summary reads that the bench prints in parts."""
    extra = {}
    phases = [found.get(f"dll_phase{index}_error_ps") for index in range(1, 8)]
    if bench == "dll" and None not in phases:
        extra["dll_phase_worst_ps"] = max(phases, key=abs)
        # spacing of each phase from the one before, ck0 being the reference
        steps = np.diff([0.0] + phases)
        extra["dll_adjacent_worst_ps"] = float(steps[np.argmax(np.abs(steps))])
    return extra


def reason_of(text, code):
    """The reason a run failed: its last line of output that says so, or its exit code."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    said = [line for line in lines if not FIGURE.match(line) and not line.startswith(("$ ", "exit code "))]
    return (said[-1] if said else f"exit code {code} with no message")[:300]


def verdict(folder, code):
    """(status, reason, figures) of a run from its log and exit code."""
    path = Path(folder) / LOG
    if not path.exists():
        return "failed", "no log was written", {}
    text = path.read_text(errors="replace")
    found = figures(text)
    if code is None:
        return "failed", "the run never finished", found
    if code != 0:
        return "failed", reason_of(text, code), found
    if not found:
        return "failed", "the run printed no figures", found
    return "passed", "", found


def run_all(runs, base, jobs, cwd=ROOT):
    """Start the runs, at most jobs at once, in order; return {name: (exit code, CPU seconds)}, the CPU
    being that of the run and every process it waited for."""
    waiting = list(runs)
    going = {}
    done = {}
    while waiting or going:
        while waiting and len(going) < jobs:
            name, _, _, command = waiting.pop(0)
            folder = Path(base) / name
            folder.mkdir(parents=True, exist_ok=True)
            command = command + ["--dir", str(folder)]
            log = open(folder / LOG, "w")
            log.write("$ " + " ".join(command) + "\n")
            log.flush()
            process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, PYTHONUNBUFFERED="1"))
            # the Popen is kept, because subprocess reaps the children of dropped ones and the CPU would be lost
            going[process.pid] = (name, log, process)
        finished = False
        for pid in list(going):
            reaped, status, usage = os.wait4(pid, os.WNOHANG)
            if reaped == 0:
                continue
            name, log, process = going.pop(pid)
            log.close()
            process.returncode = os.waitstatus_to_exitcode(status)
            done[name] = (process.returncode, usage.ru_utime + usage.ru_stime)
            finished = True
        if not finished:
            time.sleep(POLL_SECONDS)
    return done


def rows_of(runs, base, outcomes, wire_factor):
    """One row a figure of each run, and a row with no figure for a run that printed none."""
    rows = []
    for name, bench, corner, _ in runs:
        code, _ = outcomes.get(name, (None, None))
        status, reason, found = verdict(Path(base) / name, code)
        found.update(derived(bench, found))
        common = {"run": name, "bench": bench, "corner": corner, "wire_factor": f"{wire_factor:g}",
                  "status": status, "reason": reason, "folder": str(Path(base) / name)}
        rows += [{**common, "figure": figure, "value": f"{value:.6g}"} for figure, value in found.items()] or \
                [{**common, "figure": "", "value": ""}]
    return rows


def write_tables(rows, base):
    base = Path(base)
    fields = ["run", "bench", "corner", "wire_factor", "status", "reason", "figure", "value", "folder"]
    with open(base / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows(rows)

    lines = []
    for bench, names in KEY_FIGURES.items():
        runs = sorted({row["run"] for row in rows if row["bench"] == bench}, key=lambda run: run.split("_", 1)[1])
        if not runs:
            continue
        status = {run: next(row for row in rows if row["run"] == run) for run in runs}
        value = {(row["run"], row["figure"]): row["value"] for row in rows if row["bench"] == bench}
        lines += [f"## {bench}", "", "| Figure | " + " | ".join(status[run]["corner"] for run in runs) + " |",
                  "|---|" + "---|" * len(runs)]
        lines.append("| run status | " + " | ".join(status[run]["status"] for run in runs) + " |")
        for name in names:
            lines.append(f"| {name} | " + " | ".join(value.get((run, name), "") for run in runs) + " |")
        lines.append("")
        lines += [f"- {run}: {status[run]['reason']}" for run in runs if status[run]["status"] != "passed"]
        lines.append("")
    (base / "results.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "run" / "wide"))
    parser.add_argument("--wire-factor", type=float, default=2.0)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, each one ngspice process")
    parser.add_argument("--only", action="append", default=[], help="a run by name (lane_ss, serializer_tt, dll_ff, ...)")
    parser.add_argument("--collect", action="store_true", help="build the tables from the logs already in --dir")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    base = Path(arguments.dir).resolve()
    base.mkdir(parents=True, exist_ok=True)
    runs = plan(arguments.wire_factor)
    if arguments.only:
        unknown = set(arguments.only) - {run[0] for run in runs}
        if unknown:
            parser.error(f"no run named {', '.join(sorted(unknown))}")
        runs = [run for run in runs if run[0] in arguments.only]

    if arguments.collect:
        outcomes = {}
        for name, *_ in runs:
            text = (base / name / LOG).read_text(errors="replace") if (base / name / LOG).exists() else ""
            code = re.search(r"^exit code (-?\d+)$", text, re.M)
            outcomes[name] = (int(code[1]) if code else None, None)
    else:
        outcomes = run_all(runs, base, arguments.jobs)
        for name, (code, cpu) in outcomes.items():
            with open(base / name / LOG, "a") as log:
                log.write(f"exit code {code}\nwide_run_cpu_s = {cpu:.1f}\n")
    rows = rows_of(runs, base, outcomes, arguments.wire_factor)
    write_tables(rows, base)

    failed = sorted({row["run"] for row in rows if row["status"] != "passed"})
    for name, *_ in runs:
        print(f"{name}_failed = {int(name in failed)}")
    print(f"wide_runs = {len(runs)}", f"wide_failed_runs = {len(failed)}", sep="\n")
    cpu = [float(row["value"]) for row in rows if row["figure"] == "wide_run_cpu_s"]
    print(f"wide_wires_cpu_s = {sum(cpu):.1f}")
    if failed:
        sys.exit(f"wide_wires: {len(failed)} of {len(runs)} runs failed: {', '.join(failed)} (see {base / 'results.md'})")


if __name__ == "__main__":
    main()
