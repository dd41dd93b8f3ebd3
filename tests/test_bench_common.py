import subprocess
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


# views

def included(setup):
    return [Path(path) for path in setup.netlist_files]


def test_a_bench_takes_only_the_blocks_it_names(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(bench_common, "GEARBOX", tmp_path / "no_gearbox.sp")
    setup = bench_common.Setup("tt", tmp_path, blocks=["dqs_delay", "slicer"])
    # in the order of BLOCKS, whatever the order given
    assert included(setup) == [ROOT / "circuits" / "slicer.sp", ROOT / "circuits" / "dqs_delay.sp"]
    assert setup.netlist == "".join(f'.include "{path}"\n' for path in included(setup))
    with pytest.raises(SystemExit, match="no_gearbox.sp is missing"):
        bench_common.Setup("tt", tmp_path)
    with pytest.raises(SystemExit, match="no_gearbox.sp is missing"):
        bench_common.Setup("tt", tmp_path, blocks=["slicer", "gearbox"])


def test_every_block_by_default_with_views_and_bring_up_views(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    gearbox = tmp_path / "gearbox.sp"
    gearbox.write_text("* gearbox\n")
    driver = tmp_path / "driver_copy.sp"
    driver.write_text("* driver\n")
    monkeypatch.setattr(bench_common, "GEARBOX", gearbox)
    setup = bench_common.Setup("tt", tmp_path, behavioural=["slicer"], views={"driver": driver})
    files = dict(zip(bench_common.BLOCKS, included(setup)))
    assert len(files) == len(bench_common.BLOCKS) == len(included(setup))
    assert files["gearbox"] == gearbox and files["driver"] == driver
    assert files["slicer"] == ROOT / "benches" / "behavioural" / "slicer.sp"
    assert files["bias"] == ROOT / "circuits" / "bias.sp"


@pytest.mark.parametrize("arguments, message", [
    ({"blocks": ["slicer", "nokit_block"]}, "no block named nokit_block"),
    ({"blocks": []}, "one block or more"),
    ({"blocks": ["slicer"], "views": {"driver": __file__}}, "view of driver, which the bench does not include"),
])
def test_wrong_blocks_fail(tmp_path, monkeypatch, arguments, message):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match=message):
        bench_common.Setup("tt", tmp_path, **arguments)


def test_signoff_netlist_whatever_the_blocks(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": "ss",
              "SIGNOFF_VDD": 0.665, "SIGNOFF_RES_FACTOR": 1.2, "SIGNOFF_CAP_FACTOR": 1.15, "SIGNOFF_WIRE_FACTOR": 2.0}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    setup = bench_common.Setup("tt", tmp_path / "elsewhere", blocks=["slicer"])
    assert included(setup) == [cells] and setup.netlist == f'.include "{cells}"\n'
    assert setup.corner == "ss" and setup.vdd == 0.665 and setup.params["wire_factor"] == 2.0


# wire factor

@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_wire_overrides_set_the_factor(factor):
    assert bench_common.wire_overrides(factor) == {"wire_factor": factor}


def test_wire_overrides_reach_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    setup = bench_common.Setup("ss", tmp_path, blocks=["slicer"], overrides=bench_common.wire_overrides(2.0))
    assert ".param wire_factor=2.0" in setup.header and ".param wire_factor=1.0" not in setup.header
    assert setup.params == {"res_factor": 1.2, "cap_factor": 1.15, "wire_factor": 2.0}
    plain = bench_common.Setup("ss", tmp_path, blocks=["slicer"], overrides=bench_common.wire_overrides(None))
    assert ".param wire_factor=1.0" in plain.header


def test_no_wire_factor_no_overrides():
    assert bench_common.wire_overrides(None) is None


@pytest.mark.parametrize("factor", [0.0, -2.0, float("nan"), float("inf")])
def test_a_wire_factor_that_is_no_scale_fails(factor):
    with pytest.raises(ValueError, match="positive"):
        bench_common.wire_overrides(factor)


def test_process_cpu_counts_a_finished_child_and_this_process():
    before = bench_common.process_cpu()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    after_child = bench_common.process_cpu()
    assert after_child - before >= 0.28
    end = clock.process_time() + 0.2
    while clock.process_time() < end:
        pass
    assert bench_common.process_cpu() - after_child >= 0.19
