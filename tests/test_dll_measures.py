import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll_lock  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9


def clock(time, first_rise):
    """A 1 GHz square wave between 0 and 0.7 V with 10 ps edges, first rising at first_rise."""
    phase = np.mod(time - first_rise, PERIOD)
    return np.interp(phase, [0, 10e-12, PERIOD / 2, PERIOD / 2 + 10e-12, PERIOD], [0.35, 0.7, 0.7, 0, 0.35])


def test_phase_errors_sign_of_late_and_early_ck8():
    time = np.arange(0, 12e-9, 1e-12)
    for offset in (7e-12, -5e-12):
        columns = {"time": time, "v(ck0)": clock(time, 0.3e-9), "v(ck8)": clock(time, 0.3e-9 + offset)}
        _, errors = dll_lock.phase_errors(columns, 0.7)
        assert np.allclose(errors[1:-1], offset, atol=0.2e-12)


def test_phase_errors_refuse_a_dead_line():
    time = np.arange(0, 5e-9, 1e-12)
    columns = {"time": time, "v(ck0)": clock(time, 0.3e-9), "v(ck8)": np.zeros(time.size)}
    with pytest.raises(measure.MeasureError):
        dll_lock.phase_errors(columns, 0.7)


def test_settle_cycles_counts_from_release():
    times = np.arange(1, 41) * PERIOD
    errors = np.where(times < 20.5e-9, 30e-12, 1e-12)
    assert dll_lock.settle_cycles(times, errors, release=3e-9) == 18
    assert dll_lock.settle_cycles(times, -errors, release=3e-9) == 18
    assert dll_lock.settle_cycles(times, np.full(times.size, 1e-12), release=3e-9) == 0
    late = errors.copy()
    late[-1] = 10e-12
    assert dll_lock.settle_cycles(times, late, release=3e-9) is None
