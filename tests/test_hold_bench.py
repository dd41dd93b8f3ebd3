import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import hold_bench  # noqa: E402
import measure  # noqa: E402
from test_dll_settled import VDD, wave  # noqa: E402

T = 1e-9
PS = 1e-12
FIRST = 0.3e-9


# pump

def test_pump_deck_forces_each_pump_its_own_way():
    text = hold_bench.pump_deck(VDD, 0.4)
    assert "vforce force 0 dc 0.40000 ac 1" in text
    for side, up, down in (("up", VDD, 0), ("down", 0, VDD), ("between", 0, 0)):
        assert f"vup_{side} upsrc_{side} 0 {up}" in text
        assert f"vdn_{side} dnsrc_{side} 0 {down}" in text
        assert f"vhold_{side} holdsrc_{side} 0 0" in text
    assert "let pump_up = -i(vsense_up)" in text and "let pump_down = i(vsense_down)" in text


def test_pump_figures_read_the_log():
    log = "pump_up = 4.100000e-05\npump_down = 3.900000e-05\ncapacitance = 2.010000e-12\n"
    assert hold_bench.pump_figures(log) == pytest.approx((41e-6, 39e-6, 2.01e-12))


@pytest.mark.parametrize("log", ["pump_up = -4.1e-05\npump_down = 3.9e-05\ncapacitance = 2e-12\n",
                                 "pump_up = 4.1e-05\npump_down = -3.9e-05\ncapacitance = 2e-12\n",
                                 "pump_up = 4.1e-05\npump_down = 3.9e-05\ncapacitance = -2e-12\n"])
def test_pump_figures_refuse_a_pump_the_wrong_way(log):
    with pytest.raises(measure.MeasureError):
        hold_bench.pump_figures(log)


@pytest.mark.parametrize("log", ["", "pump_up = 4.1e-05\ncapacitance = 2e-12\n", "pump_up = 4.1e-05\npump_down = nan\n"])
def test_pump_figures_refuse_a_missing_figure(log):
    with pytest.raises(RuntimeError, match="printed no"):
        hold_bench.pump_figures(log)


def test_loop_gain_from_current_line_gain_and_capacitance():
    assert hold_bench.loop_gain(40e-6, -2.5e-9, 1e-12) == pytest.approx(0.1, rel=1e-12)
    assert hold_bench.loop_gain(40e-6, 2.5e-9, 1e-12) == pytest.approx(0.1, rel=1e-12)
    assert hold_bench.loop_gain(80e-6, -2.5e-9, 2e-12) == pytest.approx(0.1, rel=1e-12)
    for current, line_gain, capacitance in ((0.0, -2.5e-9, 1e-12), (-40e-6, -2.5e-9, 1e-12), (40e-6, 0.0, 1e-12),
                                            (40e-6, -2.5e-9, 0.0), (float("nan"), -2.5e-9, 1e-12)):
        with pytest.raises(measure.MeasureError):
            hold_bench.loop_gain(current, line_gain, capacitance)


# the model's wake

def wake_params(droop_mv_per_us, gain=0.1, line_gain_ps_per_mv=-2.5):
    return hold_bench.model_parameters(0.6e-9, 2.7e-9, line_gain_ps_per_mv * 1e-9, gain, droop_mv_per_us * 1e3)


# the detector arms on the second ck4 rise after wake, so launches 3 to 8 each remove a tenth. For a
# line beyond 2 T (2.7 T here) that rise comes after the ck0 edge of launch 3, which the detector
# then misses.
AFTER_WAKE = 0.9 ** 6
AFTER_WAKE_SLOW = 0.9 ** 5


@pytest.mark.parametrize("droop, start", [(2.0, -5.0), (-2.0, 5.0), (0.0, 0.0)])
def test_wake_error_of_a_known_droop(droop, start):
    woken = hold_bench.wake_error(wake_params(droop))
    assert abs(woken["locked_error"]) < 1e-3 * PS
    assert woken["start_error"] == pytest.approx(start * PS, abs=1e-3 * PS)
    assert woken["phase_error"] == pytest.approx(start * AFTER_WAKE * PS, abs=1e-3 * PS)


def test_wake_error_follows_the_idle_and_the_wake_count():
    assert hold_bench.wake_error(wake_params(2.0), idle_words=250)["start_error"] == pytest.approx(-2.5 * PS, abs=1e-3 * PS)
    assert hold_bench.wake_error(wake_params(2.0), wake_cycles=12)["phase_error"] == pytest.approx(
        -5.0 * 0.9 ** 10 * PS, abs=1e-3 * PS)


def test_a_hold_that_drains_vctrl_leaves_the_line_at_its_slow_end():
    woken = hold_bench.wake_error(wake_params(-45000.0))
    assert woken["start_error"] == pytest.approx(1.7e-9, abs=1e-3 * PS)
    assert woken["phase_error"] == pytest.approx(1.7e-9 * AFTER_WAKE_SLOW, abs=1e-3 * PS)


def test_wake_error_refuses_a_loop_that_cannot_lock_and_a_garbled_sequence():
    for gain in (0.0, 2.5):
        with pytest.raises(measure.MeasureError, match="did not lock"):
            hold_bench.wake_error(wake_params(2.0, gain=gain))
    for idle_words, wake_cycles in ((0, 8), (500, 0), (True, 8), (500, 8.0), ("500", 8)):
        with pytest.raises(measure.MeasureError):
            hold_bench.wake_error(wake_params(2.0), idle_words, wake_cycles)


# the bench on a stand-in for its runs

def stand_in_line(level):
    """D = T at 0.4 V with dD/dvctrl = -2.5 ps/mV, and a slow end of 1.7 T whose first pulse from
    rest dies at ck5, as at tt."""
    return 1.7e-9 if level < 0.1 else 0.4e-9 / level


class StandIn:
    """A setup whose runs write what ngspice would for the hold bench's decks."""

    def __init__(self, folder, leak=-2e-9, pump_log=None, line=stand_in_line, garble=None):
        self.folder = Path(folder)
        self.vdd = VDD
        self.cpu = {}
        self.leak = leak
        self.pump_log = pump_log
        self.line = line
        self.garble = garble
        self.runs = []

    def run(self, name, text):
        self.runs.append(name)
        self.cpu[name] = 1.0
        if name.startswith("hold_line"):
            levels = [float(value) for value in re.findall(r"(?m)^vctrl_\d+ vctrl_\d+ 0 (\S+)$", text)]
            stop = float(re.search(r"(?m)^\.tran 1p (\S+)", text).group(1))
            time = np.arange(0, stop, 0.5e-12)
            columns, names = [time], []
            for index, level in enumerate(levels):
                rise0 = FIRST + T * np.arange(5)
                delay = self.line(level)
                for phase in range(9):
                    rises = rise0 + phase * delay / 8
                    if level < 0.1 and phase >= 5:
                        rises = rises[1:]
                    columns.append(wave(time, rises[rises < stop]))
                    names.append(f"v(ck{phase}_{index})")
            if self.garble == name:
                columns, names = columns[:-1], names[:-1]
            folder = self.folder / name
            folder.mkdir(parents=True, exist_ok=True)
            rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.array(columns).T)
            (folder / f"{name}.txt").write_text(" ".join(["time"] + names) + "\n" + rows + "\n")
            return ""
        if name == "hold_pump":
            return self.pump_log if self.pump_log is not None else \
                "pump_up = 4.000000e-05\npump_down = 4.000000e-05\ncapacitance = 1.000000e-12\n"
        if name == "dll_hold":
            return f"leak = {self.leak:.6e}\ncapacitance = 1.000000e-12\n"
        raise AssertionError(f"no stand-in for {name}")


@pytest.mark.parametrize("leak, start", [(-2e-9, -5.0), (2e-9, 5.0)])
def test_bench_gives_the_model_wake_of_its_measured_figures(tmp_path, leak, start):
    figures = {}
    hold_bench.bench(StandIn(tmp_path, leak), figures)
    assert figures["dll_delay_min_ps"] == pytest.approx(400 / 0.7, abs=0.01)
    # a count of edges from rest would read 2700
    assert figures["dll_delay_max_ps"] == pytest.approx(1700, abs=0.01)
    assert figures["dll_vctrl_lock_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["dll_line_gain_ps_per_mv"] == pytest.approx(-2.5, rel=1e-4)
    assert figures["dll_hold_droop_mv_per_us"] == pytest.approx(-start / 2.5, rel=1e-9)
    assert figures["dll_loop_gain"] == pytest.approx(0.1, rel=1e-4)
    assert figures["model_wake_start_error_ps"] == pytest.approx(start, abs=0.01)
    assert figures["model_wake_phase_error_ps"] == pytest.approx(start * AFTER_WAKE, abs=0.01)


def test_bench_catches_a_pump_left_on_in_hold(tmp_path):
    figures = {}
    hold_bench.bench(StandIn(tmp_path, leak=45e-6), figures)
    assert figures["dll_hold_droop_mv_per_us"] == pytest.approx(-45000)
    assert figures["model_wake_phase_error_ps"] == pytest.approx(700 * AFTER_WAKE, abs=0.01)


def test_bench_refines_a_first_lock_point_that_misses(tmp_path):
    # a line whose rate bends below 0.3 V, so the first estimate from 0 and 0.28 V is far off
    def bent(level):
        return 1.2e-9 if level < 0.3 else 0.4e-9 / level

    setup = StandIn(tmp_path, line=bent)
    figures = {}
    hold_bench.bench(setup, figures)
    assert setup.runs[:4] == ["hold_line_slow", "hold_line_coarse", "hold_line_fine1", "hold_line_fine2"]
    assert figures["dll_vctrl_lock_v"] == pytest.approx(0.4, abs=1e-3)


def test_bench_leaves_out_what_it_cannot_measure(tmp_path):
    # a line that never reaches T: the range stands, and nothing after it
    figures = {}
    hold_bench.bench(StandIn(tmp_path, line=lambda level: 1.5e-9 + 0 * level), figures)
    assert set(figures) == {"dll_delay_min_ps", "dll_delay_max_ps"}
    # a pump that pumps the wrong way: no loop gain and no model wake
    figures = {}
    hold_bench.bench(StandIn(tmp_path, pump_log="pump_up = -4e-05\npump_down = 4e-05\ncapacitance = 1e-12\n"),
                     figures)
    assert "dll_hold_droop_mv_per_us" in figures
    assert "dll_loop_gain" not in figures and "model_wake_phase_error_ps" not in figures


def test_bench_fails_on_a_garbled_or_missing_run_output(tmp_path):
    figures = {}
    with pytest.raises(RuntimeError):
        hold_bench.bench(StandIn(tmp_path, garble="hold_line_slow"), figures)
    figures = {}
    with pytest.raises(RuntimeError, match="printed no"):
        hold_bench.bench(StandIn(tmp_path, pump_log="pump_up = 4e-05\n"), figures)
    assert figures["dll_vctrl_lock_v"] == pytest.approx(0.4, abs=1e-6)
    assert "model_wake_phase_error_ps" not in figures
