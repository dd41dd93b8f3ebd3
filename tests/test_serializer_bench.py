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


# 4 Gb/s

def test_half_speed_widths_against_a_250_ps_ui():
    data_bytes, spans = bench.width_stream(half=True)
    bits = bench.stream_bits(data_bytes)
    assert list(spans) == ["prbs"]
    found = bench.analyse_widths(VDD, serialised(data_bytes, rate=bench.HALF), data_bytes, spans, rate=bench.HALF,
                                 fields=False)
    pad = np.abs(run_errors(bits, spans, pad=True)).max()
    assert "width_error_8g_pct" not in found and found["fields"] == {}
    assert abs(found["width_pad_worst_ps"]) == pytest.approx(pad, abs=0.1)
    assert found["width_error_4g_pct"] == pytest.approx(pad / 250 * 100, abs=0.05)
    assert found["ck0_after_ser_ps"] == pytest.approx((CK0 - RAMP / 2) * 1e12, abs=0.05)
    assert found["driver_delay_rise_ps"] == pytest.approx(PAD_RISE * 1e12, abs=0.05)
    # the same serializer at 8 Gb/s has the same widths in ps and twice the share of its UI
    full = bench.analyse_widths(VDD, serialised(data_bytes), data_bytes, spans, fields=False)
    assert full["width_error_8g_pct"] == pytest.approx(2 * found["width_error_4g_pct"], abs=0.1)


@pytest.mark.parametrize("worse", ["dout", "pad"])
def test_half_speed_figure_takes_the_worse_node(worse):
    data_bytes, spans = bench.width_stream(half=True)
    bits = bench.stream_bits(data_bytes)
    # a pad whose edges undo the serializer's rise and fall skew is better than dout, and one that
    # doubles it is worse
    pad_rise, pad_fall = (PAD_RISE, PAD_RISE - (FALL - RISE)) if worse == "dout" else (PAD_RISE, PAD_FALL)
    columns = serialised(data_bytes, rate=bench.HALF, pad_rise=pad_rise, pad_fall=pad_fall)
    found = bench.analyse_widths(VDD, columns, data_bytes, spans, rate=bench.HALF, fields=False)
    dout = np.abs(run_errors(bits, spans, pad=False)).max()
    pad = np.abs(run_errors(bits, spans, pad=True, pad_rise=pad_rise, pad_fall=pad_fall)).max()
    assert (dout > pad + 3) if worse == "dout" else (pad > dout + 3)
    assert found["width_error_4g_pct"] == pytest.approx(max(dout, pad) / 250 * 100, abs=0.05)


def test_half_speed_run_read_at_the_wrong_rate_fails():
    data_bytes, spans = bench.width_stream(half=True)
    columns = serialised(data_bytes, rate=bench.HALF)
    with pytest.raises(measure.MeasureError):
        bench.analyse_widths(VDD, columns, data_bytes, spans, fields=False)


def test_half_speed_glitch_lost_bit_or_off_lock_fails():
    data_bytes, spans = bench.width_stream(half=True)
    half = bench.HALF
    bits = bench.stream_bits(data_bytes)
    first = 8 * spans["prbs"][0]
    zero = next(index for index in range(first + 1, bits.size) if bits[index] == 0)
    change = next(index for index in range(first + 20, bits.size) if bits[index] != bits[index - 1])
    # a 30 ps glitch in the middle of the first zero of the burst, and a transition that never came
    for broken in (serialised(data_bytes, rate=half, glitch=CK0 + (zero + 0.5) * half.ui),
                   serialised(data_bytes, rate=half, drop=change)):
        with pytest.raises(measure.MeasureError):
            bench.analyse_widths(VDD, broken, data_bytes, spans, rate=half, fields=False)
    with pytest.raises(measure.MeasureError, match="off lock"):
        bench.analyse_widths(VDD, serialised(data_bytes, loop_error=6e-12, rate=half), data_bytes, spans, rate=half,
                             fields=False)
    columns = serialised(data_bytes, rate=half)
    del columns["v(pad)"]
    with pytest.raises(KeyError):
        bench.analyse_widths(VDD, columns, data_bytes, spans, rate=half, fields=False)


def test_half_speed_stream_is_one_prbs_burst_behind_the_gearbox_latency():
    data_bytes, spans = bench.width_stream(half=True)
    start, stop = spans["prbs"]
    assert stop - start == 8 and data_bytes[stop:] == [0] * bench.TAIL_BYTES
    assert list(bench.stream_bits(data_bytes)[8 * start:8 * stop]) == list(measure.prbs6(64))
    # bit 0 of the first word leaves on the ck0 after ser_clk edge (first + 1) word clocks + 1 period
    first_edge = bench.HALF_FIRST_WORD - 1
    assert start * bench.HALF.ser == pytest.approx((first_edge + 1) * bench.HALF.word + bench.HALF.ser)


def test_launch_time_on_either_word_clock():
    assert bench.launch_time(3) == pytest.approx(bench.timeline.launch_time(3))
    assert bench.launch_time(3, bench.HALF) == pytest.approx(3 * 4e-9 + bench.timeline.LAUNCH_DELAY)
    assert bench.rate_name(bench.FULL) == "8g" and bench.rate_name(bench.HALF) == "4g"


def source_levels(deck, name, vdd):
    """Times at which a pwl source line of the deck reaches vdd and leaves it."""
    line = next(line for line in deck.split("\n") if line.startswith(name + " "))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [later[0] for earlier, later in zip(points, points[1:]) if earlier[1] < vdd / 2 <= later[1]]
    falls = [later[0] for earlier, later in zip(points, points[1:]) if earlier[1] >= vdd / 2 > later[1]]
    return rises, falls


def test_band_change_deck_sequence():
    class Setup:
        vdd = VDD

    lock = {"vctrl_end": 0.39, "bias_end": {"iref": 0.48}}
    deck = bench.band_change_deck(Setup(), lock, "change")
    band, _ = source_levels(deck, "vband", VDD)
    preset_on, preset_off = source_levels(deck, "vpreset", VDD)
    release, _ = source_levels(deck, "vrst", VDD)
    clock_rises, _ = source_levels(deck, "vserfull", VDD)
    assert len(clock_rises) == bench.CHANGE_CYCLES and clock_rises[-1] < band[0]
    assert band == pytest.approx(preset_on) and len(band) == 1
    assert preset_on[0] < bench.RESTART_TIME < preset_off[0] < release[0]
    assert preset_off[0] - preset_on[0] > 4e-9
    pulse = next(line for line in deck.split("\n") if line.startswith("vserhalf "))
    assert pulse.split("pulse(")[1].split()[2] == f"{bench.RESTART_TIME:.4e}" and pulse.rstrip(")").endswith("2.0000e-09")
    # the 500 MHz edges sit on the lock checks' grid
    assert (bench.RESTART_TIME - bench.dll_lock.CLOCK_START) / 2e-9 == pytest.approx(round((bench.RESTART_TIME - bench.dll_lock.CLOCK_START) / 2e-9))
    assert ".ic v(vctrl)=0.39000" in deck and "v(iref)=0.48000" in deck
    assert "let period = 2.000000e-09" in deck


def test_from_time_keeps_the_later_samples():
    columns = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(a)": np.array([5.0, 6.0, 7.0, 8.0])}
    kept = bench.from_time(columns, 1.5)
    assert kept["time"].tolist() == [2.0, 3.0] and kept["v(a)"].tolist() == [7.0, 8.0]


def test_half_speed_needs_a_relock(monkeypatch):
    monkeypatch.setattr(bench, "band_change", lambda setup, lock: {"locked": False})
    monkeypatch.setattr(bench, "half_width_run", lambda *args: pytest.fail("a width run without a band 1 lock"))
    with pytest.raises(measure.MeasureError, match="relock"):
        bench.half_speed(None, {}, (55, 57))


def test_half_speed_run_lasts_past_its_alignment_search():
    """The alignment samples every bit from byte 1 at up to two UIs (dout) and three (pad) of 125 ps
    past ck0, which follows ser_clk by up to 0.62 ns at 500 MHz."""
    data_bytes, spans = bench.width_stream(half=True)
    last = 0.62e-9 + 8 * spans["prbs"][1] * bench.HALF.ui + 3 * UI
    assert bench.width_stop(data_bytes, bench.HALF) > last
    assert bench.width_stop(*bench.width_stream()[:1]) == pytest.approx((len(bench.width_stream()[0]) - 1) * SER + 0.8e-9)
