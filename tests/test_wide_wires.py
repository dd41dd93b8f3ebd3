import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wide_wires  # noqa: E402


def fake(name, code, bench="dll", corner="tt"):
    """A run whose command prints the given Python statement's output and exits with code."""
    return (name, bench, corner, [sys.executable, "-c", f"import sys\n{code}"])


def test_figures_read_every_number_line_and_nothing_else():
    text = "$ benches/dll_lock.py\ndll_lock_cycles = 58\ndll_lock_error_ps = -0.9669\nnote: x = 3 ps\n" \
           "dll_gain_min = 8.1e-02\ndll_phase1_error_ps = nan\nrise0 =  9.47e-09 at=1\n"
    found = wide_wires.figures(text)
    assert set(found) == {"dll_lock_cycles", "dll_lock_error_ps", "dll_gain_min", "dll_phase1_error_ps"}
    assert found["dll_lock_cycles"] == 58 and found["dll_lock_error_ps"] == -0.9669
    assert found["dll_gain_min"] == pytest.approx(0.081)


def phases(*values):
    return {f"dll_phase{index}_error_ps": value for index, value in enumerate(values, start=1)}


def test_worst_phase_and_spacing_keep_their_sign_in_either_order():
    for values in ((-1.40, 0.6), (0.6, -1.40)):
        found = wide_wires.derived("dll", phases(*values, 0, 0, 0, 0, 0))
        assert found["dll_phase_worst_ps"] == -1.40
    # ck0 to ck1 is 1 ps long, ck1 to ck2 2.5 ps short
    found = wide_wires.derived("dll", phases(1.0, -1.5, -1.0, -0.5, 0, 0.5, 1.0))
    assert found["dll_adjacent_worst_ps"] == pytest.approx(-2.5)
    assert wide_wires.derived("dll", phases(-1.0, 1.5, 1.0, 0.5, 0, -0.5, -1.0))["dll_adjacent_worst_ps"] == pytest.approx(2.5)
    assert wide_wires.derived("dll", phases(1.0, 2.0)) == {}
    assert wide_wires.derived("serializer", phases(1.0, 2.0, 0, 0, 0, 0, 0)) == {}


def test_verdict_of_a_good_run_a_failed_run_and_a_missing_log(tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    (good / wide_wires.LOG).write_text("$ cmd\nwrite_eye_mv = 132.0\nexit code 0\n")
    assert wide_wires.verdict(good, 0) == ("passed", "", {"write_eye_mv": 132.0})

    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / wide_wires.LOG).write_text("$ cmd\ndll_lock_cycles = 999\n"
                                      "serializer_bench: the loop's phase error reached 6.3 ps\nexit code 1\n")
    status, reason, found = wide_wires.verdict(bad, 1)
    assert status == "failed" and "6.3 ps" in reason and found == {"dll_lock_cycles": 999}

    assert wide_wires.verdict(tmp_path / "never", 0)[:2] == ("failed", "no log was written")
    assert wide_wires.verdict(good, None)[0] == "failed"
    silent = tmp_path / "silent"
    silent.mkdir()
    (silent / wide_wires.LOG).write_text("$ cmd\nexit code 0\n")
    assert wide_wires.verdict(silent, 0)[:2] == ("failed", "the run printed no figures")


def test_runs_keep_to_the_job_count_and_record_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(wide_wires, "POLL_SECONDS", 0.02)
    marks = tmp_path / "marks"
    marks.mkdir()
    # each run leaves a mark while it runs and prints how many marks it saw
    body = (f"import os, time, pathlib\nmark = pathlib.Path({str(marks)!r}) / str(os.getpid())\nmark.touch()\n"
            f"time.sleep(0.4)\nprint('seen =', len(os.listdir({str(marks)!r})))\nmark.unlink()\n")
    runs = [fake(f"dll_{index}", body) for index in range(4)]
    runs.append(fake("lane_ss", "print('write_eye_mv = 91.5')\nsys.exit('lane: the model stage failed')", "lane", "ss"))
    outcomes = wide_wires.run_all(runs, tmp_path / "runs", jobs=2, cwd=tmp_path)
    assert set(outcomes) == {run[0] for run in runs}
    assert outcomes["lane_ss"][0] == 1 and all(outcomes[f"dll_{index}"][0] == 0 for index in range(4))
    assert all(cpu >= 0 for _, cpu in outcomes.values())
    rows = wide_wires.rows_of(runs, tmp_path / "runs", outcomes, 2.0)
    seen = [float(row["value"]) for row in rows if row["figure"] == "seen"]
    assert len(seen) == 4 and max(seen) <= 2
    lane = [row for row in rows if row["run"] == "lane_ss"]
    assert lane[0]["status"] == "failed" and lane[0]["reason"] == "lane: the model stage failed"
    assert {row["figure"] for row in lane} == {"write_eye_mv"}

    wide_wires.write_tables(rows, tmp_path)
    with open(tmp_path / "results.csv") as handle:
        table = list(csv.DictReader(handle))
    assert {row["run"] for row in table} == {run[0] for run in runs}
    assert "lane: the model stage failed" in (tmp_path / "results.md").read_text()


def test_the_command_exits_non_zero_after_every_run_when_one_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wide_wires, "POLL_SECONDS", 0.02)
    runs = [fake("dll_tt", "print('dll_lock_cycles = 35')"), fake("dll_ss", "sys.exit('dll_lock: no lock')"),
            fake("dll_ff", "print('dll_lock_cycles = 29')")]
    monkeypatch.setattr(wide_wires, "plan", lambda wire_factor: runs)
    monkeypatch.setattr(sys, "argv", ["wide_wires.py", "--dir", str(tmp_path), "--jobs", "1"])
    with pytest.raises(SystemExit) as stop:
        wide_wires.main()
    assert "dll_ss" in str(stop.value.code)
    assert wide_wires.figures((tmp_path / "dll_ff" / wide_wires.LOG).read_text())["dll_lock_cycles"] == 29

    # the tables can be built again from the logs alone, with the same verdicts
    monkeypatch.setattr(sys, "argv", ["wide_wires.py", "--dir", str(tmp_path), "--collect"])
    with pytest.raises(SystemExit):
        wide_wires.main()
    with open(tmp_path / "results.csv") as handle:
        status = {row["run"]: row["status"] for row in csv.DictReader(handle)}
    assert status == {"dll_tt": "passed", "dll_ss": "failed", "dll_ff": "passed"}


def test_the_plan_runs_every_corner_with_the_wire_factor_and_one_ngspice_each():
    runs = wide_wires.plan(2.0, python="python")
    names = [run[0] for run in runs]
    assert names[0] == "lane_ss"
    assert sorted(names) == sorted(["lane_ss"] + [f"{bench}_{corner}" for bench in ("serializer", "dll")
                                                   for corner in wide_wires.CORNERS])
    for name, bench, corner, command in runs:
        assert command[command.index("--wire-factor") + 1] == "2"
        assert command[command.index("--corner") + 1] == corner
        if bench != "dll":
            assert command[command.index("--jobs") + 1] == "1"
    assert "--model" in next(run for run in runs if run[0] == "dll_ss")[3]
