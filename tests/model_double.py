"""A stand-in for model.channel in the link model's unit tests: one line of 50 ohm and 535 ps between
the two end loads, its wave losing a tenth each way, by the method of characteristics."""

import numpy as np

Z0 = 50.0
DELAY = 535e-12
KEEP = 0.9


def solve(line, near, far, t_stop, dt=1e-12, aggressors=None, params=None):
    vddq = params["vddq"]
    count = int(round(t_stop / dt)) + 1
    lag = int(round(DELAY / dt))
    ends = [near, far]
    up = sum(end["g_up"][0] for end in ends)
    down = sum(end["g_down"][0] for end in ends)
    level = vddq * up / (up + down) if up + down else vddq
    volts = np.zeros((2, count))
    sent = np.zeros((2, count))
    previous = [level, level]
    for k in range(count):
        for side in (0, 1):
            arriving = KEEP * sent[1 - side, k - lag] if k >= lag else level / 2
            end = ends[side]
            c = end["c"] / dt
            v = (c * previous[side] + end["g_up"][k] * vddq + 2 * arriving / Z0) / \
                (c + end["g_up"][k] + end["g_down"][k] + 1 / Z0)
            volts[side, k] = v
            sent[side, k] = v - arriving
            previous[side] = v
    return {"time": np.arange(count) * dt, "near": volts[0], "far": volts[1]}
