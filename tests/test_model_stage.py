import functools
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise  # noqa: E402
import dll_lock  # noqa: E402
import lane_common  # noqa: E402
import measure  # noqa: E402
import model_double  # noqa: E402
import model_stage  # noqa: E402
import serializer_bench  # noqa: E402
from model import timeline  # noqa: E402
from model.params import FIELDS, load_params  # noqa: E402

UI = timeline.UI
PS = 1e-12


@pytest.fixture(scope="module")
def base():
    return load_params(ROOT / "tests" / "cases" / "model_tt.json")


def found(**changes):
    """A bring-up result as the logic's bench returns it."""
    values = {"zq_pu": 56, "zq_pd": 57, "zq_fail": False, "vref_code": 39, "dqs_code": 48, "bit_offset": 22,
              "rd_phase": 0, "read_latency": 2, "train_fail": False, "locked": True, "ready": True, "timeouts": {},
              "trace": {"dqs": {"0": {"22": {"0": 32, "1": 0, "2": 0}, "23": {"0": 30, "1": 31, "2": 29}},
                                "1": {"14": {"0": 0, "1": 0, "2": 31}}}}}
    values.update(changes)
    return values


# codes

def test_lane_codes_move_whole_words_into_the_latency():
    codes = model_stage.lane_codes(found(bit_offset=22, read_latency=2))
    assert (codes["read_latency"], codes["bit_offset"]) == (6, 6)
    codes = model_stage.lane_codes(found(bit_offset=14, read_latency=2))
    assert (codes["read_latency"], codes["bit_offset"]) == (5, 14)
    codes = model_stage.lane_codes(found(bit_offset=31, read_latency=4))
    assert (codes["read_latency"], codes["bit_offset"]) == (8, 15)
    codes = model_stage.lane_codes(found(zq_pu=57, zq_pd=56, rd_phase=1))
    assert (codes["zq_pu"], codes["zq_pd"], codes["rd_phase"]) == (57, 56, 1)
    assert set(codes) == set(lane_common.CODE_LIMITS)


@pytest.mark.parametrize("change", [{"dqs_code": None}, {"bit_offset": True}, {"zq_pu": 56.5}])
def test_lane_codes_refuse_a_garbled_result(change):
    with pytest.raises(model_stage.ModelStageError, match=next(iter(change))):
        model_stage.lane_codes(found(**change))
    result = found()
    del result["read_latency"]
    with pytest.raises(model_stage.ModelStageError, match="read_latency"):
        model_stage.lane_codes(result)


def test_codes_are_checked_by_the_lane(tmp_path):
    codes = model_stage.lane_codes(found())
    assert lane_common.write_codes(codes, tmp_path / "codes.json") == codes
    assert json.loads((tmp_path / "codes.json").read_text()) == codes
    with pytest.raises(lane_common.CodesError, match="zq_pu"):
        lane_common.write_codes({**codes, "zq_pu": 128}, tmp_path / "codes.json")
    with pytest.raises(lane_common.CodesError, match="must hold exactly"):
        lane_common.write_codes({**codes, "spare": 1}, tmp_path / "codes.json")


# bring-up verdict

@pytest.mark.parametrize("change", [{"zq_fail": True}, {"train_fail": True}, {"locked": False}, {"ready": False},
                                    {"train_fail": None}])
def test_failed_bring_up_is_named(change):
    assert next(iter(change)) in model_stage.bring_up_failure(found(**change))


def test_good_bring_up_passes_through(monkeypatch, tmp_path, base):
    import logic.bench.bringup as bringup
    seen = {}

    def fake(params, folder, wakes=None):
        seen.update(folder=folder, wakes=wakes)
        return found()

    monkeypatch.setattr(bringup, "run_bringup", fake)
    result = model_stage.bring_up(base, tmp_path / "bring_up")
    assert result["dqs_code"] == 48 and model_stage.bring_up_failure(result) is None
    assert Path(seen["folder"]) == tmp_path / "bring_up" and seen["wakes"] is None
    model_stage.bring_up(base, tmp_path / "bring_up", model_stage.WAKES)
    assert seen["wakes"] == [{"idle_words": 500}, {"idle_words": 10000}]


# blocks through characterise, with the caller's lock

def fake_parts(base, calls):
    def part(prefix):
        def measure_part(setup):
            calls.append(prefix)
            return {name: base[name] for name in FIELDS if name.startswith(prefix)}
        return measure_part
    return {"slicer": part("slicer_"), "ladder": part("vref_"), "deserializer": part("deserializer_"),
            "driver": part("driver_pu"), "strobe": part("dqs_")}


def test_blocks_reuse_the_lock_and_take_band_1_from_base(monkeypatch, base):
    calls, locks = [], {}
    for name, function in fake_parts(base, calls).items():
        monkeypatch.setitem(characterise.PARTS, name, function)

    def dll_fields(setup, bands=(0, 1), lock=None):
        locks["dll"] = (lock, bands)
        values = {name: base[name][:1] if FIELDS[name][1] == 2 else base[name] for name in FIELDS if name.startswith("dll_")}
        return {**values, "dll_static_error_ps": [0.5], "cpu_s": 1.0}

    def serializer_fields(setup, lock=None):
        locks["serializer"] = lock
        return {name: base[name] for name in FIELDS if name.startswith("serializer_") or name == "driver_delay_ps"}

    monkeypatch.setattr(dll_lock, "model_parameters", dll_fields)
    monkeypatch.setattr(serializer_bench, "model_parameters", serializer_fields)
    setup = SimpleNamespace(corner="tt", vdd=0.7)
    lock = {"locked": True}
    params, costs = model_stage.measure_blocks(setup, base, lock)

    assert locks == {"dll": (lock, (0,)), "serializer": lock}
    assert params["dll_static_error_ps"] == [0.5, base["dll_static_error_ps"][1]]
    assert any("Band 1 taken from the base set" in line for line in params["source"])
    assert set(costs) == set(characterise.PARTS) and all(value >= 0 for value in costs.values())


def test_a_part_that_fails_fails_the_stage(monkeypatch, base):
    calls = []
    parts = fake_parts(base, calls)

    def broken(setup):
        raise characterise.CharacteriseError("the ladder run printed no vref")

    parts["ladder"] = broken
    for name, function in parts.items():
        monkeypatch.setitem(characterise.PARTS, name, function)
    with pytest.raises(characterise.CharacteriseError, match="no vref"):
        model_stage.measure_blocks(SimpleNamespace(corner="tt", vdd=0.7), base, {"locked": True})


# the DLL's fields from a given lock

def given_lock(period=1e-9):
    return {"locked": True, "period": period, "errors": np.linspace(-50e-12, 0, 20), "error_end": 0.7e-12,
            "vctrl_end": 0.41, "late_offset": 12e-12, "phase_errors": np.full(8, 0.3e-12), "ck0_offset": 300e-12}


def test_dll_fields_take_band_0_from_a_given_lock(monkeypatch):
    def no_lock(setup, band=0):
        if band == 0:
            raise AssertionError("band 0 locked again")
        return {**given_lock(2e-9), "error_end": 1.5e-12}

    monkeypatch.setattr(dll_lock, "lock", no_lock)
    monkeypatch.setattr(dll_lock, "delay_range", lambda setup, band: (600e-12 * (1 + band), 1500e-12 * (1 + band)))
    monkeypatch.setattr(dll_lock, "hold_droop", lambda setup, vctrl: (-2.0, 2e-12))
    monkeypatch.setattr(dll_lock, "wake_starts", lambda result: (0.3, 0.5, -1.7e-9))
    monkeypatch.setattr(dll_lock, "gain_figures", lambda result: {"median": 0.14})
    setup = SimpleNamespace(cpu={"dll_lock": 500.0, "dll_lock_band1": 300.0, "dll_range_band0": 10.0,
                                 "dll_range_band1": 11.0, "dll_hold": 2.0})
    fields = dll_lock.model_parameters(setup, bands=(0, 1), lock=given_lock())
    assert fields["dll_static_error_ps"] == pytest.approx([0.7, 1.5])
    assert fields["dll_late_offset_ps"] == pytest.approx(12.0)
    assert fields["cpu_s"] == pytest.approx(323.0)
    fields = dll_lock.model_parameters(setup, bands=(0,), lock=given_lock())
    assert fields["cpu_s"] == pytest.approx(12.0)


def test_dll_fields_refuse_a_lock_of_another_band_or_a_bare_one(monkeypatch):
    monkeypatch.setattr(dll_lock, "lock", lambda setup, band=0: pytest.fail("locked again"))
    with pytest.raises(measure.MeasureError, match="period"):
        dll_lock.model_parameters(SimpleNamespace(cpu={}), bands=(0,), lock=given_lock(2e-9))
    bare = {key: value for key, value in given_lock().items() if key != "late_offset"}
    with pytest.raises(measure.MeasureError, match="late_offset"):
        dll_lock.model_parameters(SimpleNamespace(cpu={}), bands=(0,), lock=bare)


# write figures

def synthetic_write(bits, low=0.4, high=0.7, edge=20e-12, swap=False):
    """DRAM pad waveforms: the pair parked, then toggling with each bit, DQ changing at each strobe
    crossing, all with linear edges."""
    bits = np.asarray(bits)
    first = 2e-9
    time = np.arange(0, first + (bits.size + 16) * UI, 1e-12)
    strobe = [0] * 8 + [1 - k % 2 for k in range(bits.size)] + [0] * 16
    starts = first - 8 * UI
    true = np.interp(time, *zip(*bit_points(strobe, starts, edge)), left=0.0)
    data = np.interp(time, *zip(*bit_points([0] * 8 + list(bits) + [1] * 16, starts, edge)), left=0.0)
    true = low + (high - low) * true
    complement = low + high - true
    dq = low + (high - low) * data
    if swap:
        true, complement = complement, true
    return {"time": time, "v(dq_far)": dq, "v(dqst_far)": true, "v(dqsc_far)": complement}


def bit_points(levels, start, edge):
    points = [(0.0, float(levels[0]))]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = start + index * UI
            points += [(centre - edge / 2, float(levels[index - 1])), (centre + edge / 2, float(levels[index]))]
    return points


def test_write_eye_has_the_known_height_and_margin():
    bits = measure.prbs6(64)
    figures, problems = model_stage.write_figures(synthetic_write(bits), bits)
    assert problems == []
    assert figures["write_eye_mv"] == pytest.approx(300.0, abs=2.0)
    assert figures["write_sample_mv"] == pytest.approx(300.0, abs=2.0)
    assert figures["write_errors"] == 0
    # 125 ps less about 14 sigma of 2 ps
    assert 0.7 < figures["write_margin_ui"] < 0.85
    small, _ = model_stage.write_figures(synthetic_write(bits, low=0.55), bits)
    assert small["write_eye_mv"] == pytest.approx(150.0, abs=2.0)


def test_a_write_with_no_edge_in_a_bit_keeps_its_eye_and_leaves_the_margin_out():
    bits = measure.prbs6(64)
    columns = synthetic_write(bits)
    # DQ held low through the first 0 to 1 after bit 10, so that rising edge never comes
    rise = next(k for k in range(10, 60) if bits[k - 1] == 0 and bits[k] == 1)
    first = 2e-9
    held = (columns["time"] > first + (rise - 1) * UI) & (columns["time"] < first + (rise + 1) * UI - 1e-12)
    columns["v(dq_far)"] = np.where(held, 0.4, columns["v(dq_far)"])
    figures, problems = model_stage.write_figures(columns, bits)
    assert "write_margin_ui" not in figures and len(problems) == 1 and "no write margin" in problems[0]
    assert figures["write_errors"] >= 1 and figures["write_eye_mv"] <= 0


def test_write_eye_refuses_a_swapped_pair_or_a_short_burst():
    bits = measure.prbs6(64)
    with pytest.raises(measure.MeasureError):
        model_stage.write_figures(synthetic_write(bits, swap=True), bits)
    with pytest.raises(measure.MeasureError, match="crosses"):
        model_stage.write_figures(synthetic_write(bits[:56]), bits)


def test_model_write_through_the_front_end(base):
    bits = measure.prbs6(64)
    codes = {"zq_pu": 56, "zq_pd": 56, "vref_code": 39, "dqs_code": 48, "rd_phase": 0}
    columns = model_stage.model_write(base, codes, bits, channel=model_double)
    figures, _ = model_stage.write_figures(columns, bits)
    assert figures["write_errors"] == 0
    assert 50.0 < figures["write_eye_mv"] < 350.0
    # a weaker pull-up and pull-down give a smaller eye
    weak, _ = model_stage.write_figures(model_stage.model_write(base, {**codes, "zq_pu": 20, "zq_pd": 20}, bits,
                                                                channel=model_double), bits)
    assert weak["write_eye_mv"] < figures["write_eye_mv"] - 10.0


def test_model_write_holds_dq_high_around_the_burst(base):
    bits = measure.prbs6(64)
    codes = {"zq_pu": 56, "zq_pd": 56, "vref_code": 39, "dqs_code": 48, "rd_phase": 0}
    steps = model_stage.steps_of_write(codes, bits)
    inside = [step["tx_byte"] for step in steps if step["dqst_byte"]]
    assert inside == [sum(int(bits[8 * byte + i]) << i for i in range(8)) for byte in range(8)]
    assert {step["tx_byte"] for step in steps if not step["dqst_byte"]} == {0xFF}
    columns = model_stage.model_write(base, codes, bits, channel=model_double)
    # the stand-in channel loses a tenth of each wave, so the ends sit near the high level, well above the middle
    low = base["vddq_v"] * base["driver_pd_ohm"][56] / (base["driver_pd_ohm"][56] + 48.0)
    for value in (columns["v(dq_far)"][0], columns["v(dq_far)"][-1]):
        assert value > (base["vddq_v"] + low) / 2 + 0.05


def test_model_write_refuses_a_dll_off_lock(base):
    params = {**base, "dll_loop_gain": [0.001, 0.001]}
    with pytest.raises(model_stage.ModelStageError, match="off lock"):
        model_stage.model_write(params, {"zq_pu": 56, "zq_pd": 56, "vref_code": 39, "dqs_code": 48, "rd_phase": 0},
                                measure.prbs6(64), channel=model_double)


# plots and the whole stage

def test_training_plot(tmp_path):
    path = model_stage.plot_training(found()["trace"], "tt", tmp_path, (0, 22))
    assert path.name == "training_tt.png" and path.stat().st_size > 1000
    with pytest.raises(model_stage.ModelStageError, match="delay search"):
        model_stage.plot_training({"vref": {}}, "tt", tmp_path)


def fake_stage(monkeypatch, base, result, blocks=None):
    import logic.bench.bringup as bringup
    asked = {}

    def run_bringup(params, folder, wakes=None):
        asked["wakes"] = wakes
        return result

    def measured(setup, base_set, lock, costs=None):
        if costs is not None:
            costs["slicer"] = 1.0
        return dict(base, source=["fake"]), costs

    monkeypatch.setattr(model_stage, "measure_blocks", blocks or measured)
    monkeypatch.setattr(bringup, "run_bringup", run_bringup)
    monkeypatch.setattr(model_stage, "model_write", functools.partial(model_stage.model_write, channel=model_double))
    return asked


def test_run_returns_codes_figures_and_costs(monkeypatch, tmp_path, base):
    asked = fake_stage(monkeypatch, base, found())
    setup = SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path)
    stage = model_stage.run(setup, lock={"locked": True}, plots=tmp_path / "plots", wakes=False)
    assert asked["wakes"] is None
    assert stage["codes"] == {"zq_pu": 56, "zq_pd": 57, "vref_code": 39, "dqs_code": 48, "rd_phase": 0,
                              "bit_offset": 6, "read_latency": 6}
    assert lane_common.read_codes(tmp_path / "codes.json") == stage["codes"]
    assert load_params(tmp_path / "params.json")["source"][-1].startswith("Base set for tt")
    assert set(stage["figures"]) == {"write_eye_mv", "write_sample_mv", "write_errors", "write_margin_ui"}
    assert stage["failed"] == []
    assert set(stage["cpu_s"]) == {"slicer", "bring_up", "write"}
    assert (tmp_path / "plots" / "training_tt.png").exists()


@pytest.mark.parametrize("change", [{"train_fail": True}, {"zq_fail": True}, {"ready": False}])
def test_a_failed_bring_up_gives_no_codes_and_no_write(monkeypatch, tmp_path, base, change):
    fake_stage(monkeypatch, base, found(**change))
    setup = SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path)
    stage = model_stage.run(setup, lock={"locked": True})
    assert stage["codes"] is None and stage["figures"] == {}
    assert len(stage["failed"]) == 1 and next(iter(change)) in stage["failed"][0]
    assert stage["params"] is not None and "write" not in stage["cpu_s"] and "bring_up" in stage["cpu_s"]
    assert not (tmp_path / "codes.json").exists()


def test_an_unlocked_dll_gives_no_model(monkeypatch, tmp_path, base):
    fake_stage(monkeypatch, base, found())
    setup = SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path)
    stage = model_stage.run(setup, lock={"locked": False})
    assert stage["codes"] is None and stage["params"] is None and stage["figures"] == {}
    assert "did not lock" in stage["failed"][0]


def test_blocks_that_find_nothing_give_no_model_and_a_failed_run_raises(monkeypatch, tmp_path, base):
    def no_range(setup, base_set, lock, costs=None):
        costs.update(strobe=250.0, dll=40.0)
        raise characterise.CharacteriseError("ck8 never rose")

    fake_stage(monkeypatch, base, found(), blocks=no_range)
    setup = SimpleNamespace(corner="ss", vdd=0.665, folder=tmp_path)
    stage = model_stage.run(setup, lock={"locked": True})
    assert stage["codes"] is None and stage["params"] is None
    assert stage["failed"] == ["the blocks: ck8 never rose"]
    assert stage["cpu_s"] == {"strobe": 250.0, "dll": 40.0}

    def crashed(setup, base_set, lock, costs=None):
        raise RuntimeError("ngspice failed on dll_range_band0.sp: timestep too small")

    fake_stage(monkeypatch, base, found(), blocks=crashed)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        model_stage.run(setup, lock={"locked": True})


def test_a_failed_logic_simulation_raises(monkeypatch, tmp_path, base):
    import logic.bench.bringup as bringup
    from logic.bench import simulate
    fake_stage(monkeypatch, base, found())

    def broken(params, folder, wakes=None):
        raise simulate.SimulationError("the logic's bring-up did not finish")

    monkeypatch.setattr(bringup, "run_bringup", broken)
    with pytest.raises(RuntimeError, match="did not finish"):
        model_stage.run(SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path), lock={"locked": True})


def test_a_model_dll_off_lock_leaves_the_write_out(monkeypatch, tmp_path, base):
    fake_stage(monkeypatch, {**base, "dll_loop_gain": [0.001, 0.001]}, found(wakes=[]))
    stage = model_stage.run(SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path), lock={"locked": True}, wakes=False)
    assert stage["codes"] is not None and "write_eye_mv" not in stage["figures"]
    assert any("off lock" in line for line in stage["failed"])


def test_base_sets():
    assert model_stage.base_file("ff_hot").name == "model_ff.json"
    assert model_stage.base_file("ss").name == "model_ss.json"
    with pytest.raises(model_stage.ModelStageError, match="nokit"):
        model_stage.base_file("nokit")
    stage = model_stage.run(SimpleNamespace(corner="nokit", vdd=0.7, folder=Path("unused")), lock={"locked": True})
    assert stage["codes"] is None and "nokit" in stage["failed"][0]


def test_ff_hot_runs_on_the_ff_base_and_says_so(monkeypatch, tmp_path):
    ff = load_params(ROOT / "tests" / "cases" / "model_ff.json")
    seen = {}

    def blocks(setup, base_set, lock, costs=None):
        seen["corner"] = base_set["corner"]
        return dict(base_set, source=["fake"]), costs

    fake_stage(monkeypatch, ff, found(), blocks=blocks)
    model_stage.run(SimpleNamespace(corner="ff_hot", vdd=0.735, folder=tmp_path), lock={"locked": True})
    assert seen["corner"] == "ff"
    assert "model_ff.json" in load_params(tmp_path / "params.json")["source"][-1]
    assert "ff_hot has no base set of its own" in load_params(tmp_path / "params.json")["source"][-1]


def test_run_takes_a_lock_that_is_still_being_made(monkeypatch, tmp_path, base):
    from concurrent.futures import Future
    seen = []

    def blocks(setup, base_set, lock, costs=None):
        seen.append(characterise.lock_value(lock))
        costs["dll"] = 2.0
        return dict(base, source=["fake"]), costs

    fake_stage(monkeypatch, base, found(), blocks=blocks)
    setup = SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path, jobs=2)
    made = Future()
    made.set_result({"locked": True})
    stage = model_stage.run(setup, lock=made)
    assert seen == [{"locked": True}] and "dll_lock" not in stage["cpu_s"]


@pytest.mark.parametrize("jobs", [1, 2])
def test_run_makes_its_own_lock_and_counts_it_first(monkeypatch, tmp_path, base, jobs):
    fake_stage(monkeypatch, base, found(wakes=[]))
    monkeypatch.setattr(dll_lock, "lock", lambda setup: {"locked": True})
    setup = SimpleNamespace(corner="tt", vdd=0.7, folder=tmp_path, jobs=jobs)
    stage = model_stage.run(setup, wakes=False)
    assert list(stage["cpu_s"]) == ["dll_lock", "slicer", "bring_up", "write"]
    monkeypatch.setattr(dll_lock, "lock", lambda setup: {"locked": False})
    stage = model_stage.run(setup)
    assert stage["codes"] is None and any("did not lock" in line for line in stage["failed"])


def test_the_stage_alone_exits_non_zero_only_on_a_failed_simulation(tmp_path, monkeypatch, capsys):
    stage = {"codes": None, "params": None, "bring_up": None, "figures": {}, "cpu_s": {"strobe": 250.0},
             "failed": ["the blocks: ck8 never rose"]}
    monkeypatch.setattr(model_stage, "run", lambda setup, plots=None, wakes=True: stage)
    monkeypatch.setattr(sys, "argv", ["model_stage.py", "--corner", "tt", "--dir", str(tmp_path)])
    model_stage.main()
    printed = capsys.readouterr()
    assert printed.out.split("\n")[:2] == ["model_stage_strobe_cpu_s = 250.0", "model_stage_cpu_s = 250.0"]
    assert "ck8 never rose" in printed.err

    def crashed(setup, plots=None, wakes=True):
        raise RuntimeError("ngspice failed on strobe_pads.sp")

    monkeypatch.setattr(model_stage, "run", crashed)
    with pytest.raises(SystemExit, match="ngspice failed") as stopped:
        model_stage.main()
    assert stopped.value.code
