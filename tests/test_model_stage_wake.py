import functools
import math
import sys
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dll_lock  # noqa: E402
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


# figures of the wakes

def test_wake_figures_of_both_wakes():
    figures = model_stage.wake_figures(found(wakes=[woken(500, dram_errors=3, read_errors=1, phase_error_ps=-2.5),
                                                    woken(10000, word_clocks=99)]))
    assert figures == {"idle_ns": 1000.0, "wake_errors": 3, "wake_read_errors": 1, "wake_word_clocks": 6,
                       "wake_phase_error_ps": -2.5, "wake_codes_kept": 1,
                       "long_idle_ns": 20000.0, "long_wake_errors": 0, "long_wake_read_errors": 0,
                       "long_wake_word_clocks": 99, "long_wake_phase_error_ps": 0.04, "long_wake_codes_kept": 1,
                       "long_wake": 1, "wake_cpu_s": 8.0}


def test_wake_figures_keep_the_order_of_the_wakes():
    with pytest.raises(model_stage.ModelStageError, match="500 idle word clocks"):
        model_stage.wake_figures(found(wakes=[woken(10000), woken(500)]))
    figures = model_stage.wake_figures(found(wakes=[woken(500, codes_kept=False), woken(10000, long_wake=False)]))
    assert figures["wake_codes_kept"] == 0 and figures["long_wake"] == 0 and figures["long_wake_codes_kept"] == 1


@pytest.mark.parametrize("wakes, message", [
    (None, "no wakes"),
    ([], "did not run"),
    ([woken(500)], "10000 idle word clocks did not run"),
    ([woken(500), {"idle_words": 10000, "error": "BenchError: cmd_ready for a write did not happen"}], "cmd_ready"),
    ([{"idle_words": 500, "error": "TimeoutError"}], "did not finish"),
    ([woken(500, gated_words=503), woken(10000)], "gated word clocks"),
    ([{k: v for k, v in woken(500).items() if k != "dram_errors"}, woken(10000)], "dram_errors"),
    ([woken(500, phase_error_ps=math.nan), woken(10000)], "not a number"),
    ([woken(500, dram_errors=None), woken(10000)], "not a number"),
    ([woken(500, long_wake=True), woken(10000)], "taken as long"),
])
def test_a_wake_that_did_not_finish_or_is_garbled_fails(wakes, message):
    result = found()
    if wakes is None:
        del result["wakes"]
    else:
        result["wakes"] = wakes
    with pytest.raises(model_stage.ModelStageError, match=message):
        model_stage.wake_figures(result)


# the transistor DLL's idle and wake

def test_transistor_wake_reads_the_dll_bench(monkeypatch):
    seen = {}

    def idle_wake(setup, lock, idle_s=1e-6, wake_cycles=8):
        seen.update(setup=setup, lock=lock, idle_s=idle_s, wake_cycles=wake_cycles)
        return {"droop_mv": -0.07, "droop_mv_per_us": -0.07, "phase_error_ps": 1.8, "cpu_s": 30.0}

    monkeypatch.setattr(dll_lock, "idle_wake", idle_wake)
    made = Future()
    made.set_result({"locked": True, "vctrl_end": 0.4})
    setup = SimpleNamespace(corner="ss")
    assert model_stage.transistor_wake(setup, made) == {"wake_phase_error_transistor_ps": 1.8, "idle_droop_mv": -0.07}
    assert seen == {"setup": setup, "lock": {"locked": True, "vctrl_end": 0.4}, "idle_s": 1e-6, "wake_cycles": 8}


@pytest.mark.parametrize("answer", [{"droop_mv": -0.07}, {"droop_mv": math.inf, "phase_error_ps": 1.0},
                                    {"droop_mv": True, "phase_error_ps": 1.0}, None])
def test_transistor_wake_refuses_a_garbled_answer(monkeypatch, answer):
    monkeypatch.setattr(dll_lock, "idle_wake", lambda setup, lock, idle_s, wake_cycles: answer)
    with pytest.raises(model_stage.ModelStageError, match="idle_wake"):
        model_stage.transistor_wake(SimpleNamespace(), {"locked": True})


# the whole stage with its wakes

def fake_stage(monkeypatch, base, result):
    import logic.bench.bringup as bringup
    asked = {}

    def run_bringup(params, folder, wakes=None):
        asked["wakes"] = wakes
        return result

    monkeypatch.setattr(model_stage, "measure_blocks", lambda setup, base_set, lock: (dict(base, source=["fake"]), {"slicer": 1.0}))
    monkeypatch.setattr(bringup, "run_bringup", run_bringup)
    monkeypatch.setattr(model_stage, "model_write", functools.partial(model_stage.model_write, channel=model_double))
    monkeypatch.setattr(dll_lock, "idle_wake", lambda setup, lock, idle_s, wake_cycles:
                        {"droop_mv": -0.07, "droop_mv_per_us": -0.07, "phase_error_ps": 1.8, "cpu_s": 0.0})
    return asked


@pytest.mark.parametrize("jobs", [1, 2])
def test_run_with_wakes_prints_their_figures(monkeypatch, tmp_path, base, jobs):
    asked = fake_stage(monkeypatch, base, found())
    setup = SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path, jobs=jobs)
    stage = model_stage.run(setup, lock={"locked": True}, wake=True)
    assert asked["wakes"] == [{"idle_words": 500}, {"idle_words": 10000}]
    figures = stage["figures"]
    assert figures["idle_ns"] == 1000.0 and figures["long_idle_ns"] == 20000.0
    assert figures["wake_errors"] == 0 and figures["wake_word_clocks"] == 6 and figures["long_wake"] == 1
    assert figures["wake_phase_error_transistor_ps"] == 1.8 and figures["idle_droop_mv"] == -0.07
    assert "wake_cpu_s" not in figures
    assert stage["cpu_s"]["wake"] == 8.0 and "transistor_wake" in stage["cpu_s"]
    assert figures["cpu_s"] == pytest.approx(sum(stage["cpu_s"].values()))


def test_run_without_wakes_asks_for_none(monkeypatch, tmp_path, base):
    asked = fake_stage(monkeypatch, base, found(wakes=[]))
    stage = model_stage.run(SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path), lock={"locked": True})
    assert asked["wakes"] is None
    assert not {"idle_ns", "wake_errors", "idle_droop_mv"} & set(stage["figures"])
    assert "wake" not in stage["cpu_s"]


def test_run_with_a_failed_wake_fails(monkeypatch, tmp_path, base):
    fake_stage(monkeypatch, base, found(wakes=[{"idle_words": 500, "error": "BenchError: stalled"}]))
    with pytest.raises(model_stage.ModelStageError, match="stalled"):
        model_stage.run(SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path), lock={"locked": True}, wake=True)


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_failed_transistor_wake_keeps_the_model_figures_and_fails_after(monkeypatch, tmp_path, base, jobs):
    fake_stage(monkeypatch, base, found())

    def broken(setup, lock, idle_s, wake_cycles):
        raise RuntimeError("ngspice failed on dll_idle.sp: Timestep too small")

    monkeypatch.setattr(dll_lock, "idle_wake", broken)
    setup = SimpleNamespace(corner="ss", vdd=0.665, folder=tmp_path, jobs=jobs)
    stage = model_stage.run(setup, lock={"locked": True}, wake=True)
    assert stage["figures"]["wake_errors"] == 0 and "idle_droop_mv" not in stage["figures"]
    assert len(stage["failed"]) == 1 and "Timestep too small" in stage["failed"][0]


def test_the_model_bench_prints_its_figures_then_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    import lane

    class Stage:
        def run(self, setup, lock=None, plots=None, wake=False):
            assert wake
            return {"codes": {"zq_pu": 56, "zq_pd": 57, "vref_code": 39, "dqs_code": 48, "rd_phase": 0,
                              "bit_offset": 6, "read_latency": 6},
                    "figures": {"write_eye_mv": 150.0, "wake_errors": 0, "cpu_s": 20.0}, "cpu_s": {},
                    "failed": ["the transistor DLL's idle and wake: ngspice failed"]}

    monkeypatch.setattr(lane, "model_stage_module", lambda: Stage())
    monkeypatch.setattr(lane.dll_lock, "lock", lambda setup: {"vctrl_end": 0.4, "bias_end": {}, "locked": True})
    monkeypatch.setattr(sys, "argv", ["lane.py", "--stage", "model", "--corner", "tt", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit, match="idle and wake"):
        lane.main()
    lines = capsys.readouterr().out.split("\n")
    assert "wake_errors = 0" in lines and "write_eye_mv = 150" in lines
