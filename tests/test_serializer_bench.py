import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import serializer_bench as bench  # noqa: E402

UI = bench.UI
SER = bench.SER
VDD = 0.7
STEP = 1e-12
RAMP = 20e-12
CK0 = 310e-12
# a serializer whose bit k starts at ck<k mod 8> + base delay + shift of its position
RISE = 40e-12
FALL = 46e-12
SHIFT = np.array([0, 1.5, -2.0, 4.0, 0.5, -1.0, 2.5, -3.0]) * 1e-12
PAD_RISE = 38e-12
PAD_FALL = 52e-12
PAD_LOW, PAD_HIGH = 0.36, 0.70


def wave(time, changes, low, high, initial=0):
    """Linear 20 ps ramps centred on each (instant, level) change, from level initial."""
    corners_t, corners_v = [time[0]], [high if initial else low]
    for when, level in changes:
        corners_t += [when - RAMP / 2, when + RAMP / 2]
        corners_v += [corners_v[-1], high if level else low]
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    return np.interp(time, corners_t, corners_v)


def clock(time, first, period=SER):
    rises = np.arange(first, time[-1], period)
    changes = [(edge + shift, level) for edge in rises for shift, level in ((0, 1), (period / 2, 0))]
    return wave(time, changes, 0, VDD)


def serialised(data_bytes, loop_error=0.0, glitch=None, drop=None, rate=bench.FULL, pad_rise=PAD_RISE, pad_fall=PAD_FALL):
    """Waveforms of a width run: clocks, dout from the model serializer above and the pad behind it."""
    ui, ser = rate.ui, rate.ser
    bits = bench.stream_bits(data_bytes)
    time = np.arange(0, bench.width_stop(data_bytes, rate), STEP)
    columns = {"time": time, "v(ser_clk)": clock(time, RAMP / 2, ser)}
    for index in range(8):
        columns[f"v(ck{index})"] = clock(time, CK0 + index * ui, ser)
    columns["v(ck8)"] = clock(time, CK0 + ser + loop_error, ser)
    dout, pad = [], []
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1] and index != drop:
            start = CK0 + index * ui + SHIFT[index % 8] + (RISE if bits[index] else FALL)
            dout.append((start, bits[index]))
            pad.append((start + (pad_rise if bits[index] else pad_fall), bits[index]))
    if glitch is not None:
        dout += [(glitch, 1), (glitch + 30e-12, 0)]
        dout.sort()
    columns["v(dout)"] = wave(time, dout, 0, VDD)
    columns["v(pad)"] = wave(time, pad, PAD_LOW, PAD_HIGH)
    return columns


def expected_widths():
    return (np.roll(SHIFT, -1) - SHIFT) * 1e12


def test_model_fields_from_a_known_serializer():
    data_bytes, spans = bench.width_stream(model=True)
    found = bench.analyse_widths(VDD, serialised(data_bytes), data_bytes, spans)
    fields = found["fields"]
    assert fields["serializer_delay_rise_ps"] == pytest.approx(RISE * 1e12, abs=0.05)
    assert fields["serializer_delay_fall_ps"] == pytest.approx(FALL * 1e12, abs=0.05)
    assert fields["serializer_width_error_ps"] == pytest.approx(list(expected_widths()), abs=0.05)
    assert fields["driver_delay_ps"] == pytest.approx((PAD_RISE + PAD_FALL) / 2 * 1e12, abs=0.3)
    assert found["driver_delay_rise_ps"] == pytest.approx(PAD_RISE * 1e12, abs=0.05)
    assert found["driver_delay_fall_ps"] == pytest.approx(PAD_FALL * 1e12, abs=0.05)
    assert found["ck0_after_ser_ps"] == pytest.approx((CK0 - RAMP / 2) * 1e12, abs=0.05)
    assert found["pad_high_v"] == pytest.approx(PAD_HIGH) and found["pad_low_v"] == pytest.approx(PAD_LOW)


def run_errors(bits, spans, pad, pad_rise=PAD_RISE, pad_fall=PAD_FALL):
    """Width error of every run that lies wholly inside a group, from the model serializer's shifts."""
    errors = []
    for first, last in spans.values():
        changes = [index for index in range(8 * first + 1, 8 * last) if bits[index] != bits[index - 1]]
        for start, stop in zip(changes[:-1], changes[1:]):
            edge = (FALL - RISE) + ((pad_fall - pad_rise) if pad else 0)
            errors.append(SHIFT[stop % 8] - SHIFT[start % 8] + (edge if bits[start] else -edge))
    return np.array(errors) * 1e12


def test_widths_of_every_group_at_dout_and_pad():
    data_bytes, spans = bench.width_stream()
    bits = bench.stream_bits(data_bytes)
    found = bench.analyse_widths(VDD, serialised(data_bytes), data_bytes, spans)
    for name, span in spans.items():
        for node in ("dout", "pad"):
            errors = run_errors(bits, {name: span}, pad=node == "pad")
            figure = found[f"width_{node}_{name}_ps"]
            assert abs(figure) == pytest.approx(np.abs(errors).max(), abs=0.1)
            # the sign, where only one run reaches the worst
            if not np.any(np.isclose(errors, -measure.worst(errors))):
                assert figure == pytest.approx(measure.worst(errors), abs=0.1)
    dout = np.abs(run_errors(bits, spans, pad=False)).max()
    pad = np.abs(run_errors(bits, spans, pad=True)).max()
    assert abs(found["width_dout_worst_ps"]) == pytest.approx(dout, abs=0.1)
    assert abs(found["width_pad_worst_ps"]) == pytest.approx(pad, abs=0.1)
    assert pad > dout + 10
    assert found["width_error_8g_pct"] == pytest.approx(pad / 125 * 100, abs=0.1)
    assert set(name for name in found if name.startswith("width_dout_")) == \
        {f"width_dout_{name}_ps" for name in ("alternate", "isolated_one", "isolated_zero", "prbs", "worst")}


def test_off_lock_run_fails():
    data_bytes, spans = bench.width_stream(model=True)
    with pytest.raises(measure.MeasureError, match="off lock"):
        bench.analyse_widths(VDD, serialised(data_bytes, loop_error=6e-12), data_bytes, spans)
    found = bench.analyse_widths(VDD, serialised(data_bytes, loop_error=-3e-12), data_bytes, spans)
    assert found["width_loop_error_ps"] == pytest.approx(-3, abs=0.05)


def test_loop_settled_off_zero_is_judged_about_its_lock():
    data_bytes, spans = bench.width_stream(model=True)
    found = bench.analyse_widths(VDD, serialised(data_bytes, loop_error=6.3e-12), data_bytes, spans, settled=6.3e-12)
    assert found["width_loop_error_ps"] == pytest.approx(6.3, abs=0.05)
    with pytest.raises(measure.MeasureError, match="off lock"):
        bench.analyse_widths(VDD, serialised(data_bytes, loop_error=6.3e-12), data_bytes, spans, settled=1e-12)
    with pytest.raises(measure.MeasureError, match="off lock"):
        bench.analyse_widths(VDD, serialised(data_bytes, loop_error=-2e-12), data_bytes, spans, settled=3e-12)


def test_glitch_or_lost_bit_fails():
    data_bytes, spans = bench.width_stream(model=True)
    # a glitch in the run of two zeros between 0x55 and 0xAA
    glitch = CK0 + 31.5 * UI + 40e-12
    with pytest.raises(measure.MeasureError):
        bench.analyse_widths(VDD, serialised(data_bytes, glitch=glitch), data_bytes, spans)
    with pytest.raises(measure.MeasureError):
        bench.analyse_widths(VDD, serialised(data_bytes, drop=33), data_bytes, spans)


def test_missing_vector_fails():
    data_bytes, spans = bench.width_stream(model=True)
    columns = serialised(data_bytes)
    del columns["v(ck5)"]
    with pytest.raises(KeyError):
        bench.analyse_widths(VDD, columns, data_bytes, spans)


def rows_of(rise, fall, shift, repeats):
    rows = []
    for position in range(8):
        for direction, base in ((1, rise), (-1, fall)):
            rows += [(position, direction, base + shift[position])] * repeats[position]
    return np.array(rows)


def test_fields_from_rows():
    fields = bench.serializer_fields(rows_of(RISE, FALL, SHIFT, [1] * 8))
    assert fields["serializer_delay_rise_ps"] == pytest.approx(40.0)
    assert fields["serializer_delay_fall_ps"] == pytest.approx(46.0)
    assert fields["serializer_width_error_ps"] == pytest.approx(list(expected_widths()))
    assert sum(fields["serializer_width_error_ps"]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_fields_do_not_weigh_a_cell_by_its_count(order):
    rows = rows_of(RISE, FALL, SHIFT, [1, 5, 1, 2, 1, 1, 3, 1])[::order]
    fields = bench.serializer_fields(rows)
    assert fields["serializer_delay_rise_ps"] == pytest.approx(40.0)
    assert fields["serializer_width_error_ps"] == pytest.approx(list(expected_widths()))


def test_fields_need_every_cell():
    rows = rows_of(RISE, FALL, SHIFT, [1] * 8)
    with pytest.raises(measure.MeasureError, match="falling bit at position 5"):
        bench.serializer_fields(rows[~((rows[:, 0] == 5) & (rows[:, 1] == -1))])
    broken = rows.copy()
    broken[3, 2] = np.nan
    with pytest.raises(measure.MeasureError):
        bench.serializer_fields(broken)
    with pytest.raises(measure.MeasureError):
        bench.serializer_fields(rows[:, :2])


def test_phase_delays_take_each_bit_from_its_own_phase():
    phases = [np.array([CK0 + index * UI, CK0 + SER + index * UI]) for index in range(8)]
    phases[3] = phases[3] + 2e-12
    found = {3: (CK0 + 3 * UI + 50e-12, 1), 12: (CK0 + 12 * UI + 44e-12, -1)}
    rows = bench.phase_delays(found, phases, CK0)
    assert rows[:, 0].tolist() == [3, 4]
    assert rows[:, 1].tolist() == [1, -1]
    assert rows[:, 2] * 1e12 == pytest.approx([48, 44])
    phases[4] = phases[4][:1]
    with pytest.raises(measure.MeasureError, match="ck4"):
        bench.phase_delays(found, phases, CK0)


@pytest.mark.parametrize("order", [1, -1])
def test_driver_delays_split_by_direction(order):
    dout = {1: (100e-12, 1), 2: (225e-12, -1), 5: (600e-12, 1)}
    pad = {1: (140e-12, 1), 2: (275e-12, -1), 5: (644e-12, 1)}
    items = list(dout.items())[::order]
    rising, falling = bench.driver_delays(dict(items), pad)
    assert sorted(rising * 1e12) == pytest.approx([40, 44])
    assert falling * 1e12 == pytest.approx([50])
    del pad[5]
    with pytest.raises(measure.MeasureError):
        bench.driver_delays(dout, pad)


def test_transitions_place_each_crossing_on_its_bit():
    bits = np.array([0, 0, 1, 1, 0, 1, 0, 0])
    time = np.arange(0, 1.2e-9, STEP)
    changes = [(100e-12 + index * UI + 5e-12, bits[index]) for index in (2, 4, 5, 6)]
    found = bench.transitions(time, wave(time, changes, 0, VDD), VDD / 2, bits, 100e-12, 1, 7)
    assert sorted(found) == [2, 4, 5, 6]
    assert found[4][0] == pytest.approx(100e-12 + 4 * UI + 5e-12, abs=1e-14)
    assert [found[index][1] for index in (2, 4, 5, 6)] == [1, -1, 1, -1]
    with pytest.raises(measure.MeasureError, match="bit 5"):
        bench.transitions(time, wave(time, [changes[0], changes[1], changes[3]], 0, VDD), VDD / 2, bits, 100e-12, 1, 7)
    # a whole UI late reads as crossings where the pattern holds its level
    late = [(when + UI, level) for when, level in changes]
    with pytest.raises(measure.MeasureError):
        bench.transitions(time, wave(time, late, 0, VDD), VDD / 2, bits, 100e-12, 1, 7)
    with pytest.raises(measure.MeasureError):
        bench.transitions(time, wave(time, changes, 0, VDD), VDD / 2, bits, 100e-12, 0, 7)


def test_width_stream_covers_every_position():
    data_bytes, spans = bench.width_stream()
    bits = bench.stream_bits(data_bytes)
    assert list(spans) == ["alternate", "isolated_one", "isolated_zero", "prbs"]
    assert data_bytes[:bench.LEAD_BYTES] == [0] * bench.LEAD_BYTES and data_bytes[-1] == 0
    start, stop = spans["prbs"]
    assert list(bits[8 * start:8 * stop]) == list(measure.prbs6(64))

    def measured(name, pattern):
        """Positions where pattern stands, centred on its middle bit, with both its edges inside the group's window."""
        first, last = spans[name]
        group = bits[8 * first:8 * last]
        found = set()
        for index in range(group.size - len(pattern) + 1):
            if list(group[index:index + len(pattern)]) == pattern and index + len(pattern) // 2 >= 1:
                found.add((8 * first + index + len(pattern) // 2) % 8)
        return found

    every = set(range(8))
    assert measured("alternate", [0, 1, 0]) == every and measured("alternate", [1, 0, 1]) == every
    assert measured("isolated_one", [0] * 4 + [1] + [0] * 4) == every
    assert measured("isolated_zero", [1] * 4 + [0] + [1] * 4) == every


def test_model_parameters_take_the_lock_given(monkeypatch):
    class Setup:
        vdd = VDD
        cpu = {"driver_impedance": 20.0, "serializer_model": 90.0, "dll_lock": 300.0}

    used = []
    fields = {"serializer_delay_rise_ps": 40.0, "serializer_delay_fall_ps": 46.0,
              "serializer_width_error_ps": [0.0] * 8, "driver_delay_ps": 36.0}

    def never(setup):
        raise AssertionError("a lock was made although one was given")

    monkeypatch.setattr(bench.dll_lock, "lock", never)
    monkeypatch.setattr(bench, "drive_codes", lambda setup: ((55, 57), (50.0, 50.0)))
    monkeypatch.setattr(bench, "width_run", lambda setup, lock, drive, name, model: used.append((lock, drive, name, model))
                        or {"fields": fields})
    lock = {"locked": True, "vctrl_end": 0.39, "bias_end": {}}
    found = bench.model_parameters(Setup(), lock)
    assert used == [(lock, (55, 57), "serializer_model", True)]
    assert found == {**fields, "cpu_s": 110.0}
    with pytest.raises(measure.MeasureError, match="did not lock"):
        bench.model_parameters(Setup(), {**lock, "locked": False})


def test_model_parameters_lock_of_their_own_counts_in_the_cpu(monkeypatch):
    class Setup:
        vdd = VDD
        cpu = {"driver_impedance": 20.0, "serializer_model": 90.0, "dll_lock": 300.0}

    lock = {"locked": True, "vctrl_end": 0.39, "bias_end": {}}
    made = []
    monkeypatch.setattr(bench.dll_lock, "lock", lambda setup: made.append(setup) or lock)
    monkeypatch.setattr(bench, "drive_codes", lambda setup: ((55, 57), (50.0, 50.0)))
    monkeypatch.setattr(bench, "width_run", lambda setup, given, drive, name, model: {"fields": {"driver_delay_ps": 36.0}})
    setup = Setup()
    assert bench.model_parameters(setup)["cpu_s"] == pytest.approx(410.0)
    assert made == [setup]
    del setup.cpu["driver_impedance"]
    with pytest.raises(KeyError):
        bench.model_parameters(setup)


RUSAGE = """Total elapsed time (seconds) = 405.438
Total iterations = 24997
Transient iterations = 23888
Circuit Equations = 2436
Transient iterations for the last time point = 0
Transient timepoints = 5745
Accepted timepoints = 5663
Rejected timepoints = 82
Total analysis time (seconds) = 405.259
Matrix load time = 367.827
Matrix factor time = 17.8308
Transient analysis time = 381.085
Transient load time = 345.632
Transient factor time = 16.5547
Transient solve time = 4.80615
Transient trunc time = 8.01348
"""


def test_run_costs_from_the_rusage_report():
    costs = bench.run_costs(RUSAGE)
    total = 405.259
    assert costs == pytest.approx({"timepoints": 5745, "iterations": 23888, "load_share": 345.632 / total,
                                   "factor_share": 16.5547 / total, "solve_share": 4.80615 / total,
                                   "op_share": (total - 381.085) / total})
    with pytest.raises(measure.MeasureError, match="Transient load time"):
        bench.run_costs(RUSAGE.replace("Transient load time", "Transient lode time"))
    with pytest.raises(measure.MeasureError):
        bench.run_costs(RUSAGE + "Transient timepoints = 12\n")
    with pytest.raises(measure.MeasureError, match="no analysis time"):
        bench.run_costs(RUSAGE.replace("= 405.259", "= 0"))


@pytest.mark.parametrize("model, step", [(False, bench.WIDTH_STEP), (True, bench.MODEL_STEP)])
def test_width_runs_take_their_own_largest_step(monkeypatch, model, step):
    class Setup:
        vdd = VDD
        folder = Path("nowhere")

        def run(self, name, text):
            decks.append(text)
            raise RuntimeError("stop here")

    decks = []
    lock = {"locked": True, "vctrl_end": 0.39, "bias_end": {"iref": 0.3}}
    with pytest.raises(RuntimeError):
        bench.width_run(Setup(), lock, (55, 57), "width", model=model)
    data_bytes, _ = bench.width_stream(model)
    assert [line for line in decks[0].split("\n") if line.startswith(".tran")] == \
        [f".tran 1p {bench.width_stop(data_bytes):.4e} 0 {step}"]


def test_launch_time_and_rate_names():
    half = bench.Rate(2 * UI, 2 * SER, 2 * bench.WORD, 1)
    assert bench.launch_time(3) == pytest.approx(bench.timeline.launch_time(3))
    assert bench.launch_time(3, half) == pytest.approx(3 * 4e-9 + bench.timeline.LAUNCH_DELAY)
    assert bench.rate_name(bench.FULL) == "8g" and bench.rate_name(half) == "4g"


def test_timing_run_at_half_speed_stops_after_its_last_load():
    half = bench.Rate(2 * UI, 2 * SER, 2 * bench.WORD, 1)
    assert bench.timing_stop() == pytest.approx((bench.FIRST_WORD + 2) * bench.WORD + SER + 0.2e-9)
    # the idle word's low byte is loaded by the ck6 edge just after ser_clk's rising edge a period
    # after word_clk edge first + 2, and the run must hold that edge but not the next falling edge
    load = (1 + 2) * half.word + half.ser
    assert 0.2e-9 < bench.timing_stop(half, 1) - load < half.ser / 2


@pytest.mark.parametrize("node", bench.START_NODES)
def test_start_check_finds_a_run_off_its_lock(node):
    lock = {"vctrl_end": 0.3384, "bias_end": {"xline.vbp": 0.4478, "xline.vbn": 0.2735, "iref": 0.4176}}
    columns = {"v(vctrl)": np.array([0.3384, 0.30]), "v(xline.vbp)": np.array([0.4480, 0.5]),
               "v(xline.vbn)": np.array([0.2731, 0.2])}
    assert bench.start_check(columns, lock) == pytest.approx({"vctrl": 0.3384, "xline.vbp": 0.448, "xline.vbn": 0.2731})
    for offset in (-0.006, 0.006):
        moved = {**columns, f"v({node})": columns[f"v({node})"] + offset}
        with pytest.raises(measure.MeasureError, match=f"{node} at"):
            bench.start_check(moved, lock)
    with pytest.raises(measure.MeasureError):
        bench.start_check({**columns, f"v({node})": np.array([np.nan, 0.3])}, lock)
    # a node the lock does not seed is not judged, but vctrl always is
    unseeded = {**lock, "bias_end": {name: value for name, value in lock["bias_end"].items() if name != node}}
    moved = {**columns, f"v({node})": columns[f"v({node})"] + 0.1}
    if node == "vctrl":
        with pytest.raises(measure.MeasureError):
            bench.start_check(moved, unseeded)
    else:
        assert node not in bench.start_check(moved, unseeded)
    with pytest.raises(KeyError):
        bench.start_check(columns, {"bias_end": lock["bias_end"]})


# exit policy

def geometric_lock(locked=True, moving=True):
    """A lock result whose error falls by a fifth each cycle from 200 ps, or stands still."""
    errors = 200e-12 * 0.8 ** np.arange(40) if moving else np.full(40, 50e-12)
    return {"locked": locked, "within_window": locked, "settled": False, "lock_cycles": 25 if locked else None,
            "settled_cycles": None, "stop_cycles": 40, "error_end": 0.0 if moving else 50e-12, "vctrl_end": 0.39,
            "bias_end": {}, "settle": 20, "late_cycles": 10, "late_offset": 10e-12, "errors": errors,
            "times": np.arange(40) * 1e-9, "cpu_s": 300.0,
            "open_loop": {"vctrl": 0.388, "cpu_s": 110.0, "slope": -1.5e-9}}


def test_lock_figures_keep_the_rest_where_no_gain_can_be_read(capsys):
    figures = bench.dll_lock.figures(geometric_lock())
    assert figures["dll_gain_min"] == pytest.approx(0.2) and figures["dll_gain_max"] == pytest.approx(0.2)
    still = bench.dll_lock.figures(geometric_lock(moving=False), prefix="dll_band1")
    assert "dll_band1_gain_min" not in still
    assert still["dll_band1_lock_error_ps"] == pytest.approx(50) and still["dll_band1_lock_cpu_s"] == 300.0
    assert "no dll_band1 loop gain" in capsys.readouterr().out


class FakeSetup:
    def __init__(self, *args, **kwargs):
        self.vdd = VDD
        self.cpu = {}
        self.folder = Path("nowhere")


def run_main(monkeypatch, capsys, lock, width, *options):
    """serializer_bench's command with its runs replaced: lock and width are results or exceptions
    to raise. Returns the figures printed, the rest of the output and the exit status."""
    def give(value, name, seconds):
        def run(*args, **kwargs):
            if isinstance(value, Exception):
                raise value
            made.append(name)
            setup.cpu[name] = seconds
            return value
        return run

    made = []
    setup = FakeSetup()
    monkeypatch.setattr(bench.bench_common, "Setup", lambda *args, **kwargs: setup)
    monkeypatch.setattr(bench, "settled_lock", give(lock, "serializer_settle", 300.0))
    monkeypatch.setattr(bench, "drive_codes", give(((24, 30), (49.8, 49.9)), "driver_impedance", 16.0))
    monkeypatch.setattr(bench, "width_run", give(width, "serializer_width", 400.0))
    monkeypatch.setattr(bench.sys, "argv", ["serializer_bench.py", "--corner", "ff", *options])
    status = 0
    try:
        bench.main()
    except SystemExit as error:
        status = error.code
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return figures, output, status, made


WIDTHS = {"width_error_8g_pct": 3.18, "width_pad_worst_ps": 3.98, "fields": {}, "costs": {"timepoints": 9000.0}}


def test_bench_prints_the_width_row_and_its_cpu(monkeypatch, capsys):
    figures, output, status, made = run_main(monkeypatch, capsys, geometric_lock(), WIDTHS)
    assert status == 0 and sorted(made) == ["driver_impedance", "serializer_settle", "serializer_width"]
    assert float(figures["width_error_8g_pct"]) == pytest.approx(3.18)
    assert float(figures["width_8g_timepoints"]) == 9000
    assert float(figures["dll_gain_min"]) == pytest.approx(0.2)
    assert float(figures["serializer_bench_cpu_s"]) == pytest.approx(716.0, abs=1)
    assert "byte_setup_ps" not in figures and "dll_wake_early_start_error_ps" not in figures
    names = [line.split(" = ")[0] for line in output.splitlines() if " = " in line]
    assert len(names) == len(set(names)) and "serializer_width_cpu_s" in names and "dll_lock_cpu_s" in names
    assert float(figures["open_loop_vctrl_v"]) == pytest.approx(0.388) and float(figures["open_loop_cpu_s"]) == 110


def test_a_width_that_finds_nothing_leaves_the_lock_standing(monkeypatch, capsys):
    lost = measure.MeasureError("a phase error of a whole period: an edge was lost or gained")
    figures, output, status, _ = run_main(monkeypatch, capsys, geometric_lock(), lost)
    assert status == 0
    assert "width_error_8g_pct" not in figures and "no 8 Gb/s width: a phase error" in output
    assert float(figures["dll_lock_error_ps"]) == 0 and float(figures["drive_pu_code"]) == 24
    assert "serializer_bench_cpu_s" in figures


@pytest.mark.parametrize("lock", [geometric_lock(locked=False), measure.MeasureError("the line gave too few edges")])
def test_no_lock_gives_no_width_and_exits_cleanly(monkeypatch, capsys, lock):
    figures, output, status, made = run_main(monkeypatch, capsys, lock, WIDTHS)
    assert status == 0 and "serializer_width" not in made
    assert "width_error_8g_pct" not in figures and "no " in output
    assert "serializer_bench_cpu_s" in figures


def test_an_ngspice_failure_fails_the_command(monkeypatch, capsys):
    failed = RuntimeError("ngspice failed on width.sp: timestep too small")
    failed.cpu_s = 55.0
    figures, _, status, _ = run_main(monkeypatch, capsys, geometric_lock(), failed)
    assert status and "timestep too small" in str(status)
    assert "width_error_8g_pct" not in figures and "dll_lock_error_ps" in figures
    assert float(figures["serializer_bench_cpu_s"]) == pytest.approx(300 + 16 + 55, abs=1)


def test_byte_timing_and_wakes_on_request(monkeypatch, capsys):
    wake = {"errors": np.array([-40e-12, -20e-12]), "settle": 12, "cpu_s": 90.0}
    # the early start (D = T - 40 ps) lies above the lock's vctrl, because D falls as vctrl rises
    monkeypatch.setattr(bench.dll_lock, "settle", lambda setup, name, start: {**wake, "errors": wake["errors"] * (1 if start > 0.39 else -1)})
    monkeypatch.setattr(bench, "timing_run", lambda setup, lock: {"byte_setup_ps": 525.0, "byte_hold_ps": 474.0,
                                                                  "timing_loop_error_ps": 1.2, "costs": {"timepoints": 4000.0}})
    figures, _, status, _ = run_main(monkeypatch, capsys, geometric_lock(), WIDTHS, "--byte-timing", "--wakes")
    assert status == 0
    assert float(figures["byte_setup_ps"]) == 525 and float(figures["byte_hold_ps"]) == 474
    assert float(figures["dll_wake_early_start_error_ps"]) == pytest.approx(-40)
    assert float(figures["dll_wake_late_start_error_ps"]) == pytest.approx(40)
    assert float(figures["dll_settle_wake_late_cycles"]) == 12 and float(figures["dll_gain_ps_per_mv"]) == pytest.approx(-1.5)
    assert float(figures["width_error_8g_pct"]) == pytest.approx(3.18)


def test_wake_starts_lie_either_side_of_the_lock_along_the_open_loop_gain():
    lock = {**geometric_lock(), "vctrl_end": 0.39, "error_end": -2e-12}
    early, late, slope = bench.wake_starts(lock)
    assert slope == -1.5e-9
    # D = T - 40 ps needs a higher vctrl, because D falls as vctrl rises
    assert early == pytest.approx(0.39 + 38e-12 / 1.5e-9, abs=1e-6)
    assert late == pytest.approx(0.39 - 42e-12 / 1.5e-9, abs=1e-6)
    for slope in (None, 1.5e-9):
        with pytest.raises(measure.MeasureError):
            bench.wake_starts({**lock, "open_loop": {**lock["open_loop"], "slope": slope}})


class DeckSetup:
    vdd = VDD
    cpu = {}
    folder = Path("nowhere")


def test_the_settling_deck_is_the_width_runs_loop_closed_at_the_open_loop_point():
    text, vectors = bench.settle_deck(DeckSetup(), 0.2431, "serializer_settle")
    assert ".ic v(vctrl)=0.24310" in text and ".ic v(iref)" not in text
    assert "xserdq d0 d1 d2 d3 d4 d5 d6 d7 ck0" in text and "xloadp dload dout" in text
    assert "xdrv " not in text and "xch " not in text
    assert "xloaddqst0n" in text and "xloaddq0n" not in text
    # zeros on every byte input, the detector released as in the width run, and the lock's stop test
    assert all(f"vd{bit} d{bit}_src 0 pwl(0.000000e+00 0)" in text for bit in range(8))
    assert f"{bench.DETECTOR_RELEASE:.6e} 0" in text
    assert f"if inside >= {bench.dll_lock.LOCK_CYCLES + 1}" in text and "wrdata serializer_settle.txt" in text
    assert vectors == bench.dll_lock.LOOP_VECTORS
    seeded = "\n".join(bench.loop(DeckSetup(), {"vctrl_end": 0.39, "bias_end": {"iref": 0.41}}))
    assert ".ic v(iref)=0.41000" in seeded


def test_the_settled_lock_closes_the_loop_where_the_open_loop_reading_puts_it(monkeypatch):
    point = {"vctrl": 0.2431, "cpu_s": 110.0, "fine": {0.2331: 1.02e-9, 0.2531: 0.99e-9}}
    monkeypatch.setattr(bench.dll_lock, "open_loop_point", lambda setup: point)
    started = []
    monkeypatch.setattr(bench.dll_lock, "run_loop",
                        lambda setup, name, text, vectors, release: started.append((name, text, release)) or
                        {"locked": True, "vctrl_end": 0.2436, "cpu_s": 200.0})
    found = bench.settled_lock(DeckSetup())
    assert [(name, release) for name, _, release in started] == [("serializer_settle", bench.DETECTOR_RELEASE)]
    assert ".ic v(vctrl)=0.24310" in started[0][1]
    assert found["vctrl_end"] == 0.2436 and found["open_loop"]["vctrl"] == 0.2431
    assert found["open_loop"]["slope"] == pytest.approx(-1.5e-9, rel=0.01)
