"""The write eye at the DRAM pad as the DRAM samples it, and the edges that bound it."""

import numpy as np

import measure
from measure import MeasureError
from model import timeline


def _waveforms(time, *values):
    time = np.asarray(time, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if any(value.shape != time.shape for value in values):
        raise MeasureError("every waveform must have one value for each time point")
    return time, values


def strobe_crossings(time, dqs_t, dqs_c):
    """Times at which DQS_t crosses DQS_c, with +1 where DQS_t rises through it."""
    time, (dqs_t, dqs_c) = _waveforms(time, dqs_t, dqs_c)
    return measure.crossings(time, dqs_t - dqs_c, 0.0)


def burst_edges(time, dqs_t, dqs_c, count, start=None, ui=timeline.UI):
    """The strobe crossing that opens each of count bits.

    The first crossing after start must be DQS_t rising through DQS_c, out of the parked pair, and
    the next count - 1 crossings must follow one a UI (within a quarter UI each).
    """
    times, directions = strobe_crossings(time, dqs_t, dqs_c)
    if start is not None:
        keep = times > start
        times, directions = times[keep], directions[keep]
    if times.size == 0:
        raise MeasureError("DQS_t and DQS_c never cross")
    if directions[0] < 0:
        raise MeasureError("the first strobe crossing is a fall of DQS_t, so the pair did not start parked")
    edges = times[:count]
    if edges.size != count:
        raise MeasureError(f"{edges.size} strobe crossings, {count} bits")
    spacing = np.diff(edges)
    if spacing.size and np.max(np.abs(spacing - ui)) > ui / 4:
        raise MeasureError("the strobe crossings are not one a UI")
    return edges


def write_eye(time, dq, dqs_t, dqs_c, bits, start=None, ui=timeline.UI, delay=timeline.WRITE_SAMPLE_DELAY):
    """Write eye of a burst at the DRAM pad.

    Bit k is sampled at the k-th strobe crossing plus delay, as the DRAM does. The opening at those
    instants is the lowest one minus the highest zero. The eye height is the lane's measure: the
    best opening over phases across one UI, with bit k taken to start at the first crossing plus k UI.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.any(bits == 1) or not np.any(bits == 0) or np.any((bits != 0) & (bits != 1)):
        raise MeasureError("a write eye needs a burst of ones and zeros")
    edges = burst_edges(time, dqs_t, dqs_c, bits.size, start, ui)
    samples = measure.sample(time, dq, edges + delay)
    lowest_one = samples[bits == 1].min()
    highest_zero = samples[bits == 0].max()
    height, phase = measure.eye_height(time, dq, edges[0], ui, bits)
    return {"opening": float(lowest_one - highest_zero), "threshold": float((lowest_one + highest_zero) / 2),
            "eye_height": height, "phase": phase, "edges": edges, "samples": samples}


def eye_edges(time, dq, edges, bits, threshold, ui=timeline.UI, delay=timeline.WRITE_SAMPLE_DELAY):
    """Where dq crosses threshold around each bit's sampling instant.

    Returns the crossings that open a bit (left, before its instant, so negative) and those that
    close it (right, positive), in seconds from the instant, with the slope of dq at each. Only
    transitions of the pattern count. A transition missing from the UI on its side of the instant
    closes the eye and raises.
    """
    time, (dq,) = _waveforms(time, dq)
    crossing_times, directions = measure.crossings(time, dq, threshold)
    bits = np.asarray(bits)
    edges = np.asarray(edges, dtype=float)
    if bits.ndim != 1 or edges.shape != bits.shape or bits.size < 2:
        raise MeasureError("one strobe edge for each bit, two bits or more")
    slope = np.gradient(dq, time)
    instants = edges + delay
    left, right, left_slope, right_slope = [], [], [], []
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        sense = 1 if bits[k] else -1
        # the transition opens bit k and closes bit k - 1
        inside = (directions == sense) & (crossing_times > instants[k - 1]) & (crossing_times < instants[k])
        if not np.any(inside):
            raise MeasureError(f"no transition between the samples of bits {k - 1} and {k}")
        latest = crossing_times[inside].max()
        earliest = crossing_times[inside].min()
        left.append(latest - instants[k])
        right.append(earliest - instants[k - 1])
        left_slope.append(abs(np.interp(latest, time, slope)))
        right_slope.append(abs(np.interp(earliest, time, slope)))
    if not left:
        raise MeasureError("the burst has no transition")
    return {"left": np.array(left), "right": np.array(right), "left_slope": np.array(left_slope),
            "right_slope": np.array(right_slope), "bits": bits.size, "ui": ui}
