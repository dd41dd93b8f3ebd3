import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "channel"))
import channel_bench as bench  # noqa: E402

PYTHON = sys.executable
PULSE_TOLERANCE = 0.01   # of the pulse peak


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


@pytest.fixture(scope="module")
def networks(folder):
    bench.run_sparams(folder)
    return {"dq": bench.load_touchstone(folder / "channel_dq.s6p", 6),
            "dqs": bench.load_touchstone(folder / "channel_dqs.s2p", 2)}


@pytest.fixture(scope="module")
def pulse(folder):
    return bench.run_pulse(folder)


def extra_loss(frequency, decibels):
    """Skin-like loss of the given dB at 4 GHz."""
    return 10 ** (-decibels * np.sqrt(frequency / 4e9) / 20)


# generated netlist

def test_channel_is_generated_from_committed_generator(tmp_path):
    output = tmp_path / "channel.sp"
    subprocess.run([PYTHON, str(ROOT / "channel" / "gen_channel.py"), "--output", str(output)], check=True,
                   capture_output=True)
    assert output.read_text() == (ROOT / "channel" / "channel.sp").read_text()


def test_subcircuit_ports():
    text = (ROOT / "channel" / "channel.sp").read_text()
    assert ".subckt channel_dq near_a1 near_dq near_a2 far_a1 far_dq far_a2 vss\n" in text
    assert ".subckt channel_dqs near far vss\n" in text
    assert "\n.subckt dram_pin pin odt drv data vddq vss\n" in (ROOT / "channel" / "dram.sp").read_text()
    assert not any(element in text.lower() for element in ("ltra", "txl", "cpl"))


# channel figures

def test_dq_insertion_loss_at_4ghz(networks):
    assert bench.at_frequency(networks["dq"], 4, 1, 4e9) == pytest.approx(-6.0, abs=0.3)


def test_dqs_is_the_same_line_as_dq(networks):
    # dq loses to its neighbours what it couples into them, so add that power back
    index = int(np.argmin(np.abs(networks["dq"].f - 4e9)))
    dq = np.abs(networks["dq"].s[index, :, 1]) ** 2
    dqs = np.abs(networks["dqs"].s[index, 1, 0]) ** 2
    through_and_crosstalk = dq[4] + dq[0] + dq[2] + dq[3] + dq[5]
    assert 10 * np.log10(dqs / through_and_crosstalk) == pytest.approx(0, abs=0.05)


@pytest.mark.xfail(strict=True, reason="far-end crosstalk of 0.05 takes 0.13 dB from dq at 4 GHz")
def test_dqs_s21_within_0p1_db_of_dq(networks):
    dq = bench.at_frequency(networks["dq"], 4, 1, 4e9)
    dqs = bench.at_frequency(networks["dqs"], 1, 0, 4e9)
    assert dqs == pytest.approx(dq, abs=0.1)


@pytest.mark.parametrize("name, port", [("dq", (4, 1)), ("dqs", (1, 0))])
def test_pulse_response_matches_inverse_fft(networks, pulse, name, port):
    time, dq, dqs, _ = pulse
    simulated = {"dq": dq, "dqs": dqs}[name]
    network = networks[name]
    s21 = network.s[:, port[0], port[1]]
    reference = bench.pulse_from_s21(network.f, s21, time)
    assert bench.pulse_mismatch(time, simulated, reference) < PULSE_TOLERANCE

    # the tolerance must reject a 5 ps delay error and 2 dB more loss at 4 GHz
    late = bench.pulse_from_s21(network.f, s21 * np.exp(-2j * np.pi * network.f * 5e-12), time)
    lossy = bench.pulse_from_s21(network.f, s21 * extra_loss(network.f, 2.0), time)
    assert bench.pulse_mismatch(time, simulated, late) > 3 * PULSE_TOLERANCE
    assert bench.pulse_mismatch(time, simulated, lossy) > 3 * PULSE_TOLERANCE


def test_far_end_crosstalk(folder):
    figures = bench.run_crosstalk(folder)
    assert 0.045 <= figures["fext_a1"] <= 0.055
    assert 0.045 <= figures["fext_a2"] <= 0.055
    assert figures["next_a1"] < figures["fext_a1"]


def test_time_step_stays_above_half_ps(pulse):
    *_, points = pulse
    assert len(bench.short_steps(points, bench.PULSE_BREAKPOINTS)) == 0


# dram pin

def test_dram_pin(tmp_path):
    log = bench.run_file(ROOT / "benches" / "channel" / "dram_pin.sp", tmp_path)
    found = bench.run_deck.measures(log)
    assert found["r_odt"] == pytest.approx(48, rel=0.01)
    assert found["r_drive_low"] == pytest.approx(48, rel=0.01)
    assert found["r_drive_high"] == pytest.approx(48, rel=0.01)
    assert found["r_odt_half"] == pytest.approx(96, rel=0.01)
    assert abs(found["i_off"]) < 1e-9
    assert found["c_pin"] == pytest.approx(250e-15, rel=0.01)


def test_dram_pin_ignores_res_factor(tmp_path):
    log = bench.run_file(ROOT / "benches" / "channel" / "dram_pin.sp", tmp_path, corner="ss")
    assert bench.run_deck.measures(log)["r_odt"] == pytest.approx(48, rel=0.01)


# measurement code, known answers and bad input

def known_network(points=bench.POINTS):
    frequency = skrf.Frequency.from_f(np.linspace(0, bench.FMAX, points), unit="Hz")
    s = np.zeros((points, 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5 * np.exp(-2j * np.pi * frequency.f * 100e-12)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    return skrf.Network(frequency=frequency, s=s, z0=50)


def test_touchstone_round_trip(tmp_path):
    known_network().write_touchstone(str(tmp_path / "known"))
    network = bench.load_touchstone(tmp_path / "known.s2p", 2)
    assert bench.at_frequency(network, 1, 0, 4e9) == pytest.approx(-6.0206, abs=1e-3)
    assert bench.at_frequency(network, 0, 0, 4e9) == pytest.approx(-20.0, abs=1e-3)
    with pytest.raises(ValueError):
        bench.at_frequency(network, 1, 0, 60e9)


@pytest.mark.parametrize("keep", [0.5, 0.9, 0.999])
def test_touchstone_cut_short_raises(tmp_path, keep):
    known_network().write_touchstone(str(tmp_path / "known"))
    lines = (tmp_path / "known.s2p").read_text().splitlines()
    (tmp_path / "cut.s2p").write_text("\n".join(lines[:int(len(lines) * keep)]) + "\n")
    with pytest.raises(ValueError):
        bench.load_touchstone(tmp_path / "cut.s2p", 2)


def test_touchstone_bad_input_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.load_touchstone(tmp_path / "missing.s2p", 2)
    known_network().write_touchstone(str(tmp_path / "known"))
    with pytest.raises(ValueError):
        bench.load_touchstone(tmp_path / "known.s2p", 6)
    known_network(501).write_touchstone(str(tmp_path / "coarse"))
    with pytest.raises(ValueError):
        bench.load_touchstone(tmp_path / "coarse.s2p", 2)
    lines = (tmp_path / "known.s2p").read_text().splitlines()
    row = next(k for k, line in enumerate(lines) if line[:1] not in ("!", "#"))
    lines[row] = " ".join(lines[row].split()[:1] + ["nan"] + lines[row].split()[2:])
    (tmp_path / "garbled.s2p").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench.load_touchstone(tmp_path / "garbled.s2p", 2)


def test_pulse_from_s21_known_answer():
    frequency = np.linspace(0, bench.FMAX, bench.POINTS)
    time = np.arange(0, 2e-9, 1e-12)
    through = bench.pulse_from_s21(frequency, np.ones(len(frequency)), time)
    delayed = bench.pulse_from_s21(frequency, np.exp(-2j * np.pi * frequency * 300e-12), time)
    # a matched 50 ohm source puts half its swing on the line
    assert np.max(through) == pytest.approx(0.5, abs=0.01)
    assert np.interp(110e-12, time, through) == pytest.approx(0.25, abs=0.02)
    assert np.interp(235e-12, time, through) == pytest.approx(0.25, abs=0.02)
    assert np.interp(410e-12, time, delayed) == pytest.approx(0.25, abs=0.02)
    assert np.max(np.abs(through[time > 400e-12])) < 0.01
    with pytest.raises(ValueError):
        bench.pulse_from_s21(frequency[1:], np.ones(len(frequency) - 1), time)


def test_pulse_mismatch_known_answer_and_bad_input():
    time = np.arange(0, 1e-9, 1e-12)
    reference = np.exp(-((time - 5e-10) / 1e-10) ** 2)
    assert bench.pulse_mismatch(time, 1.02 * reference, reference) == pytest.approx(0.02, rel=1e-6)
    assert bench.pulse_mismatch(time, reference, 1.02 * reference) == pytest.approx(0.02 / 1.02, rel=1e-6)
    with pytest.raises(ValueError):
        bench.pulse_mismatch(time, reference[:-1], reference)
    with pytest.raises(ValueError):
        bench.pulse_mismatch(time, np.where(time > 5e-10, np.nan, reference), reference)


def test_read_columns_bad_input(tmp_path):
    (tmp_path / "good.txt").write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    assert bench.read_columns(tmp_path / "good.txt", 4).shape == (2, 4)
    (tmp_path / "short.txt").write_text("0 1 0 2\n1e-12 1\n")
    with pytest.raises(ValueError):
        bench.read_columns(tmp_path / "short.txt", 4)
    with pytest.raises(ValueError):
        bench.read_columns(tmp_path / "good.txt", 3)
    with pytest.raises(OSError):
        bench.read_columns(tmp_path / "missing.txt", 4)


def test_crosstalk_figures_parse_and_missing():
    log = "fext_a1 = 5.1e-02\nfext_a2 = 4.9e-02\nnext_a1 = 2.8e-02\nnext_a2 = 2.9e-02\n"
    assert bench.crosstalk_figures(log) == {"fext_a1": 0.051, "fext_a2": 0.049, "next_a1": 0.028,
                                            "next_a2": 0.029}
    with pytest.raises(ValueError):
        bench.crosstalk_figures(log.replace("fext_a2 = 4.9e-02", "fext_a2 = failed"))


def test_short_steps_known_answer():
    points = np.array([0, 1, 1.2, 2.2, 3.2, 3.5, 4.5, 5.5]) * 1e-12 + 100e-12
    assert np.allclose(bench.short_steps(points, [100e-12]), [103.2e-12])
    assert np.allclose(bench.short_steps(points, [100e-12, 103e-12]), [])
    with pytest.raises(ValueError):
        bench.short_steps(points[::-1], [100e-12])
