import argparse
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402

UI = lane.UI
CODES = {"zq_pu": 56, "zq_pd": 57, "vref_code": 35, "dqs_code": 11, "rd_phase": 1, "bit_offset": 7, "read_latency": 6}


def make_lane(**changes):
    return lane.Lane(argparse.Namespace(vdd=0.7), {**CODES, **changes})


def ramp(time, bits, first, low, high, edge=20e-12):
    corners_t, corners_v = [0.0], [high if bits[0] else low]
    for k, bit in enumerate(bits):
        level = high if bit else low
        if level != corners_v[-1]:
            corners_t += [first + k * UI - edge / 2, first + k * UI + edge / 2]
            corners_v += [corners_v[-1], level]
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    return np.interp(time, corners_t, corners_v)


def write_columns(bench, park=8, data=None, flight=0.55e-9):
    """A write as the DRAM sees it: start-up toggles, the pair parked for park UI, then toggling with DQ
    edge-aligned, one UI a bit."""
    bits = bench.bits if data is None else data
    first = bench.write_bit0() + flight
    time = np.arange(0, first + 66 * UI, 1e-12)
    strobe = [1, 0] * 4 + [0] * park + [1 - k % 2 for k in range(lane.BURST_BITS)] + [0] * 2
    start = first - (8 + park) * UI
    true = ramp(time, strobe, start, 0.35, 0.70)
    columns = {"time": time, "v(dqst_far)": true, "v(dqsc_far)": 1.05 - true,
               "v(dq_far)": ramp(time, [1] * (8 + park) + list(bits) + [1, 1], start, 0.35, 0.70)}
    columns["v(dqst_pad)"] = np.interp(time, time - flight, true)
    columns["v(dqsc_pad)"] = 1.05 - columns["v(dqst_pad)"]
    for supply in lane.ENERGY.values():
        columns[f"i({supply})"] = np.full(time.size, -1e-3)
    return columns


def test_clean_write_reads_every_bit_with_the_full_eye():
    bench = make_lane()
    figures = bench.write_figures(write_columns(bench))
    assert figures["write_errors"] == 0
    assert figures["compared"] == lane.BURST_BITS
    assert figures["write_eye_mv"] == pytest.approx(350, abs=5)
    assert figures["write_sample_mv"] == pytest.approx(350, abs=5)
    assert figures["write_flight_ps"] == pytest.approx(550, abs=2)
    # 1 mA from 0.7 V for one UI a bit
    for value in figures["energy"].values():
        assert value == pytest.approx(0.7e-3 * UI, rel=0.01)


def test_write_slipped_by_a_bit_fails():
    bench = make_lane()
    slipped = np.roll(bench.bits, 1)
    assert bench.write_figures(write_columns(bench, data=slipped))["write_errors"] > 20


def test_write_strobe_not_parked_for_a_byte_fails():
    bench = make_lane()
    assert bench.write_figures(write_columns(bench, park=9))["write_errors"] == 0
    with pytest.raises(measure.MeasureError, match="parked"):
        bench.write_figures(write_columns(bench, park=6))


def read_columns(bench, position):
    """rx_word as the gearbox holds it: the burst at stream bit position from the checker's first word."""
    instants = bench.read_words() - lane.WORD + lane.RX_SETTLED
    count = instants.size
    stream = np.zeros(16 * count, dtype=int)
    stream[position:position + lane.BURST_BITS] = bench.bits[:16 * count - position]
    time = np.arange(0, instants[-1] + 0.2e-9, 5e-12)
    columns = {"time": time}
    for bit in range(16):
        levels = stream.reshape(count, 16)[:, bit] * 0.7
        columns[f"v(rx_word{bit})"] = levels[np.clip(np.searchsorted(instants - 0.5e-9, time) - 1, 0, count - 1)]
    for node in ("v(dq_pad)", "v(dqst_pad)", "v(dqsc_pad)"):
        columns[node] = np.full(time.size, 0.7)
    return columns


def test_read_compared_at_the_trained_position():
    bench = make_lane()
    figures = bench.read_figures(read_columns(bench, CODES["bit_offset"]))
    assert figures["read_errors"] == 0
    assert figures["compared"] == lane.BURST_BITS
    assert "read_eye_mv" not in figures
    for wrong in (CODES["bit_offset"] - 1, CODES["bit_offset"] + 1, CODES["bit_offset"] + 8):
        assert bench.read_figures(read_columns(bench, wrong))["read_errors"] > 10


def test_burst_found_where_it_lies():
    bench = make_lane()
    stream = np.ones(80, dtype=int)
    stream[21:21 + lane.BURST_BITS] = bench.bits[:59]
    assert bench.burst_positions(stream) == []
    stream = np.ones(96, dtype=int)
    stream[21:21 + lane.BURST_BITS] = bench.bits
    assert bench.burst_positions(stream) == [21]


def test_read_words_follow_the_latency():
    early, late = make_lane(read_latency=5, bit_offset=0), make_lane(read_latency=6, bit_offset=1)
    assert early.read_words().size == 4
    assert late.read_words().size == 5
    assert late.read_words()[0] - early.read_words()[0] == pytest.approx(lane.WORD)


def test_codes_file_is_checked(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(CODES))
    assert lane.read_codes(path) == CODES
    for broken in ({**CODES, "extra": 1}, {key: CODES[key] for key in list(CODES)[1:]}, {**CODES, "vref_code": 64},
                   {**CODES, "rd_phase": True}, {**CODES, "dqs_code": 1.5}, {**CODES, "read_latency": 2}):
        path.write_text(json.dumps(broken))
        with pytest.raises(SystemExit):
            lane.read_codes(path)
    path.write_text("{ not json")
    with pytest.raises(SystemExit):
        lane.read_codes(path)
    with pytest.raises(SystemExit):
        lane.read_codes(tmp_path / "missing.json")


def test_no_model_stage_is_a_plain_failure(monkeypatch):
    monkeypatch.setitem(sys.modules, "model_stage", None)
    with pytest.raises(SystemExit, match="no codes"):
        lane.model_stage_module()


class FakeStage:
    def __init__(self, result=None, error=None):
        self.result = result
        self.error = error
        self.calls = []

    def run(self, setup, lock=None, plots=None, wake=False):
        self.calls.append((setup, lock, plots))
        self.wake = wake
        if self.error:
            raise self.error
        return self.result


def stage_result(**changes):
    return {"codes": dict(CODES), "params": {}, "bring_up": {}, "figures": {"write_eye_mv": 150.0, "write_margin_ui": 0.4},
            "cpu_s": {"driver": 10.0, "channel": 5.5}, **changes}


def test_model_stage_runs_apart_and_its_codes_are_checked(tmp_path):
    setup = argparse.Namespace(vdd=0.7, folder=tmp_path, cpu={"dll_lock": 100.0})
    stage = FakeStage(stage_result())
    model = lane.run_model(setup, lock={"vctrl_end": 0.38}, plots="plots", module=stage)
    staged, lock, plots = stage.calls[0]
    assert staged.folder == tmp_path / "model" and staged.folder.is_dir()
    assert staged.cpu == {} and setup.cpu == {"dll_lock": 100.0} and setup.folder == tmp_path
    assert lock == {"vctrl_end": 0.38} and plots == "plots"
    assert model["codes"] == CODES
    assert model["cpu_total"] == pytest.approx(15.5)
    assert lane.model_lines(model, "model_") == ["model_write_eye_mv = 150", "model_write_margin_ui = 0.4",
                                                 "model_stage_driver_cpu_s = 10.0", "model_stage_channel_cpu_s = 5.5",
                                                 "model_stage_cpu_s = 15.5"]
    assert lane.run_model(setup, module=FakeStage(stage_result(cpu_s=42.0)))["cpu_total"] == 42.0
    figures = {"write_eye_mv": 150.0, "cpu_s": 20.0}
    model = lane.run_model(setup, module=FakeStage(stage_result(figures=figures)))
    assert model["cpu_total"] == 20.0
    assert lane.model_lines(model, "") == ["write_eye_mv = 150", "model_stage_driver_cpu_s = 10.0",
                                           "model_stage_channel_cpu_s = 5.5", "model_stage_cpu_s = 20.0"]


def test_model_stage_prints_nothing_among_the_figures(tmp_path, capsys):
    class Talking(FakeStage):
        def run(self, setup, lock=None, plots=None, wake=False):
            print("model_stage_cpu_s = 1.0")
            return super().run(setup, lock, plots, wake)

    lane.run_model(argparse.Namespace(vdd=0.7, folder=tmp_path, cpu={}), module=Talking(stage_result()))
    printed = capsys.readouterr()
    assert printed.out == "" and "model_stage_cpu_s" in printed.err


def test_model_stage_faults_stop_the_lane(tmp_path):
    setup = argparse.Namespace(vdd=0.7, folder=tmp_path, cpu={})
    broken = [stage_result(codes={**CODES, "dqs_code": 64}), stage_result(codes={**CODES, "rd_phase": None}),
              stage_result(figures={"write_margin_ui": 0.4}), stage_result(figures={"write_eye_mv": float("nan")}),
              {key: value for key, value in stage_result().items() if key != "codes"}]
    for result in broken:
        with pytest.raises(SystemExit):
            lane.run_model(setup, module=FakeStage(result))
    for error in (RuntimeError("ngspice failed"), measure.MeasureError("train_fail"), ValueError("bad set")):
        with pytest.raises(SystemExit, match="model stage failed"):
            lane.run_model(setup, module=FakeStage(error=error))


def test_eye_agreement():
    assert lane.eye_agreement(120.0, 150.0) == pytest.approx(20.0)
    assert lane.eye_agreement(180.0, 150.0) == pytest.approx(20.0)
    assert lane.eye_agreement(150.0, 120.0) == pytest.approx(25.0)
    assert lane.eye_agreement(150.0, 150.0) == 0
    with pytest.raises(measure.MeasureError):
        lane.eye_agreement(150.0, 0.0)
    with pytest.raises(measure.MeasureError):
        lane.eye_agreement(150.0, -20.0)


def test_model_stage_alone_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    stage = FakeStage(stage_result(figures={"write_eye_mv": 150.0, "write_margin_ui": 0.4, "cpu_s": 20.0}))
    monkeypatch.setattr(lane, "model_stage_module", lambda: stage)
    monkeypatch.setattr(lane.dll_lock, "lock", lambda setup: {"vctrl_end": 0.4, "bias_end": {}, "locked": True})
    monkeypatch.setattr(sys, "argv", ["lane.py", "--stage", "model", "--corner", "tt", "--dir", str(tmp_path)])
    lane.main()
    lines = capsys.readouterr().out.strip().split("\n")
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    assert {f"code_{name}" for name in CODES} <= set(names)
    assert "write_eye_mv = 150" in lines and "write_margin_ui = 0.4" in lines
    assert "model_stage_cpu_s = 20.0" in lines and "cpu_s = 20.0" in lines
    # the stage is handed the lane's lock while it is being made, and it is the lane's
    assert stage.calls[0][1].result()["vctrl_end"] == 0.4
    assert stage.wake is True


def test_lane_runs_its_halves_from_the_lock_made_beside_the_model_stage(tmp_path, monkeypatch):
    made = {"vctrl_end": 0.37, "bias_end": {"ip_cp": 0.41}, "locked": True, "error_end": 1e-12, "lock_cycles": 40}
    stage = FakeStage(stage_result())
    monkeypatch.setattr(lane, "model_stage_module", lambda: stage)
    monkeypatch.setattr(lane.dll_lock, "lock", lambda setup: made)
    monkeypatch.setattr(lane.Lane, "ladder_levels", lambda self: {"vref": 0.5, "vhalf": 0.35})
    starts = {}

    def deck(half):
        def build(self, vctrl, bias):
            starts[half] = (vctrl, bias)
            return "", []
        return build

    monkeypatch.setattr(lane.Lane, "write_deck", deck("write"))
    monkeypatch.setattr(lane.Lane, "read_deck", deck("read"))

    def halted(self, name, body, **options):
        raise RuntimeError(f"{name} not run here")

    monkeypatch.setattr(lane.bench_common.Setup, "run", halted)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--corner", "tt", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit, match="not run here"):
        lane.main()
    assert starts == {"write": (0.37, {"ip_cp": 0.41}), "read": (0.37, {"ip_cp": 0.41})}
    assert stage.wake is False
    assert json.loads((tmp_path / "lock.json").read_text())["vctrl_end"] == 0.37
    assert stage.calls[0][1].result() is made
