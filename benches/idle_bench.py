#!/usr/bin/env python3
"""Idle bench: the DLL settled from the line's open-loop lock point, then 1 us of idle with ser_clk
gated by clock_gate and the charge pump held, and the wake after 4 word clocks."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "clock_gate"))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import gate_bench  # noqa: E402
import measure  # noqa: E402

PERIOD = dll_lock.PERIOD
CLOCK_START = dll_lock.CLOCK_START
# clock_gate comes in through gate_bench.include_line in design runs
BLOCKS = ["bias", "dll_line", "dll_pd", "dll_cp"]
EDGE = 20e-12
IDLE_S = 1e-6
WAKE_CYCLES = dll_lock.WAKE_CYCLES

# The logic's outputs (clk_en, dll_hold, dll_arm) change together, LAUNCH after the ser_clk rise
# that carries a word_clk edge.
WORD_PERIOD = 2 * PERIOD
LAUNCH = 60e-12
RELEASE = 1e-9
LOCKED_CYCLES = 4
# From the open-loop point the loop settles in 30 to 50 cycles; a loop that has not settled by the
# cap gives no static error.
SETTLE_CAP = 80

# The models need steps of 5 ps at most wherever the loop switches, and larger limits failed with
# time steps too small. A pacer outside the loop (a sine and a cosine of PACE_FREQUENCY, each on an
# ideal capacitor) holds the step at 4.4 to 5 ps by its own truncation error while the loop runs,
# and is flat in the idle, where the step can grow to IDLE_MAX_STEP.
PACE_FREQUENCY = 28e9
PACE_LEAD = 0.5e-9
IDLE_MAX_STEP = 10e-9
# ser_clk stops at its source from the first period that starts IDLE_SETTLE after sleep, when the
# line's last edge has left it, and restarts RESUME_CYCLES periods ahead of the wake edge. Between,
# it would move only the gate's own input stage, which has no path to vctrl, at about 20 steps a ns.
IDLE_SETTLE = 2e-9
RESUME_CYCLES = 2


def idle_times(idle_s=IDLE_S, wake_cycles=WAKE_CYCLES, period=PERIOD):
    """Sleep and wake instants (the logic's outputs changing) and the stop of an idle run.

    Sleep falls on a word_clk edge LOCKED_CYCLES after the detector's first arming edge, and the
    idle lasts a whole number of word clocks. The run stops two periods after the ck0 edge that
    closes the cycle after wake_cycles, so that ck8 has come too with the line at its slow end
    (about 1.7 T), as after a hold that let vctrl fall to vss.
    """
    if not idle_s > 0 or wake_cycles < 1:
        raise measure.MeasureError("the idle must be positive and the wake one cycle or more")
    rise = np.ceil((RELEASE - CLOCK_START) / period) + 2 + LOCKED_CYCLES
    rise += rise % 2
    sleep = CLOCK_START + rise * period + LAUNCH
    words = max(1, int(round(idle_s / WORD_PERIOD)))
    wake = sleep + words * WORD_PERIOD
    first = wake - LAUNCH + period
    return sleep, wake, first + (wake_cycles + 3) * period + dll_lock.CHECK_PHASE * period


def clock_pause(sleep, wake, period=PERIOD):
    """Start of the first ser_clk period held low at the source, and the start of the first that runs
    again."""
    pause = CLOCK_START + np.ceil((sleep + IDLE_SETTLE - CLOCK_START) / period) * period
    return pause, wake - LAUNCH - RESUME_CYCLES * period


def clock_source(vdd, stop, pause, resume, edge=EDGE, period=PERIOD):
    """PWL of ser_clk: the lock runs' pulse train, held low over the periods that start from pause
    until resume."""
    points = [(0.0, 0.0)]
    for index in range(int(np.ceil((stop - CLOCK_START) / period))):
        start = CLOCK_START + index * period
        if pause <= start < resume - edge:
            continue
        points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
    return bench_common.pwl(points)


def loop_lines(setup, clock, enable, hold, arm):
    """The loop with ser_clk through the clock gate, which also drives the gearbox's ser_clk flops,
    and the phases loaded by the serializers' input stages."""
    lines = gate_bench.include_line(setup)
    lines += ["vdd_dll vdd_dll 0 {vdd}", "vdd_core vdd_core 0 {vdd}", "iref vdd_core iref 20u",
              "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias",
              "xrxload in_rx in_rx 0 0 nfet nfin=2",
              f"vser ser_src 0 {clock}", "rser ser_src ser_clk 100",
              f"ven en_src 0 {enable}", "ren en_src clk_en 100",
              "xgate ser_clk clk_en gclk vdd_dll 0 clock_gate",
              "xline gclk vctrl band in_dll " + " ".join(dll_lock.PHASES) + " vdd_dll 0 dll_line",
              "xpd ck0 ck4 ck8 rst_n up dn late vdd_dll 0 dll_pd",
              "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp",
              "vband band_src 0 0", "rband band_src band 100",
              f"vhold hold_src 0 {hold}", "rhold hold_src hold 100",
              "vpreset preset_src 0 0", "rpreset preset_src preset 100",
              f"vrst rst_src 0 {arm}", "rrst rst_src rst_n 100",
              "clate late 0 1f"]
    return lines + gate_bench.gearbox_loads("gclk", "vdd_core") + dll_lock.phase_loads()


def settle_body(setup, vctrl_start, cap=SETTLE_CAP, name="idle_settle"):
    vdd = setup.vdd
    clock = f"pulse(0 {vdd} {CLOCK_START:.4e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"
    arm = bench_common.pwl([(0, 0), (RELEASE, 0), (RELEASE + EDGE, vdd)])
    lines = loop_lines(setup, clock, f"{vdd}", "0", arm)
    lines.append(f".ic v(vctrl)={vctrl_start:.5f}")
    lines += dll_lock.loop_tail(vdd, RELEASE, cap, 0, name, settled_only=True)
    return "\n".join(lines), list(dll_lock.LOOP_VECTORS)


def settle(setup, vctrl_start, cap=SETTLE_CAP):
    """The loop in the idle run's circuit, closed at vctrl_start and run until its error has settled
    (dll_lock.settled_index) or for cap cycles."""
    name = "idle_settle"
    text, vectors = settle_body(setup, vctrl_start, cap, name)
    return dll_lock.run_loop(setup, name, text, vectors, RELEASE)


def idle_body(setup, start, idle_s=IDLE_S, wake_cycles=WAKE_CYCLES, max_step=IDLE_MAX_STEP):
    """The loop started at start's vctrl and bias levels, a few locked cycles, the logic's sleep (gate
    off, hold, detector disarmed), the idle, and its wake."""
    vdd = setup.vdd
    sleep, wake, stop = idle_times(idle_s, wake_cycles)
    pause, resume = clock_pause(sleep, wake)
    enable = bench_common.pwl([(0, vdd), (sleep, vdd), (sleep + EDGE, 0), (wake, 0), (wake + EDGE, vdd)])
    hold = bench_common.pwl([(0, 0), (sleep, 0), (sleep + EDGE, vdd), (wake, vdd), (wake + EDGE, 0)])
    arm = bench_common.pwl([(0, 0), (RELEASE, 0), (RELEASE + EDGE, vdd), (sleep, vdd), (sleep + EDGE, 0),
                            (wake, 0), (wake + EDGE, vdd)])
    lines = loop_lines(setup, clock_source(vdd, stop, pause, resume), enable, hold, arm)
    window = [(0, 1)]
    if resume > pause:
        window += [(pause, 1), (pause + EDGE, 0), (resume - PACE_LEAD - EDGE, 0), (resume - PACE_LEAD, 1)]
    lines += [f"vpacewindow pace_window 0 {bench_common.pwl(window)}", "rpacewindow pace_window 0 1k",
              f"bpace pace 0 v = v(pace_window) * sin({2 * np.pi * PACE_FREQUENCY:.6e} * time)", "cpace pace 0 1p",
              f"bpacequadrature pace_quadrature 0 v = v(pace_window) * cos({2 * np.pi * PACE_FREQUENCY:.6e} * time)",
              "cpacequadrature pace_quadrature 0 1p"]
    levels = {"vctrl": start["vctrl_end"], **(start.get("bias_end") or {})}
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in levels.items()))
    vectors = ["v(ck0)", "v(ck8)", "v(vctrl)"] + [f"v(ck{phase})" for phase in range(1, 8)]
    first = wake - LAUNCH + PERIOD
    lines += [".save " + " ".join(vectors), f".tran 1p {stop + PERIOD:.6e} 0 {max_step:.3e}", ".control",
              *tail_lines(vdd, first + (wake_cycles + 1 + dll_lock.CHECK_PHASE) * PERIOD, stop),
              *bench_common.wrdata("idle.txt", vectors), ".endc"]
    return "\n".join(lines), vectors, (sleep, wake)


def tail_lines(vdd, check, stop):
    """Control lines that run the deck to check, then once a period until ck8's last rise comes
    within a tenth of a period of ck0's, so that the launch before it has met its own ck0 edge, or
    to stop.

    A line near T ends at the first check, two periods short of stop. A slower one, as after a hold
    that let vctrl fall, never meets the test and runs on to stop, which allows for the slow end.
    """
    level = vdd / 2
    return [f"let check = {check:.6e}", f"let final = {stop:.6e}", f"let period = {PERIOD:.6e}",
            "stop when time > $&check", "run",
            "while check < final - period / 2",
            f"  meas tran tail0 when v(ck0)={level:.5f} rise=last",
            f"  meas tran tail8 when v(ck8)={level:.5f} rise=last",
            "  if tail8 > tail0 - period / 10", "    break", "  end",
            "  let check = check + period", "  delete all", "  stop when time > $&check", "  resume",
            "end"]


def rises_of(columns, name, level):
    times, directions = measure.crossings(columns["time"], columns[name], level)
    return times[directions > 0]


def sleep_errors(columns, vdd, sleep, period=PERIOD):
    """Phase errors of the locked cycles before sleep, the edges paired as in a lock run."""
    if not CLOCK_START < sleep < columns["time"][-1]:
        raise measure.MeasureError("the record does not reach the sleep")
    before = columns["time"] < sleep + 1.5 * period
    _, errors = dll_lock.phase_errors({name: value[before] for name, value in columns.items()}, vdd, period)
    return errors


def wake_errors(columns, vdd, wake, count, period=PERIOD):
    """Phase error of each of the first count cycles after wake that reached ck8, as cycle: error.

    Cycle k is the k-th launch after wake, and its error is its ck8 edge less the ck0 edge of the
    launch after it. Each ck8 edge is followed back to its own launch (dll_lock.launch_delays),
    because near vctrl = 0, after a hold that let vctrl fall, the first pulse after wake can die in
    the line, and a count of edges from wake would then read every error a period long.
    """
    if columns["time"][-1] <= wake:
        raise measure.MeasureError("the run ended before the wake")
    after = columns["time"] > wake
    time = columns["time"][after]
    launches, delays = dll_lock.launch_delays(time, [columns[f"v(ck{phase})"][after] for phase in range(9)],
                                              vdd / 2, period)
    rise0 = rises_of({"time": time, "v(ck0)": columns["v(ck0)"][after]}, "v(ck0)", vdd / 2)
    errors = {int(launch) + 1: float(delay + rise0[launch] - rise0[launch + 1])
              for launch, delay in zip(launches, delays) if launch < count and launch + 1 < rise0.size}
    if count not in errors:
        raise measure.MeasureError(f"cycles {', '.join(map(str, errors)) or 'none'} after wake reached ck8 "
                                   f"with a ck0 edge after them, up to {count} needed")
    return errors


def vctrl_at(columns, instant):
    time, vctrl = (np.asarray(columns[name], dtype=float) for name in ("time", "v(vctrl)"))
    if time.shape != vctrl.shape or time.size < 2 or not np.all(np.isfinite(vctrl)):
        raise measure.MeasureError("the vctrl record is garbled")
    if not time[0] <= instant <= time[-1]:
        raise measure.MeasureError(f"vctrl is not in the record at {instant * 1e9:.3f} ns")
    return float(np.interp(instant, time, vctrl))


def droop_figures(columns, sleep, wake):
    """vctrl at sleep and at wake, and its change over the idle, signed (upward positive)."""
    if not sleep < wake:
        raise measure.MeasureError("sleep must come before wake")
    at_sleep, at_wake = vctrl_at(columns, sleep), vctrl_at(columns, wake)
    droop = at_wake - at_sleep
    return {"droop_mv": droop * 1e3, "droop_mv_per_us": droop * 1e3 / ((wake - sleep) * 1e6),
            "vctrl_sleep_v": at_sleep, "vctrl_wake_v": at_wake}


def wake_figures(errors, static_error, wake_cycles=WAKE_CYCLES):
    """The error of cycle wake_cycles after wake less the static error, the raw error and the error
    of every cycle that reached ck8, from errors as cycle: error; with static_error None, all but
    the first."""
    values = np.array(list(errors.values()), dtype=float)
    if wake_cycles not in errors or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"no error at cycle {wake_cycles} after wake, or one that is not a number")
    raw = float(errors[wake_cycles])
    found = {"wake_phase_error_raw_ps": raw * 1e12}
    if static_error is not None:
        found = {"wake_phase_error_ps": (raw - static_error) * 1e12, **found}
    found.update({f"wake_cycle{cycle}_error_ps": value * 1e12 for cycle, value in sorted(errors.items())})
    return found


def idle_run(setup, start, idle_s=IDLE_S, wake_cycles=WAKE_CYCLES):
    """Run the idle deck; its waveforms and the sleep and wake instants."""
    text, vectors, (sleep, wake) = idle_body(setup, start, idle_s, wake_cycles)
    setup.run("idle", text)
    columns = bench_common.read_columns(setup.folder / "idle" / "idle.txt", vectors)
    return columns, sleep, wake


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    print(f"idle_bench: {text}", file=sys.stderr, flush=True)


def measure_idle(setup):
    """Every figure of the bench, printed as it is found. A part that finds nothing leaves its figures
    out and says why; an ngspice failure raises RuntimeError."""
    try:
        point = dll_lock.open_loop_point(setup)
    except measure.MeasureError as error:
        note(f"no open-loop lock point: {error}")
        return
    show({"open_loop_vctrl_v": point["vctrl"], "open_loop_cpu_s": point["cpu_s"]})

    start, static_error = {"vctrl_end": point["vctrl"]}, None
    try:
        settled = settle(setup, point["vctrl"])
    except measure.MeasureError as error:
        note(f"the settling run gave no error: {error}; the idle starts at the open-loop point")
    else:
        start = settled
        found = {"settled": int(settled["settled"]), "settled_vctrl_v": settled["vctrl_end"],
                 "settle_cpu_s": settled["cpu_s"]}
        if settled["settled"]:
            static_error = settled["error_end"]
            found.update({"static_error_ps": static_error * 1e12, "settle_cycles": settled["settled_cycles"]})
        else:
            note(f"the loop had not settled after {SETTLE_CAP} cycles, so there is no static error "
                 f"(last error {settled['error_end'] * 1e12:.2f} ps)")
        show(found)

    columns, sleep, wake = idle_run(setup, start)
    show({"idle_cpu_s": setup.cpu["idle"]})
    try:
        show(droop_figures(columns, sleep, wake))
    except measure.MeasureError as error:
        note(f"no droop: {error}")
    try:
        show({"idle_locked_error_ps": float(np.mean(sleep_errors(columns, setup.vdd, sleep)[-dll_lock.STATIC_CYCLES:])) * 1e12})
    except measure.MeasureError as error:
        note(f"no locked error before sleep: {error}")
    try:
        errors = wake_errors(columns, setup.vdd, wake, WAKE_CYCLES + 1)
        show(wake_figures(errors, static_error, WAKE_CYCLES))
    except measure.MeasureError as error:
        note(f"no phase error after wake: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--dir", default=None)
    arguments = parser.parse_args()
    setup = bench_common.Setup(arguments.corner, arguments.dir or ROOT / "run" / f"idle_{arguments.corner}",
                               blocks=BLOCKS)
    start = bench_common.process_cpu()
    try:
        measure_idle(setup)
    except RuntimeError as error:
        print(f"cpu_s = {bench_common.process_cpu() - start:.1f}")
        sys.exit(f"idle_bench: {error}")
    print(f"cpu_s = {bench_common.process_cpu() - start:.1f}")


if __name__ == "__main__":
    main()
