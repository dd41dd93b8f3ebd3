#!/usr/bin/env python3
"""The lane's codes from the logic's bring-up on a link model measured at the corner.

CPU budget: 15 CPU minutes a corner given the caller's DLL lock, and 25 without one (the lock from
preset takes up to 10). The wakes of the model bench (--wake) add 20 more: a few seconds of logic
simulation and the transistor DLL's 1 us idle, which took 14.5 minutes at ss. The DLL's band 1
comes from the hand-entered base set, and one lock serves the DLL's and the serializer's parts.
With --jobs 2 the blocks run two at a time, the DLL's and the serializer's once the lock is made.
"""

import argparse
import functools
import json
import sys
from concurrent.futures import Future, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
from model import characterise, eye, timeline  # noqa: E402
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
# the margin estimate assumes 2 ps rms random jitter on every edge and 3 mV rms of noise at the
# DRAM pad, with a target bit error ratio of 1e-12, as model/write_burst.py does
JITTER_RMS = 2e-12
NOISE_RMS = 3e-3
TARGET_BER = 1e-12

# the wakes after bring-up: 500 word clocks is the longest idle that the logic's default limit
# (500 units of 2 ns) still takes as short, and 10000 (20 us) one that it takes as long
WAKES = ({"idle_words": 500, "prefix": "", "long": False}, {"idle_words": 10000, "prefix": "long_", "long": True})
WAKE_KEYS = ("idle_time", "gated_words", "word_clocks", "dram_errors", "read_errors", "phase_error_ps", "long_wake",
             "codes_kept", "cpu_s")
# the transistor DLL's idle and wake, as the short wake above
TRANSISTOR_IDLE = 1e-6
TRANSISTOR_WAKE_CYCLES = 8


class ModelStageError(RuntimeError):
    """A model stage that can't give its codes or figures."""


def base_file(corner):
    if corner not in BASE_CORNERS:
        raise ModelStageError(f"no hand-entered base set for corner {corner}")
    return CASES / f"model_{BASE_CORNERS[corner]}.json"


def measure_blocks(setup, base, lock):
    """Every part of characterise at the setup's corner, the DLL in band 0 alone; the parameters and
    the CPU seconds of each part."""
    costs = {}
    params = characterise.characterise(setup, base, list(characterise.PARTS), DLL_BANDS, lock=lock, costs=costs)
    return params, costs


def bring_up(params, folder, wakes=None):
    """The logic's bring-up on the model, and the wakes after it if asked; raises unless it locked,
    calibrated and trained."""
    from logic.bench.bringup import run_bringup

    if wakes:
        result = run_bringup(params, folder, wakes=[{"idle_words": wake["idle_words"]} for wake in wakes])
    else:
        result = run_bringup(params, folder)
    failed = [name for name in ("zq_fail", "train_fail") if result.get(name) is not False]
    failed += [name for name in ("locked", "ready") if result.get(name) is not True]
    if failed:
        raise ModelStageError("the logic's bring-up on the model ended with " +
                              ", ".join(f"{name} = {result.get(name)}" for name in failed) +
                              f" (timeouts {result.get('timeouts')})")
    return result


def wake_figures(result, wakes=WAKES):
    """The figures of each wake after bring-up, each name after its prefix; raises unless every wake
    ran to its end and its two idle lengths agree."""
    from model import wake as wake_model

    found = result.get("wakes")
    if not isinstance(found, list):
        raise ModelStageError("the bring-up returned no wakes")
    figures = {}
    for index, wanted in enumerate(wakes):
        label = f"the wake after {wanted['idle_words']} idle word clocks"
        if index >= len(found):
            raise ModelStageError(f"{label} did not run")
        entry = found[index]
        if "error" in entry:
            raise ModelStageError(f"{label} did not finish: {entry['error']}")
        missing = [key for key in WAKE_KEYS if key not in entry]
        if missing or entry.get("idle_words") != wanted["idle_words"]:
            raise ModelStageError(f"{label} returned {entry.get('idle_words')} idle word clocks and lacks "
                                  f"{', '.join(missing) or 'nothing'}")
        try:
            idle_ns = wake_model.idle_lengths(entry["idle_time"], entry["gated_words"])
        except wake_model.WakeError as error:
            raise ModelStageError(f"{label}: {error}") from None
        prefix = wanted["prefix"]
        figures[f"{prefix}idle_ns"] = float(idle_ns)
        figures[f"{prefix}wake_errors"] = entry["dram_errors"]
        figures[f"{prefix}wake_read_errors"] = entry["read_errors"]
        figures[f"{prefix}wake_word_clocks"] = entry["word_clocks"]
        figures[f"{prefix}wake_phase_error_ps"] = float(entry["phase_error_ps"])
        figures[f"{prefix}wake_codes_kept"] = int(bool(entry["codes_kept"]))
        if wanted["long"]:
            figures["long_wake"] = int(bool(entry["long_wake"]))
        elif entry["long_wake"]:
            raise ModelStageError(f"{label} was taken as long")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelStageError(f"{name} = {value!r} from the wakes is not a number")
    figures["wake_cpu_s"] = float(sum(entry["cpu_s"] for entry in found[:len(wakes)]))
    return figures


def transistor_wake(setup, lock):
    """The transistor DLL held through an idle with its clock gated, then woken: droop and phase
    error at the first burst."""
    found = dll_lock.idle_wake(setup, characterise.lock_value(lock), idle_s=TRANSISTOR_IDLE,
                               wake_cycles=TRANSISTOR_WAKE_CYCLES)
    figures = {}
    for name, key in (("wake_phase_error_transistor_ps", "phase_error_ps"), ("idle_droop_mv", "droop_mv")):
        value = found.get(key) if isinstance(found, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelStageError(f"the DLL bench's idle_wake gave {key} = {value!r}")
        figures[name] = float(value)
    return figures


def lane_codes(result):
    """The lane's codes from what the logic found: the logic's bit offset within its window becomes
    a whole word of latency and an offset within that word."""
    offset, latency = result["bit_offset"], result["read_latency"]
    codes = {"zq_pu": result["zq_pu"], "zq_pd": result["zq_pd"], "vref_code": result["vref_code"],
             "dqs_code": result["dqs_code"], "rd_phase": result["rd_phase"], "bit_offset": offset % WORD_BITS,
             "read_latency": latency + LOGIC_WINDOW_WORDS + 1 + offset // WORD_BITS}
    if set(codes) != set(lane.CODE_LIMITS):
        raise ModelStageError(f"the codes {', '.join(codes)} are not the lane's {', '.join(lane.CODE_LIMITS)}")
    return codes


def checked_codes(codes, path):
    """Write the codes and read them back with the lane's own check."""
    Path(path).write_text(json.dumps(codes) + "\n")
    try:
        return lane.read_codes(path)
    except SystemExit as error:
        raise ModelStageError(str(error)) from None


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
                      "tx_byte": data[edge - FIRST_BYTE] if inside else 0, "dqst_byte": 0x55 if inside else 0,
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
    instant (eye.eye_edges)."""
    time = columns["time"]
    bits = np.asarray(bits)
    taken = measure.dram_write(time, columns["v(dq_far)"], columns["v(dqst_far)"], columns["v(dqsc_far)"], bits,
                               UI, timeline.WRITE_SAMPLE_DELAY, timeline.PARK_TIME)
    return taken, eye.eye_edges(time, columns["v(dq_far)"], taken["edges"], bits, taken["threshold"])


def write_figures(columns, bits):
    """Write eye at the DRAM pad as the lane measures it, with the margin estimate."""
    bits = np.asarray(bits)
    taken, crossings_found = write_edges(columns, bits)
    figures = {"write_eye_mv": taken["height"] * 1e3, "write_sample_mv": float(taken["opening"]) * 1e3,
               "write_errors": float(measure.compare_bits(bits, taken["received"]))}
    margin = eye.timing_margin(crossings_found, JITTER_RMS, NOISE_RMS, TARGET_BER)
    figures["write_margin_ui"] = margin["margin_ui"]
    return figures


# training trace

def plot_training(trace, corner, folder, chosen=None):
    """Errors against delay code for each bit offset, one panel for each rd_phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep = trace.get("dqs")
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


def run(setup, lock=None, plots=None, wake=False):
    """Codes, parameters, bring-up result, figures and CPU seconds of each part at the setup's corner.

    lock is a dll_lock.lock(setup) result made by the caller, or a Future of one that the blocks
    which need no lock don't wait for; without one the stage makes its own. With setup.jobs above 1
    the blocks are measured at once, up to that many runs at a time. wake adds the wakes after
    bring-up (WAKES) and the transistor DLL's idle and wake to the figures.
    """
    cpu = {}
    base_path = base_file(setup.corner)
    base = load_params(base_path)
    own = None
    if lock is None:
        if getattr(setup, "jobs", 1) > 1:
            lock = own = bench_common.in_background(setup, dll_lock.lock, setup)
        else:
            started = bench_common.thread_cpu(setup)
            lock = dll_lock.lock(setup)
            cpu["dll_lock"] = bench_common.thread_cpu(setup) - started
    if isinstance(lock, Future):
        given = lock
        lock = functools.partial(checked, given, setup.corner)
    else:
        checked(lock, setup.corner)

    waking = None
    if wake and getattr(setup, "jobs", 1) > 1:
        waking = bench_common.in_background(setup, transistor_wake, setup, lock)
    try:
        params, parts = measure_blocks(setup, base, lock)
    finally:
        # a failed stage must not leave the DLL's idle run behind
        if waking is not None:
            wait([waking])
    if own is not None:
        # the stage needs its own lock even when no part has asked for it
        checked(own, setup.corner)
        cpu["dll_lock"] = own.cpu_s
    cpu.update(parts)
    note = "" if BASE_CORNERS[setup.corner] == setup.corner else f", as {setup.corner} has no base set of its own"
    params["source"].append(f"Base set for {setup.corner}: {base_path.relative_to(ROOT)} (hand-entered{note}).")
    save_params(params, setup.folder / "params.json")

    # a failed transistor run leaves the model's figures standing and fails the command after them
    transistor = None
    failed = []
    if wake:
        if waking is None:
            started = bench_common.thread_cpu(setup)
            waking = Future()
            try:
                waking.set_result(transistor_wake(setup, lock))
            except (RuntimeError, ValueError) as error:
                waking.set_exception(error)
            waking.cpu_s = bench_common.thread_cpu(setup) - started
        cpu["transistor_wake"] = waking.cpu_s
        try:
            transistor = waking.result()
        except (RuntimeError, ValueError) as error:
            failed.append(f"the transistor DLL's idle and wake: {error}")

    # the bring-up runs a logic simulator of its own, whose CPU counts with this process's children,
    # so no run of the bench may go on beside it
    before = characterise.cpu_seconds()
    result = bring_up(params, setup.folder / "bring_up", WAKES if wake else None)
    cpu["bring_up"] = characterise.cpu_seconds() - before
    codes = checked_codes(lane_codes(result), setup.folder / "codes.json")
    woken = {}
    if wake:
        woken = wake_figures(result)
        # the wakes ran in the bring-up's simulation, so their CPU is taken out of its share
        cpu["wake"] = woken.pop("wake_cpu_s")
        cpu["bring_up"] -= cpu["wake"]
        woken.update(transistor or {})

    before = characterise.cpu_seconds()
    bits = lane.burst()
    columns = model_write(params, codes, bits)
    figures = write_figures(columns, bits)
    cpu["write"] = characterise.cpu_seconds() - before
    figures.update(woken)

    if plots:
        plot_training(result["trace"], setup.corner, plots, (result["rd_phase"], result["bit_offset"]))

    total = sum(cpu.values())
    figures["cpu_s"] = total
    for part, seconds in cpu.items():
        print(f"model_stage_{part}_cpu_s = {seconds:.1f}")
    print(f"model_stage_cpu_s = {total:.1f}")
    return {"codes": codes, "params": params, "bring_up": result, "figures": figures, "cpu_s": cpu, "failed": failed}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--plots", default=None, help="folder for the training plot")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--wake", action="store_true", help="the wakes after bring-up and the transistor DLL's wake")
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or ROOT / "run" / "model_stage" / arguments.corner,
                               jobs=arguments.jobs)
    try:
        stage = run(setup, plots=arguments.plots, wake=arguments.wake)
    except (ModelStageError, characterise.CharacteriseError, RuntimeError, ValueError) as error:
        # ValueError covers the benches' measurement errors and a bad parameter set
        sys.exit(f"model_stage: {error}")
    for name, value in stage["codes"].items():
        print(f"code_{name} = {value}")
    for name, value in stage["figures"].items():
        print(f"{name} = {value:.4g}")
    if stage["failed"]:
        sys.exit("model_stage: " + "; ".join(stage["failed"]))


if __name__ == "__main__":
    main()
