import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_netlist as bench  # noqa: E402

VDD = 0.7
STEP = 2e-12
RAMP = 10e-12
ROOT = Path(__file__).resolve().parents[2]


def ideal(plan, tx_delay=40e-12, swap_word=None, late_period=None, swap_rx=False, strobe_swap=False):
    """Waveforms of a gearbox that does what the check expects, with optional faults."""
    expected = plan.write_bytes()
    if swap_word is not None:
        low, high = 2 * swap_word + 5, 2 * swap_word + 6
        expected[low], expected[high] = expected[high], expected[low]
    if strobe_swap:
        expected = {index: (tx, dqsc, dqst) for index, (tx, dqst, dqsc) in expected.items()}
    rx = {0: 0}
    for number in range(2, len(plan.words) + 2):
        low, high = plan.rx_bytes[2 * number - 2], plan.rx_bytes[2 * number - 1]
        rx[number] = (low << 8 | high) if swap_rx else (high << 8 | low)

    # a byte seen at rising edge k leaves on the falling edge before it
    def change(index):
        if index == late_period:
            return plan.edge(index) + tx_delay
        return plan.edge(index) - plan.period / 2 + tx_delay

    tx_changes = {position: [(change(index), bytes_[position]) for index, bytes_ in sorted(expected.items())]
                  for position in range(3)}
    rx_changes = [(plan.edge(2 * n) + 30e-12, value) for n, value in sorted(rx.items())]

    times = [index * STEP for index in range(int((plan.stop + 200e-12) / STEP))]
    waves = {"time": times}
    for position, prefix in enumerate(("tx_byte", "dqst_byte", "dqsc_byte")):
        for bit in range(8):
            waves[f"{prefix}{bit}"] = [level(tx_changes[position], bit, time) for time in times]
    for bit in range(16):
        waves[f"rx_word{bit}"] = [level(rx_changes, bit, time) for time in times]
    return waves


def level(changes, bit, time):
    value, before = 0.0, 0.0
    for start, word in changes:
        target = VDD * (word >> bit & 1)
        if time < start:
            break
        value = target if time >= start + RAMP else before + (target - before) * (time - start) / RAMP
        before = target
    return value


@pytest.fixture(scope="module")
def plan():
    return bench.stimulus(2)


def test_ideal_waves_pass(plan):
    errors, tx_latest, rx_latest = bench.check(ideal(plan), VDD, plan)
    assert errors == []
    assert tx_latest == pytest.approx(45e-12, abs=2e-12)
    assert rx_latest == pytest.approx(35e-12, abs=2e-12)


def test_half_band_passes():
    plan = bench.stimulus(2, band="half")
    assert plan.period == 2e-9
    errors, tx_latest, _ = bench.check(ideal(plan, tx_delay=60e-12), VDD, plan)
    assert errors == []
    assert tx_latest == pytest.approx(65e-12, abs=2e-12)


def test_expected_bytes_follow_the_words(plan):
    expected = plan.write_bytes()
    word = plan.words[0]
    assert plan.strobes[:2] == [True, False]
    assert expected[5] == (word & 0xFF, 0x55, 0xAA)
    assert expected[6] == (word >> 8, 0x55, 0xAA)
    assert expected[7][1:] == expected[8][1:] == (0x00, 0xFF)


def test_swapped_bytes_fail(plan):
    errors, _, _ = bench.check(ideal(plan, swap_word=1), VDD, plan)
    assert any(error.startswith("tx_byte at") for error in errors)


def test_swapped_strobe_bytes_fail(plan):
    errors, _, _ = bench.check(ideal(plan, strobe_swap=True), VDD, plan)
    assert any(error.startswith("dqst_byte at") for error in errors)
    assert any(error.startswith("dqsc_byte at") for error in errors)


def test_byte_leaving_on_the_rising_edge_fails(plan):
    errors, tx_latest, _ = bench.check(ideal(plan, late_period=7), VDD, plan)
    assert any("after ser_clk fell" in error for error in errors)
    assert tx_latest == pytest.approx(545e-12, abs=2e-12)


def test_late_byte_fails(plan):
    errors, _, _ = bench.check(ideal(plan, tx_delay=300e-12), VDD, plan)
    assert any("after ser_clk fell" in error for error in errors)


def test_swapped_read_pairing_fails(plan):
    errors, _, _ = bench.check(ideal(plan, swap_rx=True), VDD, plan)
    assert any(error.startswith("rx_word at") for error in errors)


def test_short_run_fails(plan):
    waves = ideal(plan)
    kept = len(waves["time"]) // 2
    with pytest.raises(ValueError):
        bench.check({name: values[:kept] for name, values in waves.items()}, VDD, plan)


def test_missing_output_fails(plan):
    waves = ideal(plan)
    del waves["dqsc_byte3"]
    with pytest.raises(ValueError):
        bench.check(waves, VDD, plan)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(tx_byte0) v(tx_byte1)\n0 0 0\n1e-12 0.7\n")
    with pytest.raises(ValueError):
        bench.read_waves(path)
    path.write_text("")
    with pytest.raises(ValueError):
        bench.read_waves(path)


def test_wrdata_columns_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(ser_clk) v(tx_byte0)\n 0 0.1 0.6\n 1e-12 0.2 0.5\n")
    assert bench.read_waves(path) == {"time": [0, 1e-12], "ser_clk": [0.1, 0.2], "tx_byte0": [0.6, 0.5]}


def test_crossings_both_ways():
    times = [0, 10, 20, 30]
    assert bench.crossings(times, [0, 1, 1, 0], 0.5) == pytest.approx([5, 25])
    assert bench.crossings(times, [0, 0.2, 0.4, 0.3], 0.5) == []


def test_crossing_through_a_point_on_the_threshold():
    times = [0, 10, 20, 30, 40]
    assert bench.crossings(times, [0, 0.5, 1, 0.5, 0], 0.5) == pytest.approx([10, 30])


def test_outputs_that_never_move_fail(plan):
    waves = ideal(plan)
    for name in bench.OUTPUTS:
        waves[name] = [0.0] * len(waves["time"])
    errors, _, _ = bench.check(waves, VDD, plan)
    assert "no write byte moved" in errors and "no read word moved" in errors


def test_mid_rail_is_unknown():
    times = [0, 1, 2]
    values = [0.05, 0.35, 0.65]
    assert [bench.level_at(times, values, time, VDD) for time in times] == [0, None, 1]


def subckt_ports(path):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(r"(?im)^\.subckt\s+gearbox\s+([^\n]*)", text)
    assert match, f"{path} holds no gearbox subcircuit"
    return match[1].split()


@pytest.mark.parametrize("view", ["build/gearbox/gearbox.sp", "benches/behavioural/gearbox.sp"])
def test_views_have_the_slice_port_order(view):
    assert subckt_ports(ROOT / view) == [*bench.PORTS, "vdd", "vss"]
