import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import lane_common  # noqa: E402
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
    assert lane_common.read_codes(path) == CODES
    for broken in ({**CODES, "extra": 1}, {key: CODES[key] for key in list(CODES)[1:]}, {**CODES, "vref_code": 64},
                   {**CODES, "rd_phase": True}, {**CODES, "dqs_code": 1.5}, {**CODES, "read_latency": 2}):
        path.write_text(json.dumps(broken))
        with pytest.raises(lane_common.CodesError):
            lane_common.read_codes(path)
        with pytest.raises(SystemExit):
            lane.codes_from_file(path)
    path.write_text("{ not json")
    with pytest.raises(lane_common.CodesError):
        lane_common.read_codes(path)
    with pytest.raises(lane_common.CodesError):
        lane_common.read_codes(tmp_path / "missing.json")


def test_the_model_stage_sits_below_the_lane():
    script = "import sys; import model_stage; print('lane' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT / "benches", capture_output=True, text=True,
                          check=True)
    assert done.stdout.strip() == "False"
    assert lane.model_stage is sys.modules["model_stage"]


def test_eye_agreement():
    assert lane.eye_agreement(120.0, 150.0) == pytest.approx(20.0)
    assert lane.eye_agreement(180.0, 150.0) == pytest.approx(20.0)
    assert lane.eye_agreement(150.0, 120.0) == pytest.approx(25.0)
    assert lane.eye_agreement(150.0, 150.0) == 0
    with pytest.raises(measure.MeasureError):
        lane.eye_agreement(150.0, 0.0)
    with pytest.raises(measure.MeasureError):
        lane.eye_agreement(150.0, -20.0)


# the model stage inside the lane

MODEL_FIGURES = {"write_eye_mv": 150.0, "write_sample_mv": 148.0, "write_errors": 0, "write_margin_ui": 0.55,
                 "idle_ns": 1000.0, "wake_errors": 0, "wake_read_errors": 0, "wake_word_clocks": 6,
                 "wake_phase_error_ps": 0.04, "wake_codes_kept": 1, "wake_relocked": 0,
                 "long_idle_ns": 20000.0, "long_wake_errors": 0, "long_wake_read_errors": 0,
                 "long_wake_word_clocks": 104, "long_wake_phase_error_ps": 0.02, "long_wake_codes_kept": 1,
                 "long_wake_relocked": 1}
STAGE_CPU = {"strobe": 250.0, "dll": 40.0, "bring_up": 15.0, "wake": 8.0, "write": 2.0}
LOCK = {"vctrl_end": 0.37, "bias_end": {"ip_cp": 0.41}, "locked": True, "within_window": True, "error_end": 0.8e-12,
        "lock_cycles": 40}


def stage_result(**changes):
    return {"codes": dict(CODES), "params": {}, "bring_up": {}, "figures": dict(MODEL_FIGURES),
            "cpu_s": dict(STAGE_CPU), "failed": [], **changes}


class Stage:
    """model_stage.run as the lane calls it."""

    def __init__(self, result=None, error=None):
        self.result = result
        self.error = error
        self.calls = []

    def __call__(self, setup, lock=None, plots=None):
        self.calls.append((setup, lock, plots))
        print("model_stage_cpu_s = 1.0")
        if self.error:
            raise self.error
        return self.result


def test_model_stage_runs_apart_and_its_figures_are_checked(tmp_path, monkeypatch, capsys):
    setup = argparse.Namespace(vdd=0.7, folder=tmp_path, cpu={"dll_lock": 100.0})
    stage = Stage(stage_result())
    monkeypatch.setattr(lane.model_stage, "run", stage)
    model = lane.run_model(setup, lock={"vctrl_end": 0.38}, plots="plots")
    staged, lock, plots = stage.calls[0]
    assert staged.folder == tmp_path / "model" and staged.folder.is_dir()
    assert staged.cpu == {} and setup.cpu == {"dll_lock": 100.0} and setup.folder == tmp_path
    assert lock == {"vctrl_end": 0.38} and plots == "plots"
    assert model["codes"] == CODES and model["failed"] == []
    assert model["cpu_total"] == pytest.approx(315.0)
    # the stage's own printing goes to stderr, away from the bench's figures
    printed = capsys.readouterr()
    assert printed.out == "" and "model_stage_cpu_s" in printed.err
    lines = lane.model_lines(model)
    assert "model_write_margin_ui = 0.55" in lines and "model_wake_word_clocks = 6" in lines
    assert "model_long_idle_ns = 20000" in lines and "model_stage_wake_cpu_s = 8.0" in lines
    assert lines[-1] == "model_stage_cpu_s = 315.0"


def test_model_stage_faults_leave_their_figures_out(tmp_path, monkeypatch):
    setup = argparse.Namespace(vdd=0.7, folder=tmp_path, cpu={})
    for result, kept in ((stage_result(codes={**CODES, "dqs_code": 64}), None),
                         (stage_result(codes={**CODES, "rd_phase": None}), None),
                         (stage_result(figures={**MODEL_FIGURES, "write_eye_mv": float("nan")}), CODES),
                         (stage_result(figures={**MODEL_FIGURES, "wake_errors": None}), CODES)):
        monkeypatch.setattr(lane.model_stage, "run", Stage(result))
        model = lane.run_model(setup)
        assert model["codes"] == kept and len(model["failed"]) == 1
        assert all(lane_common.is_figure(value) for value in model["figures"].values())
    monkeypatch.setattr(lane.model_stage, "run", Stage(error=measure.MeasureError("train_fail")))
    model = lane.run_model(setup)
    assert model["codes"] is None and "train_fail" in model["failed"][0]
    monkeypatch.setattr(lane.model_stage, "run", Stage(error=RuntimeError("ngspice failed on slicer_offset.sp")))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        lane.run_model(setup)


def fake_lane(monkeypatch, tmp_path, result=None, error=None, write=None, crash=None):
    """lane.main on a stage and on halves that simulate nothing: each half's waveforms come from
    write_columns and read_columns, and crash names a half whose ngspice run fails."""
    stage = Stage(result or stage_result(), error)
    monkeypatch.setattr(lane.model_stage, "run", stage)
    monkeypatch.setattr(lane.dll_lock, "lock", lambda setup: dict(LOCK))
    monkeypatch.setattr(lane.Lane, "ladder_levels", lambda self: {"vref": 0.5, "vhalf": 0.35})
    built = {}

    def deck(half):
        def build(self, vctrl, bias):
            built[half] = (self, vctrl, bias)
            return f"* {half}", [half]
        return build

    monkeypatch.setattr(lane.Lane, "write_deck", deck("write"))
    monkeypatch.setattr(lane.Lane, "read_deck", deck("read"))

    def run(self, name, body, **options):
        if name == crash:
            raise RuntimeError(f"ngspice failed on {name}.sp: timestep too small")
        self.cpu[name] = 600.0
        return ""

    def columns(path, names):
        bench = built[names[0]][0]
        if names[0] == "write":
            return write(bench) if write else write_columns(bench)
        return read_columns(bench, bench.codes["bit_offset"])

    monkeypatch.setattr(lane.bench_common.Setup, "run", run)
    monkeypatch.setattr(lane.bench_common, "read_columns", columns)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--corner", "tt", "--dir", str(tmp_path)])
    return stage, built


def printed_figures(text):
    figures = {}
    for line in text.strip().split("\n"):
        name, value = line.split(" = ")
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


def test_lane_prints_every_row_of_its_own_and_the_model_s(tmp_path, monkeypatch, capsys):
    stage, built = fake_lane(monkeypatch, tmp_path)
    lane.main()
    figures = printed_figures(capsys.readouterr().out)
    rows = tomllib.loads((ROOT / "signoff" / "bagsel.limits.toml").read_text())["spec"]
    wanted = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("lane.")}
    assert wanted and wanted <= set(figures)
    assert {"model_wake_errors", "model_wake_read_errors", "model_wake_word_clocks", "model_idle_ns",
            "model_write_margin_ui", "model_wake_phase_error_ps"} <= wanted | set(figures)
    assert figures["model_idle_ns"] == 1000 and figures["model_wake_word_clocks"] == 6
    assert figures["model_long_wake_word_clocks"] == 104 and figures["model_long_idle_ns"] == 20000
    assert figures["write_errors"] == 0 and figures["read_errors"] == 0 and figures["bits_compared"] == 128
    assert figures["write_eye_mv"] == pytest.approx(350, abs=5)
    assert figures["eye_agreement_pct"] == pytest.approx(100 * (350 - 150) / 350, abs=1.5)
    assert figures["bench_cpu_s"] == pytest.approx(figures["lane_cpu_s"] + figures["model_stage_cpu_s"])
    assert figures["lane_cpu_s"] == pytest.approx(1200.0)
    # the halves start from the lock made beside the model stage, which the stage was handed
    assert {half: entry[1:] for half, entry in built.items()} == {"write": (0.37, {"ip_cp": 0.41}),
                                                                  "read": (0.37, {"ip_cp": 0.41})}
    assert stage.calls[0][1].result()["vctrl_end"] == 0.37
    assert json.loads((tmp_path / "lock.json").read_text())["vctrl_end"] == 0.37


def test_a_failed_wake_leaves_its_figures_out_and_the_lane_runs(tmp_path, monkeypatch, capsys):
    short = {name: value for name, value in MODEL_FIGURES.items() if name.startswith(("write", "long_")) is False}
    figures = {name: value for name, value in MODEL_FIGURES.items() if name not in short}
    fake_lane(monkeypatch, tmp_path, stage_result(figures=figures,
                                                  failed=["the wake after 500 idle word clocks did not finish"]))
    lane.main()
    printed = capsys.readouterr()
    found = printed_figures(printed.out)
    assert not {f"model_{name}" for name in short} & set(found)
    assert found["model_write_margin_ui"] == 0.55 and found["write_errors"] == 0 and "eye_agreement_pct" in found
    assert "500 idle word clocks did not finish" in printed.err


@pytest.mark.parametrize("reason", [
    "the logic's bring-up on the model ended with train_fail = True (timeouts {})",
    # the wide-wire lane at ss: the line passes no clock at vctrl = 0, so its range can't be read
    "the blocks: ck8 never rose",
    "the blocks: the DLL did not lock at ss, so the blocks behind it can't be measured"])
def test_a_model_stage_with_no_codes_prints_what_it_has_and_runs_no_lane(tmp_path, monkeypatch, capsys, reason):
    _, built = fake_lane(monkeypatch, tmp_path, stage_result(
        codes=None, figures={}, cpu_s={"strobe": 250.0, "bring_up": 15.0}, failed=[reason]))
    lane.main()
    printed = capsys.readouterr()
    found = printed_figures(printed.out)
    assert built == {}
    assert not {"write_errors", "read_errors", "write_eye_mv", "eye_agreement_pct"} & set(found)
    assert found["dll_locked"] == 1 and found["model_stage_bring_up_cpu_s"] == 15.0
    assert found["bench_cpu_s"] == pytest.approx(265.0)
    assert reason in printed.err and "transistor lane was not run" in printed.err


def test_a_closed_eye_leaves_the_agreement_out(tmp_path, monkeypatch, capsys):
    fake_lane(monkeypatch, tmp_path, write=lambda bench: write_columns(bench, data=np.roll(bench.bits, 1)))
    lane.main()
    printed = capsys.readouterr()
    found = printed_figures(printed.out)
    assert found["write_eye_mv"] <= 0 and found["write_errors"] > 20
    assert "eye_agreement_pct" not in found and "no eye agreement" in printed.err
    assert found["read_errors"] == 0 and found["model_wake_errors"] == 0


def test_a_write_that_finds_no_strobe_leaves_the_write_out(tmp_path, monkeypatch, capsys):
    fake_lane(monkeypatch, tmp_path, write=lambda bench: write_columns(bench, park=6))
    lane.main()
    printed = capsys.readouterr()
    found = printed_figures(printed.out)
    assert not {"write_errors", "write_eye_mv", "eye_agreement_pct", "write_energy_pj"} & set(found)
    assert found["read_errors"] == 0 and found["bits_compared"] == 64
    assert "no write figures" in printed.err


@pytest.mark.parametrize("half", ["write", "read"])
def test_a_failed_ngspice_run_of_a_half_exits_non_zero(tmp_path, monkeypatch, capsys, half):
    fake_lane(monkeypatch, tmp_path, crash=half)
    with pytest.raises(SystemExit) as stopped:
        lane.main()
    assert stopped.value.code and "ngspice failed" in str(stopped.value.code)
    found = printed_figures(capsys.readouterr().out)
    other = "read" if half == "write" else "write"
    assert f"{other}_errors" in found and f"{half}_errors" not in found


def test_a_failed_simulation_in_the_model_stage_exits_non_zero(tmp_path, monkeypatch):
    _, built = fake_lane(monkeypatch, tmp_path, error=RuntimeError("ngspice failed on strobe_codes_0.sp"))
    with pytest.raises(SystemExit, match="ngspice failed") as stopped:
        lane.main()
    assert stopped.value.code and built == {}


def test_the_model_stage_alone_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    _, built = fake_lane(monkeypatch, tmp_path)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--stage", "model", "--corner", "tt", "--dir", str(tmp_path)])
    lane.main()
    found = printed_figures(capsys.readouterr().out)
    assert built == {}
    assert {f"code_{name}" for name in CODES} <= set(found)
    assert found["model_write_eye_mv"] == 150 and found["model_wake_errors"] == 0
    assert found["model_stage_cpu_s"] == 315.0


def deck_lane(signoff=False):
    setup = argparse.Namespace(vdd=0.7, signoff=signoff, is_behavioural=lambda block: False)
    bench = lane.Lane(setup, dict(CODES))
    bench.ladder = {"vref": 0.5, "vhalf": 0.35}
    return bench


def instances(text):
    """{instance: (nodes, subcircuit)} of a deck's x lines, parameters left out."""
    found = {}
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].startswith("x"):
            found[words[0]] = (words[1:-1], words[-1])
    return found


def gate_fins(text, node):
    """Fins of every fet in text whose gate is node, by kind."""
    fins = {"nfet": 0, "pfet": 0}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and words[5] in fins and words[2] == node:
            fins[words[5]] += int(line.split("nfin=")[1].split()[0])
    return fins


def subcircuit(path, name):
    text = (ROOT / path).read_text()
    return text[text.index(f".subckt {name} "):text.index(f".ends {name}")]


@pytest.fixture
def decks():
    bench = deck_lane()
    return {"write": bench.write_deck(0.39, {"ip_cp": 0.42})[0], "read": bench.read_deck(0.39, {"ip_cp": 0.42})[0]}


def test_each_half_holds_only_the_blocks_it_exercises(decks):
    blocks = {half: {kind for _, kind in instances(text).values()} for half, text in decks.items()}
    common = {"clock_gate", "bias", "dll_line", "dll_pd", "dll_cp", "driver", "channel_dq", "channel_dqs", "dram_pin"}
    read_path = {"dqs_receiver", "dqs_delay", "slicer", "deserializer", "vref_ladder", "gearbox_read"}
    assert blocks["write"] - {"nfet", "pfet"} == common | {"gearbox_write", "serializer"}
    assert blocks["read"] - {"nfet", "pfet"} == common | read_path
    for half, text in decks.items():
        assert ".include" in text and "gearbox " not in text
        assert ("vref" in text.split(".ic")[-1]) == (half == "read")
        assert ("vddq_misc" in text) == (half == "read")


def test_the_enabled_clock_gate_feeds_the_line_and_the_gearbox(decks):
    for half, text in decks.items():
        found = instances(text)
        assert found["xgate"] == (["ser_clk", "clk_en", "gclk", "vdd_dll", "0"], "clock_gate")
        assert found["xline"][0][0] == "gclk"
        assert "vclken0 clk_en_src 0 0.7" in text
    assert instances(decks["write"])["xgear"][0][0] == "gclk"
    assert instances(decks["read"])["xgear"][0][0] == "word_clk"


def test_pad_loads_are_the_read_path_s_input_devices(decks):
    receiver = subcircuit("circuits/dqs_receiver.sp", "dqs_receiver")
    slicer = subcircuit("circuits/slicer.sp", "slicer")
    write = decks["write"]
    assert gate_fins(write, "dqst_pad") == gate_fins(receiver, "dqs_t") != {"nfet": 0, "pfet": 0}
    assert gate_fins(write, "dqsc_pad") == gate_fins(receiver, "dqs_c")
    # both slicers take dq_pad on their inp
    assert gate_fins(write, "dq_pad") == {kind: 2 * fins for kind, fins in gate_fins(slicer, "inp").items()}
    assert gate_fins(write, "dq_pad")["nfet"] == 40
    assert gate_fins(decks["read"], "dq_pad") == {"nfet": 0, "pfet": 0}


def test_phase_loads_are_the_serializers_phase_inputs(decks):
    phase = subcircuit("circuits/serializer.sp", "serializer_phase")
    each = gate_fins(phase, "ck")
    assert each == {"nfet": 3, "pfet": 3}
    read, write = decks["read"], decks["write"]
    deserializer = {"nfet": 2, "pfet": 2}
    for index in range(8):
        select = deserializer if index in (0, 4) else {"nfet": 0, "pfet": 0}
        assert gate_fins(read, f"ck{index}") == {kind: 3 * fins for kind, fins in each.items()}
        assert gate_fins(write, f"ck{index}") == select


def clock_pins(path, clock):
    """Kit flops in a leaf netlist with clock on their CLK pin (the pin after VSS and VDD)."""
    lines = (ROOT / path).read_text().split("\n")
    return sum(1 for line in lines if line.startswith("x") and "DFF" in line.split()[-1] and line.split()[3] == clock)


def test_left_out_flops_match_the_built_leaves():
    assert clock_pins("build/gearbox/gearbox_read.sp", "word_clk") == lane.READ_WORD_CLOCKS
    assert clock_pins("build/gearbox/gearbox_write.sp", "ser_clk") == lane.WRITE_SER_CLOCKS
    assert clock_pins("build/gearbox/gearbox_write.sp", "word_clk") == lane.WRITE_WORD_CLOCKS
    with pytest.raises(FileNotFoundError):
        clock_pins("build/gearbox/gearbox_none.sp", "word_clk")


def test_leaves_come_from_the_build_or_the_signoff_netlist(tmp_path, monkeypatch):
    assert lane.leaf_includes(argparse.Namespace(signoff=True)) == []
    design = argparse.Namespace(signoff=False, is_behavioural=lambda block: False)
    included = lane.leaf_includes(design)
    assert [line.split("/")[-1] for line in included] == ['gearbox_write.sp"', 'gearbox_read.sp"', 'clock_gate.sp"']
    bring_up = lane.leaf_includes(argparse.Namespace(signoff=False, is_behavioural=lambda block: block == "gearbox"))
    assert all("behavioural" in line for line in bring_up[:2])
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="make gearbox"):
        lane.leaf_includes(design)
