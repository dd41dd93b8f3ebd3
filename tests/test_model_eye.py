import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import write_eye  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import eye, timeline  # noqa: E402
from model.eye import MarginError  # noqa: E402

UI = timeline.UI
EDGE = 20e-12
LOW, HIGH = 0.40, 0.70
FIRST = 2e-9
STEP = 0.5e-12
BITS = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0])


def nrz(time, bits, first, low, high, before):
    """Levels with linear edges of EDGE centred on each bit boundary at first + k UI."""
    points = [(0.0, high if before else low)]
    previous = before
    for k, bit in enumerate(bits):
        if bit != previous:
            centre = first + k * UI
            points += [(centre - EDGE / 2, high if previous else low), (centre + EDGE / 2, high if bit else low)]
            previous = bit
    points.append((time[-1], high if previous else low))
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def burst(bits=BITS, skew=0.0, levels=None):
    """DQ at the DRAM pad and the strobe pair, parked for a byte, toggling from bit 0, parked after."""
    time = np.arange(0, FIRST + (len(bits) + 8) * UI, STEP)
    dq = nrz(time, bits, FIRST, LOW, HIGH, 1)
    if levels:
        for index, value in levels.items():
            middle = (time > FIRST + (index + 0.2) * UI) & (time < FIRST + (index + 0.8) * UI)
            dq[middle] = value
    strobe = [1 - k % 2 for k in range(len(bits))] + [0]
    dqs_t = nrz(time, strobe, FIRST + skew, 0.2, 0.6, 0)
    dqs_c = nrz(time, [1 - s for s in strobe], FIRST + skew, 0.2, 0.6, 1)
    return time, dq, dqs_t, dqs_c


# write eye

def test_opening_at_the_dram_samples():
    time, dq, dqs_t, dqs_c = burst()
    result = write_eye.write_eye(time, dq, dqs_t, dqs_c, BITS)
    assert np.allclose(result["edges"], FIRST + np.arange(BITS.size) * UI, atol=1e-15)
    assert result["opening"] == pytest.approx(HIGH - LOW, abs=1e-9)
    assert result["threshold"] == pytest.approx((HIGH + LOW) / 2, abs=1e-9)
    assert result["eye_height"] == pytest.approx(HIGH - LOW, abs=1e-9)
    assert np.allclose(result["samples"][BITS == 1], HIGH) and np.allclose(result["samples"][BITS == 0], LOW)


def test_samples_a_quarter_strobe_period_after_each_crossing():
    # on a ramp the sample gives its instant away: crossing + UI / 2, not before the crossing
    time, _, dqs_t, dqs_c = burst(skew=7e-12)
    ramp = time * 1e9
    result = write_eye.write_eye(time, ramp, dqs_t, dqs_c, BITS)
    expected = FIRST + 7e-12 + np.arange(BITS.size) * UI + UI / 2
    assert np.allclose(result["samples"], expected * 1e9, atol=1e-9)


def test_late_strobe_samples_on_the_next_edge():
    # 57.5 ps late, each sample lands 120 ps into its bit, a quarter of the way along the edge to the next
    time, dq, dqs_t, dqs_c = burst(skew=57.5e-12)
    result = write_eye.write_eye(time, dq, dqs_t, dqs_c, BITS)
    assert result["opening"] == pytest.approx((HIGH - LOW) / 2, abs=1e-9)
    assert result["eye_height"] == pytest.approx(HIGH - LOW, abs=1e-9)


@pytest.mark.parametrize("index", [0, 2, 14])
def test_lowest_one_sets_the_opening_wherever_it_lies(index):
    time, dq, dqs_t, dqs_c = burst(levels={index: 0.62})
    assert write_eye.write_eye(time, dq, dqs_t, dqs_c, BITS)["opening"] == pytest.approx(0.22, abs=1e-9)


@pytest.mark.parametrize("index", [1, 5, 13])
def test_highest_zero_sets_the_opening_wherever_it_lies(index):
    time, dq, dqs_t, dqs_c = burst(levels={index: 0.46, 12 if index != 12 else 4: 0.44})
    assert write_eye.write_eye(time, dq, dqs_t, dqs_c, BITS)["opening"] == pytest.approx(0.24, abs=1e-9)


def test_swapped_strobe_pair_fails():
    time, dq, dqs_t, dqs_c = burst()
    with pytest.raises(MeasureError):
        write_eye.write_eye(time, dq, dqs_c, dqs_t, BITS)


def test_strobe_short_of_the_burst_fails():
    time, dq, dqs_t, dqs_c = burst()
    with pytest.raises(MeasureError):
        write_eye.write_eye(time, dq, dqs_t, dqs_c, np.concatenate([BITS, BITS]))


def test_strobe_glitch_fails():
    time, dq, dqs_t, dqs_c = burst()
    glitch = (time > FIRST + 2.4 * UI) & (time < FIRST + 2.5 * UI)
    dqs_t = np.where(glitch, 0.1, dqs_t)
    with pytest.raises(MeasureError):
        write_eye.write_eye(time, dq, dqs_t, dqs_c, BITS)


@pytest.mark.parametrize("case", ["nan", "short", "all ones", "not bits", "no crossing"])
def test_garbled_waveforms_fail(case):
    time, dq, dqs_t, dqs_c = burst()
    bits = BITS
    if case == "nan":
        dq = dq.copy()
        dq[1000] = np.nan
    elif case == "short":
        dqs_c = dqs_c[:-1]
    elif case == "all ones":
        bits = np.ones(BITS.size, dtype=int)
    elif case == "not bits":
        bits = BITS * 2
    elif case == "no crossing":
        dqs_t = np.full(time.size, 0.2)
    with pytest.raises(MeasureError):
        write_eye.write_eye(time, dq, dqs_t, dqs_c, bits)


# timing margin

def alternating_edges(count, left=-UI / 2, right=UI / 2, slope=1e10):
    return {"left": np.full(count - 1, left), "right": np.full(count - 1, right),
            "left_slope": np.full(count - 1, slope), "right_slope": np.full(count - 1, slope),
            "bits": count, "ui": UI}


def test_eye_edges_of_a_known_waveform():
    time, dq, dqs_t, dqs_c = burst(skew=6e-12)
    result = write_eye.write_eye(time, dq, dqs_t, dqs_c, BITS)
    edges = write_eye.eye_edges(time, dq, result["edges"], BITS, (HIGH + LOW) / 2)
    transitions = np.count_nonzero(np.diff(BITS))
    assert edges["left"].size == edges["right"].size == transitions
    # the strobe is 6 ps late, so the samples sit 6 ps nearer the closing edge
    assert np.allclose(edges["left"], -UI / 2 - 6e-12, atol=1e-15)
    assert np.allclose(edges["right"], UI / 2 - 6e-12, atol=1e-15)
    assert np.allclose(edges["left_slope"], (HIGH - LOW) / EDGE, rtol=1e-6)


def test_eye_edges_missing_transition_fails():
    time, dq, dqs_t, dqs_c = burst()
    result = write_eye.write_eye(time, dq, dqs_t, dqs_c, BITS)
    with pytest.raises(MeasureError):
        write_eye.eye_edges(time, np.full(time.size, HIGH), result["edges"], BITS, (HIGH + LOW) / 2)
    with pytest.raises(MeasureError):
        write_eye.eye_edges(time, dq, result["edges"][:-1], BITS, (HIGH + LOW) / 2)


def test_margin_of_edges_half_a_ui_from_the_sample():
    count = 32
    margin = eye.timing_margin(alternating_edges(count), jitter_rms=2e-12, ber=1e-12)
    # near each side one set of edges dominates: (count - 1) / count x Q(distance / 2 ps) = 1e-12
    half = UI / 2 - 2e-12 * norm.isf(1e-12 * count / (count - 1))
    assert margin["margin"] == pytest.approx(2 * half, abs=1e-15)
    assert margin["margin_ui"] == pytest.approx(0.775, abs=0.001)
    assert margin["centre"] == pytest.approx(0.0, abs=1e-15)
    assert margin["estimate"]


def test_margin_adds_voltage_noise_over_the_slope():
    count = 32
    edges = alternating_edges(count, slope=3e-3 / 1.5e-12)
    margin = eye.timing_margin(edges, jitter_rms=2e-12, noise_rms=3e-3, ber=1e-12)
    half = UI / 2 - 2.5e-12 * norm.isf(1e-12 * count / (count - 1))
    assert margin["margin"] == pytest.approx(2 * half, abs=1e-15)


@pytest.mark.parametrize("position", [0, 30])
def test_latest_left_edge_sets_the_margin_wherever_it_lies(position):
    count = 32
    edges = alternating_edges(count)
    edges["left"][position] = -UI / 2 + 10e-12
    margin = eye.timing_margin(edges, jitter_rms=2e-12, ber=1e-12)
    left = -UI / 2 + 10e-12 + 2e-12 * norm.isf(1e-12 * count)
    right = UI / 2 - 2e-12 * norm.isf(1e-12 * count / (count - 1))
    assert margin["margin"] == pytest.approx(right - left, abs=2e-16)
    assert margin["centre"] == pytest.approx((left + right) / 2, abs=2e-16)


def test_closed_eye_has_no_margin():
    edges = alternating_edges(32, left=-10e-12, right=10e-12)
    assert eye.timing_margin(edges, jitter_rms=2e-12, ber=1e-12)["margin"] == 0.0


@pytest.mark.parametrize("arguments", [{"jitter_rms": 0.0}, {"jitter_rms": 2e-12, "noise_rms": -1e-3},
                                       {"jitter_rms": 2e-12, "ber": 0.0}, {"jitter_rms": 2e-12, "ber": 0.7}])
def test_margin_bad_arguments_fail(arguments):
    with pytest.raises(MarginError):
        eye.timing_margin(alternating_edges(8), **arguments)
