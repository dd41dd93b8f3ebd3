import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll_lock  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
RELEASE = 3e-9
FIRST = 0.3e-9
VDD = 0.7


def approach(final, start, gain, count):
    """Errors of a first-order loop that removes gain of what remains each cycle."""
    return final + (start - final) * (1 - gain) ** np.arange(count)


def wave(time, rises):
    """0 to VDD with 10 ps edges, high for half a period after each rise."""
    level = np.zeros(time.size)
    for rise in rises:
        level = np.maximum(level, np.interp(time, [rise - 5e-12, rise + 5e-12, rise + PERIOD / 2 - 5e-12,
                                                   rise + PERIOD / 2 + 5e-12], [0, VDD, VDD, 0], left=0, right=0))
    return level


def loop_run(errors, inside, rows=8):
    """Columns and log of a lock run whose ck8 edge k lands errors[k] after ck0's edge k + 1."""
    rise0 = FIRST + PERIOD * np.arange(errors.size + 1)
    rise8 = rise0[1:] + errors
    time = np.arange(0, rise0[-1] + PERIOD, 0.5e-12)
    columns = {"time": time, "v(ck0)": wave(time, rise0), "v(ck8)": wave(time, rise8), "v(late)": np.zeros(time.size)}
    levels = "".join(f"level{index} = 0.4\n" for index in range(len(dll_lock.BIAS_NODES) + 1))
    phases = " ".join(f"{value:.6e}" for value in rise0[-1] + PERIOD / 8 * np.arange(1, 9))
    log = (f"lock_stop = {rise0[-1]:.6e}\nlock_inside = {inside}\n{levels}" +
           f"phases {rise0[-1] - 0.3e-9:.6e} {rise0[-1]:.6e} {phases}\n" * rows)
    return columns, log


def test_settled_index_finds_a_flat_tail_either_side_of_zero():
    for final in (6.3e-12, -6.3e-12):
        errors = np.concatenate([approach(final, 40e-12 * np.sign(final), 0.1, 60), np.full(20, final)])
        assert dll_lock.settled_index(errors) == errors.size - dll_lock.LOCK_CYCLES
        assert dll_lock.settled_index(errors[:30]) is None


def test_settled_index_refuses_a_loop_still_closing_on_lock():
    # at the lowest loop gain of the corners, an error 0.35 ps from its final value still moves too much
    for final in (0.0, 2.5e-12, -2.5e-12):
        assert dll_lock.settled_index(approach(final, final + 0.35e-12, 0.073, 17)) is None
        assert dll_lock.settled_index(approach(final, final - 0.35e-12, 0.073, 17)) is None
        assert dll_lock.settled_index(approach(final, final + 0.05e-12, 0.073, 17)) is not None


def test_settled_index_refuses_a_stray_cycle_a_short_run_and_garbled_errors():
    flat = np.full(20, 6.3e-12)
    stray = flat.copy()
    stray[-3] += 0.25e-12
    assert dll_lock.settled_index(stray) is None
    assert dll_lock.settled_index(flat[:dll_lock.LOCK_CYCLES - 1]) is None
    garbled = flat.copy()
    garbled[-1] = np.nan
    assert dll_lock.settled_index(garbled) is None


def test_analyse_tells_a_loop_settled_outside_the_window_from_a_locked_one():
    settled = np.concatenate([approach(6.3e-12, -60e-12, 0.1, 60), np.full(20, 6.3e-12)])
    result = dll_lock.analyse(*loop_run(settled, inside=0), VDD, RELEASE)
    assert result["settled"] and not result["within_window"] and result["locked"]
    assert result["lock_cycles"] is None
    assert result["error_end"] == pytest.approx(6.3e-12, abs=0.1e-12)
    found = dll_lock.figures({**result, "cpu_s": 1.0})
    assert found["dll_locked_within_window"] == 0 and found["dll_settled"] == 1
    assert found["dll_lock_cycles"] == 999 and found["dll_settled_cycles"] < 999

    locked = np.concatenate([approach(0.5e-12, -60e-12, 0.1, 70), np.full(17, 0.5e-12)])
    result = dll_lock.analyse(*loop_run(locked, inside=17), VDD, RELEASE)
    assert result["within_window"] and result["locked"]
    assert dll_lock.figures({**result, "cpu_s": 1.0})["dll_locked_within_window"] == 1


def test_analyse_counts_a_loop_still_moving_at_the_cap_as_neither():
    moving = approach(0.0, 60e-12, 0.02, 150)
    result = dll_lock.analyse(*loop_run(moving, inside=0), VDD, RELEASE)
    assert not result["locked"] and not result["settled"] and not result["within_window"]


def test_analyse_fails_a_settled_run_without_its_phase_rows():
    settled = np.concatenate([approach(6.3e-12, -60e-12, 0.1, 60), np.full(20, 6.3e-12)])
    with pytest.raises(measure.MeasureError):
        dll_lock.analyse(*loop_run(settled, inside=0, rows=0), VDD, RELEASE)


def test_the_run_stops_as_settled_only_outside_its_window():
    lines = dll_lock.control(VDD, RELEASE, dll_lock.LOCK_CAP, 0)
    text = "\n".join(lines)
    assert text.count("let history") >= 2 * (dll_lock.LOCK_CYCLES + 1)
    stop = lines.index("      let settled = 1")
    assert lines[stop - 1].strip() == f"if abs(centre) >= {dll_lock.LOCK_WINDOW:.4e}"
    assert lines[stop + 1].strip() == "break"
    wake = "\n".join(dll_lock.control(VDD, 1e-9, dll_lock.WAKE_CAP, 0, dll_lock.SETTLE_WINDOW))
    assert f"if abs(centre) >= {dll_lock.SETTLE_WINDOW:.4e}" in wake
    assert f"if abs(error) < {dll_lock.SETTLE_WINDOW - 0.02e-12:.4e}" in wake


def test_the_command_prints_the_loop_figures_and_fails_when_a_range_fails(tmp_path, monkeypatch, capsys):
    settled = np.concatenate([approach(6.3e-12, -60e-12, 0.1, 60), np.full(20, 6.3e-12)])
    result = {**dll_lock.analyse(*loop_run(settled, inside=0), VDD, RELEASE), "cpu_s": 300.0}

    def dead_band0(setup, band):
        if band == 0:
            raise measure.MeasureError("ck8 never rose")
        return 0.9e-9, 2.6e-9

    monkeypatch.setattr(dll_lock.bench_common, "Setup", lambda corner, folder, overrides=None: object())
    monkeypatch.setattr(dll_lock, "lock", lambda setup, band=0: result)
    monkeypatch.setattr(dll_lock, "wake_starts", lambda locked: (0.45, 0.50, -1.9e-9))
    monkeypatch.setattr(dll_lock, "delay_range", dead_band0)
    monkeypatch.setattr(dll_lock, "hold_droop", lambda setup, vctrl: (-60.0, 2.3e-12))
    monkeypatch.setattr(sys, "argv", ["dll_lock.py", "--corner", "ss", "--no-wake", "--model", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        dll_lock.main()
    assert "band 0" in str(stop.value.code) and "ck8 never rose" in str(stop.value.code)
    printed = capsys.readouterr().out
    assert "dll_settled = 1" in printed and "dll_locked_within_window = 0" in printed
    assert "dll_delay_max_band1_t = 1.3" in printed and "dll_delay_max_band0_t" not in printed
    assert "dll_hold_droop_mv_per_us = -0.06" in printed


def test_a_settled_only_run_stops_on_its_settled_test_wherever_it_lies():
    lines = dll_lock.control(VDD, RELEASE, 80, 0, settled_only=True)
    text = "\n".join(lines)
    assert f"if inside >= {dll_lock.LOCK_CYCLES + 1}" not in text and "if abs(centre) >=" not in text
    stop = lines.index("    let settled = 1")
    assert lines[stop - 1].strip() == "if still > 0" and lines[stop + 1].strip() == "break"
    tail = dll_lock.loop_tail(VDD, RELEASE, 80, 0, "settle", settled_only=True)
    assert "    let settled = 1" in tail and tail[-1] == ".endc"
    assert any(line.startswith("wrdata settle.txt v(ck0) v(ck8) v(vctrl) v(late)") for line in tail)
