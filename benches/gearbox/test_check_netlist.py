import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_netlist as bench  # noqa: E402

VDD = 0.7
STEP = 2e-12
RAMP = 10e-12


def ideal(plan, tx_delay=40e-12, swap_word=None, late_period=None, swap_rx=False):
    """Waveforms of a gearbox that does what the check expects, with optional faults."""
    tx = {0: 0, 1: plan.parked >> 8}
    dqs = {0: 0, 1: 0x55}
    for index, (word, strobe) in enumerate(zip(plan.words, plan.strobes)):
        low, high = (word >> 8, word & 0xFF) if index == swap_word else (word & 0xFF, word >> 8)
        tx[2 * index + 2], tx[2 * index + 3] = low, high
        dqs[2 * index + 2] = dqs[2 * index + 3] = 0x55 if strobe else 0
    rx = {0: 0}
    for number in range(2, len(plan.words) + 2):
        low, high = plan.rx_bytes[2 * number - 2], plan.rx_bytes[2 * number - 1]
        rx[number] = (low << 8 | high) if swap_rx else (high << 8 | low)

    tx_changes = [(bench.edge(p) + (700e-12 if p == late_period else tx_delay), value) for p, value in sorted(tx.items())]
    dqs_changes = [(bench.edge(p) + tx_delay, value) for p, value in sorted(dqs.items())]
    rx_changes = [(bench.edge(2 * n) + 30e-12, value) for n, value in sorted(rx.items())]

    times = [index * STEP for index in range(int((plan.stop + 200e-12) / STEP))]
    waves = {"time": times}
    for prefix, width, changes in (("tx_byte", 8, tx_changes), ("dqs_byte", 8, dqs_changes), ("rx_word", 16, rx_changes)):
        for bit in range(width):
            waves[f"{prefix}{bit}"] = [level(changes, bit, time) for time in times]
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


def test_swapped_bytes_fail(plan):
    errors, _, _ = bench.check(ideal(plan, swap_word=1), VDD, plan)
    assert any(error.startswith("tx_byte at") for error in errors)


def test_edge_in_capture_window_fails(plan):
    errors, _, _ = bench.check(ideal(plan, late_period=3), VDD, plan)
    assert any("inside the capture window" in error for error in errors)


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
    del waves["rx_word3"]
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


def test_mid_rail_is_unknown():
    times = [0, 1, 2]
    values = [0.05, 0.35, 0.65]
    assert [bench.level_at(times, values, time, VDD) for time in times] == [0, None, 1]

