import functools
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_double  # noqa: E402
import model_stage  # noqa: E402
from model.params import load_params  # noqa: E402


@pytest.fixture(scope="module")
def base():
    return load_params(ROOT / "tests" / "cases" / "model_tt.json")


def woken(idle_words, **changes):
    """One wake as the logic's bench returns it."""
    long = idle_words > 500
    values = {"idle_words": idle_words, "idle_time": idle_words, "gated_words": idle_words + 1,
              "word_clocks": 107 if long else 6, "dram_errors": 0, "dram_samples": 64, "read_errors": 0,
              "read_words": 4, "phase_error_ps": 0.04, "long_wake": long, "locked": True, "ready": True,
              "codes_kept": True, "changed": {}, "cpu_s": 6.0 if long else 2.0}
    values.update(changes)
    return values


def found(wakes=None, **changes):
    values = {"zq_pu": 56, "zq_pd": 57, "zq_fail": False, "vref_code": 39, "dqs_code": 48, "bit_offset": 22,
              "rd_phase": 0, "read_latency": 2, "train_fail": False, "locked": True, "ready": True, "timeouts": {},
              "trace": {"dqs": {"0": {"22": {"0": 0, "1": 0}}}},
              "wakes": [woken(500), woken(10000)] if wakes is None else wakes}
    values.update(changes)
    return values


SHORT = {"idle_ns", "wake_errors", "wake_read_errors", "wake_word_clocks", "wake_phase_error_ps", "wake_codes_kept",
         "wake_relocked"}
LONG = {f"long_{name}" for name in SHORT}


# figures of the wakes

def test_wake_figures_of_both_wakes():
    figures, cpu, problems = model_stage.wake_figures(found(wakes=[
        woken(500, dram_errors=3, read_errors=1, phase_error_ps=-2.5), woken(10000, word_clocks=99)]))
    assert figures == {"idle_ns": 1000.0, "wake_errors": 3, "wake_read_errors": 1, "wake_word_clocks": 6,
                       "wake_phase_error_ps": -2.5, "wake_codes_kept": 1, "wake_relocked": 0,
                       "long_idle_ns": 20000.0, "long_wake_errors": 0, "long_wake_read_errors": 0,
                       "long_wake_word_clocks": 99, "long_wake_phase_error_ps": 0.04, "long_wake_codes_kept": 1,
                       "long_wake_relocked": 1}
    assert cpu == 8.0 and problems == []


def test_wake_figures_keep_the_order_of_the_wakes():
    figures, _, problems = model_stage.wake_figures(found(wakes=[woken(10000), woken(500)]))
    assert figures == {} and len(problems) == 2
    assert "500 idle word clocks came back as one of 10000" in problems[0]
    figures, _, problems = model_stage.wake_figures(found(wakes=[woken(500, codes_kept=False), woken(10000)]))
    assert figures["wake_codes_kept"] == 0 and figures["long_wake_codes_kept"] == 1 and problems == []


@pytest.mark.parametrize("wakes, message, kept", [
    ([], "500 idle word clocks did not run", set()),
    ([woken(500)], "10000 idle word clocks did not run", SHORT),
    ([woken(500), {"idle_words": 10000, "error": "BenchError: cmd_ready for a write did not happen"}], "cmd_ready",
     SHORT),
    ([{"idle_words": 500, "error": "TimeoutError"}], "did not finish: TimeoutError", set()),
    (["garbled", woken(10000)], "500 idle word clocks did not run", LONG),
])
def test_a_wake_that_did_not_run_or_finish_leaves_its_figures_out(wakes, message, kept):
    figures, _, problems = model_stage.wake_figures(found(wakes=wakes))
    assert set(figures) == kept
    assert any(message in problem for problem in problems)


@pytest.mark.parametrize("change, missing, message", [
    ({"gated_words": 503}, "idle_ns", "gated word clocks"),
    ({"idle_time": None}, "idle_ns", "not a count"),
    ({"dram_errors": None}, "wake_errors", "dram_errors = None"),
    ({"phase_error_ps": math.nan}, "wake_phase_error_ps", "phase_error_ps = nan"),
    ({"word_clocks": True}, "wake_word_clocks", "word_clocks = True"),
    ({"read_errors": "0"}, "wake_read_errors", "read_errors = '0'"),
    ({"codes_kept": 1}, "wake_codes_kept", "codes_kept = 1"),
])
def test_a_garbled_value_leaves_its_own_figure_out(change, missing, message):
    figures, _, problems = model_stage.wake_figures(found(wakes=[woken(500, **change), woken(10000)]))
    assert set(figures) == (SHORT | LONG) - {missing}
    assert len(problems) == 1 and message in problems[0]


def test_no_wakes_at_all():
    result = found()
    del result["wakes"]
    assert model_stage.wake_figures(result) == ({}, 0.0, ["the bring-up returned no wakes"])


@pytest.mark.parametrize("short, long", [(True, True), (False, False)])
def test_a_wake_taken_the_wrong_way_keeps_its_figures_and_says_so(short, long):
    figures, _, problems = model_stage.wake_figures(found(wakes=[
        woken(500, long_wake=short, word_clocks=104 if short else 6), woken(10000, long_wake=long)]))
    assert set(figures) == SHORT | LONG
    assert figures["wake_relocked"] == int(short) and figures["long_wake_relocked"] == int(long)
    expected = "500 idle word clocks was taken as long" if short else "10000 idle word clocks was not taken as long"
    assert problems == [f"the wake after {expected}"]


# the whole stage with its wakes

def fake_stage(monkeypatch, base, result):
    import logic.bench.bringup as bringup
    asked = {}

    def run_bringup(params, folder, wakes=None):
        asked["wakes"] = wakes
        return result

    def blocks(setup, base_set, lock, costs=None):
        costs["slicer"] = 1.0
        return dict(base, source=["fake"]), costs

    monkeypatch.setattr(model_stage, "measure_blocks", blocks)
    monkeypatch.setattr(bringup, "run_bringup", run_bringup)
    monkeypatch.setattr(model_stage, "model_write", functools.partial(model_stage.model_write, channel=model_double))
    return asked


@pytest.mark.parametrize("jobs", [1, 2])
def test_run_with_wakes_gives_their_figures_and_no_transistor_run(monkeypatch, tmp_path, base, jobs):
    asked = fake_stage(monkeypatch, base, found())
    # the setup has no run(), so any transistor run of the stage would fail the test
    setup = SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path, jobs=jobs)
    stage = model_stage.run(setup, lock={"locked": True})
    assert asked["wakes"] == [{"idle_words": 500}, {"idle_words": 10000}]
    figures = stage["figures"]
    assert SHORT | LONG <= set(figures) and "write_eye_mv" in figures
    assert figures["idle_ns"] == 1000.0 and figures["long_idle_ns"] == 20000.0 and figures["long_wake_relocked"] == 1
    assert stage["cpu_s"]["wake"] == 8.0 and stage["failed"] == []
    assert list(stage["cpu_s"]) == ["slicer", "bring_up", "wake", "write"]


def test_run_without_wakes_asks_for_none(monkeypatch, tmp_path, base):
    asked = fake_stage(monkeypatch, base, found(wakes=[]))
    stage = model_stage.run(SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path), lock={"locked": True}, wakes=False)
    assert asked["wakes"] is None
    assert not (SHORT | LONG) & set(stage["figures"])
    assert "wake" not in stage["cpu_s"] and stage["failed"] == []


def test_run_with_a_failed_long_wake_keeps_the_rest(monkeypatch, tmp_path, base):
    fake_stage(monkeypatch, base, found(wakes=[woken(500), {"idle_words": 10000, "error": "BenchError: stalled"}]))
    stage = model_stage.run(SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path), lock={"locked": True})
    assert SHORT <= set(stage["figures"]) and not LONG & set(stage["figures"])
    assert "write_margin_ui" in stage["figures"] and stage["codes"] is not None
    assert len(stage["failed"]) == 1 and "stalled" in stage["failed"][0]
