"""Estimate of the write timing margin from the edges of an eye, with random jitter and noise."""

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp


class MarginError(ValueError):
    """Edges or assumptions that give no margin."""


def edge_log_ratios(edges, jitter_rms, noise_rms, offsets):
    """Natural logs of the bit error ratio at each sampling offset from the edges that open a bit
    (left) and from those that close it (right), apart; bathtub adds the two."""
    if jitter_rms <= 0 or noise_rms < 0:
        raise MarginError("random jitter must be positive and noise not negative")
    left_sigma = np.hypot(jitter_rms, noise_rms / np.maximum(edges["left_slope"], 1e-30))
    right_sigma = np.hypot(jitter_rms, noise_rms / np.maximum(edges["right_slope"], 1e-30))
    x = np.atleast_1d(np.asarray(offsets, dtype=float))
    left = logsumexp(log_ndtr((edges["left"][None, :] - x[:, None]) / left_sigma), axis=1)
    right = logsumexp(log_ndtr((x[:, None] - edges["right"][None, :]) / right_sigma), axis=1)
    return left - np.log(edges["bits"]), right - np.log(edges["bits"])


def bathtub(edges, jitter_rms, noise_rms=0.0, offsets=None):
    """Bit error ratio against sampling offset from the eye's edges, with Gaussian random jitter.

    Each edge moves by random jitter of jitter_rms, and by noise_rms of voltage noise over the slope
    of dq there, added in quadrature. A left edge at L errs when it lands after the sampling offset
    x, with probability Q((x - L) / sigma), and a right edge at R when it lands before it. The ratio
    is their sum over the bits of the burst. It is an estimate of a rate that no short simulation
    measures.
    """
    if jitter_rms <= 0 or noise_rms < 0:
        raise MarginError("random jitter must be positive and noise not negative")

    def log_ratio(x):
        return np.logaddexp(*edge_log_ratios(edges, jitter_rms, noise_rms, x))

    if offsets is None:
        offsets = np.linspace(-edges["ui"] / 2, edges["ui"] / 2, 501)
    return offsets, np.exp(log_ratio(offsets)), log_ratio


def timing_margin(edges, jitter_rms=2e-12, noise_rms=0.0, ber=1e-12):
    """Width of the sampling offsets at which the estimated bit error ratio stays under ber.

    Returns the width in seconds and in UI, the offset of the eye's centre from the DRAM's sampling
    instant, and the assumptions, because the figure is an estimate.
    """
    if not 0 < ber < 0.5:
        raise MarginError("the target bit error ratio must lie between 0 and 0.5")
    offsets, _, log_ratio = bathtub(edges, jitter_rms, noise_rms)
    logs = log_ratio(offsets)
    best = int(np.argmin(logs))
    figures = {"jitter_rms": jitter_rms, "noise_rms": noise_rms, "ber": ber, "estimate": True}
    if logs[best] > np.log(ber):
        return {**figures, "margin": 0.0, "margin_ui": 0.0, "centre": float(offsets[best])}

    def excess(x):
        return log_ratio(x)[0] - np.log(ber)

    below = logs <= np.log(ber)
    left_out = np.nonzero(~below[:best])[0]
    right_out = np.nonzero(~below[best:])[0] + best
    if left_out.size == 0 or right_out.size == 0:
        raise MarginError("the bathtub stays under the target over a whole UI, so the edges are wrong")
    left = brentq(excess, offsets[left_out[-1]], offsets[best], xtol=1e-16)
    right = brentq(excess, offsets[best], offsets[right_out[0]], xtol=1e-16)
    return {**figures, "margin": float(right - left), "margin_ui": float((right - left) / edges["ui"]),
            "centre": float((left + right) / 2)}
