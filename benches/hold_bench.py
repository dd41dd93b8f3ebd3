#!/usr/bin/env python3
"""Hold bench: the DLL's block runs that the link model takes, found open-loop with no lock from
preset, then the model's DLL on those figures through 1 us of idle and a wake of 4 word clocks."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import measure  # noqa: E402
from model import timeline  # noqa: E402
from model.dll import Dll  # noqa: E402

PERIOD = dll_lock.PERIOD
BLOCKS = ["bias", "dll_line", "dll_pd", "dll_cp"]

# line copies held at fixed vctrl (fractions of vdd): the slow end, a level between and the fast end,
# then pairs either side of the lock point found so far. Each run is read at the last launch that
# all its copies brought to ck8. Near lock that is the first launch from rest, 2 to 4 ps short of
# the settled delay, and at the slow end the first that comes through from rest, as after a hold
# that let vctrl fall to vss. The slow end has a deck of its own, because a copy at vctrl = 0
# switches little and costs a fraction of a faster one.
COARSE_LEVELS = (0.4, 1.0)
FINE_STEP = 0.01
SLOW_PERIODS = 3.8
COARSE_PERIODS = 2.1
FINE_PERIODS = 1.8
FINE_PASSES = 2
# a bracket wider than this leaves the gain near lock in doubt
BRACKET_WARNING = 0.03

# the logic's idle and wake
IDLE_WORDS = 500
WAKE_CYCLES = dll_lock.WAKE_CYCLES
SER_PER_WORD = round(timeline.WORD_PERIOD / timeline.SER_PERIOD)
PRESET_CYCLES = 2
LOCK_TOLERANCE = 1e-15
LOCK_RUN = 16
LOCK_CAP = 4000


# pump

def pump_deck(vdd, vctrl):
    """Three pumps on their own bias with vctrl forced at the lock point: one pumping up, one down,
    and one running between pulses, whose vctrl node gives the loop's capacitance."""
    lines = ["vdd_dll vdd_dll 0 {vdd}", "vdd_core vdd_core 0 {vdd}", f"vforce force 0 dc {vctrl:.5f} ac 1"]
    for side, up, down in (("up", vdd, 0), ("down", 0, vdd), ("between", 0, 0)):
        lines += [f"iref_{side} vdd_core iref_{side} 20u",
                  f"xbias_{side} iref_{side} ip_{side} in_{side} rx_{side} dll_{side} vdd_core 0 bias",
                  f"xrxload_{side} rx_{side} rx_{side} 0 0 nfet nfin=2",
                  f"xdllload_{side} dll_{side} dll_{side} 0 0 nfet nfin=8",
                  f"xcp_{side} up_{side} dn_{side} hold_{side} preset_{side} ip_{side} in_{side} vctrl_{side} vdd_dll 0 dll_cp",
                  f"vup_{side} upsrc_{side} 0 {up}", f"rup_{side} upsrc_{side} up_{side} 100",
                  f"vdn_{side} dnsrc_{side} 0 {down}", f"rdn_{side} dnsrc_{side} dn_{side} 100",
                  f"vhold_{side} holdsrc_{side} 0 0", f"rhold_{side} holdsrc_{side} hold_{side} 100",
                  f"vpreset_{side} presetsrc_{side} 0 0", f"rpreset_{side} presetsrc_{side} preset_{side} 100",
                  f"vsense_{side} force vctrl_{side} 0"]
    # i(vsense) flows from the forcing source into vctrl, so an up pump reads negative
    lines += [".control", "op", "let pump_up = -i(vsense_up)", "let pump_down = i(vsense_down)",
              "print pump_up", "print pump_down",
              "ac lin 1 1meg 1meg", "let capacitance = imag(i(vsense_between)) / (2 * pi * 1e6)", "print capacitance",
              ".endc"]
    return "\n".join(lines)


def pump_figures(log):
    """Up and down currents (A) and the running vctrl node's capacitance (F) that the pump deck
    printed; each current must flow its own way."""
    found = bench_common.measured(log, ["pump_up", "pump_down", "capacitance"])
    up, down, capacitance = found["pump_up"], found["pump_down"], found["capacitance"]
    if not (np.isfinite(up) and up > 0):
        raise measure.MeasureError(f"the up pump drives {up * 1e6:.3g} uA into vctrl")
    if not (np.isfinite(down) and down > 0):
        raise measure.MeasureError(f"the down pump draws {down * 1e6:.3g} uA from vctrl")
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise measure.MeasureError(f"the running vctrl node shows a capacitance of {capacitance:.3g} F")
    return up, down, capacitance


def pump(setup, vctrl):
    return pump_figures(setup.run("hold_pump", pump_deck(setup.vdd, vctrl)))


def loop_gain(current, line_gain, capacitance):
    """Share of the phase error removed in a cycle: the pump's charge for an error e, current times e,
    moves vctrl by that over the node's capacitance and D by the line's gain times that."""
    if not (np.isfinite(current) and current > 0):
        raise measure.MeasureError(f"a pump current of {current:.3g} A")
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise measure.MeasureError(f"a vctrl capacitance of {capacitance:.3g} F")
    if not (np.isfinite(line_gain) and line_gain != 0):
        raise measure.MeasureError(f"a line gain of {line_gain:.3g} s/V")
    return current * abs(line_gain) / capacitance


# model

def model_parameters(fast, slow, line_gain, gain, droop):
    """The model DLL's fields for band 0 from figures in s, s/V and V/s. The phases, ck0's offset,
    the late offset and the static error move no line delay, and stand at zero."""
    return {"dll_loop_gain": [gain], "dll_static_error_ps": [0.0], "dll_phase_error_ps": [0.0] * 8,
            "dll_ck0_offset_ps": 0.0, "dll_delay_min_ps": [fast * 1e12], "dll_delay_max_ps": [slow * 1e12],
            "dll_line_gain_ps_per_mv": [line_gain * 1e9], "dll_hold_droop_mv_per_us": droop * 1e-3,
            "dll_late_offset_ps": 0.0}


class Logic:
    """The logic's DLL controls, applied to the model's DLL as the front end applies them: the pump
    and clock act from the period after the one that shows them, and a rise of dll_arm rearms the
    detector LAUNCH_DELAY after its edge."""

    def __init__(self, dll, period=PERIOD):
        self.dll = dll
        self.period = period
        self.edge = 0
        self.previous = None

    def step(self, clk_en, hold, arm, preset=False):
        outs = {"clk_en": clk_en, "hold": hold, "arm": arm, "preset": preset}
        previous = self.previous or outs
        start = self.edge * self.period
        launch = self.dll.cycle(self.edge, start, self.period, previous["clk_en"], previous["hold"],
                                previous["preset"])
        self.dll.follow_arm(arm, bool(self.previous and self.previous["arm"]), start + timeline.LAUNCH_DELAY)
        self.previous = outs
        self.edge += 1
        return launch


def wake_error(params, idle_words=IDLE_WORDS, wake_cycles=WAKE_CYCLES, period=PERIOD):
    """The model's DLL locked, put to sleep on a word_clk edge for idle_words word clocks (clock gated,
    pump held, detector disarmed) and woken; the error of launch wake_cycles after wake.

    Returns phase_error (s, less the static error), start_error (the first launch after wake),
    locked_error (the last launch before sleep) and lock_cycles.
    """
    if isinstance(idle_words, bool) or not isinstance(idle_words, int) or idle_words < 1:
        raise measure.MeasureError(f"an idle of {idle_words!r} word clocks")
    if isinstance(wake_cycles, bool) or not isinstance(wake_cycles, int) or wake_cycles < 1:
        raise measure.MeasureError(f"a wake of {wake_cycles!r} cycles")
    dll = Dll(params)
    logic = Logic(dll, period)

    # the model locks from preset; the transistors never do here
    for _ in range(PRESET_CYCLES):
        logic.step(True, False, False, preset=True)
    inside, launch = 0, None
    while inside < LOCK_RUN:
        if logic.edge > LOCK_CAP:
            raise measure.MeasureError(f"the model's DLL did not lock in {LOCK_CAP} cycles at a loop gain of "
                                       f"{params['dll_loop_gain'][0]:.3g}")
        launch = logic.step(True, False, True)
        inside = inside + 1 if abs(dll.lock_error(launch)) < LOCK_TOLERANCE else 0
    lock_cycles = logic.edge
    while logic.edge % SER_PER_WORD:
        launch = logic.step(True, False, True)
    locked = dll.lock_error(launch)

    # sleep and wake
    for _ in range(idle_words * SER_PER_WORD):
        logic.step(False, True, False)
    # the wake edge makes no launch, because the clock stands gated through the period before it
    woken = [logic.step(True, False, True) for _ in range(wake_cycles + 1)][1:]
    woken = [dll.lock_error(launch) for launch in woken]
    return {"phase_error": woken[-1], "start_error": woken[0], "locked_error": locked, "lock_cycles": lock_cycles}


# bench

def measured(label, function, *args):
    """function(*args), or None with the reason on stderr where the measurement finds nothing, so that
    the bench's other figures stand; an ngspice failure still ends the bench."""
    try:
        return function(*args)
    except measure.MeasureError as error:
        print(f"hold_bench: no {label}: {error}", file=sys.stderr)
        return None


def lost(failures):
    for level, reason in failures.items():
        print(f"hold_bench: vctrl = {level:.4f} V: {reason}", file=sys.stderr)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def bench(setup, figures):
    """Every figure that can be measured goes into figures, in the order found."""
    vdd = setup.vdd
    slow, failures = dll_lock.line_delays(setup, "hold_line_slow", [0.0], SLOW_PERIODS)
    coarse, more = dll_lock.line_delays(setup, "hold_line_coarse", [fraction * vdd for fraction in COARSE_LEVELS],
                                        COARSE_PERIODS)
    lost({**failures, **more})
    ends = {}
    for name, found, level in (("dll_delay_min_ps", coarse, vdd), ("dll_delay_max_ps", slow, 0.0)):
        if level in found:
            ends[name] = found[level]
            figures[name] = ends[name] * 1e12
    # a first estimate from a coarse bracket can miss by tens of mV where it spans the line's
    # threshold (ff_hot), so a second pair follows a pair that does not bracket the lock
    known = {**slow, **coarse}
    found = measured("lock point", dll_lock.lock_point, known)
    for index in range(1, FINE_PASSES + 1):
        if found is None or found[2] <= 2 * FINE_STEP * (1 + 1e-6):
            break
        around = [min(max(found[0] + step, 0.0), vdd) for step in (-FINE_STEP, FINE_STEP)]
        fine, failures = dll_lock.line_delays(setup, f"hold_line_fine{index}", around, FINE_PERIODS)
        lost(failures)
        known.update(fine)
        found = measured("lock point", dll_lock.lock_point, known)
    if found is None:
        return
    vctrl, line_gain, width = found
    if width > BRACKET_WARNING:
        print(f"hold_bench: the lock point lies in a bracket {width * 1e3:.0f} mV wide", file=sys.stderr)
    figures.update({"dll_vctrl_lock_v": vctrl, "dll_line_gain_ps_per_mv": line_gain * 1e9})

    pumped = measured("pump currents", pump, setup, vctrl)
    if pumped is not None:
        figures.update({"dll_pump_up_ua": pumped[0] * 1e6, "dll_pump_down_ua": pumped[1] * 1e6,
                        "dll_vctrl_capacitance_pf": pumped[2] * 1e12})
    held = measured("held pump", dll_lock.hold_droop, setup, vctrl)
    if held is not None:
        figures.update({"dll_hold_droop_mv_per_us": held[0] * 1e-3, "dll_hold_capacitance_pf": held[1] * 1e12})
    if pumped is None or held is None:
        return
    gain = measured("loop gain", loop_gain, (pumped[0] + pumped[1]) / 2, line_gain, pumped[2])
    if gain is None:
        return
    figures["dll_loop_gain"] = gain
    if len(ends) < 2:
        print("hold_bench: no model wake without both ends of the line's range", file=sys.stderr)
        return

    params = model_parameters(ends["dll_delay_min_ps"], ends["dll_delay_max_ps"], line_gain, gain, held[0])
    woken = measured("model wake", wake_error, params)
    if woken is not None:
        figures.update({"model_wake_start_error_ps": (woken["start_error"] - woken["locked_error"]) * 1e12,
                        "model_wake_phase_error_ps": (woken["phase_error"] - woken["locked_error"]) * 1e12})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    arguments = parser.parse_args()
    start = bench_common.process_cpu()
    setup = bench_common.Setup(arguments.corner, arguments.dir or ROOT / "run" / "hold" / arguments.corner,
                               blocks=BLOCKS)
    figures = {}
    failure = None
    try:
        bench(setup, figures)
    except RuntimeError as error:
        failure = error
    figures.update({f"{name}_cpu_s": seconds for name, seconds in setup.cpu.items()})
    show({**figures, "cpu_s": bench_common.process_cpu() - start})
    if failure is not None:
        sys.exit(f"hold_bench: {failure}")


if __name__ == "__main__":
    main()
