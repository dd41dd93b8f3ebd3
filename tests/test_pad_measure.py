import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pad_bench  # noqa: E402
import pad_measure  # noqa: E402

VDDQ = 0.7
UNIT = 3200.0
RATIO = 24 / 5


def conductance(code, base):
    """A linear driver side: base units always on, and half a unit per half step of code."""
    return (base + np.asarray(code) / 2) / UNIT


def one_hot_sweeps(volts, scale=1 / RATIO):
    """Replica currents into the zq pin and into the pair's middle for the one-hot codes, in the
    order of replica_table's runs, for a linear replica of 38 and 35 base units."""
    codes = pad_measure.one_hot_codes()
    cases = [(0, 0)] + [(code, 0) for code in codes[1:]] + [(0, code) for code in codes[1:]]
    zq = [scale * conductance(pu, 38) * (VDDQ - volts) for pu, _ in cases]
    mid = [scale * (conductance(pu, 38) * (VDDQ - volts) - conductance(pd, 35) * volts) for pu, pd in cases]
    return np.array(zq), np.array(mid)


def test_split_and_bus_put_the_half_step_last():
    assert pad_measure.split(5) == (2, 1)
    assert pad_measure.split(126) == (63, 0)
    assert pad_measure.bus(3) == ["hi", "0", "0", "0", "0", "0", "hi"]
    assert pad_measure.bus(64) == ["0", "0", "0", "0", "0", "hi", "0"]
    for bad in (-1, 128):
        with pytest.raises(pad_measure.PadError):
            pad_measure.split(bad)


def test_sum_of_legs_weights_each_input_by_its_half_steps():
    codes = pad_measure.one_hot_codes()
    assert codes == [0, 1, 2, 4, 8, 16, 32, 64]
    table = pad_measure.sum_of_legs([1.0 + 0.1 * code for code in codes])
    assert table.shape == (128,)
    assert np.allclose(table, 1.0 + 0.1 * np.arange(128))


def test_sum_of_legs_refuses_a_short_or_broken_input():
    with pytest.raises(pad_measure.PadError):
        pad_measure.sum_of_legs([1.0] * 7)
    with pytest.raises(pad_measure.PadError):
        pad_measure.sum_of_legs([1.0] * 7 + [np.nan])


def test_impedance_from_currents():
    assert np.allclose(pad_measure.impedance_from_currents(VDDQ, [7e-3, 3.5e-3]), [50.0, 100.0])
    for bad in ([7e-3, 0.0], [-7e-3], [np.nan]):
        with pytest.raises(pad_measure.PadError):
            pad_measure.impedance_from_currents(VDDQ, bad)


def test_crossing_of_a_line_and_of_a_falling_line():
    volts = np.linspace(0, 0.7, 36)
    assert pad_measure.crossing(volts, volts - 0.3) == pytest.approx(0.3)
    assert pad_measure.crossing(volts, 0.45 - volts) == pytest.approx(0.45)
    with pytest.raises(pad_measure.PadError):
        pad_measure.crossing(volts, volts + 1)


def test_balance_in_both_directions():
    rising = np.linspace(0.2, 0.5, 128)
    falling = rising[::-1]
    assert pad_measure.balance(rising, 0.35) == pytest.approx(63.5)
    assert pad_measure.balance(falling, 0.35) == pytest.approx(63.5)
    assert pad_measure.balance(rising, rising[10] + 0.25 * (rising[11] - rising[10])) == pytest.approx(10.25)
    assert pad_measure.balance(falling, falling[10] + 0.25 * (falling[11] - falling[10])) == pytest.approx(10.25)


def test_balance_refuses_no_crossing_and_two_crossings():
    with pytest.raises(pad_measure.PadError):
        pad_measure.balance(np.linspace(0.4, 0.5, 128), 0.35)
    twice = np.concatenate([np.linspace(0.3, 0.4, 64), np.linspace(0.4, 0.3, 64)])
    with pytest.raises(pad_measure.PadError):
        pad_measure.balance(twice, 0.35)


def test_replica_table_of_a_linear_replica():
    volts = np.arange(0.07, 0.63, 0.002)
    zq, mid = one_hot_sweeps(volts)
    table = pad_measure.build_replica_table(volts, zq, mid, 240.0, VDDQ)
    codes = np.arange(128)
    pull_up = RATIO * UNIT / (38 + codes / 2)
    expected = VDDQ * 240 / (240 + pull_up)
    assert np.allclose(table["pu_step_v"], expected, atol=1e-5)
    pull_down = RATIO * UNIT / (35 + codes / 2)
    for pu in (0, 40, 127):
        assert np.allclose(table["pd_step_v"][pu], VDDQ * pull_down / (pull_up[pu] + pull_down), atol=1e-5)
    # a higher pull-up code raises the zq pin, a higher pull-down code lowers the middle
    assert np.all(np.diff(table["pu_step_v"]) > 0)
    assert np.all(np.diff(table["pd_step_v"][64]) < 0)


def test_replica_table_checks_the_mux_sense():
    volts = np.arange(0.07, 0.63, 0.002)
    zq, mid = one_hot_sweeps(volts)
    table = pad_measure.build_replica_table(volts, zq, mid, 240.0, VDDQ)
    right = {}
    for index, (step, swap, pu, pd) in enumerate(pad_measure.replica_checks()):
        node = table["pd_step_v"][pu][pd] if step else table["pu_step_v"][pu]
        right[f"checkp{index}"], right[f"checkn{index}"] = (VDDQ / 2, node) if swap else (node, VDDQ / 2)
    pad_measure.build_replica_table(volts, zq, mid, 240.0, VDDQ, right)
    swapped = {}
    for index in range(len(pad_measure.replica_checks())):
        swapped[f"checkp{index}"], swapped[f"checkn{index}"] = right[f"checkn{index}"], right[f"checkp{index}"]
    with pytest.raises(pad_measure.PadError):
        pad_measure.build_replica_table(volts, zq, mid, 240.0, VDDQ, swapped)


def test_replica_table_refuses_missing_sweeps():
    volts = np.arange(0.07, 0.63, 0.002)
    zq, mid = one_hot_sweeps(volts)
    with pytest.raises(pad_measure.PadError):
        pad_measure.build_replica_table(volts, zq[:-1], mid[:-1], 240.0, VDDQ)
    zq[3, 10] = np.nan
    with pytest.raises(pad_measure.PadError):
        pad_measure.build_replica_table(volts, zq, mid, 240.0, VDDQ)


def test_an_exact_replica_balances_at_50_ohm():
    volts = np.arange(0.07, 0.63, 0.002)
    zq, mid = one_hot_sweeps(volts)
    table = pad_measure.build_replica_table(volts, zq, mid, 240.0, VDDQ)
    codes = np.arange(128)
    impedance = {"pu_ohm": 1 / conductance(codes, 38), "pd_ohm": 1 / conductance(codes, 35)}
    found = pad_measure.replica_impedance(table, impedance)
    assert found["pu_ohm"] == pytest.approx(50.0, abs=0.02)
    assert found["pd_ohm"] == pytest.approx(50.0, abs=0.02)
    assert found["pu_code"] == pytest.approx(2 * (UNIT / 50 - 38), abs=0.05)


def test_a_replica_at_the_wrong_ratio_moves_the_driver():
    volts = np.arange(0.07, 0.63, 0.002)
    zq, mid = one_hot_sweeps(volts, scale=1 / 6)
    table = pad_measure.build_replica_table(volts, zq, mid, 240.0, VDDQ)
    codes = np.arange(128)
    impedance = {"pu_ohm": 1 / conductance(codes, 38), "pd_ohm": 1 / conductance(codes, 35)}
    found = pad_measure.replica_impedance(table, impedance)
    assert found["pu_ohm"] == pytest.approx(40.0, abs=0.05)
    assert found["pd_ohm"] == pytest.approx(40.0, abs=0.05)


def test_at_code_reads_between_codes():
    assert pad_measure.at_code([10.0, 20.0, 40.0], 1.25) == pytest.approx(25.0)
    table = np.array([[0.0, 1.0], [2.0, 3.0]])
    assert np.allclose(pad_measure.at_code(table, 0.5), [1.0, 2.0])


def test_edge_levels_from_the_bit_middles():
    bits = np.array(pad_measure.edge_bits())
    delay = 40e-12
    time = np.arange(0, pad_measure.EDGE_LEAD + (bits.size + 2) * pad_measure.UI, 1e-12)
    index = np.clip(((time - pad_measure.EDGE_LEAD - delay) // pad_measure.UI).astype(int), 0, bits.size - 1)
    pad = np.where(bits[index] == 1, 0.66, 0.34)
    high, low = pad_measure.edge_levels(time, pad, delay)
    assert (high, low) == (pytest.approx(0.66), pytest.approx(0.34))
    with pytest.raises(pad_measure.PadError):
        pad_measure.edge_levels(time[:1000], pad[:1000], delay)


def test_farther_picks_the_worse_impedance_in_either_order():
    assert pad_bench.farther([48.0, 53.5]) == 53.5
    assert pad_bench.farther([53.5, 48.0]) == 53.5
    assert pad_bench.farther([44.0, 55.5]) == 44.0
    assert pad_bench.farther([55.5, 44.0]) == 44.0
    with pytest.raises(pad_measure.PadError):
        pad_bench.farther([])
    with pytest.raises(pad_measure.PadError):
        pad_bench.farther([50.0, np.nan])


def nrz(time, bits, start, edge, low, high):
    """Linear edges of width edge centred at start + k UI, with the line low before bit 0."""
    level = np.full(time.shape, low)
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            centre = start + index * pad_measure.UI
            ramp = np.clip((time - centre + edge / 2) / edge, 0, 1)
            level = level + (high - low) * (ramp if bit else -ramp)
            previous = bit
    return level


def test_a_measurement_that_finds_nothing_leaves_its_figure_out_and_a_failed_run_ends_the_bench(capsys):
    def empty():
        raise pad_measure.PadError("the pad never switched")

    def crashed():
        raise RuntimeError("ngspice failed on deck.sp: timestep too small")

    assert pad_bench.measured("pad edges", lambda: 42.0) == 42.0
    assert pad_bench.measured("pad edges", empty) is None
    assert "no pad edges: the pad never switched" in capsys.readouterr().err
    with pytest.raises(RuntimeError, match="ngspice"):
        pad_bench.measured("pad edges", crashed)


def test_edge_figures_of_known_edges():
    bits = pad_measure.edge_bits()
    time = np.arange(0, pad_measure.EDGE_LEAD + (len(bits) + 1) * pad_measure.UI, 0.5e-12)
    din = nrz(time, bits, pad_measure.EDGE_LEAD, 15e-12, 0.0, 0.7)
    pad = nrz(time, bits, pad_measure.EDGE_LEAD + 30e-12, 10e-12, 0.34, 0.66)
    found = pad_measure.edge_figures(time, pad, din, 0.7)
    assert found["rise_ps"] == pytest.approx(6.0, abs=0.1)
    assert found["fall_ps"] == pytest.approx(6.0, abs=0.1)
    assert found["delay_ps"] == pytest.approx(30.0, abs=0.2)
    assert (found["high_v"], found["low_v"]) == (pytest.approx(0.66), pytest.approx(0.34))


def test_edge_figures_refuse_an_inverted_or_missing_pad():
    bits = pad_measure.edge_bits()
    time = np.arange(0, pad_measure.EDGE_LEAD + (len(bits) + 1) * pad_measure.UI, 0.5e-12)
    din = nrz(time, bits, pad_measure.EDGE_LEAD, 15e-12, 0.0, 0.7)
    inverted = nrz(time, [1 - bit for bit in bits], pad_measure.EDGE_LEAD + 30e-12, 10e-12, 0.34, 0.66)
    with pytest.raises(pad_measure.PadError):
        pad_measure.edge_figures(time, inverted, din, 0.7)
    with pytest.raises(pad_measure.PadError):
        pad_measure.edge_figures(time, np.full(time.shape, 0.5), din, 0.7)
