"""The wake after bring-up on the link model, in one simulation with the bring-up (about 20 CPU
seconds a run)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from logic.bench.bringup import run_bringup  # noqa: E402
from model.params import load_params  # noqa: E402

SS = ROOT / "tests" / "cases" / "model_ss.json"


def wake_after(tmp_path, droop=None, wakes=({"idle_words": 500},)):
    params = load_params(SS)
    if droop is not None:
        params["dll_hold_droop_mv_per_us"] = droop
    found = run_bringup(params, tmp_path, steps=["lock", "train"], wakes=list(wakes))
    assert found["ready"] and len(found["wakes"]) == len(wakes)
    return found["wakes"]


def test_short_and_long_wake_on_retained_codes(tmp_path):
    short, long = wake_after(tmp_path, wakes=({"idle_words": 500}, {"idle_words": 10000}))
    assert "error" not in short and "error" not in long
    assert (short["idle_time"], short["gated_words"]) == (500, 501)
    assert (short["dram_errors"], short["dram_samples"], short["read_errors"], short["read_words"]) == (0, 64, 0, 4)
    assert short["word_clocks"] <= 32 and not short["long_wake"] and short["codes_kept"]
    assert abs(short["phase_error_ps"]) < 2
    assert (long["idle_time"], long["gated_words"]) == (10000, 10001)
    assert long["long_wake"] and long["codes_kept"] and long["dram_errors"] == 0 and long["read_errors"] == 0
    # the relock before traffic takes its lock step
    assert 32 < long["word_clocks"] < 900


def test_a_hold_that_lets_the_line_slow_fails_the_burst(tmp_path):
    (woken,) = wake_after(tmp_path, droop=-3000.0)
    assert woken["phase_error_ps"] > 50
    assert woken["dram_errors"] > 0 and woken["codes_kept"]


def test_a_hold_that_lets_the_line_speed_up_fails_the_read_back(tmp_path):
    # DQ and the strobe leave on the same short phases, so the DRAM still takes the write
    (woken,) = wake_after(tmp_path, droop=3000.0)
    assert woken["phase_error_ps"] < -50
    assert woken["read_errors"] > 0
