#!/usr/bin/env python3
"""Write channel/channel.sp, the bench's DQ and DQS channel, from its RLGC parameters."""

import argparse
import math
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

OUTPUT = Path(__file__).resolve().parent / "channel.sp"
COMMAND = ".venv/bin/python channel/gen_channel.py"

# package trace, 45 ohm
PACKAGE_LENGTH = 10e-3            # m
PACKAGE_L = 315e-9                # H/m
PACKAGE_C = 155.6e-12             # F/m
PACKAGE_RDC = 60.0                # ohm/m
PACKAGE_SKIN = 0.020              # ohm/m/sqrt(Hz)
PACKAGE_TAN_DELTA = 0.015
PACKAGE_SECTIONS = 2

# board microstrip, 50 ohm
MICROSTRIP_LENGTH = 75e-3         # m
MICROSTRIP_L = 310e-9             # H/m
MICROSTRIP_C = 124e-12            # F/m
MICROSTRIP_RDC = 8.0              # ohm/m
MICROSTRIP_SKIN = 0.0081          # ohm/m/sqrt(Hz)
MICROSTRIP_TAN_DELTA = 0.020
MICROSTRIP_SECTIONS = 18

# coupling to each neighbour, microstrip only
# A microstrip has part of its field in air, so its inductive coupling exceeds its capacitive
# coupling. The far-end crosstalk goes as kL - kC and would nearly vanish with equal values.
COUPLING_KL = 0.0664
COUPLING_KC = 0.05
LUMPED_FRACTION = 0.2             # share of each section's L held in the coupled inductors

# fitting bands
SKIN_CORNERS = np.geomspace(5e6, 60e9, 6)
DIELECTRIC_CORNERS = np.geomspace(5e6, 60e9, 6)
FIT_BAND = (10e6, 20e9)
REFERENCE_FREQUENCY = 2e9         # where the ideal segments take up the branches' reactance


def fit_skin(coefficient):
    """Parallel R-L sections whose resistance rises as coefficient * sqrt(f), per metre."""
    frequency = np.geomspace(*FIT_BAND, 200)
    ratio = (frequency[:, None] / SKIN_CORNERS[None, :]) ** 2
    basis = ratio / (1 + ratio)
    target = coefficient * np.sqrt(frequency)
    resistance, _ = nnls(basis / target[:, None], np.ones_like(target))
    inductance = resistance / (2 * math.pi * SKIN_CORNERS)
    error = np.max(np.abs(basis @ resistance / target - 1))
    return resistance, inductance, error


def fit_dielectric(capacitance, tan_delta):
    """Series R-C shunt branches whose conductance rises as 2 pi f C tan(delta), per metre."""
    frequency = np.geomspace(*FIT_BAND, 200)
    tau = 1 / (2 * math.pi * DIELECTRIC_CORNERS)
    x = (2 * math.pi * frequency[:, None] * tau[None, :]) ** 2
    basis = x / (1 + x)
    target = 2 * math.pi * frequency * capacitance * tan_delta
    conductance, _ = nnls(basis / target[:, None], np.ones_like(target))
    error = np.max(np.abs(basis @ conductance / target - 1))
    return conductance, tau, error


def value(number):
    return f"{number:.6g}"


class Section:
    """One section of a line: the lumped loss elements and the ideal segment left over."""

    def __init__(self, length, inductance, capacitance, rdc, skin, tan_delta, lumped_fraction):
        self.length = length
        self.inductance = inductance * length
        self.capacitance = capacitance * length
        self.rdc = rdc * length
        skin_r, skin_l, self.skin_error = fit_skin(skin)
        self.skin_r = [r * length for r in skin_r if r > 0]
        self.skin_l = [l * length for r, l in zip(skin_r, skin_l) if r > 0]
        conductance, tau, self.dielectric_error = fit_dielectric(capacitance, tan_delta)
        self.dielectric = [(1 / (g * length), g * length * t) for g, t in zip(conductance, tau) if g > 0]
        self.lumped_l = lumped_fraction * self.inductance

        omega = 2 * math.pi * REFERENCE_FREQUENCY
        self.skin_inductance = sum(l * r * r / (r * r + (omega * l) ** 2)
                                   for r, l in zip(self.skin_r, self.skin_l))
        self.dielectric_c = sum(c / (1 + (omega * r * c) ** 2) for r, c in self.dielectric)

    def segment(self, coupling_c=0.0):
        """Z0 and delay of the ideal segment, given the capacitance held in coupling capacitors."""
        inductance = self.inductance - self.lumped_l - self.skin_inductance
        capacitance = self.capacitance - coupling_c - self.dielectric_c
        return math.sqrt(inductance / capacitance), math.sqrt(inductance * capacitance)


def loss_subcircuits(name, section):
    lines = [f".subckt {name}_skin a b"]
    nodes = [f"x{k}" for k in range(len(section.skin_r))] + ["b"]
    lines.append(f"rdc a x0 {value(section.rdc)}")
    for k, (r, l) in enumerate(zip(section.skin_r, section.skin_l)):
        lines.append(f"r{k} {nodes[k]} {nodes[k + 1]} {value(r)}")
        lines.append(f"l{k} {nodes[k]} {nodes[k + 1]} {value(l)}")
    lines.append(f".ends {name}_skin")
    lines.append("")
    lines.append(f".subckt {name}_dielectric a vss")
    for k, (r, c) in enumerate(section.dielectric):
        lines.append(f"r{k} a d{k} {value(r)}")
        lines.append(f"c{k} d{k} vss {value(c)}")
    lines.append(f".ends {name}_dielectric")
    lines.append("")
    return lines


def line_elements(suffix, start, end, z0, delay, lumped_l, loss):
    """Ideal segment in two halves around the lumped part, which ends on node c<suffix>."""
    half = value(delay / 2)
    lines = [f"t{suffix}a {start} vss m{suffix} vss z0={value(z0)} td={half} rel=10"]
    if lumped_l:
        lines += [f"l{suffix} m{suffix} n{suffix} {value(lumped_l)}",
                  f"xskin{suffix} n{suffix} c{suffix} {loss}_skin"]
    else:
        lines += [f"xskin{suffix} m{suffix} c{suffix} {loss}_skin"]
    lines += [f"xdielectric{suffix} c{suffix} vss {loss}_dielectric",
              f"t{suffix}b c{suffix} vss {end} vss z0={value(z0)} td={half} rel=10"]
    return lines


def package_subcircuit(section):
    z0, delay = section.segment()
    return ([".subckt channel_package a b vss"] + line_elements("1", "a", "b", z0, delay, 0, "channel_package")
            + [".ends channel_package", ""])


def microstrip_subcircuits(section):
    mutual = COUPLING_KL * section.inductance
    coupling_c = COUPLING_KC * section.capacitance
    k = mutual / section.lumped_l
    z0_outer, delay_outer = section.segment(coupling_c)
    z0_middle, delay_middle = section.segment(2 * coupling_c)

    # the uncoupled copy lumps the same capacitance to vss, so that it has the same
    # discontinuity in each section as the coupled line and the same dispersion
    lines = [".subckt channel_microstrip a b vss"]
    lines += line_elements("1", "a", "b", z0_middle, delay_middle, section.lumped_l, "channel_microstrip")
    lines += [f"cx c1 vss {value(2 * coupling_c)}", ".ends channel_microstrip", ""]

    lines += [".subckt channel_microstrip_coupled a1 a2 a3 b1 b2 b3 vss"]
    for line, (z0, delay) in zip("123", ((z0_outer, delay_outer), (z0_middle, delay_middle),
                                         (z0_outer, delay_outer))):
        lines += line_elements(line, f"a{line}", f"b{line}", z0, delay, section.lumped_l, "channel_microstrip")
    lines += [f"k12 l1 l2 {value(k)}",
              f"k23 l2 l3 {value(k)}",
              f"cx12 c1 c2 {value(coupling_c)}",
              f"cx23 c2 c3 {value(coupling_c)}",
              ".ends channel_microstrip_coupled", ""]
    return lines


def top_subcircuits():
    lines = [".subckt channel_dq near_a1 near_dq near_a2 far_a1 far_dq far_a2 vss"]
    for name in ("a1", "dq", "a2"):
        nodes = [f"near_{name}"] + [f"{name}_p{k}" for k in range(1, PACKAGE_SECTIONS)] + [f"{name}_m0"]
        for k in range(PACKAGE_SECTIONS):
            lines.append(f"xpackage_{name}{k} {nodes[k]} {nodes[k + 1]} vss channel_package")
    for k in range(MICROSTRIP_SECTIONS):
        ends = [f"{name}_m{k}" for name in ("a1", "dq", "a2")]
        if k + 1 == MICROSTRIP_SECTIONS:
            starts = ["far_a1", "far_dq", "far_a2"]
        else:
            starts = [f"{name}_m{k + 1}" for name in ("a1", "dq", "a2")]
        lines.append(f"xmicrostrip{k} {' '.join(ends)} {' '.join(starts)} vss channel_microstrip_coupled")
    lines += [".ends channel_dq", ""]

    lines.append(".subckt channel_dqs near far vss")
    nodes = ["near"] + [f"p{k}" for k in range(1, PACKAGE_SECTIONS)] + ["m0"]
    for k in range(PACKAGE_SECTIONS):
        lines.append(f"xpackage{k} {nodes[k]} {nodes[k + 1]} vss channel_package")
    nodes = [f"m{k}" for k in range(MICROSTRIP_SECTIONS)] + ["far"]
    for k in range(MICROSTRIP_SECTIONS):
        lines.append(f"xmicrostrip{k} {nodes[k]} {nodes[k + 1]} vss channel_microstrip")
    lines += [".ends channel_dqs", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()

    package = Section(PACKAGE_LENGTH / PACKAGE_SECTIONS, PACKAGE_L, PACKAGE_C, PACKAGE_RDC, PACKAGE_SKIN,
                      PACKAGE_TAN_DELTA, 0.0)
    microstrip = Section(MICROSTRIP_LENGTH / MICROSTRIP_SECTIONS, MICROSTRIP_L, MICROSTRIP_C, MICROSTRIP_RDC,
                         MICROSTRIP_SKIN, MICROSTRIP_TAN_DELTA, LUMPED_FRACTION)
    for section in (package, microstrip):
        if max(section.skin_error, section.dielectric_error) > 0.05:
            raise SystemExit(f"gen_channel: loss fit off by more than 5% ({section.skin_error:.3f}, "
                             f"{section.dielectric_error:.3f})")

    delay = (math.sqrt(PACKAGE_L * PACKAGE_C) * PACKAGE_LENGTH
             + math.sqrt(MICROSTRIP_L * MICROSTRIP_C) * MICROSTRIP_LENGTH)
    lines = [f"* generated by {COMMAND}, edit the generator rather than this file",
             f"* {PACKAGE_LENGTH * 1e3:g} mm package at 45 ohm and {MICROSTRIP_LENGTH * 1e3:g} mm microstrip at "
             f"50 ohm, {delay * 1e12:.0f} ps",
             f"* coupling kL = {COUPLING_KL:g}, kC = {COUPLING_KC:g} to each neighbour of dq",
             ""]
    lines += loss_subcircuits("channel_package", package)
    lines += loss_subcircuits("channel_microstrip", microstrip)
    lines += package_subcircuit(package)
    lines += microstrip_subcircuits(microstrip)
    lines += top_subcircuits()
    Path(arguments.output).write_text("\n".join(lines))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
