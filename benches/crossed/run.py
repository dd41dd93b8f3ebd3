#!/usr/bin/env python3
"""Run a block's shortest bench, or any bench script, at a corner outside the corner table.

A crossed corner takes a process, a supply, a temperature and the passive factors of its own.
It is added to run_deck's corner lookup in this process only, so that run_deck.header and
bench_common.Setup build its header as they do for the named corners.
"""

import argparse
import importlib.util
import json
import re
import resource
import runpy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import run_deck  # noqa: E402

CROSSED = {
    "ss_cold": ("ss", 0.665, 0, 1.2, 1.15),
    "ff_hot_lowvdd": ("ff", 0.665, 100, 0.8, 0.85),
    "ss_fastrc": ("ss", 0.665, 100, 0.8, 0.85),
    "ff_slowrc": ("ff", 0.735, 0, 1.2, 1.15),
}
PROCESSES = ("tt", "ss", "ff")
NAMED = run_deck.corner
JOBS = 2


def corner_entry(name, process, vdd, temp, res, cap):
    if process not in PROCESSES:
        raise SystemExit(f"crossed: no process {process}")
    if not re.fullmatch(r"[a-z][a-z0-9]*(_[a-z0-9]+)*", name):
        raise SystemExit(f"crossed: corner name {name!r} is not a plain lower-case name")
    values = [float(vdd), float(temp), float(res), float(cap)]
    if not 0.5 <= values[0] <= 0.9 or not -40 <= values[1] <= 125 or min(values[2:]) <= 0:
        raise SystemExit(f"crossed: {name} lies outside the models' range")
    return {"name": name, "process": process, "vdd": values[0], "temp": values[1],
            "params": {"res_factor": values[2], "cap_factor": values[3], "wire_factor": 1.0}}


def install(entries):
    """Make run_deck.corner answer for the given entries as well as for the named corners."""
    table = {entry["name"]: entry for entry in entries}
    clash = set(table) & {"tt", "ss", "ff", "ff_hot"}
    if clash:
        raise SystemExit(f"crossed: {', '.join(sorted(clash))} is a named corner")

    def corner(name):
        return table[name] if name in table else NAMED(name)

    run_deck.corner = corner
    return table


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck_measures(deck, corner, folder):
    """A deck of its own folder run as run_deck.py runs it; returns the log."""
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    text = "\n".join([lines[0], run_deck.header(corner), body, ".end", ""])
    text = re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{deck.parent / m[2]}"', text)
    return run_deck.run(text, folder, deck.stem)


def script(path, arguments):
    """Run a bench script in this process, so that it sees the crossed corners; return its exit code."""
    saved = sys.argv
    sys.argv = [str(path), *arguments]
    try:
        # run_deck itself must run as the patched module; scripts that start run_deck.py in a
        # subprocess of their own (bias/run_bias.py) never see a crossed corner
        if Path(path).resolve() == Path(run_deck.__file__).resolve():
            run_deck.main()
        else:
            runpy.run_path(str(path), run_name="__main__")
        return 0
    except SystemExit as stop:
        if isinstance(stop.code, str):
            print(stop.code, file=sys.stderr)
            return 1
        return stop.code or 0
    finally:
        sys.argv = saved
        sys.stdout.flush()


def bias(corner, folder):
    found = run_deck.measures(deck_measures(ROOT / "benches" / "bias" / "bias_dc.sp", corner, folder))
    figures = {f"{name}_ua": found[f"{name}_user"] * 1e6 for name in ("ip", "cp", "rx", "dll")}
    figures.update({f"{name}_error_pct": found[f"{name}_error"] for name in ("ip", "cp", "rx", "dll")})
    figures["supply_ua"] = found["supply_vdd"] * 1e6
    return figures


def dll_line(corner, folder):
    sweep = load("dll_line_sweep", ROOT / "benches" / "dll_line" / "sweep.py")
    vdd = run_deck.corner(corner)["vdd"]
    with ThreadPoolExecutor(JOBS) as pool:
        fast, slow = pool.map(lambda level: sweep.simulate(corner, 0, level, folder), (vdd, 0.0))
    if "delay" not in fast or "delay" not in slow:
        raise RuntimeError("the line gave no delay at one end of vctrl")
    return {"delay_vctrl_vdd_t": fast["delay"] / 1e-9, "delay_vctrl_0_t": slow["delay"] / 1e-9}


def dll_range(corner, folder):
    import bench_common
    import dll_lock
    fast, slow = dll_lock.delay_range(bench_common.Setup(corner, folder))
    return {"delay_vctrl_vdd_t": fast / 1e-9, "delay_vctrl_0_t": slow / 1e-9}


def dll_pd(corner, folder):
    characterize = load("dll_pd_characterize", ROOT / "benches" / "dll_pd" / "characterize.py")
    _, summary = characterize.transfer(corner, Path(folder))
    return dict(summary)


def dll_cp(corner, folder):
    pump = load("dll_cp_run", ROOT / "benches" / "dll_cp" / "run_dll_cp.py")
    rows = pump.dc_table(deck_measures(ROOT / "benches" / "dll_cp" / "dll_cp_dc.sp", corner, folder / "dc"))
    if not rows:
        raise RuntimeError("the pump's DC table is empty")
    figures = {}
    for vctrl, up, down in rows:
        if round(vctrl, 3) in (0.25, 0.4, 0.6):
            tag = f"{vctrl * 1000:.0f}mv"
            figures[f"up_{tag}_ua"] = up
            figures[f"dn_{tag}_ua"] = down
            figures[f"mismatch_{tag}_pct"] = 200 * (up - down) / (up + down)
    return figures


def dll_cp_step(corner, folder):
    """Three runs of 11 ns at a 1 ps step, about 160 CPU s each."""
    pump = load("dll_cp_run", ROOT / "benches" / "dll_cp" / "run_dll_cp.py")
    figures = {}

    # step per pulse, and the static offset of up and down pulses together, as run_dll_cp.py reads them
    deck = pump.HERE / "dll_cp_step.sp"
    widths = pump.WIDTHS_PS
    with ThreadPoolExecutor(JOBS) as pool:
        logs = list(pool.map(lambda width: run_deck.run(pump.deck_text(deck, corner, width), folder / f"step_{width}",
                                                        deck.stem), widths))
    found = [run_deck.measures(log) for log in logs]
    for level in ("low", "mid", "high"):
        step = {case: [(item[f"{case}_{level}_end"] - item[f"{case}_{level}_start"]) * 100 for item in found]
                for case in ("up", "dn", "both")}
        slope = sum(abs(step[case][-1] - step[case][0]) / (widths[-1] - widths[0]) for case in ("up", "dn")) / 2
        figures[f"step_up_{level}_mv_ps"] = abs(step["up"][-1] - step["up"][0]) / (widths[-1] - widths[0])
        figures[f"step_dn_{level}_mv_ps"] = abs(step["dn"][-1] - step["dn"][0]) / (widths[-1] - widths[0])
        figures[f"offset_{level}_ps"] = -step["both"][1] / slope
    return figures


def slicer(corner, folder):
    sweep = load("slicer_sweep", ROOT / "benches" / "slicer_block" / "sweep.py")
    base = Path(folder)
    resolved = sweep.resolution(corner, 0.52, 0.005, base)
    if resolved["resolve_ps"] is None:
        raise RuntimeError("the slicer did not resolve 5 mV within its run")
    return {"resolve_5mv_ps": resolved["resolve_ps"],
            "kickback_mv": sweep.kickback(corner, 0.52, base), "hold_droop_pct": sweep.hold(corner, 0.52, base),
            "energy_fj": resolved["energy_fj"]}


def vref_ladder(corner, folder):
    sweep = load("vref_ladder_sweep", ROOT / "benches" / "vref_ladder" / "sweep.py")
    log = sweep.simulate(sweep.OPERATING, corner, {}, folder)
    return sweep.operating_figures(sweep.code_table(log))


def dqs_receiver(corner, folder):
    import bench_common
    import strobe_path
    sweep = load("dqs_receiver_sweep", ROOT / "benches" / "dqs_receiver" / "sweep.py")
    code, ohm = strobe_path.find_termination(bench_common.Setup(corner, Path(folder) / f"term_{corner}"))
    figures = {"termination_half_steps": code, "termination_ohm": ohm}
    jobs = [("tran",), ("park",)] + [("dc", vcm, 1) for vcm in (0.5, 0.6, "vdd")]

    def work(job):
        if job[0] == "tran":
            return sweep.transient(corner, 0, code, folder)
        if job[0] == "park":
            return sweep.parked(corner, folder)
        return sweep.common_mode(corner, job[1], job[2], folder)

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(work, jobs))
    for name in ("receiver_rise", "receiver_fall", "receiver_dcd", "receiver_dcd_worst_edge", "code0_clock_rise",
                 "code0_clock_dcd", "code63_clock_dcd"):
        figures[f"{name}_ps"] = results[0][name] * 1e12
    figures["park_clean"] = results[0]["park_clean"]
    figures["rerun_2ps"] = results[0]["rerun"]
    figures["parked_out_max_v"] = results[1]["out_max"]
    for job, found in zip(jobs[2:], results[2:]):
        figures[f"offset_vcm{job[1]}_mv"] = found["offset"] * 1e3
    return figures


def dqs_delay(corner, folder):
    import strobe_path
    sweep = load("dqs_delay_sweep", ROOT / "benches" / "dqs_delay" / "sweep.py")
    # codes 0 to 15 and 48 to 63 only, about half the CPU of the whole table
    rows, largest = {}, "5p"
    for step in ("5p", "2p"):
        try:
            with ThreadPoolExecutor(JOBS) as pool:
                parts = list(pool.map(lambda first: sweep.simulate(corner, first, 110e-12, folder, step), (0, 48)))
        except RuntimeError as error:
            if not strobe_path.stopped_short(error) or step == "2p":
                raise
            continue
        for part in parts:
            rows.update(part)
        largest = step
        break
    measured = [code for code in sorted(rows) if "rise" in rows[code]]
    figures = {"largest_step_ps": float(largest[:-1]), "measured_codes": len(measured),
               "pulse_pass_codes": sum(row.get("pulses_pass", 0) for row in rows.values())}
    if len(measured) != len(rows):
        return figures
    for edge in ("rise", "fall"):
        low = [rows[code][edge] for code in range(16)]
        high = [rows[code][edge] for code in range(48, 64)]
        steps = [b - a for a, b in zip(low, low[1:])] + [b - a for a, b in zip(high, high[1:])]
        figures[f"{edge}_code0_ps"] = low[0] * 1e12
        figures[f"{edge}_range_ps"] = (high[-1] - low[0]) * 1e12
        figures[f"{edge}_step_max_ps"] = max(steps) * 1e12
        figures[f"{edge}_step_min_ps"] = min(steps) * 1e12
    figures["dcd_worst_ps"] = strobe_path.worst([rows[code]["rise"] - rows[code]["fall"] for code in rows]) * 1e12
    return figures


def deserializer(corner, folder):
    burst = load("deserializer_read_burst", ROOT / "benches" / "deserializer" / "read_burst.py")
    # read_burst writes under ROOT/run/deserializer, so its root is moved into this run's folder
    burst.ROOT = Path(folder)
    # case raises on any byte that is wrong, late or missing
    figures = burst.case(corner, "early", 0)
    return {"move_ps_min": figures["move_ps"].min(), "appear_ps_max": figures["appear_ps"].max(),
            "setup_ps_min": figures["setup_ps"].min(), "hold_ps_min": figures["hold_ps"].min(),
            "capture_even_ps_max": figures["capture_even_ps"].max(), "capture_odd_ps_max": figures["capture_odd_ps"].max(),
            "bytes_right": 1}


def bench_script(path, extra):
    def run(corner, folder):
        code = script(ROOT / path, ["--corner", corner, "--dir", str(folder), *extra])
        if code:
            raise RuntimeError(f"{path} exited with {code}")
        return {}
    return run


def pad_with_ladder_half(corner, folder):
    """The pad bench with the model's vhalf taken as half the corner's supply.

    pad_bench.logic_zq keeps vhalf_v of the process corner's parameter file, which holds for the
    named corners only; at a supply of its own the comparator's reference would be that of the file.
    """
    import model.params
    vdd = run_deck.corner(corner)["vdd"]
    original = model.params.load_params

    def load_params(path):
        params = dict(original(path))
        params["vhalf_v"] = vdd / 2
        return params

    model.params.load_params = load_params
    try:
        return bench_script("benches/pad_bench.py", [])(corner, folder)
    finally:
        model.params.load_params = original


def load(name, path):
    """A bench script as a module of its own, imported once."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


BLOCKS = {
    "bias": bias,
    "dll_line": dll_line,
    "dll_range": dll_range,
    "dll_pd": dll_pd,
    "dll_cp": dll_cp,
    "dll_cp_step": dll_cp_step,
    "serializer": bench_script("benches/serializer_block/width.py", ["--pattern", "short"]),
    "driver": bench_script("benches/pad_bench.py", []),
    "zq_replica": bench_script("benches/pad_bench.py", []),
    "driver_vhalf": pad_with_ladder_half,
    "slicer": slicer,
    "vref_ladder": vref_ladder,
    "dqs_receiver": dqs_receiver,
    "dqs_delay": dqs_delay,
    "deserializer": deserializer,
    "gearbox": bench_script("benches/gearbox/check_netlist.py", []),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="a named corner, one of " + ", ".join(CROSSED)
                        + ", or a new name with --process, --vdd, --temp, --res and --cap")
    parser.add_argument("--process", choices=PROCESSES)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", type=float)
    parser.add_argument("--cap", type=float)
    parser.add_argument("--dir", default=str(ROOT / "run" / "crossed"))
    parser.add_argument("--block", action="append", default=[], choices=sorted(BLOCKS))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once within a block")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- SCRIPT ARGS: a bench script to run instead")
    arguments = parser.parse_args()
    global JOBS
    JOBS = arguments.jobs

    given = [arguments.process, arguments.vdd, arguments.temp, arguments.res, arguments.cap]
    entries = [corner_entry(name, *values) for name, values in CROSSED.items()]
    if any(value is not None for value in given):
        if None in given:
            parser.error("a new corner needs --process, --vdd, --temp, --res and --cap")
        entries.append(corner_entry(arguments.corner, *given))
    install(entries)
    entry = run_deck.corner(arguments.corner)
    print(f"corner {arguments.corner}: " + json.dumps({key: entry[key] for key in ("process", "vdd", "temp", "params")}))

    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if command:
        sys.exit(script(Path(command[0]).resolve(), command[1:]))
    if not arguments.block:
        parser.error("give --block or a script after --")

    failed = 0
    for block in arguments.block:
        folder = Path(arguments.dir).resolve() / block / arguments.corner
        folder.mkdir(parents=True, exist_ok=True)
        start = cpu_seconds()
        try:
            figures = BLOCKS[block](arguments.corner, folder)
        except Exception as error:  # noqa: BLE001
            figures = {"failed": 1}
            print(f"{block} failed: {type(error).__name__}: {error}", file=sys.stderr)
            failed += 1
        figures = {f"{block}_{name}": value for name, value in figures.items()}
        figures[f"{block}_cpu_s"] = cpu_seconds() - start
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
