import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "clock_gate"))

import gate_bench  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-9
VDD = 0.7
COUNT = 8
FIRST = 0.2e-9


def pulses(time, starts, widths, height=VDD):
    level = np.zeros(time.size)
    for start, width in zip(starts, widths):
        level = np.maximum(level, np.interp(time, [start - 5e-12, start + 5e-12, start + width - 5e-12,
                                                   start + width + 5e-12], [0, height, height, 0], left=0, right=0))
    return level


def record(passes, widths=None, delay=30e-12, extra=()):
    """A clock of COUNT periods and a gated clock that passes the flagged rises with the given widths."""
    time = np.arange(0, FIRST + (COUNT + 0.5) * PERIOD, 1e-12)
    rises = FIRST + PERIOD * np.arange(COUNT)
    clk = pulses(time, rises, [PERIOD / 2] * COUNT)
    passing = rises[np.asarray(passes, dtype=bool)]
    widths = [PERIOD / 2] * passing.size if widths is None else widths
    gclk = pulses(time, passing + delay, widths)
    for start, width, height in extra:
        gclk = np.maximum(gclk, pulses(time, [start], [width], height))
    return time, clk, gclk


PASSES = [1, 1, 0, 0, 1, 1, 0, 1]


def test_clean_gate_gives_half_period_pulses():
    time, clk, gclk = record(PASSES)
    widths, delays, missing, extra, peak = gate_bench.gated_pulses(time, clk, gclk, VDD, PASSES)
    assert widths.size == 5
    assert widths.min() == pytest.approx(PERIOD / 2, abs=2e-12)
    assert delays == pytest.approx([30e-12] * 5, abs=2e-12)
    assert (missing, extra) == (0, 0)
    assert peak < 0.01


@pytest.mark.parametrize("narrow", [0, 4])
def test_narrowest_pulse_is_found_wherever_it_lies(narrow):
    widths = [PERIOD / 2] * 5
    widths[narrow] = PERIOD / 4
    time, clk, gclk = record(PASSES, widths)
    found, _, missing, extra, _ = gate_bench.gated_pulses(time, clk, gclk, VDD, PASSES)
    assert found.min() == pytest.approx(PERIOD / 4, abs=2e-12)
    assert (missing, extra) == (0, 0)


def test_runt_after_a_gated_rise_counts_as_extra_and_sets_the_width():
    time, clk, gclk = record(PASSES, extra=[(FIRST + 2 * PERIOD + 20e-12, 60e-12, VDD)])
    widths, _, missing, extra, peak = gate_bench.gated_pulses(time, clk, gclk, VDD, PASSES)
    assert extra == 1 and missing == 0
    assert widths.min() == pytest.approx(60e-12, abs=2e-12)
    assert peak == pytest.approx(VDD, abs=0.01)


def test_partial_glitch_shows_in_the_peak_only():
    time, clk, gclk = record(PASSES, extra=[(FIRST + 3 * PERIOD + 20e-12, 40e-12, 0.2)])
    widths, _, missing, extra, peak = gate_bench.gated_pulses(time, clk, gclk, VDD, PASSES)
    assert (missing, extra) == (0, 0)
    assert peak == pytest.approx(0.2, abs=0.01)


def test_missing_pulse_is_counted():
    time, clk, gclk = record([1, 1, 0, 0, 0, 1, 0, 1])
    _, _, missing, extra, _ = gate_bench.gated_pulses(time, clk, gclk, VDD, PASSES)
    assert (missing, extra) == (1, 0)


def test_gate_on_the_falling_edge_is_caught():
    time, clk, gclk = record(PASSES, delay=PERIOD / 2 + 30e-12)
    _, _, missing, extra, _ = gate_bench.gated_pulses(time, clk, gclk, VDD, PASSES)
    assert missing >= 4 and extra >= 4


def test_inverted_gate_output_is_caught():
    time, clk, gclk = record(PASSES)
    _, _, missing, extra, _ = gate_bench.gated_pulses(time, clk, VDD - gclk, VDD, PASSES)
    assert missing + extra > 0


@pytest.mark.parametrize("flags", [PASSES[:-1], PASSES + [1]])
def test_flags_that_do_not_match_the_clock_fail(flags):
    time, clk, gclk = record(PASSES)
    with pytest.raises(measure.MeasureError):
        gate_bench.gated_pulses(time, clk, gclk, VDD, flags)


def test_dead_gate_and_garbled_input_fail():
    time, clk, gclk = record(PASSES)
    with pytest.raises(measure.MeasureError):
        gate_bench.gated_pulses(time, clk, np.zeros(time.size), VDD, PASSES)
    broken = clk.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        gate_bench.gated_pulses(time, broken, gclk, VDD, PASSES)
    with pytest.raises(measure.MeasureError):
        gate_bench.gated_pulses(time, np.zeros(time.size), gclk, VDD, PASSES)


def test_schedule_passes_follow_the_enable():
    changes, cycles = gate_bench.enable_schedule(phases=(0.25, 0.75), hold=2, first=1)
    flags = gate_bench.expected_passes(changes, cycles)
    # falls at 1.25 and 5.75 periods, rises at 3.25 and 7.75, then two periods high
    assert cycles == 11
    assert list(flags) == [1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1]
    with pytest.raises(measure.MeasureError):
        gate_bench.enable_schedule(phases=(0.97,))
