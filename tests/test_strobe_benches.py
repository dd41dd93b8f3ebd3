import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_strobe_path import PS, VDD, square, strobe_pair  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


delay_sweep = load("delay_sweep", "benches/dqs_delay/sweep.py")
receiver_sweep = load("receiver_sweep", "benches/dqs_receiver/sweep.py")


def delay_rows(step=3 * PS, dip_at=None):
    rows = {}
    for code in range(64):
        rise = 300 * PS + code * step - (2 * step if dip_at is not None and code >= dip_at else 0)
        rows[code] = {"rise": rise, "fall": rise + 0.5 * PS, "high_in": 110 * PS, "high_out": 108 * PS,
                      "high_outb": 111 * PS, "low_in": 110 * PS, "low_out": 104 * PS, "low_outb": 109 * PS,
                      "pulses_pass": 1}
    return rows


def test_delay_summary_range_steps_and_widths():
    found = delay_sweep.summary(delay_rows())
    assert found["rise_range_ps"] == pytest.approx(189, abs=1e-6)
    assert found["rise_step_max_ps"] == pytest.approx(3, abs=1e-6)
    assert found["rise_monotonic"] == 1
    assert found["dcd_worst_ps"] == pytest.approx(-0.5, abs=1e-6)
    assert found["pulse_width_error_worst_ps"] == pytest.approx(-6, abs=1e-6)
    assert found["pulse_pass_codes"] == 64


def test_delay_summary_finds_a_step_back():
    found = delay_sweep.summary(delay_rows(dip_at=32))
    assert found["rise_monotonic"] == 0
    assert found["rise_step_min_ps"] == pytest.approx(-3, abs=1e-6)


def test_delay_summary_counts_failed_codes():
    rows = delay_rows()
    rows[63] = {"error": "out crossed 6 times where the strobe gave 7 edges"}
    rows[10]["pulses_pass"] = 0
    found = delay_sweep.summary(rows)
    assert found["pulse_pass_codes"] == 62
    assert found["measured_codes"] == 63
    assert "rise_range_ps" not in found


def test_delay_summary_refuses_a_missing_code():
    rows = delay_rows()
    del rows[5]
    with pytest.raises(SystemExit):
        delay_sweep.summary(rows)


def receiver_columns(rise, fall, park_glitch=False):
    """The receiver bench's vectors: the pads park at 0.4 ns and toggle 20 times from 1.5 ns."""
    stop = 5000 * PS
    toggles = [1500 * PS + k * 125 * PS for k in range(20)]
    time, dqs_t, dqs_c = strobe_pair(400 * PS, toggles, stop)
    launches = [moment - 500 * PS for moment in toggles]
    _, data_t = square(launches, stop)
    columns = {"time": time, "v(datat)": data_t, "v(datac)": VDD - data_t, "v(padt)": dqs_t, "v(padc)": dqs_c}
    out_edges = [440 * PS] + [moment + (rise if index % 2 == 0 else fall) for index, moment in enumerate(toggles)]
    _, columns["v(out)"] = square(out_edges, stop, start_high=True)
    if park_glitch:
        columns["v(out)"] = np.where(np.abs(time - 900 * PS) < 10 * PS, VDD, columns["v(out)"])
    for even, odd, delay in (("v(even0)", "v(odd0)", 300 * PS), ("v(evenx)", "v(oddx)", 500 * PS)):
        clock = [440 * PS + delay] + [moment + delay for moment in toggles]
        _, columns[even] = square(clock, stop, start_high=True)
        _, columns[odd] = square(clock, stop)
    return columns


def test_receiver_figures_duty_error_and_park():
    found = receiver_sweep.figures(receiver_columns(40 * PS, 43 * PS), VDD)
    assert found["receiver_dcd"] == pytest.approx(-3 * PS, abs=0.2 * PS)
    assert found["code0_clock_rise"] == pytest.approx(300 * PS, abs=0.2 * PS)
    assert found["code63_clock_dcd"] == pytest.approx(0, abs=0.2 * PS)
    assert found["park_clean"] == 1


def test_receiver_figures_duty_error_other_sign():
    found = receiver_sweep.figures(receiver_columns(43 * PS, 40 * PS), VDD)
    assert found["receiver_dcd"] == pytest.approx(3 * PS, abs=0.2 * PS)


def test_receiver_figures_flag_a_glitch_while_parked():
    found = receiver_sweep.figures(receiver_columns(40 * PS, 40 * PS, park_glitch=True), VDD)
    assert found["park_clean"] == 0


ladder_sweep = load("ladder_sweep", "benches/vref_ladder/sweep.py")


def ladder_log(levels, supply=0.7, skip=None):
    rows = []
    for code, level in enumerate(levels):
        if code == skip:
            continue
        rows.append(f"code {code}\n supply = {supply}\n ref = {level:.9g}\n half = {supply / 2}\n current = 1.0e-04\n")
    return "\n".join(rows)


def ideal_levels(supply=0.7):
    return [supply * (0.55 + 0.35 * code / 63) for code in range(64)]


def test_ladder_table_steps_and_ends():
    found = ladder_sweep.operating_figures(ladder_sweep.code_table(ladder_log(ideal_levels())))
    assert found["code0_pct"] == pytest.approx(55, abs=1e-6)
    assert found["code63_pct"] == pytest.approx(90, abs=1e-6)
    assert found["step_max_pct"] == pytest.approx(35 / 63, abs=1e-6)
    assert found["monotonic"] == 1
    assert found["dc_error_uv"] == pytest.approx(0, abs=0.01)
    assert found["current_ua"] == pytest.approx(100, abs=1e-6)


def test_ladder_table_finds_swapped_codes():
    levels = ideal_levels()
    levels[20], levels[21] = levels[21], levels[20]
    found = ladder_sweep.operating_figures(ladder_sweep.code_table(ladder_log(levels)))
    assert found["monotonic"] == 0
    assert found["step_min_pct"] == pytest.approx(-35 / 63, abs=1e-6)
    assert found["step_max_pct"] == pytest.approx(2 * 35 / 63, abs=1e-6)
    assert found["dc_error_uv"] == pytest.approx(0.7 * 0.35 / 63 * 1e6, rel=1e-6)


def test_ladder_table_refuses_a_missing_code():
    with pytest.raises(ValueError):
        ladder_sweep.code_table(ladder_log(ideal_levels(), skip=40))


def test_ladder_table_refuses_a_garbled_row():
    log = ladder_log(ideal_levels()).replace("ref = ", "ref = x", 1)
    with pytest.raises(ValueError):
        ladder_sweep.code_table(log)
