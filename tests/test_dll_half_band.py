import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll_lock  # noqa: E402

PERIOD = 2e-9


def test_late_fall_counts_cycles_of_the_half_speed_period():
    time = np.arange(0, 60e-9, 1e-12)
    edges = np.arange(1, 30) * PERIOD + 0.6e-9
    errors = -40e-12 + 2e-12 * np.arange(edges.size)
    first = np.nonzero(errors > -13e-12)[0][0]
    fall = edges[first] + 30e-12
    late = np.where((time > 3.5e-9) & (time < fall), 0.7, 0.0)
    columns = {"time": time, "v(late)": late}
    cycles, offset = dll_lock.late_fall(columns, edges, errors, release=3e-9, vdd=0.7, period=PERIOD)
    assert cycles == int(np.ceil((fall - 3e-9) / PERIOD))
    # a count in 1 ns units would read twice as many
    assert dll_lock.late_fall(columns, edges, errors, release=3e-9, vdd=0.7)[0] in (2 * cycles - 1, 2 * cycles)
    assert offset == pytest.approx(13e-12, abs=1e-15)


def test_phase_rows_go_out_against_the_check_time():
    """echo keeps six digits, which past 100 ns is a whole picosecond; each edge is echoed as its
    difference from the check time, and the phase offsets only take differences."""
    lines = dll_lock.control(0.7, 3e-9, 150, band=1)
    echo = [line.strip() for line in lines if line.strip().startswith("echo phases")]
    assert echo == ["echo phases " + " ".join(f"$&edge{name}" for name in ["ser"] + list(range(9)))]
    made = [line.strip() for line in lines if line.strip().startswith("let edge")]
    assert made[0] == "let edgeser = riseser - check" and made[-1] == "let edge8 = rise8 - check"
    assert len(made) == 10

    ideal = np.arange(1, 9) * PERIOD / 8
    skew = np.array([0.3, -0.2, 0.1, 0.0, 0.4, -0.1, 0.2, -0.4]) * 1e-12
    absolute, relative = [], []
    for cycle in range(4):
        ser = 130e-9 + cycle * PERIOD
        check = ser + 0.7 * PERIOD
        row = np.array([ser, ser + 580e-12, *(ser + 580e-12 + ideal + skew)])
        row[2:] = np.where(row[2:] > check, row[2:] - PERIOD, row[2:])
        absolute.append([float(f"{value:.5E}") for value in row])
        relative.append([float(f"{value - check:.5E}") for value in row])
    exact, _ = dll_lock.phase_offsets(relative, PERIOD)
    rounded, _ = dll_lock.phase_offsets(absolute, PERIOD)
    assert np.allclose(exact, skew, atol=0.01e-12)
    assert np.max(np.abs(rounded - skew)) > 0.1e-12
