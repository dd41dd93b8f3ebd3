import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_deck  # noqa: E402
import slicer_bench as bench  # noqa: E402

VDD = 0.7
CORNER = "tt"
# a short search for the runs here: a 0.16 mV bracket over +-10.24 mV
SHORT_SPAN = 10.24e-3
SHORT_STEPS = 7
PLANTED = 6e-3


def signoff_netlist():
    """The slicer as signoff writes it: the device wrappers, then the cell, with no comments."""
    lines = ["* slicer"]
    for name in ("devices.sp", "slicer.sp"):
        for line in (ROOT / "circuits" / name).read_text().split("\n"):
            line = line.split("$")[0].rstrip()
            if line and not line.startswith("*") and not line.lower().startswith(".include"):
                lines.append(line)
    return "\n".join(lines) + "\n"


def bisection_log(after_high, after_low, span=bench.SPAN, steps=bench.STEPS, vdd=VDD):
    """The echo lines of a run on an ideal slicer with the given thresholds."""
    preset = span + bench.PRESET_MARGIN
    brackets = {"high": [-span, span], "low": [-span, span]}
    thresholds = {"high": after_high, "low": after_low}
    lines, previous = [], None
    roles = bench.schedule(steps)
    for index, (role, pause) in enumerate(zip(roles, bench.pause_times(len(roles)))):
        if role == "preset_high":
            value = preset
        elif role == "preset_low":
            value = -preset
        else:
            value = sum(brackets[role]) / 2
        if role in thresholds:
            decided = value > thresholds[role]
            brackets[role][1 if decided else 0] = value
        else:
            decided = value > 0
        previous = decided
        lines += [f"input {index} {value:.6g}", f"decision {index} {vdd if previous else 0.001:.6g} {pause:.10g}"]
    return "\n".join(lines) + "\n"


# worst of the seeds

@pytest.mark.parametrize("offsets, seed", [
    ({1: 3e-3, 2: -5e-3}, 2),
    ({1: -5e-3, 2: 3e-3}, 1),
    ({1: 5e-3, 2: -3e-3}, 1),
    ({1: -3e-3, 2: 5e-3}, 2),
    ({4: 1e-3, 7: 9e-3, 9: -8.9e-3}, 7),
    ({4: 1e-3, 7: -9e-3, 9: 8.9e-3}, 7),
])
def test_worst_is_largest_magnitude_with_its_sign(offsets, seed):
    assert bench.worst(offsets) == (seed, offsets[seed])


def test_worst_of_nothing_fails():
    with pytest.raises(bench.SlicerBenchError):
        bench.worst({})


# thresholds from the decisions

@pytest.mark.parametrize("after_high, after_low", [(2.63e-3, 2.41e-3), (-7.9e-3, -7.7e-3), (0.05e-3, -0.05e-3)])
def test_parse_finds_both_thresholds(after_high, after_low):
    found = bench.parse(bisection_log(after_high, after_low), VDD)
    assert found["high"] == pytest.approx(after_high, abs=bench.RESOLUTION / 2)
    assert found["low"] == pytest.approx(after_low, abs=bench.RESOLUTION / 2)


def test_parse_fails_on_a_missing_decision():
    log = bisection_log(3e-3, 3e-3)
    with pytest.raises(bench.SlicerBenchError, match="no input or decision"):
        bench.parse(re.sub(r"(?m)^decision 17 .*\n", "", log), VDD)


def test_parse_fails_on_a_garbled_decision():
    log = bisection_log(3e-3, 3e-3)
    with pytest.raises(bench.SlicerBenchError):
        bench.parse(re.sub(r"(?m)^decision 17 .*$", "decision 17 nan", log), VDD)


def test_parse_fails_on_an_empty_log():
    with pytest.raises(bench.SlicerBenchError):
        bench.parse("", VDD)


def test_parse_fails_on_an_output_between_the_rails():
    log = bisection_log(3e-3, 3e-3)
    with pytest.raises(bench.SlicerBenchError, match="between the rails"):
        bench.parse(re.sub(r"(?m)^decision 5 \S+", f"decision 5 {VDD / 2}", log), VDD)


def test_parse_fails_on_a_decision_read_at_the_wrong_time():
    log = bisection_log(3e-3, 3e-3)
    late = bench.pause_times(10)[9] + 20e-12
    with pytest.raises(bench.SlicerBenchError, match="read at"):
        bench.parse(re.sub(r"(?m)^(decision 9 \S+) \S+$", rf"\g<1> {late:.10g}", log), VDD)


def test_offset_beyond_the_search_fails():
    with pytest.raises(bench.SlicerBenchError, match="beyond the search"):
        bench.parse(bisection_log(50e-3, 50e-3), VDD)


def test_a_wrong_preset_fails():
    log = bisection_log(3e-3, 3e-3)
    with pytest.raises(bench.SlicerBenchError, match="wrong way"):
        bench.parse(re.sub(r"(?m)^decision 2 \S+", f"decision 2 {VDD}", log), VDD)


def test_bracket():
    trials = [(0.0, True), (-2e-3, False), (-1e-3, True), (-1.5e-3, False), (-1.25e-3, False), (-1.125e-3, True)]
    assert bench.bracket(trials) == pytest.approx(-1.1875e-3)
    with pytest.raises(bench.SlicerBenchError, match="decided 0"):
        bench.bracket([(1e-3, False), (0.9e-3, True), (0.95e-3, True)])
    with pytest.raises(bench.SlicerBenchError, match="bracket"):
        bench.bracket([(0.0, False), (1e-3, True)])
    with pytest.raises(bench.SlicerBenchError, match="both ways"):
        bench.bracket([(0.0, True), (-1e-3, True)])


def test_search_resolution():
    assert 2 * bench.SPAN / 2 ** bench.STEPS <= bench.RESOLUTION
    assert 2 * SHORT_SPAN / 2 ** SHORT_STEPS <= bench.RESOLUTION


# mismatch on every device

def test_every_device_gets_its_own_draw():
    netlist = bench.inline(ROOT / "circuits" / "slicer.sp")
    devices = bench.slicer_devices(netlist)
    instances = re.findall(r"(?m)^(x\w+)(?:\s+\S+){4}\s+[np]fet\b", netlist.split(".subckt slicer")[1])
    assert [name for name, _ in devices] == [name.lower() for name in instances]
    assert dict(devices)["xinp"] == 20 and dict(devices)["xtail"] == 16

    shifts = bench.draw(1, devices)
    generator = np.random.default_rng(1)
    expected = [generator.normal(0.0, 10e-3 / np.sqrt(fins)) for _, fins in devices]
    assert list(shifts.values()) == pytest.approx(expected)
    assert bench.draw(1, devices) == shifts and bench.draw(2, devices) != shifts

    seeded = bench.with_shifts(netlist, shifts)
    found = dict(re.findall(r"(?m)^(x\w+)\s.*\bdvt=(\S+)$", seeded))
    assert {name: float(value) for name, value in found.items()} == pytest.approx(shifts, abs=1e-9)


def test_shifts_reach_the_signoff_netlist():
    netlist = signoff_netlist()
    devices = bench.slicer_devices(netlist)
    assert len(devices) == len(bench.slicer_devices(bench.inline(ROOT / "circuits" / "slicer.sp")))
    seeded = bench.with_shifts(netlist, {"xinp": 6e-3})
    assert re.search(r"(?m)^xinp dp inp tail vss nfet nfin=20 dvt=6\.000000e-03$", seeded)
    assert seeded.count("dvt=0.000000e+00") == len(devices) - 1
    # the wrappers' own dvt parameter is left alone
    assert "delvtrand={dvt}" in seeded


def test_netlists_without_a_slicer_fail():
    with pytest.raises(bench.SlicerBenchError, match="no .subckt slicer"):
        bench.slicer_devices(signoff_netlist().replace(".subckt slicer", ".subckt other"))
    with pytest.raises(bench.SlicerBenchError, match="no nfet or pfet"):
        bench.slicer_devices(".subckt slicer a b\nr1 a b 1k\n.ends slicer\n")
    with pytest.raises(bench.SlicerBenchError, match="no slicer device"):
        bench.with_shifts(signoff_netlist(), {"xnothere": 1e-3})


def signoff_environment(folder, netlist):
    header = folder / "header.spice"
    header.write_text(f"* {CORNER}\n{run_deck.header(CORNER)}")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    entry = run_deck.corner(CORNER)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": str(entry["vdd"]),
            **{f"SIGNOFF_{name.upper()}": str(value) for name, value in entry["params"].items()}}


def test_signoff_variables_are_taken(tmp_path, monkeypatch):
    for name, value in signoff_environment(tmp_path, signoff_netlist()).items():
        monkeypatch.setenv(name, value)
    setup = bench.slicer_setup("ss", tmp_path / "elsewhere")
    assert setup.corner == CORNER and setup.folder == tmp_path / "run"
    assert bench.slicer_netlist(setup) == signoff_netlist()
    assert bench.common_mode(setup) == pytest.approx(0.745 * 0.70)


def test_by_hand_the_slicer_alone_is_taken_at_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(bench.bench_common, "GEARBOX", tmp_path / "no_gearbox.sp")
    setup = bench.slicer_setup("ss", tmp_path / "run")
    assert setup.netlist_files == [ROOT / "circuits" / "slicer.sp"]
    assert bench.slicer_netlist(setup) == bench.inline(ROOT / "circuits" / "slicer.sp")
    assert setup.header == run_deck.header("ss") and setup.vdd == 0.665
    assert bench.common_mode(setup) == pytest.approx(0.745 * 0.665)


# runs at tt

@pytest.fixture(scope="module")
def signoff_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slicer_bench")
    saved = dict(os.environ)
    os.environ.update(signoff_environment(folder, signoff_netlist()))
    try:
        yield bench.slicer_setup()
    finally:
        os.environ.clear()
        os.environ.update(saved)


@pytest.mark.parametrize("planted", [PLANTED, -PLANTED])
def test_planted_source_offset_is_found(signoff_bench, planted):
    offset, _ = bench.offset(signoff_bench, f"planted_{planted * 1e3:+.0f}", {}, SHORT_STEPS, SHORT_SPAN, planted)
    assert offset == pytest.approx(planted, abs=0.3e-3)


def test_input_device_shift_moves_the_offset(signoff_bench):
    # a positive delvtrand lowers the threshold of xinp, so inp must sit lower for a balance
    offset, _ = bench.offset(signoff_bench, "shift_xinp", {"xinp": PLANTED}, SHORT_STEPS, SHORT_SPAN)
    assert offset == pytest.approx(-PLANTED, abs=0.3e-3)


def test_a_failing_deck_fails_the_bench(tmp_path):
    environment = dict(os.environ, **signoff_environment(tmp_path, signoff_netlist().replace(" nfet nfin=20", " nfett nfin=20", 1)))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slicer_bench.py")], env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "offset_worst_mv" not in done.stdout
    assert "ngspice failed" in done.stderr


def test_a_seed_that_finds_no_offset_is_left_out_and_counted(monkeypatch, capsys):
    class FakeSetup:
        vdd = VDD
        cpu = {}

    def fake_offset(setup, name, shifts):
        setup.cpu[name] = 1.0
        if name == "seed_02":
            raise bench.SlicerBenchError("the trials never decided both ways")
        return (-7e-3 if name == "seed_03" else 2e-3), 0.1e-3

    monkeypatch.setattr(bench, "SEEDS", [1, 2, 3])
    monkeypatch.setattr(bench, "slicer_setup", lambda corner, folder: FakeSetup())
    monkeypatch.setattr(bench, "slicer_netlist", lambda setup: "")
    monkeypatch.setattr(bench, "slicer_devices", lambda text: {})
    monkeypatch.setattr(bench, "draw", lambda seed, devices: {})
    monkeypatch.setattr(bench, "offset", fake_offset)
    monkeypatch.setattr(sys, "argv", ["slicer_bench.py"])
    assert bench.main() == 0
    printed = capsys.readouterr()
    assert "seeds = 2" in printed.out
    assert "offset_worst_mv = 7.000" in printed.out and "offset_worst_seed = 3" in printed.out
    assert "seed 2: the trials never decided both ways" in printed.err
