import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402

UI = 125e-12


def nrz(bits, ui=UI, low=0.35, high=0.70, edge=20e-12, step=1e-12, lead=200e-12):
    """A piecewise-linear NRZ waveform; bit k starts at lead + k*ui."""
    time = np.arange(0, lead + (len(bits) + 2) * ui, step)
    corners_t, corners_v = [0.0], [high if bits[0] else low]
    for k, bit in enumerate(bits):
        level = high if bit else low
        if level != corners_v[-1]:
            start = lead + k * ui - edge / 2
            corners_t += [start, start + edge]
            corners_v += [corners_v[-1], level]
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    return time, np.interp(time, corners_t, corners_v)


def test_prbs6_is_one_period_of_63():
    bits = measure.prbs6(126)
    assert list(bits[:6]) == [1, 0, 0, 0, 0, 0]
    assert np.array_equal(bits[:63], bits[63:])
    assert bits[:63].sum() == 32
    assert not any(np.array_equal(bits[:63], np.roll(bits[:63], shift)) for shift in range(1, 63))


def test_prbs6_refuses_zero_state():
    with pytest.raises(measure.MeasureError):
        measure.prbs6(10, start=(0,) * 6)


def test_crossings_times_and_directions():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 1, 0, 0.0])
    times, directions = measure.crossings(time, value, 0.5)
    assert np.allclose(times, [0.5, 2.5])
    assert list(directions) == [1, -1]


def test_compare_bits_counts_and_refuses_bad_streams():
    assert measure.compare_bits([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    assert measure.compare_bits([0, 1], [0, 1]) == 0
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([1, 0, 1], [1, 0])
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([1, 0, 2], [1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([], [])


def test_slip_by_one_bit_fails_the_compare():
    bits = measure.prbs6(64)
    assert measure.compare_bits(bits, np.roll(bits, 1)) > 20


def test_eye_height_of_a_clean_nrz_is_its_swing():
    bits = measure.prbs6(63)
    time, value = nrz(bits)
    height, phase = measure.eye_height(time, value, 200e-12, UI, bits)
    assert height == pytest.approx(0.35, abs=0.005)
    assert 0.15 * UI < phase < 0.85 * UI


def test_eye_height_sees_a_low_one_and_a_high_zero():
    bits = measure.prbs6(63)
    time, value = nrz(bits)
    ones = np.nonzero(bits == 1)[0]
    zeros = np.nonzero(bits == 0)[0]
    hurt = value.copy()
    one = (time > 200e-12 + ones[5] * UI) & (time < 200e-12 + (ones[5] + 1) * UI)
    zero = (time > 200e-12 + zeros[7] * UI) & (time < 200e-12 + (zeros[7] + 1) * UI)
    hurt[one] -= 0.10
    hurt[zero] += 0.05
    height, _ = measure.eye_height(time, hurt, 200e-12, UI, bits)
    assert height == pytest.approx(0.35 - 0.15, abs=0.005)


def test_eye_height_with_the_wrong_bit_alignment_is_closed():
    bits = measure.prbs6(63)
    time, value = nrz(bits)
    height, _ = measure.eye_height(time, value, 200e-12 + UI, UI, bits)
    assert height < 0


def test_eye_height_refuses_missing_input():
    time, value = nrz([1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, value, 200e-12, UI, [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time[:1], value[:1], 200e-12, UI, [1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, value, 200e-12, UI, measure.prbs6(63))
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, garbled, 200e-12, UI, [1, 0, 1])


def test_bit_start_finds_a_known_delay():
    bits = list(measure.prbs6(40))
    time, value = nrz(bits, lead=200e-12 + 37e-12)
    assert measure.bit_start(time, value, 0.525, bits, 200e-12, UI, 2 * UI) == pytest.approx(37e-12, abs=1.5e-12)
    # a delay of more than a UI is found as such, not folded back by one bit
    time, value = nrz(bits, lead=200e-12 + 160e-12)
    assert measure.bit_start(time, value, 0.525, bits, 200e-12, UI, 2.5 * UI) == pytest.approx(160e-12, abs=1.5e-12)


def test_bit_start_refuses_a_pattern_that_is_never_read_right():
    bits = list(measure.prbs6(40))
    time, value = nrz(bits, lead=200e-12 + 37e-12)
    inverted = 1.05 - value
    with pytest.raises(measure.MeasureError):
        measure.bit_start(time, inverted, 0.525, bits, 200e-12, UI, 2 * UI)
    with pytest.raises(measure.MeasureError):
        measure.bit_start(time, value, 0.525, [1, 1, 1], 200e-12, UI, 2 * UI)
    with pytest.raises(measure.MeasureError):
        measure.bit_start(time[:10], value[:10], 0.525, bits, 200e-12, UI, 2 * UI)


def test_run_widths_of_an_ideal_pattern_are_exact():
    bits = [0, 1, 0, 1, 1, 0, 0, 0, 1, 0]
    time, value = nrz(bits)
    errors = measure.run_widths(time, value, 0.525, bits, UI, 100e-12, 200e-12 + len(bits) * UI)
    assert np.allclose(errors, 0, atol=0.1e-12)
    assert len(errors) == 5


def test_run_widths_catch_a_short_zero_and_a_long_one():
    bits = [1, 0, 1, 1, 0, 1]
    time, value = nrz(bits)
    shifted = np.interp(time, time + np.where(time > 200e-12 + 1.5 * UI, 10e-12, 0), value)
    errors = measure.run_widths(time, shifted, 0.525, bits, UI, 100e-12, 200e-12 + len(bits) * UI)
    assert errors[0] == pytest.approx(10e-12, abs=0.5e-12)
    assert measure.worst(errors) == pytest.approx(10e-12, abs=0.5e-12)


def test_run_widths_count_a_glitch_as_a_whole_run():
    bits = [0, 1, 1, 0, 1, 0]
    time, value = nrz(bits)
    notch = (time > 200e-12 + 2 * UI - 4e-12) & (time < 200e-12 + 2 * UI + 4e-12)
    value = value.copy()
    value[notch] = 0.35
    errors = measure.run_widths(time, value, 0.525, bits, UI, 100e-12, 200e-12 + len(bits) * UI)
    assert abs(measure.worst(errors)) >= UI


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([3e-12, -7e-12]) == -7e-12
    assert measure.worst([-7e-12, 3e-12]) == -7e-12
    assert measure.worst([-2.0, 5.0]) == 5.0
    assert measure.worst([5.0, -2.0]) == 5.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, np.nan])


def test_energy_of_a_constant_and_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    amps = np.where((time > 2e-9) & (time < 4e-9), 1e-3, 0.0)
    assert measure.energy(time, 0.7, np.full_like(time, 2e-3), 0, 10e-9) == pytest.approx(14e-12, rel=1e-6)
    assert measure.energy(time, 0.7, amps, 1e-9, 5e-9) == pytest.approx(1.4e-12, rel=0.02)
    assert measure.energy(time, 0.7, amps, 5e-9, 9e-9) == pytest.approx(0, abs=1e-18)


def test_energy_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, 0.7, np.ones_like(time), 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, 0.7, np.ones_like(time), 0.5e-9, 0.2e-9)


def test_edge_times_read_unequal_rise_and_fall():
    # 0-100% edges of 30 ps rising and 15 ps falling give 20-80% times of 18 and 9 ps
    bits = [0, 1, 0, 1, 1, 0, 1, 0]
    time = np.arange(0, 1.4e-9, 0.5e-12)
    corners_t, corners_v = [0.0], [0.2]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = 30e-12 if bits[k] else 15e-12
            start = 100e-12 + k * UI
            corners_t += [start, start + edge]
            corners_v += [corners_v[-1], 0.7 if bits[k] else 0.2]
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    value = np.interp(time, corners_t, corners_v)
    rise, fall = measure.edge_times(time, value, 0.7, 0.2)
    assert rise == pytest.approx(18e-12, abs=0.3e-12)
    assert fall == pytest.approx(9e-12, abs=0.3e-12)


def test_edge_times_refuse_a_flat_or_swapped_input():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, np.full(time.size, 0.4), 0.7, 0.2)
    _, value = nrz([0, 1, 0, 1], step=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time[:value.size], value[:time.size], 0.35, 0.70)


def strobe_pair(count, lead=300e-12, ui=UI, edge=20e-12, step=1e-12, low=0.35, high=0.70, tail=300e-12):
    """DQS_t and DQS_c parked (true low) until lead, then count toggles one UI apart, then parked again."""
    levels = [1 - k % 2 for k in range(count)] + [0]
    time = np.arange(0, lead + count * ui + tail, step)
    true_t, true_v = [0.0], [low]
    for k, level in enumerate(levels):
        value = high if level else low
        if value != true_v[-1]:
            start = lead + k * ui - edge / 2
            true_t += [start, start + edge]
            true_v += [true_v[-1], value]
    true_t.append(time[-1])
    true_v.append(true_v[-1])
    true = np.interp(time, true_t, true_v)
    return time, true, low + high - true


def test_pair_crossings_sign_follows_the_true_side():
    time, true, complement = strobe_pair(4)
    times, directions = measure.pair_crossings(time, true, complement)
    assert np.allclose(times, 300e-12 + np.arange(4) * UI, atol=0.2e-12)
    assert list(directions) == [1, -1, 1, -1]
    _, swapped = measure.pair_crossings(time, complement, true)
    assert list(swapped) == [-1, 1, -1, 1]


def write_at_dram(skew):
    """A 64-bit PRBS write whose DQ edges stand skew after the strobe pair's crossings."""
    bits = measure.prbs6(64)
    time, true, complement = strobe_pair(bits.size)
    _, dq = nrz(bits, lead=300e-12 + skew, step=1e-12)
    dq = np.interp(time, np.arange(dq.size) * 1e-12, dq)
    return bits, time, true, complement, dq


@pytest.mark.parametrize("skew, wrong", [(40e-12, UI / 4), (-40e-12, 3 * UI / 4)])
def test_write_sampled_a_quarter_period_after_each_crossing(skew, wrong):
    # DQ 40 ps late (early) on its strobe: a quarter UI (three quarters) after the crossing reads
    # the bit before (after), half a UI reads every bit right
    bits, time, true, complement, dq = write_at_dram(skew)
    instants = measure.strobe_samples(time, true, complement, UI / 2, bits.size, 100e-12, time[-1])
    assert np.allclose(instants - (300e-12 + np.arange(bits.size) * UI), UI / 2, atol=0.2e-12)
    received = (measure.sample(time, dq, instants) > 0.525).astype(int)
    assert measure.compare_bits(bits, received) == 0
    moved = measure.strobe_samples(time, true, complement, wrong, bits.size, 100e-12, time[-1])
    assert measure.compare_bits(bits, (measure.sample(time, dq, moved) > 0.525).astype(int)) > 20


def test_write_sampling_refuses_a_swapped_pair():
    bits, time, true, complement, dq = write_at_dram(0)
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, complement, true, UI / 2, bits.size, 100e-12, time[-1])


def test_write_sampling_refuses_a_missing_or_extra_edge():
    bits, time, true, complement, dq = write_at_dram(0)
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, true, complement, UI / 2, bits.size + 1, 100e-12, time[-1])
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, true, complement, UI / 2, bits.size - 1, 100e-12, time[-1])
    flat = np.full(time.size, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, flat, flat, UI / 2, bits.size, 100e-12, time[-1])
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time[:5], true[:5], complement[:4], UI / 2, bits.size, 0, 1e-12)


def test_eye_height_against_the_strobe_crossings():
    # DQ 30 ps late on its strobe: the eye taken from the crossings is the swing, and the bits
    # read at crossing plus half a UI; taken one UI early it is closed
    bits, time, true, complement, dq = write_at_dram(30e-12)
    crossings, _ = measure.pair_crossings(time, true, complement)
    height, phase = measure.eye_height(time, dq, crossings, UI, bits)
    assert height == pytest.approx(0.35, abs=0.005)
    assert 30e-12 < phase < 30e-12 + UI
    closed, _ = measure.eye_height(time, dq, crossings - UI, UI, bits)
    assert closed < 0
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, dq, crossings[:-1], UI, bits)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(time, dq, crossings[::-1], UI, bits)


# the DRAM's write sampling

def write_burst(bits, park=1e-9, swap=False, step=1e-12):
    """Strobe pair parked (true low) for park, then toggling once a UI from a rise, and DQ whose bit k
    holds from crossing k for one UI, with 0.62 V and 0.40 V levels and 10 ps edges."""
    time = np.arange(0.0, park + (len(bits) + 4) * UI, step)
    first = park
    phase = np.floor((time - first) / UI)
    toggling = (time >= first) & (phase < len(bits))
    true = np.where(toggling, np.where(phase % 2 == 0, 0.62, 0.40), 0.40)
    complement = 1.02 - true
    index = np.clip(phase, 0, len(bits) - 1).astype(int)
    dq = np.where(time >= first, np.where(np.asarray(bits)[index] == 1, 0.62, 0.40), 0.40)
    width = round(10e-12 / step)
    kernel = np.ones(width) / width
    smooth = lambda wave: np.convolve(np.pad(wave, (width, width), mode="edge"), kernel, mode="same")[width:-width]
    true, complement, dq = smooth(true), smooth(complement), smooth(dq)
    if swap:
        true, complement = complement, true
    return time, dq, true, complement


def test_dram_write_takes_each_bit_at_its_crossing_plus_a_quarter():
    bits = measure.prbs6(16)
    time, dq, true, complement = write_burst(bits)
    taken = measure.dram_write(time, dq, true, complement, bits, UI, UI / 4, 8 * UI)
    assert np.array_equal(taken["received"], bits)
    assert taken["edges"][0] == pytest.approx(1e-9, abs=2e-12)
    assert np.allclose(np.diff(taken["edges"]), UI, atol=2e-12)
    assert taken["threshold"] == pytest.approx(0.51, abs=5e-3)
    assert taken["opening"] == pytest.approx(0.22, abs=5e-3)
    assert 0.15 < taken["height"] <= 0.225


def test_dram_write_with_its_pair_swapped_reads_wrong():
    bits = measure.prbs6(16)
    time, dq, true, complement = write_burst(bits, swap=True)
    try:
        taken = measure.dram_write(time, dq, true, complement, bits, UI, UI / 4, 8 * UI)
    except measure.MeasureError:
        return
    assert not np.array_equal(taken["received"], bits)


def test_dram_write_refuses_a_short_park_and_a_silent_strobe():
    bits = measure.prbs6(16)
    time, dq, true, complement = write_burst(bits, park=3 * UI)
    with pytest.raises(measure.MeasureError, match="parked"):
        measure.dram_write(time, dq, true, complement, bits, UI, UI / 4, 8 * UI)
    with pytest.raises(measure.MeasureError, match="never crossed"):
        measure.dram_write(time, dq, np.full(time.size, 0.4), np.full(time.size, 0.6), bits, UI, UI / 4, 8 * UI)
