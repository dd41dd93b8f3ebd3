import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll_lock  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9


def clock(time, first_rise, period=PERIOD):
    """A square wave between 0 and 0.7 V with 10 ps edges, low until first_rise, then rising every period."""
    phase = np.mod(time - first_rise, period)
    wave = np.interp(phase, [0, 10e-12, period / 2, period / 2 + 10e-12, period], [0.35, 0.7, 0.7, 0, 0.35])
    return np.where(time < first_rise - 5e-12, 0.0, wave)


def line_columns(delay, stop=12e-9):
    time = np.arange(0, stop, 1e-12)
    return {"time": time, "v(ck0)": clock(time, 0.3e-9), "v(ck8)": clock(time, 0.3e-9 + delay)}


def test_phase_errors_sign_of_late_and_early_ck8():
    for offset in (7e-12, -5e-12):
        _, errors = dll_lock.phase_errors(line_columns(PERIOD + offset), 0.7)
        assert np.allclose(errors, offset, atol=0.2e-12)


def test_phase_errors_pair_a_preset_below_half_a_period_with_the_next_ck0_edge():
    # D = 0.45 T: the nearest ck0 edge lies 0.45 T before, but the right one 0.55 T after
    _, errors = dll_lock.phase_errors(line_columns(0.45 * PERIOD), 0.7)
    assert np.allclose(errors, -0.55 * PERIOD, atol=0.2e-12)
    _, errors = dll_lock.phase_errors(line_columns(1.6 * PERIOD), 0.7)
    assert np.allclose(errors, 0.6 * PERIOD, atol=0.2e-12)


def test_phase_errors_in_the_half_speed_band():
    time = np.arange(0, 20e-9, 1e-12)
    columns = {"time": time, "v(ck0)": clock(time, 0.3e-9, 2 * PERIOD),
               "v(ck8)": clock(time, 0.3e-9 + 2 * PERIOD - 3e-12, 2 * PERIOD)}
    _, errors = dll_lock.phase_errors(columns, 0.7, 2 * PERIOD)
    assert np.allclose(errors, -3e-12, atol=0.2e-12)


def test_phase_errors_refuse_a_dead_line():
    time = np.arange(0, 5e-9, 1e-12)
    columns = {"time": time, "v(ck0)": clock(time, 0.3e-9), "v(ck8)": np.zeros(time.size)}
    with pytest.raises(measure.MeasureError):
        dll_lock.phase_errors(columns, 0.7)


def test_phase_errors_refuse_a_lost_edge():
    columns = line_columns(PERIOD + 5e-12)
    lost = (columns["time"] > 6.2e-9) & (columns["time"] < 7.4e-9)
    columns["v(ck8)"] = np.where(lost, 0.0, columns["v(ck8)"])
    with pytest.raises(measure.MeasureError):
        dll_lock.phase_errors(columns, 0.7)


def test_phase_errors_refuse_a_garbled_waveform():
    columns = line_columns(PERIOD)
    columns["v(ck8)"][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        dll_lock.phase_errors(columns, 0.7)


def test_lock_index_takes_the_first_full_run():
    errors = np.array([30, 10, 1.5, -1.9] + [1.0] * 14 + [0.5] * 10) * 1e-12
    assert dll_lock.lock_index(errors) == 2
    broken = np.array([30] + [1.0] * 15 + [2.1] + [-1.0] * 16) * 1e-12
    assert dll_lock.lock_index(broken) == 17
    assert dll_lock.lock_index(-broken) == 17
    assert dll_lock.lock_index(np.full(40, 2.5e-12)) is None
    assert dll_lock.lock_index(np.full(15, 0.1e-12)) is None


def test_settle_cycles_counts_from_release():
    times = np.arange(1, 41) * PERIOD
    errors = np.where(times < 20.5e-9, 30e-12, 1e-12)
    assert dll_lock.settle_cycles(times, errors, release=3e-9) == 18
    assert dll_lock.settle_cycles(times, -errors, release=3e-9) == 18
    assert dll_lock.settle_cycles(times, np.full(times.size, 1e-12), release=3e-9) == 0
    late = errors.copy()
    late[-1] = 10e-12
    assert dll_lock.settle_cycles(times, late, release=3e-9) is None


def test_loop_gains_of_a_geometric_approach():
    # five cycles unarmed, then 0.12 of the error removed each cycle
    errors = np.concatenate([np.full(5, -400e-12), -400e-12 * 0.88 ** np.arange(1, 60)])
    gains = dll_lock.loop_gains(errors, skip=0)
    assert np.allclose(gains, 0.12, atol=1e-9)
    assert gains.size == np.count_nonzero(np.abs(errors[4:-1]) > dll_lock.GAIN_FLOOR)
    assert dll_lock.loop_gains(errors, skip=2).size == gains.size - 2


def test_loop_gains_count_from_the_static_error():
    final = -3e-12
    errors = final + np.concatenate([np.full(3, -300e-12), -300e-12 * 0.9 ** np.arange(1, 80)])
    assert np.allclose(dll_lock.loop_gains(errors, final, skip=0), 0.1, atol=1e-9)
    # against zero the same run reads slower and slower near lock
    assert dll_lock.loop_gains(errors, 0.0, skip=0).min() < 0.08


def test_loop_gains_skip_the_first_cycles_after_the_first_pulse():
    errors = np.concatenate([np.full(4, 500e-12), [495e-12, 470e-12], 470e-12 * 0.85 ** np.arange(1, 40)])
    gains = dll_lock.loop_gains(errors)
    assert np.allclose(gains, 0.15, atol=1e-9)


def test_loop_gains_report_both_ends_in_either_order():
    fast_first = np.concatenate([300e-12 * 0.8 ** np.arange(8), 300e-12 * 0.8 ** 7 * 0.9 ** np.arange(1, 20)])
    slow_first = np.concatenate([300e-12 * 0.9 ** np.arange(8), 300e-12 * 0.9 ** 7 * 0.8 ** np.arange(1, 20)])
    for errors in (fast_first, slow_first, -fast_first):
        gains = dll_lock.loop_gains(errors, skip=0)
        assert gains.min() == pytest.approx(0.1, abs=1e-9)
        assert gains.max() == pytest.approx(0.2, abs=1e-9)


def test_loop_gains_refuse_a_loop_that_never_moved_or_garbled_errors():
    with pytest.raises(measure.MeasureError):
        dll_lock.loop_gains(np.full(20, 50e-12))
    with pytest.raises(measure.MeasureError):
        dll_lock.loop_gains(np.array([50e-12, np.nan, 40e-12, 30e-12]))
    with pytest.raises(measure.MeasureError):
        dll_lock.loop_gains(np.array([5e-12, 4e-12, 3e-12, 2e-12]))
    with pytest.raises(measure.MeasureError):
        dll_lock.loop_gains(np.array([50e-12, 40e-12, 30e-12, 20e-12]), np.nan)


def test_late_offset_between_the_errors_around_the_fall():
    time = np.arange(0, 30e-9, 1e-12)
    edges = np.arange(1, 30) * PERIOD + 0.3e-9
    errors = -40e-12 + 2e-12 * np.arange(edges.size)
    # late falls after the ck0 edge that sampled the first error above -13 ps
    first = np.nonzero(errors > -13e-12)[0][0]
    fall = edges[first] + 30e-12
    late = np.where((time > 3.5e-9) & (time < fall), 0.7, 0.0)
    columns = {"time": time, "v(late)": late}
    cycles, offset = dll_lock.late_fall(columns, edges, errors, release=3e-9, vdd=0.7)
    assert offset == pytest.approx(13e-12, abs=1e-15)
    assert cycles == int(np.ceil((fall - 3e-9) / PERIOD))
    never = {"time": time, "v(late)": np.where(time > 3.5e-9, 0.7, 0.0)}
    assert dll_lock.late_fall(never, edges, errors, release=3e-9, vdd=0.7) == (None, None)


def test_phase_offsets_wrap_late_phases_into_the_period_before():
    ideal = np.arange(1, 9) * PERIOD / 8
    skew = np.array([1, -2, 0.5, 0, 3, -1, 2, -0.5]) * 1e-12
    rows = []
    for cycle in range(4):
        ser = 10e-9 + cycle * PERIOD
        ck0 = ser + 140e-12
        stop = ser + 0.7 * PERIOD
        phases = ck0 + ideal + skew
        phases = np.where(phases > stop, phases - PERIOD, phases)
        rows.append([ser, ck0, *phases])
    errors, offset = dll_lock.phase_offsets(rows)
    assert np.allclose(errors, skew, atol=1e-15)
    assert offset == pytest.approx(140e-12, abs=1e-15)


def test_phase_rows_read_the_log_and_refuse_a_short_row():
    log = "rise0 = 1e-9\nphases 1.0e-9 1.1e-9 " + " ".join(["1.2e-9"] * 8) + "\nlock_stop = 2e-8\n"
    assert dll_lock.phase_rows(log).shape == (1, 10)
    with pytest.raises(measure.MeasureError):
        dll_lock.phase_offsets(dll_lock.phase_rows("nothing here\n"))
    with pytest.raises(measure.MeasureError):
        dll_lock.phase_rows("phases 1.0e-9 1.1e-9 1.2e-9\n")
    with pytest.raises(measure.MeasureError):
        dll_lock.phase_rows("phases 1.0e-9 x " + " ".join(["1.2e-9"] * 8) + "\n")


def test_schedule_checks_once_a_period_from_after_release_to_the_cap():
    first, last = dll_lock.schedule(3e-9, 150)
    assert first > 3e-9 + PERIOD
    assert np.isclose((first - dll_lock.CLOCK_START) / PERIOD % 1, dll_lock.CHECK_PHASE)
    assert last >= 3e-9 + 150 * PERIOD
    assert last - first == pytest.approx(round((last - first) / PERIOD) * PERIOD)


def test_chained_delay_reads_a_slow_line_without_counting_edges():
    time = np.arange(0, 8e-9, 1e-12)
    for delay in (0.45e-9, 1.0e-9, 1.6e-9, 1.9e-9):
        ck0, ck4, ck8 = (clock(time, 0.3e-9 + fraction * delay) for fraction in (0, 0.5, 1))
        # a swallowed first edge on ck8 must not matter
        ck8 = np.where(time < 0.3e-9 + delay + 0.2e-9, 0.0, ck8)
        assert dll_lock.chained_delay(time, ck0, ck4, ck8, 0.35) == pytest.approx(delay, abs=0.2e-12)


def test_chained_delay_refuses_a_dead_phase():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        dll_lock.chained_delay(time, clock(time, 0.3e-9), clock(time, 0.8e-9), np.zeros(time.size), 0.35)


def rate_line(level):
    """A line whose rate 1/D rises linearly with vctrl, 1 GHz at 0.3 V and 1.25 GHz at 0.4 V."""
    return 1 / (1e9 + 2.5e9 * (level - 0.3))


def test_crossing_point_of_a_line_whose_rate_is_straight():
    delays = {level: rate_line(level) for level in (0.2, 0.25, 0.35, 0.5)}
    assert dll_lock.crossing_point(delays) == pytest.approx(0.3, abs=1e-6)
    assert dll_lock.crossing_point(delays, 0.8e-9) == pytest.approx(0.4, abs=1e-6)
    backwards = dict(reversed(list(delays.items())))
    assert dll_lock.crossing_point(backwards) == pytest.approx(0.3, abs=1e-6)


def test_crossing_point_takes_the_pair_that_brackets_the_period():
    # a point far off the straight rate must not move the answer unless it is in the bracket
    delays = {0.29: rate_line(0.29), 0.31: rate_line(0.31), 0.5: 0.6e-9, 0.1: 1.9e-9}
    assert dll_lock.crossing_point(delays) == pytest.approx(0.3, abs=1e-5)
    skewed = {0.29: 1.02e-9, 0.31: 0.99e-9}
    assert dll_lock.crossing_point(skewed) > 0.3 > dll_lock.crossing_point({0.29: 1.01e-9, 0.31: 0.98e-9})


def test_crossing_point_refuses_a_missed_bracket_a_rising_delay_and_garbled_input():
    with pytest.raises(measure.MeasureError, match="no level"):
        dll_lock.crossing_point({0.4: 0.9e-9, 0.5: 0.8e-9})
    with pytest.raises(measure.MeasureError, match="does not fall"):
        dll_lock.crossing_point({0.2: 0.9e-9, 0.3: 1.1e-9})
    for garbled in ({0.3: 1.0e-9}, {0.2: np.nan, 0.3: 0.9e-9}, {0.2: -1e-9, 0.3: 0.9e-9}, {}):
        with pytest.raises(measure.MeasureError):
            dll_lock.crossing_point(garbled)


def test_open_loop_point_refines_on_the_pair_and_falls_back_on_every_level(monkeypatch):
    runs = []

    def delays(setup, name, levels, periods, band=0):
        runs.append((name, tuple(levels), periods))
        # the coarse copies read 3 ps short, as their second launch does
        short = 3e-12 if name.endswith("coarse") else 0.0
        return {float(level): rate_line(level) - short for level in levels}, {}

    monkeypatch.setattr(dll_lock, "line_delays", delays)
    point = dll_lock.open_loop_point(object())
    assert point["vctrl"] == pytest.approx(0.3, abs=1e-5)
    assert [run[2] for run in runs] == list(dll_lock.OPEN_LOOP_PERIODS)
    assert runs[1][1] == pytest.approx((point["estimate"] - dll_lock.OPEN_LOOP_STEP, point["estimate"] + dll_lock.OPEN_LOOP_STEP))

    def missed(setup, name, levels, periods, band=0):
        if name.endswith("coarse"):
            return {float(level): rate_line(level) for level in levels}, {}
        return {float(level) + 0.03: rate_line(level + 0.03) for level in levels}, {}

    monkeypatch.setattr(dll_lock, "line_delays", missed)
    point = dll_lock.open_loop_point(object())
    assert point["vctrl"] == pytest.approx(0.3, abs=1e-5)


def test_open_loop_point_does_without_a_dead_copy_away_from_the_crossing(monkeypatch):
    def dead_low(setup, name, levels, periods, band=0):
        alive = [level for level in levels if level > 0.25]
        return ({float(level): rate_line(level) for level in alive},
                {float(level): "ck8 never rose" for level in levels if level <= 0.25})

    monkeypatch.setattr(dll_lock, "line_delays", dead_low)
    monkeypatch.setattr(dll_lock, "OPEN_LOOP_LEVELS", (0.2, 0.28, 0.5))
    assert dll_lock.open_loop_point(object())["vctrl"] == pytest.approx(0.3, abs=1e-5)
    monkeypatch.setattr(dll_lock, "OPEN_LOOP_LEVELS", (0.2, 0.25, 0.5))
    with pytest.raises(measure.MeasureError, match="0.200 V: ck8 never rose"):
        dll_lock.open_loop_point(object())


def test_line_delays_read_each_copy(monkeypatch, tmp_path):
    time = np.arange(0, 5.2e-9, 1e-12)
    wanted = {0.2: 1.3e-9, 0.3: 1.0e-9, 0.45: 0.75e-9}
    columns = {"time": time}
    for index, delay in enumerate(wanted.values()):
        for phase in (0, 4, 8):
            columns[f"v(ck{phase}_{index})"] = clock(time, 0.3e-9 + phase / 8 * delay)

    class Setup:
        vdd = 0.7
        folder = tmp_path
        decks = []

        def run(self, name, text):
            self.decks.append(text)
            return ""

    monkeypatch.setattr(dll_lock.bench_common, "read_columns", lambda path, vectors: columns)
    setup = Setup()
    found, failures = dll_lock.line_delays(setup, "open", list(wanted), 5)
    assert list(found) == list(wanted) and not failures
    assert list(found.values()) == pytest.approx(list(wanted.values()), abs=0.2e-12)
    assert "vctrl_2 vctrl_2 0 0.45000" in setup.decks[0]
    columns["v(ck8_1)"] = np.zeros(time.size)
    found, failures = dll_lock.line_delays(setup, "open", list(wanted), 5)
    assert list(found) == [0.2, 0.45] and list(failures) == [0.3] and "ck8 never rose" in failures[0.3]
