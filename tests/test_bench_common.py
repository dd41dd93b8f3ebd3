import sys
import threading
import time as clock
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench_common  # noqa: E402


def fake_runs(monkeypatch, seconds=None, fail=()):
    """run_timed replaced by a wait of 50 ms that reports its CPU; the highest count running at once."""
    seconds = seconds or {}
    state = {"running": 0, "most": 0}
    guard = threading.Lock()

    def run_timed(text, folder, name, timeout, optran):
        with guard:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
        clock.sleep(0.05)
        with guard:
            state["running"] -= 1
        if name in fail:
            error = RuntimeError(f"ngspice failed on {name}")
            error.cpu_s = seconds.get(name, 1.0)
            raise error
        return "log", seconds.get(name, 1.0)

    monkeypatch.setattr(bench_common, "run_timed", run_timed)
    return state


@pytest.mark.parametrize("jobs", [1, 2])
def test_no_more_runs_at_once_than_jobs(tmp_path, monkeypatch, jobs):
    state = fake_runs(monkeypatch)
    setup = bench_common.Setup("tt", tmp_path, jobs=jobs)
    threads = [threading.Thread(target=setup.run, args=(f"run{index}", "")) for index in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert state["most"] == jobs
    assert sorted(setup.cpu) == [f"run{index}" for index in range(6)]


def test_each_thread_counts_its_own_runs_and_failed_ones(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {"a": 3.0, "b": 5.0, "c": 7.0}, fail={"c"})
    setup = bench_common.Setup("tt", tmp_path, jobs=2)
    begun = bench_common.thread_cpu(setup)

    def two():
        setup.run("a", "")
        with pytest.raises(RuntimeError):
            setup.run("c", "")

    first = bench_common.in_background(setup, two)
    second = bench_common.in_background(setup, setup.run, "b", "")
    assert second.result() == "log"
    first.result()
    # thread time is small beside the runs' counts
    assert first.cpu_s == pytest.approx(10.0, abs=0.5) and second.cpu_s == pytest.approx(5.0, abs=0.5)
    assert setup.cpu == {"a": 3.0, "b": 5.0}
    # the calling thread started no run, so nothing of theirs counts against it
    assert bench_common.thread_cpu(setup) - begun < 1.0
    # copies share the limit and the counts by thread, as the lane's model stage does
    import copy
    staged = copy.copy(setup)
    assert staged.slots is setup.slots and staged.spent is setup.spent


def test_a_background_failure_reaches_the_caller():
    def broken():
        raise ValueError("no lock")

    future = bench_common.in_background(None, broken)
    with pytest.raises(ValueError, match="no lock"):
        future.result()
    assert future.cpu_s >= 0
