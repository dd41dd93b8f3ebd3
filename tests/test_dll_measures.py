import re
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


# the open-loop line

def pulses(time, rises, width=0.4 * PERIOD):
    """0 to 0.7 V with 10 ps edges, high for width after each rise."""
    level = np.zeros(time.size)
    for rise in rises:
        level = np.maximum(level, np.interp(time, [rise - 5e-12, rise + 5e-12, rise + width - 5e-12, rise + width + 5e-12],
                                            [0, 0.7, 0.7, 0], left=0, right=0))
    return level


def line_phases(delay, launches=6, stop=None, period=PERIOD, died=None):
    """Time and ck0 to ck8 of a line from rest with matched stages, launch k rising at ck_i at
    0.3 ns + k T + i D / 8; died = (launch, phase) drops that launch's pulse from phase on."""
    rise0 = 0.3e-9 + period * np.arange(launches)
    stop = stop or rise0[-1] + delay + period / 2
    time = np.arange(0, stop, 1e-12)
    phases = []
    for phase in range(9):
        rises = rise0 + phase * delay / 8
        if died is not None and phase >= died[1]:
            rises = np.delete(rises, died[0])
        phases.append(pulses(time, rises[rises < stop], 0.4 * period))
    return time, phases


@pytest.mark.parametrize("delay", [0.6e-9, 1.3e-9, 2.7e-9])
def test_launch_delays_follow_each_launch_to_its_own_edge(delay):
    # at 2.7 T a pairing across the line's halves reads 1.7 T
    launches, delays = dll_lock.launch_delays(*line_phases(delay), 0.35)
    assert list(launches) == [0, 1, 2, 3, 4, 5]
    assert delays == pytest.approx(np.full(6, delay), abs=0.05e-12)


def test_launch_delays_in_the_half_speed_band():
    launches, delays = dll_lock.launch_delays(*line_phases(3.3e-9, period=2 * PERIOD), 0.35, 2 * PERIOD)
    assert list(launches) == list(range(6)) and delays == pytest.approx(np.full(6, 3.3e-9), abs=0.05e-12)


def test_launch_delays_read_a_line_whose_first_pulse_dies_from_rest():
    # the slow end at tt: the first pulse dies at ck5, and a count of edges from rest reads 2.68 T
    launches, delays = dll_lock.launch_delays(*line_phases(1.68e-9, died=(0, 5)), 0.35)
    assert list(launches) == [1, 2, 3, 4, 5]
    assert delays == pytest.approx(np.full(5, 1.68e-9), abs=0.05e-12)


def test_launch_delays_keep_only_the_launches_that_came_through():
    time, phases = line_phases(1.7e-9, stop=4.2e-9)
    launches, delays = dll_lock.launch_delays(time, phases, 0.35)
    assert list(launches) == [0, 1, 2] and delays == pytest.approx(np.full(3, 1.7e-9), abs=0.05e-12)


def test_launch_delays_refuse_a_broken_line():
    time, phases = line_phases(1.0e-9)
    for bad in (np.zeros(time.size), np.full(time.size, np.nan), np.zeros(time.size - 1)):
        with pytest.raises(measure.MeasureError):
            dll_lock.launch_delays(time, phases[:8] + [bad], 0.35)
    with pytest.raises(measure.MeasureError, match="ck0 to ck8"):
        dll_lock.launch_delays(time, phases[::2], 0.35)
    with pytest.raises(measure.MeasureError, match="rest"):
        dll_lock.launch_delays(time, [0.7 - phases[0]] + phases[1:], 0.35)
    # a pulse lost between ck7 and ck8 in mid run
    with pytest.raises(measure.MeasureError, match="lost"):
        dll_lock.launch_delays(*line_phases(1.0e-9, died=(2, 8)), 0.35)
    # an edge missing at ck4 that ck5 still has
    gap = phases[:4] + [pulses(time, np.delete(0.3e-9 + PERIOD * np.arange(6), 2) + 0.5e-9)] + phases[5:]
    with pytest.raises(measure.MeasureError, match="lost"):
        dll_lock.launch_delays(time, gap, 0.35)
    # a glitch on ck8 just after a true edge
    rises8 = 0.3e-9 + PERIOD * np.arange(6) + 1.0e-9
    glitch = np.maximum(pulses(time, rises8), pulses(time, [rises8[1] + 0.45e-9], 30e-12))
    with pytest.raises(measure.MeasureError, match="gained"):
        dll_lock.launch_delays(time, phases[:8] + [glitch], 0.35)


def test_same_launch_takes_the_last_launch_of_every_copy_in_either_order():
    found = {0.3: (np.array([1, 2]), np.array([1.00e-9, 1.01e-9])),
             0.7: (np.array([0, 1, 2, 3]), np.array([0.50e-9, 0.51e-9, 0.52e-9, 0.53e-9]))}
    for order in (found, dict(reversed(found.items()))):
        assert dll_lock.same_launch(order) == ({0.3: 1.01e-9, 0.7: 0.52e-9}, {})
    late = {**found, 0.1: (np.array([3]), np.array([1.7e-9]))}
    delays, failures = dll_lock.same_launch(late)
    assert delays == {0.3: 1.01e-9, 0.7: 0.52e-9} and list(failures) == [0.1]
    assert dll_lock.same_launch({}) == ({}, {})


class LineSetup:
    """A setup whose line runs write the copies' nine phases, D by level from delay_of."""

    def __init__(self, folder, delay_of, died=None):
        self.vdd = 0.7
        self.folder = folder
        self.delay_of = delay_of
        self.died = died
        self.decks = {}
        self.cpu = {}

    def run(self, name, text):
        self.decks[name] = text
        self.cpu[name] = 1.0
        levels = [float(value) for value in re.findall(r"(?m)^vctrl_\d+ vctrl_\d+ 0 (\S+)$", text)]
        stop = float(re.search(r"(?m)^\.tran 1p (\S+)", text).group(1))
        period = 2 * PERIOD if "vband_0 band_0 0 0.7" in text else PERIOD
        names, columns = [], []
        for index, level in enumerate(levels):
            time, phases = line_phases(self.delay_of(level), launches=8, stop=stop, period=period,
                                       died=self.died(level) if self.died else None)
            columns += phases
            names += [f"v(ck{phase}_{index})" for phase in range(9)]
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.array([time] + columns).T)
        (folder / f"{name}.txt").write_text(" ".join(["time"] + names) + "\n" + rows + "\n")
        return ""


def test_line_delays_read_each_copy_at_a_common_launch(tmp_path):
    wanted = {0.2: 1.3e-9, 0.3: 1.0e-9, 0.45: 0.75e-9}
    setup = LineSetup(tmp_path, lambda level: wanted[round(level, 6)])
    found, failures = dll_lock.line_delays(setup, "open", list(wanted), 5)
    assert list(found) == list(wanted) and not failures
    assert list(found.values()) == pytest.approx(list(wanted.values()), abs=0.05e-12)
    assert "vctrl_2 vctrl_2 0 0.45000" in setup.decks["open"]
    assert all(f"v(ck{phase}_2)" in setup.decks["open"] for phase in range(9))


def test_line_delays_leave_out_a_dead_copy(tmp_path):
    setup = LineSetup(tmp_path, lambda level: 1.0e-9 if level > 0.25 else 9e-9)
    found, failures = dll_lock.line_delays(setup, "open", [0.2, 0.3], 5)
    assert list(found) == [0.3] and list(failures) == [0.2] and "never rose" in failures[0.2]


@pytest.mark.parametrize("band", [0, 1])
def test_delay_range_reads_a_slow_end_whose_first_pulse_dies(tmp_path, band):
    period = dll_lock.period_of(band)
    setup = LineSetup(tmp_path, lambda level: (0.59 if level > 0.35 else 1.68) * period,
                      died=lambda level: (0, 5) if level < 0.35 else None)
    fast, slow = dll_lock.delay_range(setup, band)
    assert fast == pytest.approx(0.59 * period, abs=0.05e-12)
    assert slow == pytest.approx(1.68 * period, abs=0.05e-12)
    assert f"dll_range_band{band}" in setup.decks


def test_the_slow_end_starts_where_the_line_first_passes_a_clock(tmp_path):
    # a line that passes no clock below 0.135 V, whose D falls as vctrl rises
    delay = lambda level: 0.6e-9 if level > 0.35 else (9e-9 if level < 0.135 else 1.9e-9 - 2e-9 * (level - 0.14))
    setup = LineSetup(tmp_path, delay)
    ends = dll_lock.range_launches(setup)
    assert ends["slow_level"] == pytest.approx(0.14) and ends["slow"][1][-1] == pytest.approx(1.9e-9, abs=0.05e-12)
    assert list(setup.decks) == ["dll_range_band0", "dll_range_band0_floor_coarse", "dll_range_band0_floor_fine"]
    levels = lambda name: [float(value) for value in re.findall(r"(?m)^vctrl_\d+ vctrl_\d+ 0 (\S+)$", setup.decks[name])]
    assert levels("dll_range_band0_floor_coarse") == list(dll_lock.FLOOR_LEVELS)
    assert levels("dll_range_band0_floor_fine") == pytest.approx([0.11, 0.12, 0.13, 0.14])
    fast, slow = dll_lock.delay_range(setup)
    assert fast == pytest.approx(0.6e-9, abs=0.05e-12) and slow == pytest.approx(1.9e-9, abs=0.05e-12)
    assert dll_lock.range_cpu(setup) == 3.0 and dll_lock.range_cpu(setup, 1) == 0


def test_a_line_that_passes_a_clock_at_zero_keeps_its_one_run(tmp_path):
    setup = LineSetup(tmp_path, lambda level: 0.6e-9 if level > 0.35 else 1.68e-9)
    ends = dll_lock.range_launches(setup)
    assert ends["slow_level"] == 0 and list(setup.decks) == ["dll_range_band0"]
    # a floor that the coarse levels find at their lowest needs a grid from zero
    low = LineSetup(tmp_path, lambda level: 0.6e-9 if level > 0.35 else (9e-9 if level < 0.025 else 1.9e-9))
    assert dll_lock.range_launches(low)["slow_level"] == pytest.approx(0.03)


def test_delay_range_reads_beyond_two_periods_and_refuses_a_dead_end(tmp_path):
    fast, slow = dll_lock.delay_range(LineSetup(tmp_path, lambda level: 0.6e-9 if level > 0.35 else 2.7e-9))
    assert slow == pytest.approx(2.7e-9, abs=0.05e-12)
    with pytest.raises(measure.MeasureError, match="slow end"):
        dll_lock.delay_range(LineSetup(tmp_path, lambda level: 0.6e-9 if level > 0.35 else 20e-9))


# lock point

def rate_line(level):
    """A line whose rate 1/D rises linearly with vctrl, 1 GHz at 0.3 V and 1.25 GHz at 0.4 V."""
    return 1 / (1e9 + 2.5e9 * (level - 0.3))


def test_lock_point_of_a_line_whose_rate_is_straight():
    delays = {level: rate_line(level) for level in (0.2, 0.25, 0.35, 0.5)}
    level, gain, width = dll_lock.lock_point(delays)
    assert level == pytest.approx(0.3, abs=1e-9) and width == pytest.approx(0.1)
    assert gain == pytest.approx(-PERIOD ** 2 * 2.5e9, rel=1e-9)
    assert dll_lock.lock_point(delays, 0.8e-9)[0] == pytest.approx(0.4, abs=1e-9)


def test_lock_point_takes_the_levels_in_either_order_and_the_nearest_pair():
    levels = (0.5, 0.1, 0.31, 0.35, 0.29, 0.2)
    for order in (levels, levels[::-1]):
        level, gain, width = dll_lock.lock_point({value: rate_line(value) for value in order})
        assert level == pytest.approx(0.3, abs=1e-9) and width == pytest.approx(0.02)
        assert gain == pytest.approx(-2.5e-9, rel=1e-9)
    # a point off the straight rate moves the answer only inside the bracket
    assert dll_lock.lock_point({0.29: 1.02e-9, 0.31: 0.99e-9})[0] > 0.3 > dll_lock.lock_point({0.29: 1.01e-9, 0.31: 0.98e-9})[0]


def test_lock_point_on_a_level_that_hits_the_period():
    level, gain, _ = dll_lock.lock_point({0.3: 1.25e-9, 0.4: 1.0e-9, 0.5: 0.8e-9})
    assert level == pytest.approx(0.4, abs=1e-12)
    assert gain == pytest.approx(-PERIOD ** 2 * (1 / 0.8e-9 - 1 / 1.0e-9) / 0.1, rel=1e-12)


def test_lock_point_refuses_a_line_that_cannot_lock_and_garbled_input():
    with pytest.raises(measure.MeasureError, match="bracket"):
        dll_lock.lock_point({0.4: 0.9e-9, 0.5: 0.8e-9})
    with pytest.raises(measure.MeasureError, match="fall"):
        dll_lock.lock_point({0.2: 0.9e-9, 0.3: 1.1e-9})
    with pytest.raises(measure.MeasureError, match="monotonic"):
        dll_lock.lock_point({0.2: 1.2e-9, 0.4: 0.9e-9, 0.6: 1.1e-9})
    for garbled in ({0.3: 1.0e-9}, {0.2: np.nan, 0.3: 0.9e-9}, {0.2: -1e-9, 0.3: 0.9e-9}, {}):
        with pytest.raises(measure.MeasureError):
            dll_lock.lock_point(garbled)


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


def test_the_range_command_prints_both_bands_and_leaves_out_a_dead_one(monkeypatch, tmp_path, capsys):
    def ends(setup, band):
        if band == 1:
            raise measure.MeasureError("the line at the slow end gave no delay: ck8 never rose")
        return {"fast": (np.arange(6), np.full(6, 0.59e-9)), "slow": (np.arange(1, 4), np.array([1.775e-9, 1.69e-9, 1.682e-9]))}

    class Setup:
        cpu = {"dll_range_band0": 41.0}

    monkeypatch.setattr(dll_lock.bench_common, "Setup", lambda corner, folder, overrides=None: Setup())
    monkeypatch.setattr(dll_lock, "range_launches", ends)
    monkeypatch.setattr(sys, "argv", ["dll_lock.py", "--corner", "tt", "--range", "--dir", str(tmp_path)])
    dll_lock.main()
    printed = capsys.readouterr()
    assert "dll_delay_max_band0_t = 1.682" in printed.out and "dll_delay_max_first_band0_t = 1.775" in printed.out
    assert "dll_delay_max_died_band0 = 1" in printed.out and "dll_delay_min_band0_t = 0.59" in printed.out
    assert "band1" not in printed.out and "no range in band 1" in printed.err

    def crash(setup, band):
        raise RuntimeError("ngspice failed on dll_range_band0.sp")

    monkeypatch.setattr(dll_lock, "range_launches", crash)
    with pytest.raises(SystemExit) as stop:
        dll_lock.main()
    assert "ngspice failed" in str(stop.value.code)
