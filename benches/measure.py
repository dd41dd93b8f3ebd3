"""Measurements on simulated waveforms: bit compare, eye height, bit widths and energy."""

import numpy as np


class MeasureError(ValueError):
    """The waveform or its description can't give the figure asked for."""


def prbs6(count, start=(1, 0, 0, 0, 0, 0)):
    """PRBS6 (x^6 + x^5 + 1) bits, the first six being start."""
    if len(start) != 6 or not any(start):
        raise MeasureError("PRBS6 needs a non-zero start state of six bits")
    bits = list(start)
    while len(bits) < count:
        bits.append(bits[-5] ^ bits[-6])
    return np.array(bits[:count], dtype=int)


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be two vectors of the same length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level):
    """Times at which value crosses level, by linear interpolation, with +1 for rising and -1 for falling."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def pair_crossings(time, true, complement):
    """Crossings of a differential pair, with +1 where true rises above complement and -1 where it falls below."""
    time, true = _checked(time, true)
    _, complement = _checked(time, complement)
    return crossings(time, true - complement, 0.0)


def strobe_samples(time, true, complement, delay, count, start, stop):
    """Instants at which a DRAM samples write data: each crossing of the pair plus delay.

    The pair must be parked (true low) before start, so that its first crossing after start is a
    rise of true, and it must cross exactly count times between start and stop, alternating.
    """
    if delay < 0 or count < 1 or not start < stop:
        raise MeasureError("the delay must be positive, the count one or more and the window not empty")
    times, directions = pair_crossings(time, true, complement)
    inside = (times > start) & (times < stop)
    times, directions = times[inside], directions[inside]
    if times.size == 0:
        raise MeasureError("the strobe pair never crosses in the window")
    if directions[0] != 1:
        raise MeasureError("the strobe's first crossing is a fall of the true side: the pair is swapped or was not parked")
    if times.size != count:
        raise MeasureError(f"the strobe pair crosses {times.size} times in the window, {count} expected")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasureError("the strobe pair crosses twice the same way")
    instants = times + delay
    if instants[-1] > time[-1]:
        raise MeasureError("the last sampling instant lies past the simulated time")
    return instants


def sample(time, value, instants):
    """Values at the given instants, by linear interpolation; every instant must lie inside the waveform."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def compare_bits(sent, received):
    """Number of bits that differ; the two streams must be equally long and hold only 0 and 1."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.shape != received.shape or sent.ndim != 1 or sent.size == 0:
        raise MeasureError(f"{sent.size} bits sent against {received.size} received")
    for stream in (sent, received):
        if not np.all((stream == 0) | (stream == 1)):
            raise MeasureError("a bit stream holds a value other than 0 or 1")
    return int(np.count_nonzero(sent != received))


def _longest_run(flags):
    """Length and first index of the longest run of true values (the last such run on a tie)."""
    runs, start = [], None
    for index, flag in enumerate(np.append(flags, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start))
            start = None
    return max(runs)


def eye_height(time, value, first_bit, ui, bits, points=64):
    """Vertical eye opening at the best sampling phase.

    Bit k of bits is taken to occupy first_bit + k*ui onward, or, where first_bit holds one time
    for each bit (a strobe's own edges), that time onward. At each of points phases across one UI
    the opening is the lowest one minus the highest zero; the best phase wins. Returns (height, phase).
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("an eye needs both ones and zeros")
    if ui <= 0 or points < 2:
        raise MeasureError("ui must be positive and points two or more")
    starts = np.asarray(first_bit, dtype=float)
    if starts.ndim == 0:
        starts = starts + np.arange(bits.size) * ui
    elif starts.shape != bits.shape:
        raise MeasureError(f"{starts.size} bit starts for {bits.size} bits")
    if not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise MeasureError("the bit starts must be finite and rising")
    phases = np.arange(points) * ui / points
    instants = starts[:, None] + phases[None, :]
    values = sample(time, value, instants.ravel()).reshape(instants.shape)
    opening = values[bits == 1].min(axis=0) - values[bits == 0].max(axis=0)
    # a flat top gives many equal phases, so take the middle of the longest run within 1% of the best
    near = opening >= opening.max() - 0.01 * abs(opening.max())
    length, start = _longest_run(near)
    best = start + (length - 1) // 2
    return float(opening[best]), float(phases[best])


def dram_write(time, dq, true, complement, bits, ui, sample_delay, park_time):
    """A write burst as the DRAM takes it: DQ sampled at each crossing of its strobe pair plus
    sample_delay, over the last run of crossings, which must follow a park of at least park_time.

    Returns the sampling instants, the bit edges (the crossings), the sampled levels, the reference
    at the middle of the eye at those instants, the bits received against it, and the eye height
    and its phase with each bit starting at its own crossing.
    """
    bits = np.asarray(bits)
    crossed, _ = pair_crossings(time, true, complement)
    if crossed.size == 0:
        raise MeasureError("the write strobe never crossed at the DRAM")
    gaps = np.nonzero(np.diff(crossed) > 2 * ui)[0]
    park = crossed[gaps[-1] + 1] - crossed[gaps[-1]] if gaps.size else crossed[0] - time[0]
    if park < park_time:
        raise MeasureError(f"the write strobe was parked for {park * 1e12:.0f} ps only before the burst")
    start = crossed[gaps[-1] + 1 if gaps.size else 0] - ui / 2
    instants = strobe_samples(time, true, complement, sample_delay, bits.size, start, time[-1])
    levels = sample(time, dq, instants)
    edges = instants - sample_delay
    threshold = (levels[bits == 1].min() + levels[bits == 0].max()) / 2
    height, phase = eye_height(time, dq, edges, ui, bits)
    return {"instants": instants, "edges": edges, "levels": levels, "threshold": threshold,
            "received": (levels > threshold).astype(int), "opening": levels[bits == 1].min() - levels[bits == 0].max(),
            "height": height, "phase": phase}


def bit_start(time, value, level, bits, first, ui, search, step=1e-12):
    """Delay d at which bit k of bits occupies first + d + k*ui onward, for d from -ui/2 to search.

    Each trial delay samples every bit at its middle and compares it with level; the longest run
    of trial delays that read every bit right is the eye's width, and d is its middle. bits must
    hold a pattern that no shift by whole UIs within search can also read right.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("an alignment needs both ones and zeros")
    if ui <= 0 or search <= 0 or step <= 0:
        raise MeasureError("ui, search and step must be positive")
    trials = np.arange(-ui, search + ui / 2 + step / 2, step)
    instants = first + trials[:, None] + (np.arange(bits.size)[None, :] + 0.5) * ui
    read = sample(time, value, instants.ravel()).reshape(instants.shape) > level
    right = np.all(read == (bits[None, :] == 1), axis=1)
    if not np.any(right):
        raise MeasureError("no delay within the search reads every bit right")
    length, start = _longest_run(right)
    if start == 0 or start + length == trials.size:
        raise MeasureError("the error-free delays reach the end of the search, so the eye's middle is unknown")
    return float((trials[start] + trials[start + length - 1]) / 2)


def run_widths(time, value, level, bits, ui, start, stop):
    """Width error of every run of equal bits, in seconds.

    The crossings of value through level between start and stop must match the transitions of bits
    one for one; each run of n equal bits between two crossings should last n*ui. A crossing more or
    less than the pattern has (a glitch, or a bit that never came) is an error of a whole run.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 3:
        raise MeasureError("a width measurement needs three bits or more")
    edges = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    if edges.size < 2:
        raise MeasureError("the pattern needs two transitions or more")
    runs = np.diff(edges)
    times, directions = crossings(time, value, level)
    inside = (times > start) & (times < stop)
    times, directions = times[inside], directions[inside]
    expected = np.where(bits[edges] == 1, 1, -1)
    if times.size != edges.size or np.any(directions != expected):
        found = np.diff(times) if times.size > 1 else np.array([0.0])
        worst = max(runs.max() * ui, np.abs(found).max()) if found.size else runs.max() * ui
        return np.array([worst])
    return np.diff(times) - runs * ui


def edge_times(time, value, high, low):
    """Mean 20-80% rise and fall times over every full transition of value between low and high.

    A transition counts where the crossing of one threshold is followed within 60 ps by that of the
    other in the same direction; a waveform with no full rise or no full fall fails.
    """
    if not high > low:
        raise MeasureError("the high level must lie above the low level")
    span = high - low
    rises, falls = [], []
    lower, upper = low + 0.2 * span, low + 0.8 * span
    t20, d20 = crossings(time, value, lower)
    t80, d80 = crossings(time, value, upper)
    for when, direction in zip(t20, d20):
        later = t80[(t80 > when) & (t80 < when + 60e-12) & (d80 == direction)] if direction > 0 else []
        if direction > 0 and len(later):
            rises.append(later[0] - when)
    for when, direction in zip(t80, d80):
        later = t20[(t20 > when) & (t20 < when + 60e-12) & (d20 == direction)] if direction < 0 else []
        if direction < 0 and len(later):
            falls.append(later[0] - when)
    if not rises or not falls:
        raise MeasureError("no full transition at the pad")
    return float(np.mean(rises)), float(np.mean(falls))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def energy(time, volts, amps, start, stop):
    """Energy delivered by a supply between start and stop: the integral of volts x amps.

    amps is the current out of the supply's positive terminal into the circuit (ngspice reports the
    current into a source's positive node, so pass its negative).
    """
    time, amps = _checked(time, amps)
    volts = np.broadcast_to(np.asarray(volts, dtype=float), time.shape)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the energy window must lie inside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    power = np.interp(grid, time, volts * amps)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)
