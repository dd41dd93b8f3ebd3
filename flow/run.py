#!/usr/bin/env python3
"""Layout bench of the logic: bagsel_ctrl and the gearbox through the kit's stock OpenROAD flow to a
routed design, then its timing at the slow and the fast corner, one fresh session each.

CPU budget: 20 CPU minutes, which the flow does not meet. It takes about 93 on four threads in routing: about 17
up to detailed routing (global routing's pin access alone about 7), then 72 in detailed routing, which repeats the
pin access and spends about 24 on each of its first two passes.
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from flow_reports import (ReportError, cell_usage, derate_pct, drc_violations,  # noqa: E402
                          route_log_violations, worst, worst_slacks_ns)

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "bagsel_logic"
PLATFORM = "asap7"
OUTPUTS = ("results", "logs", "reports", "objects")
CORNER_LIBS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}


class FlowError(RuntimeError):
    """A step of the flow or of the timing failed."""


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def make_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
            *targets]


def flow_variable(flow_home, work, name):
    """A variable of the flow as its makefile sets it for this design."""
    result = subprocess.run(make_command(flow_home, work, f"print-{name}"), capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            return line[len(name) + 2:].split()
    raise FlowError(f"the flow does not give {name}: {result.stderr.strip()[-400:]}")


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def time_corner(flow_home, work, corner, results):
    libs = flow_variable(flow_home, work, CORNER_LIBS[corner])
    if not libs:
        raise FlowError(f"no Liberty files for the {corner} corner")
    env = dict(os.environ, BAGSEL_LIBS=" ".join(libs), BAGSEL_ODB=str(results / "6_final.odb"),
               BAGSEL_SPEF=str(results / "6_final.spef"), BAGSEL_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
               BAGSEL_SDC_OUT=str(work / f"timing_{corner}.sdc"))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"the flow wrote no {name}")
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "sta.tcl")], log, env)
    text = read(log)
    setup, hold = worst_slacks_ns(text)
    return {"setup": setup, "hold": hold, "derate": derate_pct(read(work / f"timing_{corner}.sdc")),
            "usage": cell_usage(text)}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path("run/flow/bench")
    parser.add_argument("--dir", type=Path, default=default, help="work folder of the flow and the timing")
    parser.add_argument("--flow-home", type=Path, default=Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    parser.add_argument("--timing-only", action="store_true",
                        help="by hand: read and time the flow's results already in --dir, without running it")
    arguments = parser.parse_args()
    work = arguments.dir.resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not arguments.timing_only:
        for name in OUTPUTS:
            shutil.rmtree(work / name, ignore_errors=True)
    start = children_cpu_s()

    figures = {}
    try:
        if not arguments.timing_only:
            run_logged(make_command(arguments.flow_home, work, "finish"), work / "flow.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        if not (results / "6_final.gds").is_file():
            raise ReportError("the flow wrote no 6_final.gds")

        violations = drc_violations(read(reports / "5_route_drc.rpt"))
        logged = route_log_violations(read(logs / "5_2_route.log"))
        if violations != logged:
            raise ReportError(f"the DRC report lists {violations} violations and the routing log {logged}")
        figures["route_violations"] = violations

        corners = {corner: time_corner(arguments.flow_home, work, corner, results) for corner in CORNER_LIBS}
        for corner, timing in corners.items():
            figures[f"setup_slack_{corner}_ns"] = timing["setup"]
            figures[f"hold_slack_{corner}_ns"] = timing["hold"]
        figures["setup_slack_ns"] = worst({corner: timing["setup"] for corner, timing in corners.items()},
                                          "a setup slack")
        figures["hold_slack_ns"] = worst({corner: timing["hold"] for corner, timing in corners.items()},
                                         "a hold slack")
        figures["derate_pct"] = worst({corner: timing["derate"] for corner, timing in corners.items()},
                                      "a derate")
        counts = {timing["usage"] for timing in corners.values()}
        if len(counts) != 1:
            raise ReportError(f"the corners' sessions count different cells: {sorted(counts)}")
        figures["cell_count"], figures["area_um2"] = counts.pop()
    except (FlowError, ReportError, OSError) as error:
        figures["cpu_s"] = children_cpu_s() - start
        report(figures)
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    figures["cpu_s"] = children_cpu_s() - start
    report(figures)


if __name__ == "__main__":
    main()
