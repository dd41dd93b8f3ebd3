import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from setup_hold import setup_hold  # noqa: E402

STEP = 1e-12
PERIOD = 1e-9
RAMP = 20e-12
TIME = np.arange(0, 6e-9, STEP)


def square(first_rise, period=PERIOD):
    """A 0 to 1 clock with linear 20 ps edges, centred on first_rise + k*period and half a period later."""
    phase = (TIME - first_rise + RAMP / 2) % period
    return np.clip(np.minimum(phase, period / 2 + RAMP - phase) / RAMP, 0, 1)


def toggling(change, period=PERIOD):
    """A data bit that changes once a period, centred on change + k*period."""
    return square(change, 2 * period)


def test_known_setup_and_hold():
    setup, hold = setup_hold(TIME, [toggling(300e-12)], square(45e-12), 0.5, 0.5e-9, 5.5e-9)
    assert setup == pytest.approx(745e-12, abs=1e-12)
    assert hold == pytest.approx(255e-12, abs=1e-12)


def test_falling_clock_edges_are_not_taken():
    setup, hold = setup_hold(TIME, [toggling(300e-12)], 1 - square(45e-12), 0.5, 0.5e-9, 5.5e-9)
    assert setup == pytest.approx(245e-12, abs=1e-12)
    assert hold == pytest.approx(755e-12, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_from_different_bits_in_either_order(order):
    bits = [toggling(300e-12), toggling(800e-12)][::order]
    setup, hold = setup_hold(TIME, bits, square(45e-12), 0.5, 0.5e-9, 5.5e-9)
    assert setup == pytest.approx(245e-12, abs=1e-12)
    assert hold == pytest.approx(255e-12, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_one_late_byte_sets_the_worst_setup(order):
    late = toggling(300e-12).copy()
    late[(TIME > 3.2e-9) & (TIME < 3.9e-9)] = late[np.searchsorted(TIME, 3.2e-9)]
    bits = [toggling(300e-12), np.where(TIME > 3.9e-9, toggling(900e-12), late)][::order]
    setup, _ = setup_hold(TIME, bits, square(45e-12), 0.5, 0.5e-9, 5.5e-9)
    assert setup == pytest.approx(145e-12, abs=1e-12)


def test_a_change_without_an_edge_on_each_side_is_left_out():
    setup, hold = setup_hold(TIME, [toggling(300e-12)], square(45e-12), 0.5, 0, 6e-9)
    assert setup == pytest.approx(745e-12, abs=1e-12)
    assert hold == pytest.approx(255e-12, abs=1e-12)


def test_steady_data_fails():
    with pytest.raises(measure.MeasureError):
        setup_hold(TIME, [np.zeros_like(TIME)], square(45e-12), 0.5, 0.5e-9, 5.5e-9)


def test_stopped_clock_fails():
    with pytest.raises(measure.MeasureError):
        setup_hold(TIME, [toggling(300e-12)], np.zeros_like(TIME), 0.5, 0.5e-9, 5.5e-9)


def test_missing_or_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        setup_hold(TIME, [], square(45e-12), 0.5, 0.5e-9, 5.5e-9)
    with pytest.raises(measure.MeasureError):
        setup_hold(TIME, [toggling(300e-12)[:-5]], square(45e-12), 0.5, 0.5e-9, 5.5e-9)
    broken = toggling(300e-12)
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        setup_hold(TIME, [broken], square(45e-12), 0.5, 0.5e-9, 5.5e-9)
    with pytest.raises(measure.MeasureError):
        setup_hold(TIME, [toggling(300e-12)], square(45e-12), 0.5, 5.5e-9, 0.5e-9)
