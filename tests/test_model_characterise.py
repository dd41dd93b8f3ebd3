import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import characterise as ch  # noqa: E402
import measure  # noqa: E402
from model.params import FIELDS, load_params  # noqa: E402

PS = 1e-12
VDD = 0.7


def ramp_wave(time, edges, low=0.0, high=VDD, width=10e-12, start=0.0):
    """A waveform from start, toggling at each edge time with linear edges."""
    value = np.full(time.size, start)
    level = start
    for edge in edges:
        target = high if level == low else low
        value += (target - level) * np.clip((time - edge) / width + 0.5, 0, 1)
        level = target
    return value


# slicer

def test_threshold_between_the_values_that_flip():
    values = np.arange(-1.5e-3, 1.6e-3, 0.25e-3)
    decisions = (values > 0.3e-3).astype(int)
    assert ch.threshold(values, decisions) == pytest.approx(0.375e-3)


@pytest.mark.parametrize("decisions", [[0] * 13, [1] * 13, [0] * 5 + [1, 0] + [1] * 6, [1] * 6 + [0] * 7])
def test_threshold_refuses_sweeps_that_do_not_flip_once(decisions):
    with pytest.raises(ch.CharacteriseError):
        ch.threshold(np.arange(13) * 1e-4, decisions)


def test_threshold_refuses_values_out_of_order():
    with pytest.raises(ch.CharacteriseError):
        ch.threshold([0.0, 2.0, 1.0], [0, 0, 1])


@pytest.mark.parametrize("width_ps, middle_ps", [(8.0, 5.0), (4.0, 12.0)])
def test_aperture_of_an_averaging_latch(width_ps, middle_ps):
    """A latch that averages evenly over its window, fed the three biased step sweeps."""
    flips = []
    for fraction in ch.FRACTIONS:
        bias = ch.STEP_SIZE - 2 * ch.STEP_SIZE * fraction
        weight = np.clip((middle_ps * PS + width_ps * PS / 2 - ch.STEP_TIMES) / (width_ps * PS), 0, 1)
        sampled = bias - ch.STEP_SIZE + 2 * ch.STEP_SIZE * weight
        flips.append(ch.step_flip(ch.STEP_TIMES, (sampled > 0).astype(int)))
    found = ch.aperture_figures(flips)
    assert found["aperture_ps"] == pytest.approx(width_ps, abs=1.3)
    assert found["sample_delay_ps"] == pytest.approx(middle_ps, abs=0.6)


def test_aperture_refuses_flips_out_of_order():
    with pytest.raises(ch.CharacteriseError):
        ch.aperture_figures([2e-12, 5e-12, 8e-12])


def slicer_waves(decisions, resolve=(45e-12,)):
    time = np.arange(0, len(decisions) * ch.CLOCK_PERIOD + 150e-12, 1e-12)
    rises = np.arange(len(decisions)) * ch.CLOCK_PERIOD + ch.CLOCK_EDGE
    clock_edges = np.sort(np.concatenate([rises, rises + 125e-12]))
    clk = ramp_wave(time, clock_edges)
    changes = [rises[k] + resolve[k % len(resolve)] for k in range(len(decisions))
               if decisions[k] != (decisions[k - 1] if k else 0)]
    return time, clk, ramp_wave(time, changes)


def test_decisions_read_before_the_next_clock():
    decisions = [1, 0, 0, 1, 1, 0]
    time, clk, outp = slicer_waves(decisions)
    found, rises = ch.decisions_of(time, clk, outp, VDD, len(decisions))
    assert list(found) == decisions
    assert rises[0] == pytest.approx(ch.CLOCK_EDGE, abs=0.5e-12)


def test_decisions_refuse_a_short_run_or_a_mid_rail_output():
    time, clk, outp = slicer_waves([1, 0, 1])
    with pytest.raises(ch.CharacteriseError):
        ch.decisions_of(time, clk, outp, VDD, 5)
    with pytest.raises(ch.CharacteriseError):
        ch.decisions_of(time, clk, np.full(time.size, VDD / 2), VDD, 3)


@pytest.mark.parametrize("resolve", [(40e-12, 55e-12), (55e-12, 40e-12)])
def test_resolve_time_is_the_latest(resolve):
    decisions = [1, 0, 1, 0]
    time, clk, outp = slicer_waves(decisions, resolve)
    _, rises = ch.decisions_of(time, clk, outp, VDD, len(decisions))
    assert ch.resolve_time(time, outp, rises, VDD, [1, 2, 3]) == pytest.approx(55e-12, abs=0.5e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.resolve_time(time, outp, rises, VDD, [])


# ladder

def ladder_log(codes, value=lambda code: 0.385 + 0.0039 * code):
    return "\n".join(f"ref{code} = {value(code):.9e}\nhalf{code} = 3.5e-01" for code in codes)


def test_ladder_table_fills_each_group():
    table = ch.parse_ladder(ladder_log(ch.ladder_codes()), ch.ladder_codes())
    assert len(table["vref_v"]) == 64
    assert table["vref_v"][20] == pytest.approx(0.385 + 0.0039 * 20)
    assert table["vhalf_v"] == pytest.approx(0.35)


def test_ladder_table_refuses_a_missing_code_or_a_falling_vref():
    codes = ch.ladder_codes()
    with pytest.raises(ch.CharacteriseError, match="codes"):
        ch.parse_ladder(ladder_log(codes[:-1]), codes)
    with pytest.raises(ch.CharacteriseError, match="rise"):
        ch.parse_ladder(ladder_log(codes, lambda code: 0.6 - 0.001 * code), codes)


@pytest.mark.parametrize("tau", [0.8e-9, 2.5e-9])
def test_settling_tau_of_an_exponential(tau):
    time = np.arange(0, 20e-9, 5e-12)
    begin = 0.2e-9
    value = 0.5 + 0.004 * (1 - np.exp(-np.clip(time - begin, 0, None) / tau))
    assert ch.settling_tau(time, value, 0.5, 0.504, begin) == pytest.approx(tau, rel=0.01)


def test_settling_tau_refuses_a_step_that_never_settles_or_is_missing():
    time = np.arange(0, 5e-9, 5e-12)
    value = 0.5 + 0.004 * (1 - np.exp(-time / 3e-9))
    with pytest.raises(ch.CharacteriseError, match="never settles"):
        ch.settling_tau(time, value, 0.5, 0.504, 0.0)
    with pytest.raises(ch.CharacteriseError, match="too small"):
        ch.settling_tau(time, value, 0.5, 0.5, 0.0)


# deserializer

def deserializer_columns(capture=120e-12, move=180e-12, holding=20e-12, to_q=50e-12, last_byte=None, moves=True):
    bits = [1, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 1, 0, 0, 0]
    edges = ch.DES_FIRST + np.arange(4 + len(bits)) * ch.UI
    time = np.arange(0, edges[-1] + 1.4e-9, 1e-12)
    columns = {"time": time, "v(dqs)": ramp_wave(time, edges), "v(dqsb)": ramp_wave(time, edges, start=VDD)}
    for side, strobe in (("even", edges[0::2]), ("odd", edges[1::2])):
        for position in range(4):
            pulses = strobe[(np.arange(strobe.size) + 2 - position) % 4 == 3] + capture
            columns[f"v(xdes.x{side}.load{position})"] = ramp_wave(time, np.sort(np.concatenate([pulses, pulses + 40e-12])))
    moved = edges[3::8] + move
    columns["v(xdes.move)"] = ramp_wave(time, np.sort(np.concatenate([moved, moved + 40e-12])) if moves else [])
    clocks = ch.DES_CLOCK + np.arange(0, 6) * 1e-9
    columns["v(ck0)"] = ramp_wave(time, np.sort(np.concatenate([clocks, clocks + 0.5e-9])))
    final = bits[-8:] if last_byte is None else last_byte
    for i in range(8):
        columns[f"v(xdes.h{i})"] = ramp_wave(time, [moved[0] + holding] if final[i] else [])
        taken = clocks[clocks > moved[-1]][0]
        columns[f"v(q{i})"] = ramp_wave(time, [taken + to_q] if final[i] else [])
    return columns, edges, bits


def test_deserializer_figures_known_delays():
    columns, edges, bits = deserializer_columns()
    found = ch.deserializer_figures(columns, VDD, edges, bits)
    assert found["capture_ps"] == pytest.approx(120, abs=0.5)
    assert found["move_ps"] == pytest.approx(180, abs=0.5)
    assert found["clock_to_q_ps"] == pytest.approx(50, abs=0.5)
    assert found["setup_ps"] == pytest.approx(20 + ch.BYTE_FLOP_SETUP / PS, abs=0.5)


def test_deserializer_figures_refuse_a_wrong_byte_or_lost_moves():
    columns, edges, bits = deserializer_columns(last_byte=[1] * 8)
    with pytest.raises(ch.CharacteriseError, match="last byte"):
        ch.deserializer_figures(columns, VDD, edges, bits)
    columns, edges, bits = deserializer_columns(moves=False)
    with pytest.raises(ch.CharacteriseError, match="moves"):
        ch.deserializer_figures(columns, VDD, edges, bits)


# the whole set

def fake_setup(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n.subckt vref_ladder c0 c1 c2 c3 c4 c5 vref vhalf vddq vss\n.ends\n")
    return SimpleNamespace(corner="tt", vdd=VDD, netlist=f'.include "{netlist}"\n')


def test_subckt_ports_from_the_netlist(tmp_path):
    setup = fake_setup(tmp_path)
    assert ch.subckt_ports(setup, "vref_ladder")[-4:] == ["vref", "vhalf", "vddq", "vss"]
    assert ch.ladder_instance(setup, "l", ["a"] * 6, "r", "h").split()[7:9] == ["r", "h"]
    with pytest.raises(ch.CharacteriseError):
        ch.subckt_ports(setup, "zq_replica")


def test_characterise_takes_only_what_it_is_told_from_the_base(tmp_path, monkeypatch):
    base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    monkeypatch.setitem(ch.PARTS, "slicer", lambda setup: {"slicer_offset_mv": 0.4, "slicer_resolve_ps": 50.0,
                                                           "slicer_aperture_ps": 7.0, "slicer_sample_delay_ps": 5.0,
                                                           "zq_comparator_offset_mv": -0.2})
    setup = fake_setup(tmp_path)
    params = ch.characterise(setup, base, ["slicer"])
    assert params["slicer_aperture_ps"] == 7.0 and params["vref_v"] == base["vref_v"]
    assert "slicer" in params["source"][0] and "vref_v" in params["source"][1]
    assert set(params) == set(FIELDS)
    with pytest.raises(ch.CharacteriseError, match="no base"):
        ch.characterise(setup, None, ["slicer"])
    with pytest.raises(ch.CharacteriseError, match="no part"):
        ch.characterise(setup, base, ["nothing"])


def test_dll_phases_come_off_the_static_error(monkeypatch, tmp_path):
    found = {"dll_loop_gain": [0.1, 0.1], "dll_static_error_ps": [8.0, 4.0],
             "dll_phase_error_ps": [0.0] + [float(i) for i in range(1, 8)], "dll_ck0_offset_ps": 30.0,
             "dll_delay_min_ps": [600.0, 1200.0], "dll_delay_max_ps": [1500.0, 3000.0],
             "dll_line_gain_ps_per_mv": [-2.0, -4.0], "dll_hold_droop_mv_per_us": 0.1, "dll_late_offset_ps": 10.0,
             "cpu_s": 100.0}
    fake = SimpleNamespace(model_parameters=lambda setup, bands, lock=None: found)
    monkeypatch.setattr(ch, "dll_lock", fake)
    params = ch.measure_dll(fake_setup(tmp_path))
    assert "cpu_s" not in params
    assert params["dll_phase_error_ps"] == pytest.approx([i - i * 8.0 / 8 for i in range(8)])


def test_driver_tables_from_the_pad_measurements(monkeypatch, tmp_path):
    up = np.array([1e6] + [2 * 1400 / code for code in range(1, 128)])
    calls = {}

    def edges(setup, pull_up, pull_down):
        calls["codes"] = (pull_up, pull_down)
        return {"rise_ps": 12.0, "fall_ps": 11.0}

    fake = SimpleNamespace(driver_impedance=lambda setup: {"pu_ohm": up, "pd_ohm": up * 1.1},
                           replica_table=lambda setup: {"resistor_ohm": 240.0, "pu_step_v": np.full(128, 0.35),
                                                        "pd_step_v": np.full((128, 128), 0.35)},
                           pad_edges=edges, return_loss=lambda setup, pull_up, pull_down: {"c_ip_ff": 70.0})
    monkeypatch.setattr(ch, "pad_measure", fake)
    params = ch.measure_driver(fake_setup(tmp_path))
    assert calls["codes"] == (56, 62)
    assert params["driver_rise_ps"] == 12.0 and params["driver_pad_cap_ff"] == 70.0
    assert len(params["zq_pd_node_v"]) == 128 and len(params["zq_pd_node_v"][0]) == 128
    fake.replica_table = lambda setup: {"resistor_ohm": 200.0, "pu_step_v": [], "pd_step_v": []}
    with pytest.raises(ch.CharacteriseError, match="240"):
        ch.measure_driver(fake_setup(tmp_path))


# strobe delay table

def known_delay(code):
    """A line of 3.5 ps bit 0 doubling per bit from 340 ps, with neighbouring pairs a little slower."""
    bits = [code >> bit & 1 for bit in range(6)]
    return (340.0 + sum(3.5 * 2 ** bit * flag for bit, flag in enumerate(bits))
            + sum(0.3 * (bit + 1) * bits[bit] * bits[bit + 1] for bit in range(5))) * PS


@pytest.mark.parametrize("order", [1, -1])
def test_delay_table_from_sixteen_codes(order):
    codes = list(ch.DELAY_CODES)[::order]
    table = ch.delay_table(codes, [known_delay(code) for code in codes])
    assert table == pytest.approx([known_delay(code) for code in range(64)], abs=0.01 * PS)
    assert table[63] - table[0] == pytest.approx(63 * 3.5 * PS + 4.5 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("change", ["swapped", "missing", "nan", "repeated", "no check"])
def test_delay_table_refuses_a_bad_set(change):
    codes = list(ch.DELAY_CODES)
    delays = [known_delay(code) for code in codes]
    if change == "swapped":
        first, second = codes.index(21), codes.index(42)
        delays[first], delays[second] = delays[second], delays[first]
    elif change == "missing":
        delays = delays[:-1]
    elif change == "nan":
        delays[3] = float("nan")
    elif change == "repeated":
        codes[-1] = 0
    else:
        codes, delays = codes[:12], delays[:12]
    with pytest.raises(ch.CharacteriseError):
        ch.delay_table(codes, delays)


def test_strobe_part_runs_one_deck_and_fills_every_code(monkeypatch, tmp_path):
    import strobe_path

    calls = {}

    def fake(setup, codes=range(64), termination_half_steps=None):
        calls["codes"] = sorted(codes)
        return {"codes": sorted(codes), "line_rise": [known_delay(code) for code in sorted(codes)],
                "line_fall": [known_delay(code) + 1 * PS for code in sorted(codes)], "dqs_flight_ps": 400.0,
                "dqs_receiver_delay_ps": 45.0, "dqs_receiver_duty_error_ps": -0.5, "dqs_receiver_offset_mv": 1.0}

    monkeypatch.setattr(ch.strobe_path, "measure", fake)
    params = ch.measure_strobe(fake_setup(tmp_path))
    assert len(calls["codes"]) <= strobe_path.GROUP
    assert params["dqs_delay_rise_ps"] == pytest.approx([known_delay(code) / PS for code in range(64)], abs=0.01)
    assert params["dqs_delay_fall_ps"][10] == pytest.approx(known_delay(10) / PS + 1.0, abs=0.01)
    assert params["dqs_receiver_delay_ps"] == 45.0 and "dqs_flight_ps" not in params


def test_dll_band_1_from_the_base(monkeypatch, tmp_path):
    base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    one = {"dll_loop_gain": [0.12], "dll_static_error_ps": [1.0], "dll_phase_error_ps": [0.0] * 8,
           "dll_ck0_offset_ps": 30.0, "dll_delay_min_ps": [600.0], "dll_delay_max_ps": [1500.0],
           "dll_line_gain_ps_per_mv": [-2.0], "dll_hold_droop_mv_per_us": 0.1, "dll_late_offset_ps": 10.0}
    asked = {}

    def model_parameters(setup, bands, lock=None):
        asked["bands"] = bands
        return one

    monkeypatch.setattr(ch, "dll_lock", SimpleNamespace(model_parameters=model_parameters))
    params = ch.characterise(fake_setup(tmp_path), base, ["dll"], dll_bands=(0,))
    assert asked["bands"] == (0,)
    assert params["dll_loop_gain"] == [0.12, base["dll_loop_gain"][1]]
    assert "Band 1" in params["source"][-1]
    with pytest.raises(ch.CharacteriseError, match="band 1"):
        ch.characterise(fake_setup(tmp_path), None, ["dll"], dll_bands=(0,))


def test_deserializer_run_ends_after_the_clock_that_loads_the_last_byte():
    edges = ch.DES_FIRST + np.arange(4 + ch.DES_BITS) * ch.UI
    # the last strobe edge at 3.275 ns, its byte loaded on the ck0 edge at 3.75 ns
    assert ch.deserializer_stop(edges) == pytest.approx(3.75e-9 + ch.DES_SETTLED)
    # a burst that ends too close to an edge waits for the next one
    assert ch.deserializer_stop(edges + 0.3e-9) == pytest.approx(4.75e-9 + ch.DES_SETTLED)


def driver_fakes(calls):
    table = {"pu_ohm": np.full(128, 90.0), "pd_ohm": np.full(128, 90.0)}
    table["pu_ohm"][1], table["pd_ohm"][0] = 50.5, 49.0

    def impedance(setup):
        calls.append("impedance")
        return table

    pad = SimpleNamespace(driver_impedance=impedance,
                          replica_table=lambda setup: {"resistor_ohm": 240.0, "pu_step_v": np.full(128, 0.35),
                                                       "pd_step_v": np.full((128, 128), 0.35)},
                          pad_edges=lambda setup, pull_up, pull_down: {"rise_ps": 12.0, "fall_ps": 11.0},
                          return_loss=lambda setup, pull_up, pull_down: {"c_ip_ff": 70.0})

    def model_parameters(setup, lock=None, drive=None):
        calls.append(("serializer", lock, drive))
        if drive is None:
            impedance(setup)
        base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
        return {name: base[name] for name in FIELDS if name.startswith("serializer_") or name == "driver_delay_ps"}

    serializer = SimpleNamespace(model_parameters=model_parameters,
                                 codes_from_table=lambda found: ([int(np.argmin(abs(found["pu_ohm"] - 50))),
                                                                  int(np.argmin(abs(found["pd_ohm"] - 50)))], None))
    return {"pad_measure": pad, "serializer_bench": serializer}


@pytest.mark.parametrize("jobs", [1, 2])
def test_driver_and_serializer_share_one_impedance_run(tmp_path, monkeypatch, jobs):
    calls = []
    for name, fake in driver_fakes(calls).items():
        monkeypatch.setattr(ch, name, fake)
    base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    setup = SimpleNamespace(**vars(fake_setup(tmp_path)), jobs=jobs)
    ch.characterise(setup, base, ["serializer", "driver"], lock={"locked": True})
    assert calls.count("impedance") == 1
    assert ("serializer", {"locked": True}, [1, 0]) in calls
    # alone, the serializer part measures its own table
    calls.clear()
    ch.characterise(setup, base, ["serializer"], lock={"locked": True})
    assert calls == [("serializer", {"locked": True}, None), "impedance"]


@pytest.mark.parametrize("parts", [["strobe", "driver"], ["strobe", "serializer"], ["strobe"]])
def test_strobe_termination_from_the_impedance_table(tmp_path, monkeypatch, parts):
    calls = []
    for name, fake in driver_fakes(calls).items():
        monkeypatch.setattr(ch, name, fake)
    found = []

    def measure(setup, codes=range(64), termination_half_steps=None):
        found.append(termination_half_steps)
        codes = sorted(codes)
        return {"codes": codes, "line_rise": [known_delay(code) for code in codes],
                "line_fall": [known_delay(code) for code in codes]}

    monkeypatch.setattr(ch.strobe_path, "measure", measure)
    base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    setup = SimpleNamespace(**vars(fake_setup(tmp_path)), jobs=1)
    ch.characterise(setup, base, parts, lock={"locked": True})
    # the fake table is nearest 50 ohm at code 1 on the pull-up side and 0 on the pull-down side
    assert found == ([None] if parts == ["strobe"] else [1])
    assert calls.count("impedance") == (0 if parts == ["strobe"] else 1)


def test_a_lock_may_be_a_future_or_a_function():
    from concurrent.futures import Future
    made = Future()
    made.set_result({"locked": True})
    assert ch.lock_value(made) == {"locked": True}
    assert ch.lock_value(lambda: {"locked": False}) == {"locked": False}
    assert ch.lock_value({"locked": True}) == {"locked": True}
    assert ch.lock_value(None) is None


def test_once_makes_its_value_once_and_keeps_a_failure():
    made = []
    once = ch.Once(lambda: made.append(1) or len(made))
    assert once() == 1 and once() == 1 and made == [1]
    failing = ch.Once(lambda: 1 / 0)
    for _ in range(2):
        with pytest.raises(ZeroDivisionError):
            failing()


def test_parts_run_at_once_keep_their_own_costs_and_order(tmp_path, monkeypatch):
    import threading
    import time as clock
    base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    started = []
    both = threading.Barrier(2, timeout=10)

    def part(name, fields, busy):
        def measure(setup):
            started.append(name)
            both.wait()
            end = clock.thread_time() + busy
            while clock.thread_time() < end:
                pass
            return fields
        return measure

    monkeypatch.setitem(ch.PARTS, "slicer", part("slicer", {"slicer_offset_mv": 0.4}, 0.05))
    monkeypatch.setitem(ch.PARTS, "ladder", part("ladder", {"slicer_offset_mv": 0.9, "vref_tau_ns": 2.0}, 0.25))
    costs = {}
    setup = SimpleNamespace(**vars(fake_setup(tmp_path)), jobs=2)
    params = ch.characterise(setup, base, ["slicer", "ladder"], costs=costs)
    # both parts ran at the same time (the barrier), and the later part's fields win as in turn
    assert started and set(started) == {"slicer", "ladder"}
    assert params["slicer_offset_mv"] == 0.9 and params["vref_tau_ns"] == 2.0
    assert list(costs) == ["slicer", "ladder"]
    assert 0.04 < costs["slicer"] < 0.2 and 0.24 < costs["ladder"] < 0.5


def test_a_part_that_fails_at_once_fails_the_whole(tmp_path, monkeypatch):
    base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    monkeypatch.setitem(ch.PARTS, "slicer", lambda setup: {"slicer_offset_mv": 0.4})
    monkeypatch.setitem(ch.PARTS, "ladder", lambda setup: (_ for _ in ()).throw(ch.CharacteriseError("ladder broke")))
    setup = SimpleNamespace(**vars(fake_setup(tmp_path)), jobs=2)
    with pytest.raises(ch.CharacteriseError, match="ladder broke"):
        ch.characterise(setup, base, ["slicer", "ladder"])


def raising(error):
    def part(setup):
        raise error
    return part


@pytest.mark.parametrize("order", [("slicer", "ladder"), ("ladder", "slicer")])
def test_a_failed_simulation_is_raised_ahead_of_a_measurement_at_once(tmp_path, monkeypatch, order):
    base = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    monkeypatch.setitem(ch.PARTS, "slicer", raising(ch.CharacteriseError("the slicer's clock rose 3 times")))
    monkeypatch.setitem(ch.PARTS, "ladder", raising(RuntimeError("ngspice failed on ladder_table.sp")))
    costs = {}
    setup = SimpleNamespace(**vars(fake_setup(tmp_path)), jobs=2)
    with pytest.raises(RuntimeError, match="ngspice failed") as raised:
        ch.characterise(setup, base, list(order), costs=costs)
    assert not isinstance(raised.value, ValueError)
    # each part's cost is kept although the set failed
    assert set(costs) == {"slicer", "ladder"}


def test_first_failure_of_measurements_alone_keeps_the_first():
    first, second = ch.CharacteriseError("one"), measure.MeasureError("two")
    assert ch.first_failure([first, second]) is first
    assert ch.first_failure([second, first]) is second
    ngspice = RuntimeError("ngspice failed")
    assert ch.first_failure([first, ngspice]) is ngspice and ch.first_failure([ngspice, first]) is ngspice
    assert isinstance(first, ValueError) and isinstance(first, measure.MeasureError)


def test_a_pad_measurement_that_finds_nothing_is_no_failed_simulation():
    import pad_measure

    empty, ngspice = pad_measure.PadError("the pad never switched"), RuntimeError("ngspice failed")
    assert isinstance(empty, measure.MeasureError)
    assert ch.first_failure([empty, ngspice]) is ngspice and ch.first_failure([ngspice, empty]) is ngspice
