"""The logic bench's own code: case files, verdict helpers, the probe and the reset count."""

import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from logic.bench import bench_cases, cases, harness, simulate  # noqa: E402


# probe layout against bench_top.sv

def test_probe_matches_bench_top():
    text = (ROOT / "logic" / "bench" / "bench_top.sv").read_text()
    width = int(re.search(r"output\s+logic\s+\[(\d+):0\]\s+probe", text).group(1)) + 1
    assert width == harness.PROBE_WIDTH
    concatenation = re.search(r"assign probe = \{(.*?)\};", text, re.S).group(1)
    names = [name.strip().split(".")[-1] for name in concatenation.split(",")]
    assert names[::-1] == [name for name, _ in harness.PROBE]


def test_decode_known_word():
    value = (5 << 6) | (1 << 3) | 1            # dll_preset, dll_band and zq_rep_pu = 5
    value |= 0xA5 << sum(width for _, width in harness.PROBE[:19])
    fields = harness.decode(value)
    assert fields["dll_preset"] == 1 and fields["dll_hold"] == 0 and fields["dll_band"] == 1
    assert fields["zq_rep_pu"] == 5 and fields["zq_step"] == 0
    assert fields["tx_byte"] == 0xA5 and fields["dqst_byte"] == 0


# verdict helpers

def test_longest_run():
    row = {str(code): 0 if 3 <= code <= 9 or 20 <= code <= 40 else 5 for code in range(64)}
    assert cases.longest_runs(row) == (21, 20)
    row = {str(code): 0 if 3 <= code <= 30 or 40 <= code <= 50 else 5 for code in range(64)}
    assert cases.longest_runs(row) == (28, 3)
    assert cases.longest_runs({str(code): 0 for code in range(64)}) == (64, 0)
    assert cases.longest_runs({str(code): 1 for code in range(64)}) == (0, 0)
    # a missing code is a failing code, never a pass
    row = {str(code): 0 for code in range(64) if code != 30}
    assert cases.longest_runs(row) == (33, 31)


def test_best_lane_both_orders():
    def lane(first, last):
        return {str(code): 0 if first <= code <= last else 9 for code in range(64)}

    wide_first = {"0": {"3": lane(0, 30), "4": lane(40, 55)}}
    wide_second = {"0": {"3": lane(0, 12), "4": lane(30, 60)}}
    assert cases.best_lane(wide_first) == {"rd_phase": 0, "bit_offset": 3, "start": 0, "length": 31}
    assert cases.best_lane(wide_second) == {"rd_phase": 0, "bit_offset": 4, "start": 30, "length": 31}
    # equal runs: the one that closes first, then rd_phase 0, then the lower offset
    ties = {"1": {"2": lane(5, 14)}, "0": {"9": lane(5, 14), "7": lane(20, 29)}}
    assert cases.best_lane(ties) == {"rd_phase": 0, "bit_offset": 9, "start": 5, "length": 10}
    assert cases.best_lane({"0": {"1": lane(70, 80)}}) is None


def test_runs_against_trace():
    def lane(first, last, bad=()):
        return {str(code): 0 if first <= code <= last and code not in bad else 1 for code in range(64)}

    trace = {"dqs": {"0": {"21": lane(2, 28)}, "1": {"13": lane(0, 40)}},
             "vref": {"0": {"21": lane(20, 58)}},
             "recentre": {"0": {"21": lane(1, 29)}}}
    regs = {"rd_phase": 0, "bit_offset": 21, "dqs_run": {"start": 2, "length": 27},
            "vref_run": {"start": 20, "length": 39}, "recentre_run": {"start": 1, "length": 29}}
    assert cases.runs_against_trace(regs, trace) == []

    # the recentring's run given as the search's, one code wider at each end
    wrong = dict(regs, dqs_run={"start": 1, "length": 29})
    assert len(cases.runs_against_trace(wrong, trace)) == 1
    # an error inside the run, and the other rd_phase's lane
    assert cases.runs_against_trace(regs, dict(trace, dqs={"0": {"21": lane(2, 28, bad=(20,))}}))
    assert len(cases.runs_against_trace(dict(regs, rd_phase=1, bit_offset=13), trace)) == 3
    missing = {"dqs": trace["dqs"], "vref": trace["vref"]}
    assert cases.runs_against_trace(regs, missing) == ["no recentre trace at rd_phase 0, offset 21"]


def test_write_timing_error():
    # taken at ser_clk edge 700: first word on word edge 351, bit 0 from the ck0 edge after 705 ns
    expected = 705e-9 + 306.3e-12 + 62.5e-12
    earlier = [(600e-9, 1), (600.125e-9, 0)]
    on_time = earlier + [(expected + 665e-12 + 125e-12 * i, i & 1) for i in range(64)]
    assert cases.write_timing_error(on_time, 700, 306.3e-12) == pytest.approx(665e-12, abs=1e-15)
    early = earlier + [(expected - 335e-12 + 125e-12 * i, 1) for i in range(64)]
    assert cases.write_timing_error(early, 700, 306.3e-12) == pytest.approx(-335e-12, abs=1e-15)
    # at 4 Gb/s every interval doubles, the ck0 offset excepted
    slow = [(2 * 705e-9 + 306.3e-12 + 125e-12 + 700e-12, 1)]
    assert cases.write_timing_error(slow, 700, 306.3e-12, ser_period=2e-9) == pytest.approx(700e-12, abs=1e-15)
    with pytest.raises(ValueError):
        cases.write_timing_error(on_time, 701, 306.3e-12)
    with pytest.raises(ValueError):
        cases.write_timing_error(earlier, 700, 306.3e-12)


def test_zq_crossing_and_search():
    # a node rising 10 mV a half step crosses 0.35 V at half step 35.5 (code 17.75)
    rising = [0.0 + 0.01 * index for index in range(128)]
    assert cases.zq_crossing(rising, 0.355) == pytest.approx(35.5)
    falling = rising[::-1]
    assert cases.zq_crossing(falling, 0.355) == pytest.approx(127 - 35.5)

    # no offset: both passes round 17.75 up to 18; 24 mV of offset is 2.4 half steps each way
    assert cases.zq_search_codes(rising, 0.355, 0.0) == [18, 18]
    assert cases.zq_search_codes(rising, 0.355, 0.024) == [19, 17]
    assert cases.zq_search_codes(rising, 0.355, -0.024) == [17, 19]
    # the pull-down's table falls, and the same offset moves its passes the other way
    assert cases.zq_search_codes(falling, 0.355, 0.024, rising=False) == [45, 47]
    with pytest.raises(ValueError):
        cases.zq_crossing(rising, 2.0)


# case files

def write_case(folder, name, **fields):
    base = cases.CASES / "model_tt.json"
    (folder / "model_tt.json").write_text(base.read_text())
    path = folder / f"logic_{name}.json"
    path.write_text(json.dumps(fields))
    return path


def test_every_case_loads():
    files = cases.case_files()
    assert len(files) >= 8
    for path in files:
        case, params = cases.load_case(path)
        assert case["kind"] in cases.KINDS and params["corner"] in ("tt", "ss", "ff")


def test_case_override_applies(tmp_path):
    path = write_case(tmp_path, "ok", about="x", params="model_tt.json", kind="zq_fail",
                      override={"zq_resistor_ohm": 24.0}, steps=["zq"])
    case, params = cases.load_case(path)
    assert params["zq_resistor_ohm"] == 24.0 and case["name"] == "ok" and case["dram"] == "normal"


@pytest.mark.parametrize("fields", [
    {"about": "x", "params": "model_tt.json"},
    {"about": "x", "params": "model_tt.json", "kind": "nothing"},
    {"about": "x", "params": "model_tt.json", "kind": "traffic", "override": {"zq_ohm": 1.0}},
    {"about": "x", "params": "model_tt.json", "kind": "traffic", "override": {"zq_resistor_ohm": -1.0}},
    {"about": "x", "params": "missing.json", "kind": "traffic"},
    {"about": "x", "params": "model_tt.json", "kind": "traffic", "steps": ["lock", "dance"]},
    {"about": "x", "params": "model_tt.json", "kind": "traffic", "colour": "red"},
])
def test_garbled_case_refused(tmp_path, fields):
    with pytest.raises(cases.CaseError):
        cases.load_case(write_case(tmp_path, "bad", **fields))


def test_unparsable_case_refused(tmp_path):
    path = tmp_path / "logic_broken.json"
    path.write_text("{ not json")
    with pytest.raises(cases.CaseError):
        cases.load_case(path)


# the reset count

def test_output_ports():
    ctrl = bench_cases.output_ports(ROOT / "logic" / "bagsel_ctrl.sv", "bagsel_ctrl")
    assert {"reg_rdata", "cmd_ready", "tx_word", "dll_preset", "zq_rep_pu", "dram_rd", "rd_word"} <= set(ctrl)
    assert "dll_late" not in ctrl and "rx_word" not in ctrl
    assert bench_cases.output_ports(ROOT / "logic" / "gearbox.sv", "gearbox") == \
        ["tx_byte", "dqst_byte", "dqsc_byte", "rx_word"]
    with pytest.raises(ValueError):
        bench_cases.output_ports(ROOT / "logic" / "gearbox.sv", "nothing")


def reset_count(tmp_path, assert_reset):
    tmp_path.mkdir()
    order = tmp_path / "request.json"
    result = tmp_path / "reset.json"
    order.write_text(json.dumps({"reset": str(result), "assert_reset": assert_reset}))
    simulate.run("bench_top", simulate.BENCH_SOURCES, "logic.bench.bench_cases", tmp_path / "sim",
                 testcase="reset_unknowns", extra_env={"BAGSEL_LOGIC_REQUEST": str(order)})
    return json.loads(result.read_text())


def test_reset_count_sees_unknowns(tmp_path):
    # with no reset every flop of the controller starts unknown, and the count must say so
    blind = reset_count(tmp_path / "blind", False)
    assert blind["unknown_bits"] > 50 and "bagsel_ctrl.dll_preset" in blind["unknown"]
    clean = reset_count(tmp_path / "clean", True)
    assert clean["unknown_bits"] == 0 and clean["outputs"] == blind["outputs"] == 29


def test_runner_refuses_no_cases(tmp_path):
    from logic.bench import run

    assert run.main(["--dir", str(tmp_path), "--case", "no_such_case"]) != 0


def test_run_bringup_zq_alone(tmp_path):
    # the pad bench's call: ZQ alone, with the comparator's offset set from outside
    from logic.bench.bringup import run_bringup

    found = run_bringup(cases.CASES / "model_ss.json", tmp_path, steps=["zq"], zq_offset_mv=15.0)
    assert not found["zq_fail"] and not found["locked"] and found["trace"] == {}
    first, second = found["zq_pu_search"]
    assert first - second >= 2, "15 mV of offset should part the two searches by more than a code"
    assert found["zq_pu"] == first + second
    with pytest.raises(ValueError):
        run_bringup(cases.CASES / "model_ss.json", tmp_path, steps=["zq", "dance"])


def test_run_bringup_relative_paths(tmp_path, monkeypatch):
    # a caller in another folder, with a relative work folder and only relative entries on
    # sys.path, which the simulator would read from its own build folder
    from logic.bench.bringup import run_bringup

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "path", [os.path.relpath(entry) if os.path.isabs(entry) else entry
                                      for entry in sys.path])
    assert not any(os.path.isabs(entry) for entry in sys.path)
    found = run_bringup(cases.CASES / "model_ss.json", "work", steps=["zq"])
    assert not found["zq_fail"] and found["zq_pu_search"][0] == found["zq_pu_search"][1]
    assert (tmp_path / "work" / "bring_up.json").exists()
    assert not any(os.path.isabs(entry) for entry in sys.path)


# gearbox netlist against the RTL

def gearbox_netlist(tmp_path, ports):
    path = tmp_path / "cells.spice"
    text = ".subckt INVx1 VSS VDD A Y\n.ends\n.subckt gearbox " + " ".join(ports[:20]) + "\n"
    text += "".join(f"+ {' '.join(ports[start:start + 20])}\n" for start in range(20, len(ports), 20))
    path.write_text(text + "x0 vss vdd a b INVx1\n.ends gearbox\n")
    return path


def test_gearbox_ports_from_rtl():
    from logic.bench import run
    ports = run.rtl_ports(ROOT / "logic" / "gearbox.sv", "gearbox")
    assert ports[:4] == ["ser_clk", "word_clk", "rst_n", "dqs_en"]
    assert "tx_word0" in ports and "tx_word15" in ports and "tx_word16" not in ports
    assert len(ports) == 4 + 16 + 8 + 8 + 8 + 8 + 16


def test_gearbox_netlist_matches_rtl(tmp_path):
    from logic.bench import run
    ports = run.rtl_ports(ROOT / "logic" / "gearbox.sv", "gearbox") + ["vdd", "vss"]
    assert run.check_gearbox(gearbox_netlist(tmp_path, ports)) == len(ports)


def test_gearbox_netlist_with_a_port_missing_fails(tmp_path):
    from logic.bench import run
    ports = [port for port in run.rtl_ports(ROOT / "logic" / "gearbox.sv", "gearbox") if port != "dqsc_byte7"]
    with pytest.raises(ValueError, match="dqsc_byte7"):
        run.check_gearbox(gearbox_netlist(tmp_path, ports + ["vdd", "vss"]))


def test_netlist_without_a_gearbox_fails(tmp_path):
    from logic.bench import run
    path = tmp_path / "cells.spice"
    path.write_text(".subckt driver din pad vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit gearbox"):
        run.check_gearbox(path)
    with pytest.raises(OSError):
        run.check_gearbox(tmp_path / "missing.spice")
