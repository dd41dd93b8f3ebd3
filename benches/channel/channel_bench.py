#!/usr/bin/env python3
"""Measure the bench channel: S-parameters, pulse response and crosstalk."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

HERE = Path(__file__).resolve().parent
CHANNEL = ROOT / "channel" / "channel.sp"
Z0 = 50.0
POINTS = 1001
FMAX = 50e9

# port order of the touchstone files
DQ_PORTS = ("near_a1", "near_dq", "near_a2", "far_a1", "far_dq", "far_a2")
DQS_PORTS = ("near", "far")

# test pulse, 125 ps wide at half height
PULSE_AMPLITUDE = 1.0
PULSE_EDGE = 20e-12
PULSE_WIDTH = 125e-12
PULSE_DELAY = 100e-12
PULSE_BREAKPOINTS = (0.0, 100e-12, 120e-12, 225e-12, 245e-12)


def run_file(deck, folder, corner="tt", overrides=None):
    """Run a deck file as run_deck.py does, and return its log."""
    deck = Path(deck).resolve()
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    text = "\n".join([lines[0], run_deck.header(corner, overrides), body, ".end", ""])
    text = re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{deck.parent / m[2]}"', text)
    return run_deck.run(text, folder, deck.stem)


def sparams_deck(corner="tt", points=POINTS, fmax=FMAX):
    """One copy of channel_dq for each driven port, and two of channel_dqs."""
    lines = ["channel s-parameters", run_deck.header(corner), f'.include "{CHANNEL}"']
    saves = []
    for name, ports, count in (("dq", DQ_PORTS, 6), ("dqs", DQS_PORTS, 2)):
        for drive in range(count):
            nodes = [f"{name}{drive}_{port}" for port in ports]
            lines.append(f"x{name}{drive} {' '.join(nodes)} 0 channel_{name}")
            for k, node in enumerate(nodes):
                if k == drive:
                    lines.append(f"v{name}{drive} s{name}{drive} 0 dc 0 ac 2")
                    lines.append(f"r{name}{drive}_{k} s{name}{drive} {node} {Z0:g}")
                else:
                    lines.append(f"r{name}{drive}_{k} {node} 0 {Z0:g}")
            saves += [f"v({node})" for node in nodes]
    lines += [f".ac lin {points} 0 {fmax:g}", ".control", "run",
              f"wrdata sparams.txt {' '.join(saves)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path, count):
    """wrdata output as an array of rows, checked for its column count."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {count} finite columns, found {data.shape[1]}")
    return data


def run_sparams(folder, corner="tt", points=POINTS, fmax=FMAX):
    """Run the ac bench and write channel_dq.s6p and channel_dqs.s2p into folder."""
    folder = Path(folder)
    run_deck.run(sparams_deck(corner, points, fmax), folder, "sparams")
    data = read_columns(folder / "sparams.txt", 3 * (36 + 4))
    if len(data) != points:
        raise ValueError(f"sparams.txt: {len(data)} frequencies, expected {points}")
    frequency = data[:, 0]
    voltage = data[:, 1::3] + 1j * data[:, 2::3]

    networks = {}
    start = 0
    for name, count in (("dq", 6), ("dqs", 2)):
        s = np.zeros((points, count, count), complex)
        for drive in range(count):
            s[:, :, drive] = voltage[:, start:start + count]
            s[:, drive, drive] -= 1
            start += count
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0,
                               name=f"channel_{name}")
        network.write_touchstone(str(folder / f"channel_{name}"))
        networks[name] = network
    return networks


def load_touchstone(path, ports, points=POINTS, fmax=FMAX):
    """Read a touchstone file and check that it holds the whole sweep."""
    network = skrf.Network(str(path))
    frequency = network.f
    if network.nports != ports or len(frequency) != points:
        raise ValueError(f"{path}: {network.nports} ports and {len(frequency)} frequencies, "
                         f"expected {ports} and {points}")
    if not np.allclose(frequency, np.linspace(0, fmax, points), rtol=0, atol=1.0):
        raise ValueError(f"{path}: frequencies are not the sweep from 0 to {fmax:g} Hz")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: non-finite S-parameters")
    return network


def at_frequency(network, output, drive, frequency):
    """S[output, drive] (port indices from 0) in dB, interpolated on the sweep."""
    if not network.f[0] <= frequency <= network.f[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep")
    magnitude = np.interp(frequency, network.f, np.abs(network.s[:, output, drive]))
    return float(20 * np.log10(magnitude))


def pulse_spectrum(frequency, amplitude=PULSE_AMPLITUDE, edge=PULSE_EDGE, width=PULSE_WIDTH, delay=PULSE_DELAY):
    """Fourier transform of the trapezoid that the pulse source makes."""
    centre = delay + edge / 2 + width / 2
    return amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(
        -2j * np.pi * frequency * centre)


def pulse_from_s21(frequency, s21, time, **pulse):
    """Far-end voltage for the test pulse from a 50 ohm source, by inverse Fourier sum of S21."""
    step = np.diff(frequency)
    if frequency[0] != 0 or not np.allclose(step, step[0]):
        raise ValueError("S21 must be sampled evenly from 0 Hz")
    spectrum = s21 * pulse_spectrum(frequency, **pulse) / 2
    weight = np.full(len(frequency), 2.0)
    weight[0] = 1.0
    phase = np.exp(2j * np.pi * np.outer(time, frequency))
    return step[0] * np.real(phase @ (weight * spectrum))


def pulse_mismatch(time, simulated, reference):
    """Largest difference of two pulse responses, as a fraction of the reference peak."""
    simulated = np.asarray(simulated)
    reference = np.asarray(reference)
    if len(time) < 2 or simulated.shape != reference.shape or not np.all(np.isfinite(simulated)):
        raise ValueError("pulse responses must be finite and on the same time points")
    return float(np.max(np.abs(simulated - reference)) / np.max(np.abs(reference)))


def run_pulse(folder, corner="tt"):
    """Transient pulse response of dq and dqs on a 1 ps grid, and the simulator's own time points."""
    run_file(HERE / "pulse.sp", folder, corner)
    data = read_columns(Path(folder) / "pulse.txt", 4)
    time = np.arange(0, data[-1, 0], 1e-12)
    return time, np.interp(time, data[:, 0], data[:, 1]), np.interp(time, data[:, 0], data[:, 3]), data[:, 0]


def short_steps(points, breakpoints, limit=0.5e-12, window=1e-12):
    """Times of steps shorter than limit that start farther than window from every source breakpoint."""
    points = np.asarray(points)
    step = np.diff(points)
    if len(points) < 2 or np.any(step <= 0):
        raise ValueError("time points must rise")
    starts = points[:-1][step < limit]
    since = starts[:, None] - np.asarray(breakpoints)[None, :]
    near = np.any(np.abs(since) <= window, axis=1)
    return starts[~near]


def crosstalk_figures(log):
    """Peak far-end and near-end crosstalk on dq from each aggressor, as a fraction of its swing."""
    found = run_deck.measures(log)
    names = [f"{kind}_{aggressor}" for kind in ("fext", "next") for aggressor in ("a1", "a2")]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"crosstalk bench gave no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_crosstalk(folder, corner="tt"):
    return crosstalk_figures(run_file(HERE / "crosstalk.sp", folder, corner))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "run" / "channel"))
    arguments = parser.parse_args()
    folder = Path(arguments.dir)

    run_sparams(folder, arguments.corner)
    dq = load_touchstone(folder / "channel_dq.s6p", 6)
    dqs = load_touchstone(folder / "channel_dqs.s2p", 2)
    print(f"s21_dq_4g = {at_frequency(dq, 4, 1, 4e9):.3f} dB")
    print(f"s21_dqs_4g = {at_frequency(dqs, 1, 0, 4e9):.3f} dB")
    print(f"s21_dqs_above_dq_4g = {at_frequency(dqs, 1, 0, 4e9) - at_frequency(dq, 4, 1, 4e9):.3f} dB")
    print(f"s11_dq_4g = {at_frequency(dq, 1, 1, 4e9):.3f} dB")
    print(f"fext_a1_4g = {at_frequency(dq, 4, 0, 4e9):.3f} dB")
    print(f"next_a1_4g = {at_frequency(dq, 1, 0, 4e9):.3f} dB")

    time, dq_pulse, dqs_pulse, points = run_pulse(folder, arguments.corner)
    for name, simulated, network, port in (("dq", dq_pulse, dq, (4, 1)), ("dqs", dqs_pulse, dqs, (1, 0))):
        reference = pulse_from_s21(network.f, network.s[:, port[0], port[1]], time)
        print(f"pulse_peak_{name} = {np.max(simulated):.4f} V at {time[np.argmax(simulated)] * 1e12:.1f} ps")
        print(f"pulse_mismatch_{name} = {pulse_mismatch(time, simulated, reference):.4f}")
    print(f"steps_under_half_ps = {len(short_steps(points, PULSE_BREAKPOINTS))} away from the source corners")

    for name, ratio in run_crosstalk(folder, arguments.corner).items():
        print(f"{name} = {ratio:.4f}")


if __name__ == "__main__":
    main()
