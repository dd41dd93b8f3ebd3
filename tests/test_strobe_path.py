import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import strobe_path  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
VDD = 0.7
STEP = 0.5 * PS


def ramp(corners, stop, step=STEP):
    """A piecewise-linear waveform through (time, value) corners, held flat after the last one."""
    time = np.arange(0, stop, step)
    times, values = zip(*corners)
    return time, np.interp(time, times, values)


def square(edges, stop, low=0.0, high=VDD, edge=20 * PS, start_high=False):
    """A waveform that toggles at each of edges (centres), starting low unless start_high."""
    level = high if start_high else low
    corners = [(0.0, level)]
    for moment in edges:
        other = low if level == high else high
        corners += [(moment - edge / 2, level), (moment + edge / 2, other)]
        level = other
    return ramp(corners, stop)


def strobe_pair(park, toggles, stop, rest=0.70, low=0.35, high=0.70, edge=40 * PS):
    """Pads resting at rest, parked (DQS_t low, DQS_c high) from park, toggling at the given times."""
    true = [(0.0, rest), (park, rest), (park + edge, low)]
    complement = [(0.0, rest), (park, rest), (park + edge, high)]
    level = low
    for moment in toggles:
        other = high if level == low else low
        true += [(moment - edge / 2, level), (moment + edge / 2, other)]
        complement += [(moment - edge / 2, high + low - level), (moment + edge / 2, high + low - other)]
        level = other
    time, dqs_t = ramp(true, stop)
    _, dqs_c = ramp(complement, stop)
    return time, dqs_t, dqs_c


# crossings of the pair

def test_pair_crossings_times_and_senses():
    time, dqs_t, dqs_c = strobe_pair(100 * PS, [300 * PS, 425 * PS], 600 * PS)
    times, directions = strobe_path.pair_crossings(time, dqs_t, dqs_c)
    after = times > 150 * PS
    assert np.allclose(times[after], [300 * PS, 425 * PS], atol=0.2 * PS)
    assert list(directions[after]) == [1, -1]


def test_pair_crossings_refuse_unequal_lengths():
    with pytest.raises(MeasureError):
        strobe_path.pair_crossings(np.arange(4.0), np.zeros(4), np.zeros(3))


def test_toggles_start_after_the_park():
    time, dqs_t, dqs_c = strobe_pair(100 * PS, [300 * PS, 425 * PS, 550 * PS], 700 * PS)
    times, directions = strobe_path.toggles(time, dqs_t, dqs_c)
    assert np.allclose(times, [300 * PS, 425 * PS, 550 * PS], atol=0.2 * PS)
    assert list(directions) == [1, -1, 1]


def test_toggles_refuse_a_pair_that_never_parks():
    time, dqs_t = square([100 * PS, 200 * PS], 400 * PS, low=0.5, high=0.6)
    with pytest.raises(MeasureError):
        strobe_path.toggles(time, dqs_t, dqs_t[::-1].copy())


def test_toggles_refuse_garbled_waveforms():
    time, dqs_t, dqs_c = strobe_pair(100 * PS, [300 * PS], 500 * PS)
    dqs_t[10] = np.nan
    with pytest.raises(MeasureError):
        strobe_path.toggles(time, dqs_t, dqs_c)


# matching edges

def test_follow_gives_each_delay():
    reference = np.array([100, 350, 600]) * PS
    output = reference + np.array([40, 42, 44]) * PS
    assert np.allclose(strobe_path.follow(reference, output, 250 * PS), [40 * PS, 42 * PS, 44 * PS])


def test_follow_matches_in_order_past_the_edge_spacing():
    reference = np.array([100, 350, 600, 850]) * PS
    output = reference + 400 * PS
    assert np.allclose(strobe_path.follow(reference, output, 600 * PS), 400 * PS)


def test_follow_refuses_a_missing_edge():
    reference = np.array([100, 350, 600]) * PS
    with pytest.raises(MeasureError):
        strobe_path.follow(reference, reference[:2] + 40 * PS, 250 * PS)


def test_follow_refuses_an_extra_edge():
    reference = np.array([100, 350, 600]) * PS
    output = np.sort(np.append(reference + 40 * PS, 500 * PS))
    with pytest.raises(MeasureError):
        strobe_path.follow(reference, output, 250 * PS)


def test_steady_skips_the_first_edges():
    assert strobe_path.steady(np.array([50, 48, 40, 42]) * PS, skip=2) == pytest.approx(41 * PS)
    with pytest.raises(MeasureError):
        strobe_path.steady(np.array([50, 48]) * PS, skip=2)


def test_worst_keeps_the_sign_in_both_orders():
    assert strobe_path.worst([1.0, -3.0, 2.0]) == -3.0
    assert strobe_path.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert strobe_path.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(MeasureError):
        strobe_path.worst([])
    with pytest.raises(MeasureError):
        strobe_path.worst([1.0, np.nan])


# duty error of a receiver

def test_receiver_duty_error_sign_and_size():
    """A receiver 40 ps late on rising edges and 45 ps on falling ones has a duty error of -5 ps."""
    toggles_at = [300 * PS + k * 125 * PS for k in range(8)]
    time, dqs_t, dqs_c = strobe_pair(100 * PS, toggles_at, 1400 * PS)
    output = [moment + (40 if index % 2 == 0 else 45) * PS for index, moment in enumerate(toggles_at)]
    _, out = square(output, 1400 * PS)
    times, directions = strobe_path.toggles(time, dqs_t, dqs_c)
    rise = strobe_path.follow(times[directions == 1], strobe_path.edges_of(time, out, VDD / 2, 1), 250 * PS)
    fall = strobe_path.follow(times[directions == -1], strobe_path.edges_of(time, out, VDD / 2, -1), 250 * PS)
    assert strobe_path.steady(rise, 1) - strobe_path.steady(fall, 1) == pytest.approx(-5 * PS, abs=0.2 * PS)


# park check

def park_case(output_edges, start_high, glitch=None):
    time, dqs_t, dqs_c = strobe_pair(400 * PS, [1000 * PS, 1125 * PS], 1400 * PS)
    _, out = square(output_edges, 1400 * PS, start_high=start_high)
    if glitch is not None:
        out = np.where(np.abs(time - glitch) < 10 * PS, VDD, out)
    return strobe_path.park_check(time, dqs_t, dqs_c, out, VDD)


def test_park_clean_from_a_high_rest():
    check = park_case([480 * PS, 1040 * PS, 1165 * PS], start_high=True)
    assert check["rest"] == pytest.approx(VDD)
    assert check["crossings"] == 1 and check["last"] == -1
    assert strobe_path.park_clean(check, VDD)


def test_park_clean_from_a_low_rest():
    check = park_case([1040 * PS, 1165 * PS], start_high=False)
    assert check["crossings"] == 0 and strobe_path.park_clean(check, VDD)


def test_park_with_a_glitch_is_not_clean():
    check = park_case([480 * PS, 1040 * PS, 1165 * PS], start_high=True, glitch=800 * PS)
    assert check["crossings"] == 3
    assert not strobe_path.park_clean(check, VDD)


def test_park_that_stays_high_is_not_clean():
    check = park_case([1165 * PS], start_high=True)
    assert check["parked_max"] == pytest.approx(VDD)
    assert not strobe_path.park_clean(check, VDD)


def slow_park(output_edges, start_high=True):
    """Pads that part over 400 ps from 400 ps, as through the channel, then toggle at 1000 and 1125 ps."""
    corners_t = [(0, 0.70), (400 * PS, 0.70), (800 * PS, 0.35), (990 * PS, 0.35), (1010 * PS, 0.70),
                 (1115 * PS, 0.70), (1135 * PS, 0.35)]
    corners_c = [(moment, 1.05 - level if moment > 400 * PS else level) for moment, level in corners_t]
    time, dqs_t = ramp(corners_t, 1400 * PS)
    _, dqs_c = ramp(corners_c, 1400 * PS)
    _, out = square(output_edges, 1400 * PS, start_high=start_high)
    return strobe_path.park_check(time, dqs_t, dqs_c, out, VDD)


def test_park_counts_an_early_fall_of_a_slow_park():
    check = slow_park([430 * PS, 1040 * PS, 1165 * PS])
    assert check["rest"] == pytest.approx(VDD)
    assert check["crossings"] == 1 and check["last"] == -1
    assert strobe_path.park_clean(check, VDD)


def test_park_catches_a_glitch_while_the_pads_part():
    # from a low rest the output rises with the pads 5 mV apart and falls again at 35 mV
    check = slow_park([403 * PS, 420 * PS, 1040 * PS, 1165 * PS], start_high=False)
    assert check["crossings"] == 2
    assert not strobe_path.park_clean(check, VDD)


def test_park_refuses_a_pair_parked_from_the_start():
    time, dqs_t = ramp([(0, 0.35), (990 * PS, 0.35), (1010 * PS, 0.70), (1115 * PS, 0.70), (1135 * PS, 0.35)], 1400 * PS)
    _, dqs_c = ramp([(0, 0.70), (990 * PS, 0.70), (1010 * PS, 0.35), (1115 * PS, 0.35), (1135 * PS, 0.70)], 1400 * PS)
    _, out = square([1000 * PS, 1125 * PS], 1400 * PS)
    with pytest.raises(MeasureError):
        strobe_path.park_check(time, dqs_t, dqs_c, out, VDD)


# termination code

def test_termination_code_nearest_fifty_ohm():
    low, unit = 1 / 120.0, 0.0002
    high = low + 63 * unit
    code, ohm = strobe_path.termination_code(low, high, low + unit / 2)
    exact = (1 / 50.0 - low) / unit
    assert abs(code / 2 - exact) <= 0.25
    assert abs(ohm - 50.0) < abs(1 / (low + unit * (code / 2 + 0.5)) - 50.0) + 1e-9


def test_termination_code_uses_the_half_step():
    unit = 0.0002
    low = 1 / 50.0 - 50.5 * unit
    # 50 ohm lies 50.5 units above code 0: code 50 with the half-step leg, 101 in half steps
    code, ohm = strobe_path.termination_code(low, low + 63 * unit, low + unit / 2)
    assert code == 101
    assert ohm == pytest.approx(50.0)


def test_termination_code_refuses_falling_conductance():
    with pytest.raises(MeasureError):
        strobe_path.termination_code(0.02, 0.01, 0.021)


# mismatch seeds

def test_seed_zero_leaves_the_pair_matched():
    text, shifts = strobe_path.seeded_receiver(0)
    assert shifts == {"xint": 0.0, "xinc": 0.0}
    assert "dvt=0.000000e+00" in text


def test_seeds_are_fixed_and_of_both_signs():
    offsets = [strobe_path.seeded_receiver(seed)[1] for seed in (1, 2, 3, 4)]
    again = strobe_path.seeded_receiver(3)[1]
    assert again == offsets[2]
    signs = {np.sign(shift["xint"] - shift["xinc"]) for shift in offsets}
    assert signs == {-1.0, 1.0}


def test_seeded_receiver_scales_with_fins():
    text = "xint a b c d nfet nfin=4\nxinc e f c d nfet nfin=64\n"
    _, narrow = strobe_path.seeded_receiver(7, text)
    generator = np.random.default_rng(7)
    expected = generator.normal(0.0, 0.010 / 2), generator.normal(0.0, 0.010 / 8)
    assert narrow["xint"] == pytest.approx(expected[0])
    assert narrow["xinc"] == pytest.approx(expected[1])


def test_every_device_shifts_all_but_the_output_inverter():
    text = ("xint a b c d nfet nfin=4\nxinc e f c d nfet nfin=64\nxloadt a a v v pfet nfin=16\n"
            "xoutp o x v v pfet nfin=4\n")
    seeded, shifts = strobe_path.seeded_receiver(5, text, every_device=True)
    assert list(shifts) == ["xint", "xinc", "xloadt"]
    generator = np.random.default_rng(5)
    expected = [generator.normal(0.0, 0.010 / np.sqrt(fins)) for fins in (4, 64, 16)]
    assert [shifts[name] for name in ("xint", "xinc", "xloadt")] == pytest.approx(expected)
    assert "xoutp o x v v pfet nfin=4\n" in seeded
    assert seeded.count("dvt=") == 3


def test_every_device_starts_with_the_same_pair_draws():
    text = "xint a b c d nfet nfin=64\nxinc e f c d nfet nfin=64\nxloadt a a v v pfet nfin=16\n"
    pair = strobe_path.seeded_receiver(9, text)[1]
    every = strobe_path.seeded_receiver(9, text, every_device=True)[1]
    assert every["xint"] == pair["xint"] and every["xinc"] == pair["xinc"]


def test_every_device_refuses_a_receiver_without_its_pair():
    with pytest.raises(MeasureError):
        strobe_path.seeded_receiver(1, "xloadt a a v v pfet nfin=16\n", every_device=True)


def test_seeded_receiver_refuses_a_missing_device():
    with pytest.raises(MeasureError):
        strobe_path.seeded_receiver(1, "xint a b c d nfet nfin=4\n")


# steady period as harmonics

def test_harmonics_recover_a_known_period():
    period = 250 * PS
    time = np.arange(0, 3 * period, 0.25 * PS)
    value = 0.5 + 0.1 * np.sin(2 * np.pi * time / period) + 0.02 * np.cos(6 * np.pi * time / period)
    terms, misfit = strobe_path.harmonics(time, value, period, period)
    assert terms[0] == pytest.approx(0.5, abs=1e-6)
    assert terms[1][1] == pytest.approx(0.1, abs=1e-5)
    assert terms[3][0] == pytest.approx(0.02, abs=1e-5)
    assert misfit < 1e-5


def test_harmonics_report_a_poor_fit():
    period = 250 * PS
    time, value = square([k * 125 * PS for k in range(1, 8)], 4 * period, edge=1 * PS)
    _, misfit = strobe_path.harmonics(time, value, period, period, count=3)
    assert misfit > strobe_path.FIT_LIMIT


def test_periodic_source_gives_the_waveform_from_its_shift():
    terms = [0.5, (0.0, 0.1)]
    source = strobe_path.periodic_source("padt", "padt", terms, 250 * PS, 62.5 * PS)
    assert source.startswith("bpadt padt 0 v=0.5")
    assert strobe_path.periodic(terms, [62.5 * PS], 250 * PS)[0] == pytest.approx(0.6)


# codes run

def codes_columns(delays):
    """Replayed pads from DQS_t's peak and, for each code, receiver and clock edges at known delays."""
    stop = 2000 * PS
    falls = [62.5 * PS + k * 250 * PS for k in range(6)]
    rises = [187.5 * PS + k * 250 * PS for k in range(6)]
    crossings = sorted(falls + rises)
    time, dqs_t = square(crossings, stop, low=0.35, high=0.70, start_high=True)
    columns = {"time": time, "v(padt)": dqs_t, "v(padc)": 1.05 - dqs_t}
    for code, (receiver, even, odd) in delays.items():
        _, columns[f"v(rx{code})"] = square([moment + receiver for moment in crossings], stop, start_high=True)
        _, columns[f"v(even{code})"] = square(sorted([moment + even for moment in rises] +
                                                     [moment + even - 125 * PS for moment in rises]), stop, start_high=True)
        _, columns[f"v(odd{code})"] = square(sorted([moment + odd for moment in falls] +
                                                    [moment + odd + 125 * PS for moment in falls]), stop)
    return columns


def test_codes_figures_give_each_code_its_delays():
    columns = codes_columns({0: (40 * PS, 300 * PS, 305 * PS), 63: (40 * PS, 520 * PS, 510 * PS)})
    table = strobe_path.codes_figures(columns, VDD, [0, 63], 800 * PS)
    assert table[0]["pad_rise"] == pytest.approx(300 * PS, abs=0.2 * PS)
    assert table[0]["pad_fall"] == pytest.approx(305 * PS, abs=0.2 * PS)
    assert table[63]["line_rise"] == pytest.approx(480 * PS, abs=0.2 * PS)
    assert table[63]["line_fall"] == pytest.approx(470 * PS, abs=0.2 * PS)


def test_codes_figures_refuse_a_missing_clock():
    columns = codes_columns({5: (40 * PS, 300 * PS, 305 * PS)})
    columns["v(even5)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasureError):
        strobe_path.codes_figures(columns, VDD, [5], 800 * PS)


# delay line bench

def line_case(rise, fall, low_pulse_lost=False, weak=False):
    """The dqs_delay bench's strobe, and outputs that follow it by rise (out) and fall (outb)."""
    stop = 3000 * PS
    strobe_edges = [100, 225, 350, 475, 850, 960, 1300, 1700, 1810]
    edges = [moment * PS for moment in strobe_edges]
    time, strobe = square(edges, stop)
    out_edges = [moment + (rise if index % 2 == 0 else fall) for index, moment in enumerate(edges)]
    outb_edges = [moment + (fall if index % 2 == 1 else rise) for index, moment in enumerate(edges)]
    if low_pulse_lost:
        out_edges = out_edges[:7]
    _, out = square(out_edges, stop)
    _, outb = square(outb_edges, stop, start_high=True)
    if weak:
        # the high pulse reaches only half the supply at out
        pulse = (time > out_edges[4]) & (time < out_edges[5])
        out = np.where(pulse, np.minimum(out, VDD / 2 + 0.02), out)
    return time, strobe, out, outb


def test_line_figures_give_delays_and_widths():
    time, strobe, out, outb = line_case(300 * PS, 302 * PS)
    found = strobe_path.line_figures(time, strobe, out, outb, VDD)
    assert found["rise"] == pytest.approx(300 * PS, abs=0.2 * PS)
    assert found["fall"] == pytest.approx(302 * PS, abs=0.2 * PS)
    assert found["high_in"] == pytest.approx(110 * PS, abs=0.2 * PS)
    assert found["high_out"] == pytest.approx(112 * PS, abs=0.2 * PS)
    assert found["low_out"] == pytest.approx(108 * PS, abs=0.2 * PS)
    assert found["pulses_pass"] == 1


def test_line_figures_refuse_a_swallowed_pulse():
    time, strobe, out, outb = line_case(300 * PS, 300 * PS, low_pulse_lost=True)
    with pytest.raises(MeasureError):
        strobe_path.line_figures(time, strobe, out, outb, VDD)


def test_line_figures_fail_a_pulse_short_of_the_rail():
    time, strobe, out, outb = line_case(300 * PS, 300 * PS, weak=True)
    assert strobe_path.line_figures(time, strobe, out, outb, VDD)["pulses_pass"] == 0


# table figures

def test_table_figures_steps_and_range():
    codes = [0, 1, 2, 3]
    rise = np.array([100, 103, 107, 110]) * PS
    fall = np.array([101, 104, 105, 111]) * PS
    found = strobe_path.table_figures(codes, rise, fall)
    assert found["rise_range"] == pytest.approx(10 * PS)
    assert found["rise_step_max"] == pytest.approx(4 * PS)
    assert found["fall_step_min"] == pytest.approx(1 * PS)
    assert found["dcd_worst"] == pytest.approx(2 * PS)
    swapped = strobe_path.table_figures(codes, fall, rise)
    assert swapped["dcd_worst"] == pytest.approx(-2 * PS)


def test_table_figures_refuse_unordered_codes():
    with pytest.raises(MeasureError):
        strobe_path.table_figures([3, 1], [0.0, 1.0], [0.0, 1.0])


def test_parse_codes():
    assert strobe_path.parse_codes("0-3,10,62-63") == [0, 1, 2, 3, 10, 62, 63]


# step of the codes runs

def test_codes_step_by_corner():
    assert strobe_path.codes_step("ff") == strobe_path.RETRY_STEP == "2p"
    for corner in ("tt", "ss", "ff_hot"):
        assert strobe_path.codes_step(corner) == "5p"


@pytest.mark.parametrize("step", ["5p", "2p"])
def test_codes_deck_takes_its_step(step):
    class Corner:
        vdd = VDD

    terms = [0.5] + [(0.0, 0.1)] * 3
    text, _ = strobe_path.codes_deck(Corner(), terms, terms, 0.0, 1e-9, [0, 1], step)
    assert text.count(".tran") == 1 and f".tran 1p 1.0000e-09 0 {step}\n.control" in text
    if step == "5p":
        assert "0 2p\n.control" in strobe_path.shorter_step(text)
    else:
        with pytest.raises(RuntimeError, match="no largest step"):
            strobe_path.shorter_step(text)


class StoppingSetup:
    """Runs that record their deck's step and stop short where told, each with its CPU."""

    def __init__(self, corner, stops=(), seconds=10.0):
        self.corner, self.vdd, self.folder = corner, VDD, Path("unused")
        self.stops, self.seconds = set(stops), seconds
        self.cpu, self.steps = {}, []

    def run(self, name, body, **options):
        step = body.split(".tran")[1].split("\n")[0].split()[-1] if ".tran" in body else None
        self.steps.append((name, step))
        if (name, step) in self.stops:
            error = RuntimeError(f"ngspice failed on {name}: doAnalyses: TRAN:  Timestep too small; time = 3.9e-10")
            error.cpu_s = 1.0
            raise error
        self.cpu[name] = self.seconds
        return "log"


@pytest.fixture
def quiet_measure(monkeypatch):
    """measure() with the reading and figures of every run replaced, so that only its runs count."""
    terms = [0.5] + [(0.0, 0.1)] * 3
    monkeypatch.setattr(strobe_path.bench_common, "read_columns", lambda path, vectors: {})
    figures = {"flight": 0.0, "receiver_rise": 0.0, "receiver_fall": 0.0, "receiver_first": 0.0, "clock_rise": 300 * PS,
               "clock_fall": 0.0, "clock_first": 0.0, "crossing_level": 0.5}
    monkeypatch.setattr(strobe_path, "pads_figures", lambda columns, vdd: (figures, None, None))
    monkeypatch.setattr(strobe_path, "steady_period", lambda columns, times, directions: (terms, terms, 0.0, 0.0))
    monkeypatch.setattr(strobe_path, "codes_figures", lambda columns, vdd, codes, limit: {
        code: {"pad_rise": 0.0, "pad_fall": 0.0, "line_rise": 0.0, "line_fall": 0.0} for code in codes})
    monkeypatch.setattr(strobe_path.bench_common, "measured", lambda log, names: {"up": 0.5, "down": 0.5})


def codes_steps(setup):
    return [(name, step) for name, step in setup.steps if name.startswith("strobe_codes")]


def test_ff_starts_its_codes_at_the_short_step(quiet_measure):
    setup = StoppingSetup("ff")
    found = strobe_path.measure(setup, termination_half_steps=24)
    assert codes_steps(setup) == [(f"strobe_codes{index}", "2p") for index in range(4)]
    assert found["reruns"] == 0 and found["codes_step"] == "2p" and found["redone_cpu_s"] == 0.0
    # pads and offset: the pads run keeps 5 ps
    assert ("strobe_pads", "5p") in setup.steps


def test_a_stop_at_the_short_step_fails(quiet_measure):
    setup = StoppingSetup("ff", stops={("strobe_codes1", "2p")})
    with pytest.raises(RuntimeError, match="Timestep too small"):
        strobe_path.measure(setup, termination_half_steps=24)
    assert codes_steps(setup) == [("strobe_codes0", "2p"), ("strobe_codes1", "2p")]


def test_another_corner_keeps_the_long_step_and_its_retry(quiet_measure):
    setup = StoppingSetup("tt")
    found = strobe_path.measure(setup, termination_half_steps=55)
    assert codes_steps(setup) == [(f"strobe_codes{index}", "5p") for index in range(4)]
    assert found["reruns"] == 0 and found["cpu_s"] == pytest.approx(10.0 * 6)

    setup = StoppingSetup("tt", stops={("strobe_codes2", "5p")})
    found = strobe_path.measure(setup, termination_half_steps=55)
    assert codes_steps(setup) == [(f"strobe_codes{index}", "5p") for index in range(3)] + \
        [(f"strobe_codes{index}", "2p") for index in range(4)]
    assert found["reruns"] == 4 and found["codes_step"] == "5p"
    # the two groups that finished at 5 ps and the one that stopped count as well
    assert found["redone_cpu_s"] == pytest.approx(10.0 + 10.0 + 1.0)
    assert found["cpu_s"] == pytest.approx(10.0 * 6 + 21.0)


def test_a_stopped_pads_run_counts_its_cpu(quiet_measure):
    setup = StoppingSetup("ss", stops={("strobe_pads", "5p")})
    found = strobe_path.measure(setup, termination_half_steps=106)
    assert [step for name, step in setup.steps if name == "strobe_pads"] == ["5p", "2p"]
    assert found["reruns"] == 1 and found["redone_cpu_s"] == pytest.approx(1.0)
