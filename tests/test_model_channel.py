import dataclasses
import sys
import time
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches", ROOT / "benches" / "channel", ROOT / "channel"):
    sys.path.insert(0, str(folder))
import channel_bench as bench  # noqa: E402
import rlgc  # noqa: E402
import run_deck  # noqa: E402
import write_burst  # noqa: E402
from model import channel  # noqa: E402

VDDQ = 0.7
STOP = 2.5e-9
SLICE_PAD = 200e-15
DRAM_PAD = 250e-15
# worst difference from ngspice at either end, as a share of the pulse's swing at the far end
TOLERANCE = 0.01
SPARAMETER_POINTS = 201
SPARAMETER_FMAX = 20e9

# an isolated one from a 50 ohm source, the DRAM's termination switched off later, and a step on a1
PULSE = [(0, 0), (200e-12, 0), (220e-12, VDDQ), (325e-12, VDDQ), (345e-12, 0)]
ODT = [(0, VDDQ), (1.6e-9, VDDQ), (1.62e-9, 0)]
STEP = [(0, 0), (300e-12, 0), (335e-12, VDDQ)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def sampled(points, time):
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def dram_odt(control):
    """Conductance of channel/dram.sp's termination for its control voltage."""
    return 0.5 * (1 + np.tanh((control - 0.35) / 0.035)) / 48


def pulse_deck():
    return f"""model channel against the ladder
{run_deck.header("tt")}
.include "{ROOT / "channel" / "channel.sp"}"
.include "{ROOT / "channel" / "dram.sp"}"
vq vddq 0 {VDDQ}
vpulse pulse 0 {pwl(PULSE)}
vodt odt 0 {pwl(ODT)}
vstep step 0 {pwl(STEP)}
vlow low 0 0
rdq pulse near_dq 50
cdq near_dq 0 {SLICE_PAD}
ra1 step near_a1 50
ca1 near_a1 0 200f
ra2 vddq near_a2 50
ca2 near_a2 0 200f
xdq near_a1 near_dq near_a2 far_a1 far_dq far_a2 0 channel_dq
xdramdq far_dq odt low low vddq 0 dram_pin
rfa1 vddq far_a1 48
cfa1 far_a1 0 250f
rfa2 vddq far_a2 48
cfa2 far_a2 0 250f
rdqs pulse near_dqs 50
cdqs near_dqs 0 {SLICE_PAD}
xdqs near_dqs far_dqs 0 channel_dqs
xdramdqs far_dqs odt low low vddq 0 dram_pin
.tran 1p {STOP:g} 0 1p
.control
run
wrdata pulse.txt v(near_dq) v(far_dq) v(near_dqs) v(far_dqs)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_channel")
    run_deck.run(pulse_deck(), folder, "pulse")
    data = bench.read_columns(folder / "pulse.txt", 8)
    time = channel.grid(STOP)
    if data[-1, 0] < STOP * (1 - 1e-6):
        raise ValueError(f"the ladder's run ended at {data[-1, 0]:g} s")
    return {name: np.interp(time, data[:, 0], data[:, column])
            for name, column in (("near_dq", 1), ("far_dq", 3), ("near_dqs", 5), ("far_dqs", 7))}


def model_pulse(line, ladder_channel=rlgc.CHANNEL, near_c=SLICE_PAD, far_c=DRAM_PAD):
    time = channel.grid(STOP)
    near = channel.thevenin(sampled(PULSE, time), 50.0, VDDQ, near_c)
    far = {"c": far_c, "g_up": dram_odt(sampled(ODT, time)), "g_down": 0.0}
    aggressors = {"near": [sampled(STEP, time), VDDQ], "far": [VDDQ, VDDQ]} if line == "dq" else None
    return channel.solve(line, near, far, STOP, aggressors=aggressors, params={"vddq": VDDQ},
                         channel=ladder_channel)


def mismatch(result, ladder, line):
    far = ladder[f"far_{line}"]
    swing = np.max(np.abs(far - far[0]))
    return max(np.max(np.abs(result[end] - ladder[f"{end}_{line}"])) for end in ("near", "far")) / swing


def changed(part, **values):
    line = getattr(rlgc.CHANNEL, part)
    return dataclasses.replace(rlgc.CHANNEL, **{part: dataclasses.replace(line, **values)})


# against the ngspice ladder

@pytest.mark.parametrize("line", ["dq", "dqs"])
def test_pulse_matches_the_ladder(ladder, line):
    assert mismatch(model_pulse(line), ladder, line) < TOLERANCE


FAULTS = {
    "17 microstrip sections": dict(ladder_channel=changed("microstrip", sections=17)),
    "19 microstrip sections": dict(ladder_channel=changed("microstrip", sections=19)),
    "one package section": dict(ladder_channel=changed("package", sections=1)),
    "skin loss 10% high": dict(ladder_channel=changed("microstrip", skin=rlgc.MICROSTRIP.skin * 1.1)),
    "no DRAM pad": dict(far_c=0.0),
    "no slice pad": dict(near_c=0.0),
}


@pytest.mark.parametrize("line", ["dq", "dqs"])
@pytest.mark.parametrize("fault", FAULTS)
def test_tolerance_catches(ladder, line, fault):
    assert mismatch(model_pulse(line, **FAULTS[fault]), ladder, line) > TOLERANCE


def test_tolerance_catches_missing_coupling(ladder):
    uncoupled = dataclasses.replace(rlgc.CHANNEL, coupling_kl=0.0, coupling_kc=0.0)
    assert mismatch(model_pulse("dq", uncoupled), ladder, "dq") > TOLERANCE


def model_network(frequency):
    """S-parameters of the model's dqs line between 50 ohm ends, from its response to a short pulse."""
    stop = 10e-9
    time = channel.grid(stop)
    source = sampled([(0, 0), (100e-12, 0), (110e-12, 1), (120e-12, 1), (130e-12, 0)], time)
    transform = np.exp(-2j * np.pi * np.outer(frequency.f, time))
    launched = transform @ source
    s = np.zeros((frequency.f.size, 2, 2), complex)
    for drive in (0, 1):
        ends = [{"c": 0.0, "g_up": 0.0, "g_down": 1 / 50}] * 2
        ends[drive] = channel.thevenin(source, 50.0, 1.0)
        result = channel.solve("dqs", ends[0], ends[1], stop, params={"vddq": 1.0})
        for port, end in enumerate(("near", "far")):
            s[:, port, drive] = 2 * (transform @ result[end]) / launched - (port == drive)
    return skrf.Network(frequency=frequency, s=s, z0=50)


def test_sparameters_match_the_ladder(tmp_path):
    bench.run_sparams(tmp_path, points=SPARAMETER_POINTS, fmax=SPARAMETER_FMAX)
    ladder = bench.load_touchstone(tmp_path / "channel_dqs.s2p", 2, SPARAMETER_POINTS, SPARAMETER_FMAX)
    model = model_network(ladder.frequency)
    band = (ladder.f > 0) & (ladder.f <= 10e9)
    assert np.max(np.abs(model.s_db[band, 1, 0] - ladder.s_db[band, 1, 0])) < 0.05
    assert np.max(np.abs(model.s[band] - ladder.s[band])) < 0.01
    assert bench.at_frequency(model, 1, 0, 4e9) == pytest.approx(-5.86, abs=0.02)


# known answers

@pytest.mark.parametrize("line", ["dq", "dqs"])
def test_operating_point_through_dc_resistance(line):
    # driven low through 50 ohm, terminated 48 ohm to vddq, through 0.6 ohm of package and 0.6 of microstrip
    low = {"c": SLICE_PAD, "g_up": 0.0, "g_down": 1 / 50}
    termination = {"c": DRAM_PAD, "g_up": 1 / 48, "g_down": 0.0}
    result = channel.solve(line, low, termination, 0.1e-9, params={"vddq": VDDQ})
    current = VDDQ / (50 + 48 + 1.2)
    assert np.allclose(result["near"], 50 * current, atol=1e-9)
    assert np.allclose(result["far"], VDDQ - 48 * current, atol=1e-9)


def test_open_line_settles_to_the_driver():
    # an open line resting at vddq, then pulled low through 50 ohm; no current flows before or after
    time = channel.grid(20e-9)
    driver = channel.thevenin(np.where(time < 0.5e-9, VDDQ, 0.0), 50.0, VDDQ, SLICE_PAD)
    result = channel.solve("dqs", driver, {"c": DRAM_PAD, "g_up": 0.0, "g_down": 0.0}, 20e-9, params={"vddq": VDDQ})
    assert result["far"][0] == pytest.approx(VDDQ, abs=1e-9)
    assert abs(result["far"][-1]) < 1e-3
    assert abs(result["near"][-1]) < 1e-3


def test_thevenin_load():
    load = channel.thevenin(np.array([0.0, 0.35, 0.7]), 50.0, 0.7, 1e-13)
    assert np.allclose(load["g_up"], [0, 0.01, 0.02])
    assert np.allclose(load["g_down"], [0.02, 0.01, 0])
    assert load["c"] == 1e-13
    with pytest.raises(channel.ChannelError):
        channel.thevenin(0.8, 50.0, 0.7)
    with pytest.raises(channel.ChannelError):
        channel.thevenin(-0.1, 50.0, 0.7)


# garbled input

def good_call():
    steps = channel.grid(0.2e-9).size
    return {"line": "dq", "near": {"c": SLICE_PAD, "g_up": np.zeros(steps), "g_down": np.full(steps, 0.02)},
            "far": {"c": DRAM_PAD, "g_up": np.full(steps, 1 / 48), "g_down": np.zeros(steps)},
            "t_stop": 0.2e-9, "aggressors": {"near": [0.0, VDDQ], "far": [VDDQ, VDDQ]},
            "params": {"vddq": VDDQ}}


def garble(change):
    call = good_call()
    change(call)
    return call


GARBLED = {
    "unknown line": lambda call: call.update(line="dm"),
    "missing capacitance": lambda call: call["near"].pop("c"),
    "unknown load key": lambda call: call["far"].update(r=48.0),
    "short conductance": lambda call: call["near"].update(g_up=call["near"]["g_up"][:-1]),
    "long conductance": lambda call: call["far"].update(g_up=np.append(call["far"]["g_up"], 0.0)),
    "nan conductance": lambda call: call["far"]["g_up"].__setitem__(5, np.nan),
    "negative conductance": lambda call: call["near"]["g_down"].__setitem__(3, -1e-3),
    "negative capacitance": lambda call: call["far"].update(c=-1e-15),
    "no params": lambda call: call.update(params=None),
    "params without vddq": lambda call: call.update(params={"vdd": VDDQ}),
    "one aggressor": lambda call: call["aggressors"].update(near=[0.0]),
    "aggressor off the grid": lambda call: call["aggressors"].update(far=[np.zeros(7), VDDQ]),
    "aggressors for dqs": lambda call: call.update(line="dqs"),
    "aggressors without far": lambda call: call["aggressors"].pop("far"),
    "step longer than a segment": lambda call: call.update(dt=20e-12),
    "zero stop": lambda call: call.update(t_stop=0.0),
}


def test_good_call_runs():
    result = channel.solve(**good_call())
    assert result["time"].shape == result["near"].shape == result["far"].shape
    assert np.all(np.isfinite(result["near"])) and np.all(np.isfinite(result["far"]))


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(case):
    with pytest.raises(channel.ChannelError):
        channel.solve(**garble(GARBLED[case]))


# speed

def test_write_burst_solves_in_under_a_second_and_a_half():
    # a 64-bit write burst is three solves (DQ with its neighbours, DQS_t, DQS_c); the first call builds the ladders
    write_burst.burst(VDDQ)
    started = time.process_time()
    result = write_burst.burst(VDDQ)
    assert time.process_time() - started < 1.5
    assert result["dq"].size == result["dqs_t"].size == result["dqs_c"].size
