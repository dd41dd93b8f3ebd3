import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import timeline  # noqa: E402
from model.dll import Dll  # noqa: E402
from model.params import load_params  # noqa: E402

T = 1e-9
PS = 1e-12


def params(**changes):
    found = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    found.update(dll_static_error_ps=[0.0, 0.0], dll_hold_droop_mv_per_us=0.0)
    found.update(changes)
    return found


def run(dll, cycles, release=2, hold=lambda n: False, running=lambda n: True, preset_until=2):
    """Cycle the DLL; preset for the first cycles, arm released after the edge release."""
    delays, lates = [], []
    for n in range(cycles):
        dll.cycle(n, n * T, T, running(n), hold(n), n < preset_until)
        if n == release:
            dll.rearm(n * T + timeline.LAUNCH_DELAY)
        delays.append(dll.delay)
        lates.append(dll.late)
    return delays, lates


def test_gain_of_a_tenth_takes_100_ps_to_1_ps_in_44_cycles():
    dll = Dll(params(dll_loop_gain=[0.1, 0.1], dll_delay_min_ps=[900.0, 1800.0]))
    delays, _ = run(dll, 200)
    first = next(n for n in range(1, len(delays)) if delays[n] != delays[n - 1])
    errors = [abs(delay - T) for delay in delays[first - 1:]]
    assert errors[0] == pytest.approx(100 * PS)
    cycles = next(n for n, error in enumerate(errors) if error <= 1 * PS)
    assert cycles == math.ceil(math.log(100) / -math.log(0.9)) == 44


@pytest.mark.parametrize("static", [4.0, -6.0])
def test_lock_keeps_the_static_error(static):
    dll = Dll(params(dll_loop_gain=[0.15, 0.15], dll_static_error_ps=[static, static]))
    delays, _ = run(dll, 300)
    assert delays[-1] - T == pytest.approx(static * PS, abs=0.01 * PS)


def test_late_bit_changes_at_half_a_period_and_near_lock():
    offset = 12.5
    dll = Dll(params(dll_loop_gain=[0.05, 0.05], dll_delay_min_ps=[400.0, 800.0], dll_late_offset_ps=offset))
    delays, lates = run(dll, 300)
    changes = [n for n in range(1, len(lates)) if lates[n] != lates[n - 1]]
    assert [lates[n] for n in changes] == [1, 0]
    # late at edge n samples the ck8 edge launched with the delay that stood after edge n - 1
    for n, crossing in zip(changes, (T / 2 - offset * PS, T - offset * PS)):
        assert delays[n - 2] < crossing <= delays[n - 1]


def test_late_bit_starts_high_from_a_preset_above_half_a_period():
    dll = Dll(params(dll_loop_gain=[0.05, 0.05], dll_delay_min_ps=[700.0, 1400.0]))
    _, lates = run(dll, 200)
    assert lates[1] == 1
    assert [lates[n] for n in range(2, len(lates)) if lates[n] != lates[n - 1]] == [0]


def test_no_pumping_before_arming_on_ck4():
    dll = Dll(params(dll_loop_gain=[0.1, 0.1], dll_delay_min_ps=[900.0, 1800.0]))
    delays, _ = run(dll, 20, release=5)
    # released after edge 5: ck4 falls after edge 6, rises in cycle 6, arms; the first pair meets ck0 of edge 7
    assert all(delay == pytest.approx(900 * PS) for delay in delays[:7])
    assert delays[7] == pytest.approx(910 * PS)


def test_disarmed_detector_holds():
    dll = Dll(params(dll_loop_gain=[0.1, 0.1], dll_delay_min_ps=[900.0, 1800.0]))
    run(dll, 30)
    before = dll.delay
    dll.disarm()
    for n in range(30, 60):
        dll.cycle(n, n * T, T, True, False, False)
    assert dll.delay == before


@pytest.mark.parametrize("droop", [20.0, -20.0])
def test_droop_in_hold(droop):
    dll = Dll(params(dll_loop_gain=[0.1, 0.1], dll_hold_droop_mv_per_us=droop, dll_line_gain_ps_per_mv=[-2.0, -4.0]))
    run(dll, 200)
    locked = dll.delay
    for n in range(200, 1200):
        dll.cycle(n, n * T, T, True, True, False)
    # one microsecond of hold: droop mV at -2 ps/mV
    assert dll.delay - locked == pytest.approx(-2.0 * droop * PS, rel=1e-6)


def test_wake_without_rearming_pairs_the_wrong_edges():
    stop, wake = 300, 400
    for rearm, far in ((True, False), (False, True)):
        dll = Dll(params(dll_loop_gain=[0.1, 0.1]))
        run(dll, stop)
        locked = dll.delay
        for n in range(stop, wake):
            dll.cycle(n, n * T, T, False, True, False)
        if rearm:
            dll.disarm()
            dll.rearm(wake * T + timeline.LAUNCH_DELAY)
        for n in range(wake, wake + 3):
            dll.cycle(n, n * T, T, True, False, False)
        assert (abs(dll.delay - locked) > 50 * PS) == far


def test_band_change_keeps_the_place_in_the_range():
    dll = Dll(params())
    dll.delay = 0.5 * (dll.low[0] + dll.high[0])
    dll.set_band(1)
    assert dll.delay == pytest.approx(0.5 * (dll.low[1] + dll.high[1]))


def test_arm_rearms_on_its_rise_only_and_disarms_while_low():
    dll = Dll(params(dll_loop_gain=[0.1, 0.1]))
    dll.follow_arm(True, False, 5 * T)
    assert dll.release == 5 * T and dll.armed_at is None
    dll.armed_at = 6 * T
    dll.follow_arm(True, True, 7 * T)
    assert dll.release == 5 * T and dll.armed_at == 6 * T
    dll.follow_arm(False, True, 8 * T)
    assert dll.release is None and dll.armed_at is None
