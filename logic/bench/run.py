#!/usr/bin/env python3
"""The logic bench: bagsel_ctrl and the gearbox RTL in Icarus around the link model's front end.

A failed case is a figure; the script exits non-zero only when the bench cannot run. CPU budget:
10 minutes for the cases of tests/cases/logic_*.json and the reset test (about 3 today).
"""

import argparse
import os
import json
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from logic.bench import cases, simulate  # noqa: E402

TEST_MODULE = "logic.bench.bench_cases"


def simulate_job(build, job_dir, request, testcase):
    """One simulator process on a built bench; returns nothing, its results are in files."""
    from cocotb_tools.runner import get_runner

    job_dir = Path(job_dir)
    job_dir.mkdir(parents=True, exist_ok=True)
    order = job_dir / "request.json"
    order.write_text(json.dumps(request))
    runner = get_runner("icarus")
    try:
        with simulate.absolute_sys_path():
            runner.test(hdl_toplevel="bench_top", hdl_toplevel_lang="verilog", test_module=TEST_MODULE,
                        testcase=testcase, build_dir=build,
                        test_dir=job_dir, seed=1, extra_env={"BAGSEL_LOGIC_REQUEST": str(order)},
                        results_xml=str(job_dir / "results.xml"), log_file=job_dir / "test.log")
    except (Exception, SystemExit) as error:
        # a failed test still leaves its results; anything else is told by the missing files
        (job_dir / "error.txt").write_text(f"{error!r}\n")


def rtl_ports(source, module):
    """Bit-level port names of a module, a bus as name0, name1, ..."""
    return [name + (str(bit) if width > 1 else "") for _, name, width in cases.module_ports(source, module)
            for bit in range(width)]


def netlist_ports(path, subckt):
    """Port names of a subcircuit in a SPICE netlist, continuation lines included."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise ValueError(f"no subcircuit {subckt} in {path}")


def check_gearbox(netlist):
    """The gearbox of the netlist under test must have the ports of the RTL that the bench simulates."""
    expected = set(rtl_ports(ROOT / "logic" / "gearbox.sv", "gearbox")) | {"vdd", "vss"}
    found = set(netlist_ports(netlist, "gearbox"))
    if found != expected:
        raise ValueError(f"the netlist's gearbox differs from logic/gearbox.sv: missing "
                         f"{sorted(expected - found) or 'none'}, extra {sorted(found - expected) or 'none'}")
    return len(found)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "run" / "logic" / "bench"
    parser.add_argument("--dir", type=Path, default=default,
                        help="work folder for the build, requests, logs and results")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="simulator processes at once")
    parser.add_argument("--case", action="append", help="run this case only (name without logic_); repeatable")
    args = parser.parse_args(argv)

    # under sign-off, the RTL simulated here must be the design whose gearbox netlist the lane holds
    if "SIGNOFF_NETLIST" in os.environ:
        try:
            check_gearbox(os.environ["SIGNOFF_NETLIST"])
        except (OSError, ValueError) as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 2

    files = cases.case_files(args.case)
    if not files:
        print(f"logic bench: no case files{' named ' + ', '.join(args.case) if args.case else ''} in {cases.CASES}",
              file=sys.stderr)
        return 2
    work = args.dir.resolve()
    build = work / "sim"
    try:
        build.mkdir(parents=True, exist_ok=True)
        simulate.build("bench_top", simulate.BENCH_SOURCES, build)
    except (OSError, simulate.SimulationError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    # the reset test rides with the first share of the cases; shares alternate so that both
    # processes get a mix of short and long cases
    shares = [files[index::args.jobs] for index in range(args.jobs)]
    jobs = []
    for index, share in enumerate(shares):
        job_dir = work / f"job{index}"
        results = job_dir / "cases.json"
        reset = job_dir / "reset.json"
        for path in (results, reset, job_dir / "error.txt"):
            path.unlink(missing_ok=True)
        request = {"cases": [str(path) for path in share], "results": str(results)}
        testcase = ["logic_cases"]
        if index == 0:
            request["reset"] = str(reset)
            testcase.insert(0, "reset_unknowns")
        jobs.append((job_dir, request, testcase))
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(simulate_job, build, *job) for job in jobs]:
            future.result()

    # gather; a case with no result failed, the reset test with no result cannot count as zero
    reset_path = work / "job0" / "reset.json"
    results = {}
    for job_dir, _, _ in jobs:
        path = job_dir / "cases.json"
        if path.exists():
            for result in json.loads(path.read_text()):
                results[result["name"]] = result
    if not results and not reset_path.exists():
        print(f"logic bench: the simulator left no results; see {work}/job*/test.log", file=sys.stderr)
        return 2

    failures = 0
    lines = []
    for path in files:
        name = path.stem.removeprefix("logic_")
        result = results.get(name, {"verdict": "fail", "reasons": ["no result: the simulation stopped before it"]})
        passed = result["verdict"] == "pass"
        failures += not passed
        cpu = result.get("cpu_s")
        lines.append(f"case {name}: {'pass' if passed else 'FAIL'}"
                     + (f", {cpu:.1f} CPU s" if cpu is not None else "")
                     + ("" if passed else f" ({'; '.join(result['reasons'])})"))
    (work / "results.json").write_text(json.dumps(results, indent=1) + "\n")

    reset = json.loads(reset_path.read_text()) if reset_path.exists() else None
    if reset and reset["unknown"]:
        lines.append(f"unknown after reset: {reset['unknown']}")

    for line in lines:
        print(line)
    print(f"cases = {len(files)}")
    print(f"failures = {failures}")
    if reset is not None:
        print(f"reset_unknowns = {reset['unknown_bits']}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if reset is None:
        # no count is never a count of zero
        print(f"logic bench: the reset test left no result; see {work}/job0/test.log", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
