#!/usr/bin/env python3
"""The lane's codes from the logic's bring-up on a link model measured at the corner, with the
model's write eye and margin and its first bursts after an idle.

CPU budget: 15 CPU minutes a corner given the caller's DLL lock, and 25 without one (the lock from
preset takes up to 10). The wakes run in the bring-up's logic simulation and add a few seconds.
The DLL's band 1 comes from the hand-entered base set, and one lock serves the DLL's and the
serializer's parts. With --jobs 2 the blocks run two at a time, the DLL's and the serializer's once
the lock is made.
"""

import argparse
import functools
import sys
from concurrent.futures import Future, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_common  # noqa: E402
import characterise  # noqa: E402
import dll_lock  # noqa: E402
import lane_common  # noqa: E402
import measure  # noqa: E402
import write_eye  # noqa: E402
from model import eye, timeline  # noqa: E402
from model import wake as wake_model  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from model.params import load_params, save_params  # noqa: E402

UI = timeline.UI
SER = timeline.SER_PERIOD
CASES = ROOT / "tests" / "cases"
# hand-entered base sets; ff_hot has none of its own
BASE_CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "ff_hot": "ff"}
DLL_BANDS = (0,)

# the logic's read window opens with the word the gearbox sets on word_clk edge k + 2 + read_latency
# after a read command at edge k; the lane's first word is the one set on edge read_latency - 1
LOGIC_WINDOW_WORDS = 2
WORD_BITS = 16

# the model's write: the DLL from preset, then one burst as the lane writes it
PRESET_PERIODS = 32
LOCK_PERIODS = 400
LOCK_TOLERANCE = 0.5e-12
FIRST_BYTE = PRESET_PERIODS + LOCK_PERIODS
OE_LEAD = round(timeline.WRITE_OE_LEAD_WORDS * timeline.WORD_PERIOD / SER)
TAIL_PERIODS = 12
# DQ is held high around the burst, as the lane's idle words hold it
IDLE_BYTE = 0xFF
# the margin estimate assumes 2 ps rms random jitter on every edge and 3 mV rms of noise at the
# DRAM pad, with a target bit error ratio of 1e-12
JITTER_RMS = 2e-12
NOISE_RMS = 3e-3
TARGET_BER = 1e-12

# The wakes after bring-up, in its simulation and in this order. 500 word clocks (1 us) is the
# longest idle that the logic's default limit (500 units of 2 ns) still takes as short, and 10000
# (20 us) one that it takes as long, which relocks before traffic.
WAKES = ({"idle_words": 500, "prefix": "", "long": False}, {"idle_words": 10000, "prefix": "long_", "long": True})
WAKE_COUNTS = {"wake_errors": "dram_errors", "wake_read_errors": "read_errors", "wake_word_clocks": "word_clocks",
               "wake_phase_error_ps": "phase_error_ps"}
WAKE_FLAGS = {"wake_codes_kept": "codes_kept", "wake_relocked": "long_wake"}
BRING_UP_CODES = ("zq_pu", "zq_pd", "vref_code", "dqs_code", "rd_phase", "bit_offset", "read_latency")


class ModelStageError(ValueError):
    """A model stage that can't give its codes or figures."""


def base_file(corner):
    if corner not in BASE_CORNERS:
        raise ModelStageError(f"no hand-entered base set for corner {corner}")
    return CASES / f"model_{BASE_CORNERS[corner]}.json"


def measure_blocks(setup, base, lock, costs=None):
    """Every part of characterise at the setup's corner, the DLL in band 0 alone; the parameters and
    the CPU seconds of each part, which costs (a dict) gains as the parts end."""
    costs = {} if costs is None else costs
    params = characterise.characterise(setup, base, list(characterise.PARTS), DLL_BANDS, lock=lock, costs=costs)
    return params, costs


def bring_up(params, folder, wakes=None):
    """The logic's bring-up on the model, and the wakes after it if asked."""
    from logic.bench.bringup import run_bringup

    if wakes:
        return run_bringup(params, folder, wakes=[{"idle_words": wake["idle_words"]} for wake in wakes])
    return run_bringup(params, folder)


def bring_up_failure(result):
    """Why the bring-up gave no codes, or None when it locked, calibrated and trained."""
    failed = [name for name in ("zq_fail", "train_fail") if result.get(name) is not False]
    failed += [name for name in ("locked", "ready") if result.get(name) is not True]
    if not failed:
        return None
    return ("the logic's bring-up on the model ended with " + ", ".join(f"{name} = {result.get(name)}" for name in failed)
            + f" (timeouts {result.get('timeouts')})")


def wake_figures(result, wakes=WAKES):
    """The figures of each wake after bring-up, each name after its wake's prefix, the wakes' CPU
    seconds, and what could not be read.

    A wake that did not run or finish leaves all its figures out, and a value that is not a number
    leaves its own figure out. A wake taken as long where a short one was meant, or the reverse,
    keeps its figures and is reported.
    """
    found = result.get("wakes")
    if not isinstance(found, list):
        return {}, 0.0, ["the bring-up returned no wakes"]
    figures, problems, cpu = {}, [], 0.0
    for index, wanted in enumerate(wakes):
        label = f"the wake after {wanted['idle_words']} idle word clocks"
        entry = found[index] if index < len(found) else None
        if not isinstance(entry, dict):
            problems.append(f"{label} did not run")
            continue
        if "error" in entry:
            problems.append(f"{label} did not finish: {entry['error']}")
            continue
        if entry.get("idle_words") != wanted["idle_words"]:
            problems.append(f"{label} came back as one of {entry.get('idle_words')!r}")
            continue
        if lane_common.is_figure(entry.get("cpu_s")):
            cpu += entry["cpu_s"]
        prefix = wanted["prefix"]
        try:
            figures[f"{prefix}idle_ns"] = float(wake_model.idle_lengths(entry.get("idle_time"), entry.get("gated_words")))
        except wake_model.WakeError as error:
            problems.append(f"{label}: {error}")
        for name, key in WAKE_COUNTS.items():
            value = entry.get(key)
            if lane_common.is_figure(value):
                figures[prefix + name] = value
            else:
                problems.append(f"{label}: {key} = {value!r} is not a number")
        for name, key in WAKE_FLAGS.items():
            value = entry.get(key)
            if isinstance(value, bool):
                figures[prefix + name] = int(value)
            else:
                problems.append(f"{label}: {key} = {value!r} is not true or false")
        if isinstance(entry.get("long_wake"), bool) and entry["long_wake"] != wanted["long"]:
            problems.append(f"{label} was {'' if entry['long_wake'] else 'not '}taken as long")
    return figures, float(cpu), problems


def lane_codes(result):
    """The lane's codes from what the logic found: the logic's bit offset within its window becomes
    a whole word of latency and an offset within that word."""
    missing = [name for name in BRING_UP_CODES
               if isinstance(result.get(name), bool) or not isinstance(result.get(name), int)]
    if missing:
        raise ModelStageError(f"the bring-up gave no whole number for {', '.join(missing)}")
    offset, latency = result["bit_offset"], result["read_latency"]
    codes = {"zq_pu": result["zq_pu"], "zq_pd": result["zq_pd"], "vref_code": result["vref_code"],
             "dqs_code": result["dqs_code"], "rd_phase": result["rd_phase"], "bit_offset": offset % WORD_BITS,
             "read_latency": latency + LOGIC_WINDOW_WORDS + 1 + offset // WORD_BITS}
    if set(codes) != set(lane_common.CODE_LIMITS):
        raise ModelStageError(f"the codes {', '.join(codes)} are not the lane's {', '.join(lane_common.CODE_LIMITS)}")
    return codes


# the model's own write

def steps_of_write(codes, bits):
    """The logic's outputs for each ser_clk period: preset, the DLL armed until it has locked, then
    the burst one byte a period, the drivers on from a word before it to the end."""
    data = [sum(int(bits[8 * byte + i]) << i for i in range(8)) for byte in range(len(bits) // 8)]
    last = FIRST_BYTE + len(data)
    steps = []
    for edge in range(last + TAIL_PERIODS):
        inside = FIRST_BYTE <= edge < last
        steps.append({"dll_preset": int(edge < PRESET_PERIODS), "dll_hold": 0, "dll_arm": int(edge >= PRESET_PERIODS),
                      "dll_band": 0, "clk_en": 1, "zq_step": 0, "zq_rep_pu": 0, "zq_rep_pd": 0, "zq_swap": 0,
                      "zq_strobe": 0, "zq_pu": codes["zq_pu"], "zq_pd": codes["zq_pd"], "vref_code": codes["vref_code"],
                      "dqs_code": codes["dqs_code"], "rd_phase": codes["rd_phase"], "rd_en": 0,
                      "drv_oe": int(edge >= FIRST_BYTE - OE_LEAD), "drv_odt": 0, "dram_rd": 0,
                      "tx_byte": data[edge - FIRST_BYTE] if inside else IDLE_BYTE, "dqst_byte": 0x55 if inside else 0,
                      "dqsc_byte": 0xAA if inside else 0xFF})
    return steps


def model_write(params, codes, bits, channel=None):
    """The DRAM pad's waveforms of DQ, DQS_t and DQS_c for one write burst through the link model."""
    front = FrontEnd(params, channel=channel)
    steps = steps_of_write(codes, bits)
    for edge, outs in enumerate(steps):
        front.step(edge, outs)
        if edge == FIRST_BYTE - OE_LEAD - 1:
            error = front.dll.delay - SER - front.dll.static[0]
            if abs(error) > LOCK_TOLERANCE:
                raise ModelStageError(f"the model's DLL stands {error * 1e12:.2f} ps off lock before the write")
    start = (FIRST_BYTE - OE_LEAD) * SER
    stop = len(steps) * SER
    time, dq = front.waveform("dq", "far", start, stop)
    _, true = front.waveform("dqs_t", "far", start, stop)
    _, complement = front.waveform("dqs_c", "far", start, stop)
    return {"time": time, "v(dq_far)": dq, "v(dqst_far)": true, "v(dqsc_far)": complement}


def write_edges(columns, bits):
    """The DRAM's take of a write burst, and DQ's crossings of its threshold around each sampling
    instant (write_eye.eye_edges)."""
    time = columns["time"]
    bits = np.asarray(bits)
    taken = measure.dram_write(time, columns["v(dq_far)"], columns["v(dqst_far)"], columns["v(dqsc_far)"], bits,
                               UI, timeline.WRITE_SAMPLE_DELAY, timeline.PARK_TIME)
    return taken, write_eye.eye_edges(time, columns["v(dq_far)"], taken["edges"], bits, taken["threshold"])


def write_figures(columns, bits):
    """Write eye at the DRAM pad as the lane measures it, and the margin estimate unless the eye
    gives no edges to take it from; what could not be measured."""
    bits = np.asarray(bits)
    time = columns["time"]
    taken = measure.dram_write(time, columns["v(dq_far)"], columns["v(dqst_far)"], columns["v(dqsc_far)"], bits,
                               UI, timeline.WRITE_SAMPLE_DELAY, timeline.PARK_TIME)
    figures = {"write_eye_mv": taken["height"] * 1e3, "write_sample_mv": float(taken["opening"]) * 1e3,
               "write_errors": measure.compare_bits(bits, taken["received"])}
    problems = []
    try:
        edges = write_eye.eye_edges(time, columns["v(dq_far)"], taken["edges"], bits, taken["threshold"])
        figures["write_margin_ui"] = eye.timing_margin(edges, JITTER_RMS, NOISE_RMS, TARGET_BER)["margin_ui"]
    except ValueError as error:
        problems.append(f"no write margin: {error}")
    return figures, problems


# training trace

def plot_training(trace, corner, folder, chosen=None):
    """Errors against delay code for each bit offset, one panel for each rd_phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep = trace.get("dqs") if isinstance(trace, dict) else None
    if not sweep:
        raise ModelStageError("the training trace holds no delay search")
    phases = sorted(sweep, key=int)
    figure, axes = plt.subplots(1, len(phases), figsize=(4 * len(phases), 3), dpi=80, sharey=True, squeeze=False)
    for axis, phase in zip(axes[0], phases):
        for offset, errors in sorted(sweep[phase].items(), key=lambda item: int(item[0])):
            codes = sorted(errors, key=int)
            values = [errors[code] for code in codes]
            best = chosen is not None and (int(phase), int(offset)) == chosen
            axis.plot([int(code) for code in codes], values, lw=1.6 if best else 0.5,
                      color="tab:red" if best else "tab:blue", alpha=1.0 if best else 0.4,
                      label=f"offset {offset}" if best else None)
        axis.set_title(f"rd_phase {phase}, {corner}")
        axis.set_xlabel("delay code")
        axis.grid(alpha=0.3)
        if chosen is not None and chosen[0] == int(phase):
            axis.legend(fontsize=7)
    axes[0][0].set_ylabel("errors in the burst")
    figure.tight_layout()
    path = Path(folder) / f"training_{corner}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "benches/model_stage.py"})
    plt.close(figure)
    return path


# the stage

def checked(lock, corner):
    """The lock, once made, unless the DLL did not lock."""
    value = lock.result() if isinstance(lock, Future) else lock
    if not value.get("locked"):
        raise ModelStageError(f"the DLL did not lock at {corner}, so the blocks behind it can't be measured")
    return value


def run(setup, lock=None, plots=None, wakes=True):
    """Codes, parameters, bring-up result, figures, CPU seconds of each part and what could not be
    measured, at the setup's corner.

    lock is a dll_lock.lock(setup) result made by the caller, or a Future of one that the blocks
    which need no lock don't wait for; without one the stage makes its own. With setup.jobs above 1
    the blocks are measured at once, up to that many runs at a time. wakes adds the model's wakes
    after bring-up (WAKES).

    A failed simulation raises. A measurement that finds nothing leaves its figures out and says why
    in "failed"; without parameters or a bring-up that trained, codes is None and the model's write
    is not run.
    """
    cpu, figures, failed = {}, {}, []
    stage = {"codes": None, "params": None, "bring_up": None, "figures": figures, "cpu_s": cpu, "failed": failed}
    try:
        base_path = base_file(setup.corner)
        base = load_params(base_path)
    except ValueError as error:
        failed.append(f"no base set: {error}")
        return stage

    # blocks
    own = None
    if lock is None:
        if getattr(setup, "jobs", 1) > 1:
            lock = own = bench_common.in_background(setup, dll_lock.lock, setup)
        else:
            started = bench_common.thread_cpu(setup)
            lock = dll_lock.lock(setup)
            cpu["dll_lock"] = bench_common.thread_cpu(setup) - started
    if isinstance(lock, Future):
        lock = functools.partial(checked, lock, setup.corner)
    else:
        try:
            checked(lock, setup.corner)
        except ModelStageError as error:
            failed.append(str(error))
            return stage
    parts = {}
    params = None
    try:
        params, _ = measure_blocks(setup, base, lock, parts)
    except ValueError as error:
        failed.append(f"the blocks: {error}")
    finally:
        # the stage's own lock is counted first, and must not run on behind a failed stage
        if own is not None:
            wait([own])
            cpu["dll_lock"] = own.cpu_s
        cpu.update(parts)
    if own is not None:
        try:
            checked(own, setup.corner)
        except ModelStageError as error:
            if not any(str(error) in line for line in failed):
                failed.append(str(error))
            params = None
    if params is None:
        return stage
    note = "" if BASE_CORNERS[setup.corner] == setup.corner else f", as {setup.corner} has no base set of its own"
    params["source"].append(f"Base set for {setup.corner}: {base_path.relative_to(ROOT)} (hand-entered{note}).")
    save_params(params, setup.folder / "params.json")
    stage["params"] = params

    # the bring-up runs a logic simulator of its own, whose CPU counts with this process's children,
    # so no run of the bench may go on beside it
    before = bench_common.process_cpu()
    try:
        result = bring_up(params, setup.folder / "bring_up", WAKES if wakes else None)
    finally:
        cpu["bring_up"] = bench_common.process_cpu() - before
    stage["bring_up"] = result
    problem = bring_up_failure(result)
    if problem:
        failed.append(problem)
        return stage
    try:
        codes = lane_common.write_codes(lane_codes(result), setup.folder / "codes.json")
    except ValueError as error:
        failed.append(f"no codes: {error}")
        return stage
    stage["codes"] = codes
    woken = {}
    if wakes:
        woken, cpu["wake"], problems = wake_figures(result)
        # the wakes ran in the bring-up's simulation, so their CPU is taken out of its share
        cpu["bring_up"] -= cpu["wake"]
        failed += problems

    # the model's write
    before = bench_common.process_cpu()
    bits = lane_common.burst()
    try:
        written, problems = write_figures(model_write(params, codes, bits), bits)
        figures.update(written)
        failed += problems
    except ValueError as error:
        failed.append(f"the model's write: {error}")
    cpu["write"] = bench_common.process_cpu() - before
    figures.update(woken)

    if plots:
        try:
            plot_training(result.get("trace"), setup.corner, plots, (result["rd_phase"], result["bit_offset"]))
        except ModelStageError as error:
            failed.append(f"no training plot: {error}")
    return stage


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plots", default=None, help="folder for the training plot")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--no-wakes", action="store_true", help="leave out the model's wakes after bring-up")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or ROOT / "run" / "model_stage" / arguments.corner,
                               jobs=arguments.jobs)
    try:
        stage = run(setup, plots=arguments.plots, wakes=not arguments.no_wakes)
    except RuntimeError as error:
        sys.exit(f"model_stage: {error}")
    for name, value in (stage["codes"] or {}).items():
        print(f"code_{name} = {value}")
    print(*lane_common.model_lines(stage["figures"], stage["cpu_s"], sum(stage["cpu_s"].values())), sep="\n")
    for problem in stage["failed"]:
        print(f"model_stage: {problem}", file=sys.stderr)


if __name__ == "__main__":
    main()
