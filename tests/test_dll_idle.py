import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll_lock  # noqa: E402
import measure  # noqa: E402
from test_dll_settled import PERIOD, VDD, wave  # noqa: E402

OFFSET = 0.32e-9
IDLE = 40e-9
COUNT = 9


def idle_run(locked_error=-1e-12, woken=None, droop=-2e-3, vctrl=0.4, lose=None):
    """Columns of an idle run: the clock edges pass until sleep and again from the period after wake,
    ck8 lands locked_error after the next ck0 before sleep and woken[k] after it in cycle k after wake,
    and vctrl steps by droop across the idle."""
    sleep, wake, stop = dll_lock.idle_times(IDLE, COUNT - 1)
    woken = np.linspace(8e-12, 4e-12, COUNT) if woken is None else np.asarray(woken)
    before = dll_lock.CLOCK_START + PERIOD * np.arange(int((sleep - dll_lock.CLOCK_START) / PERIOD) + 1)
    after = wake - dll_lock.IDLE_LAUNCH + PERIOD * np.arange(1, COUNT + 4)
    rise0 = np.concatenate([before, after]) + OFFSET
    rise8 = np.concatenate([before + PERIOD + locked_error, after[:COUNT] + PERIOD + woken]) + OFFSET
    if lose is not None:
        rise0 = np.delete(rise0, lose)
    time = np.concatenate([np.arange(0, sleep + 3e-9, 1e-12), np.linspace(sleep + 3e-9, wake, 50)[1:],
                           np.arange(wake + 1e-12, stop + 2 * PERIOD, 1e-12)])
    level = vctrl + droop * np.clip((time - sleep) / (wake - sleep), 0, 1)
    columns = {"time": time, "v(ck0)": wave(time, rise0), "v(ck8)": wave(time, rise8), "v(vctrl)": level}
    return columns, sleep, wake


def test_errors_before_sleep_and_after_wake():
    columns, sleep, wake = idle_run()
    locked, woken = dll_lock.idle_errors(columns, VDD, sleep, wake, COUNT)
    assert locked[-4:] == pytest.approx([-1e-12] * 4, abs=0.05e-12)
    assert woken == pytest.approx(np.linspace(8e-12, 4e-12, COUNT), abs=0.05e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_wake_error_keeps_its_sign(sign):
    columns, sleep, wake = idle_run(woken=sign * np.full(COUNT, 30e-12))
    _, woken = dll_lock.idle_errors(columns, VDD, sleep, wake, COUNT)
    assert woken == pytest.approx(sign * np.full(COUNT, 30e-12), abs=0.05e-12)


def test_a_line_beyond_two_periods_after_wake_reads_its_own_error():
    # a hold that let vctrl fall to vss leaves D near 2.6 T, so ck8 of a launch comes after the
    # ck0 of the launch after next
    slow = np.linspace(1.64e-9, 1.60e-9, COUNT)
    columns, sleep, wake = idle_run(woken=slow)
    _, woken = dll_lock.idle_errors(columns, VDD, sleep, wake, COUNT)
    assert woken == pytest.approx(slow, abs=0.05e-12)


@pytest.mark.parametrize("droop", [-2e-3, 5e-3])
def test_droop_is_vctrl_at_wake_less_vctrl_at_sleep(droop):
    columns, sleep, wake = idle_run(droop=droop)
    assert dll_lock.vctrl_at(columns, wake) - dll_lock.vctrl_at(columns, sleep) == pytest.approx(droop, abs=1e-6)


def test_too_short_a_record_fails():
    columns, sleep, wake = idle_run()
    with pytest.raises(measure.MeasureError):
        dll_lock.idle_errors(columns, VDD, sleep, wake, COUNT + 2)
    short = {name: value[columns["time"] < wake - 1e-9] for name, value in columns.items()}
    with pytest.raises(measure.MeasureError):
        dll_lock.idle_errors(short, VDD, sleep, wake, COUNT)
    with pytest.raises(measure.MeasureError):
        dll_lock.vctrl_at(short, wake)


def test_a_lost_edge_after_wake_fails():
    sleep, _, _ = dll_lock.idle_times(IDLE, COUNT - 1)
    edges_before = int((sleep - dll_lock.CLOCK_START) / PERIOD) + 1
    columns, sleep, wake = idle_run(lose=edges_before + 3)
    with pytest.raises(measure.MeasureError, match="lost or gained"):
        dll_lock.idle_errors(columns, VDD, sleep, wake, COUNT)


def test_swapped_sleep_and_wake_fail():
    columns, sleep, wake = idle_run()
    with pytest.raises(measure.MeasureError):
        dll_lock.idle_errors(columns, VDD, wake, sleep, COUNT)


def test_idle_times_fall_on_word_clocks_and_stop_after_the_burst_cycle():
    sleep, wake, stop = dll_lock.idle_times(1e-6, 8)
    assert (wake - sleep) == pytest.approx(1e-6, abs=1e-15)
    assert ((sleep - dll_lock.IDLE_LAUNCH - dll_lock.CLOCK_START) / PERIOD) % 2 == pytest.approx(0, abs=1e-6)
    first = wake - dll_lock.IDLE_LAUNCH + PERIOD
    assert stop == pytest.approx(first + 11.7 * PERIOD, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        dll_lock.idle_times(0)


def test_idle_wake_reports_the_cycle_of_the_burst(monkeypatch, tmp_path):
    woken = np.linspace(20e-12, 2e-12, COUNT)
    columns, sleep, wake = idle_run(woken=woken)

    class Setup:
        vdd = VDD
        folder = tmp_path
        cpu = {"dll_idle": 12.5}
        netlist = ""
        signoff = False

        def run(self, name, text):
            return ""

    monkeypatch.setattr(dll_lock, "idle_times", lambda idle_s=1e-6, wake_cycles=8: (sleep, wake, 0.0))
    monkeypatch.setattr(dll_lock.bench_common, "read_columns", lambda path, vectors: columns)
    result = dll_lock.idle_wake(Setup(), {"vctrl_end": 0.4, "error_end": -1e-12}, IDLE, COUNT - 1)
    assert result["phase_error_raw_ps"] == pytest.approx(woken[COUNT - 2] * 1e12, abs=0.05)
    assert result["phase_error_ps"] == pytest.approx(woken[COUNT - 2] * 1e12 + 1, abs=0.05)
    assert result["droop_mv"] == pytest.approx(-2, abs=1e-3)
    assert result["droop_mv_per_us"] == pytest.approx(-2 / (IDLE * 1e6), rel=1e-3)
    assert result["errors"].size == COUNT and result["cpu_s"] == 12.5
    with pytest.raises(measure.MeasureError):
        dll_lock.idle_wake(Setup(), {"vctrl_end": 0.4}, IDLE, COUNT - 1)


def test_the_command_prints_the_idle_figures_and_fails_when_the_idle_fails(tmp_path, monkeypatch, capsys):
    locked = {"vctrl_end": 0.4, "error_end": -1e-12}
    woken = {"droop_mv": -0.3, "droop_mv_per_us": -0.3, "phase_error_ps": 2.0, "phase_error_raw_ps": 1.0,
             "errors": np.full(COUNT, 1e-12), "locked_error_ps": -0.9, "vctrl_sleep_v": 0.4,
             "vctrl_wake_v": 0.3997, "cpu_s": 150.0}
    monkeypatch.setattr(dll_lock.bench_common, "Setup", lambda corner, folder, overrides=None: object())
    monkeypatch.setattr(dll_lock, "lock", lambda setup, band=0: locked)
    monkeypatch.setattr(dll_lock, "figures", lambda locked, wakes=None: {})
    monkeypatch.setattr(dll_lock, "wake_starts", lambda locked: (0.45, 0.50, -1.9e-9))
    monkeypatch.setattr(dll_lock, "idle_wake", lambda setup, lock: woken)
    arguments = ["dll_lock.py", "--corner", "ff_hot", "--no-wake", "--idle", "--dir", str(tmp_path)]
    monkeypatch.setattr(sys, "argv", arguments)
    dll_lock.main()
    printed = capsys.readouterr().out
    assert "dll_idle_droop_mv_per_us = -0.3" in printed and "dll_wake_phase_error_ps = 2" in printed
    assert "dll_wake_cycle9_error_ps = 1" in printed and "dll_idle_cpu_s = 150" in printed

    def dead(setup, lock):
        raise measure.MeasureError("ck8 rose before ck0 after wake")

    monkeypatch.setattr(dll_lock, "idle_wake", dead)
    with pytest.raises(SystemExit) as stop:
        dll_lock.main()
    assert "ck8 rose before ck0" in str(stop.value.code)
    monkeypatch.setattr(sys, "argv", arguments + ["--band", "1"])
    with pytest.raises(SystemExit) as stop:
        dll_lock.main()
    assert "band 0" in str(stop.value.code)


def test_clock_source_stops_over_the_idle_and_keeps_its_grid():
    text = dll_lock.clock_source(VDD, 30e-9, 10.2e-9, 20.2e-9)
    values = np.array(text[len("pwl("):-1].split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    rises = times[1:][(levels[1:] == VDD) & (levels[:-1] == 0)] - 20e-12
    starts = dll_lock.CLOCK_START + PERIOD * np.arange(30)
    expected = starts[((starts < 10.2e-9) | (starts >= 20.2e-9 - 20e-12)) & (starts < 30e-9)]
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) > 0)


def devices(text):
    return [line.split("$")[0].split() for line in text.split("\n") if line.startswith(("x", "c", "r"))]


def test_the_hold_fault_applies_and_touches_only_the_down_side(tmp_path):
    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "dll_cp_hold_wrong_sense.patch"
    assert patch.read_text().startswith("Deliberate test bug.")
    (tmp_path / "circuits").mkdir()
    design = (root / "circuits" / "dll_cp.sp").read_text()
    (tmp_path / "circuits" / "dll_cp.sp").write_text(design)
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    changed = [(old, new) for old, new in zip(devices(design), devices((tmp_path / "circuits" / "dll_cp.sp").read_text()))
               if old != new]
    assert {old[0] for old, _ in changed} == {"xdnnandp1", "xdnnandp2", "xdnnandn1", "xdnnandn2", "xdnbiasn",
                                              "xdnbiasp", "xdnbiasoff", "xdnpark"}
    assert ["xdnnandp2", "dnoffn", "hold", "dnstack", "vdd", "pfet", "nfin=6"] in [new for _, new in changed]
