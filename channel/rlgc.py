"""RLGC parameters of the bench's DQ and DQS channel and the element values fitted to them.

channel/gen_channel.py writes the ngspice ladder from these, and the link model (model/channel.py)
builds the same ladder from them.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls


@dataclass(frozen=True)
class Line:
    length: float                 # m
    inductance: float             # H/m
    capacitance: float            # F/m
    rdc: float                    # ohm/m
    skin: float                   # ohm/m/sqrt(Hz)
    tan_delta: float
    sections: int


@dataclass(frozen=True)
class Channel:
    package: Line
    microstrip: Line
    # coupling to each neighbour of dq, microstrip only
    coupling_kl: float
    coupling_kc: float
    lumped_fraction: float        # share of each microstrip section's L held in the coupled inductors


# package trace, 45 ohm
PACKAGE = Line(length=10e-3, inductance=315e-9, capacitance=155.6e-12, rdc=60.0, skin=0.020, tan_delta=0.015,
               sections=2)

# board microstrip, 50 ohm
MICROSTRIP = Line(length=75e-3, inductance=310e-9, capacitance=124e-12, rdc=8.0, skin=0.0081, tan_delta=0.020,
                  sections=18)

# A microstrip has part of its field in air, so its inductive coupling exceeds its capacitive
# coupling. The far-end crosstalk goes as kL - kC and would nearly vanish with equal values.
CHANNEL = Channel(package=PACKAGE, microstrip=MICROSTRIP, coupling_kl=0.0664, coupling_kc=0.05,
                  lumped_fraction=0.2)

# fitting bands
SKIN_CORNERS = np.geomspace(5e6, 60e9, 6)
DIELECTRIC_CORNERS = np.geomspace(5e6, 60e9, 6)
FIT_BAND = (10e6, 20e9)
FIT_LIMIT = 0.05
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


class Section:
    """One section of a line: the lumped loss elements and the ideal segment left over."""

    def __init__(self, line, lumped_fraction):
        length = line.length / line.sections
        self.length = length
        self.inductance = line.inductance * length
        self.capacitance = line.capacitance * length
        self.rdc = line.rdc * length
        skin_r, skin_l, self.skin_error = fit_skin(line.skin)
        self.skin_r = [r * length for r in skin_r if r > 0]
        self.skin_l = [l * length for r, l in zip(skin_r, skin_l) if r > 0]
        conductance, tau, self.dielectric_error = fit_dielectric(line.capacitance, line.tan_delta)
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

    def check_fit(self):
        if max(self.skin_error, self.dielectric_error) > FIT_LIMIT:
            raise ValueError(f"loss fit off by more than {FIT_LIMIT:.0%} ({self.skin_error:.3f}, "
                             f"{self.dielectric_error:.3f})")


def package_section(channel=CHANNEL):
    section = Section(channel.package, 0.0)
    section.check_fit()
    return section


def microstrip_section(channel=CHANNEL):
    section = Section(channel.microstrip, channel.lumped_fraction)
    section.check_fit()
    return section


def coupling(channel, section):
    """Coupling factor of the lumped inductors and the capacitance to each neighbour, per section."""
    mutual = channel.coupling_kl * section.inductance
    return mutual / section.lumped_l, channel.coupling_kc * section.capacitance


def total_delay(channel=CHANNEL):
    return sum(math.sqrt(line.inductance * line.capacitance) * line.length
               for line in (channel.package, channel.microstrip))
