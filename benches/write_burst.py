#!/usr/bin/env python3
"""A write burst through the model's channel from ideal drivers: solve time, write eye and margin.

The drivers here are ideal 50 ohm sources whose pull-up and pull-down conductances ramp linearly,
not the characterised driver of the link model, so the eye is a check of the channel and the eye
measurement, not a figure of the slice. The three solves of a burst are budgeted at 1.5 CPU
seconds once the ladders are built.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import run_deck  # noqa: E402
import write_eye  # noqa: E402
from model import channel, eye, timeline  # noqa: E402

UI = timeline.UI
DRIVER_OHMS = 50.0
DRIVER_RAMP = 20e-12              # 0 to 100% of the conductance change
AGGRESSOR_EDGE = 35e-12
DRIVER_ON = 0.1e-9
FIRST_BIT = DRIVER_ON + 8 * UI    # the parked strobe stands for one byte before bit 0
TAIL = 0.9e-9                     # flight to the DRAM and the last sample
SLICE_PAD = 200e-15
DRAM_PAD = 250e-15
ODT_OHMS = 48.0
# the lane's aggressor patterns
AGGRESSOR_STARTS = [(1, 1, 0, 1, 0, 1), (0, 0, 1, 1, 1, 0)]
JITTER_RMS = 2e-12
NOISE_RMS = 3e-3


def ramp(time, bits, start, width, before=0):
    """Share of an NRZ stream, 0 to 1, with bit k from start + k UI and linear edges centred there."""
    points = np.asarray([before] + list(bits) + [bits[-1]], dtype=float)
    centres = start + np.arange(len(bits) + 1) * UI
    share = np.full(time.shape, points[0])
    for k, centre in enumerate(centres[:len(bits)]):
        step = points[k + 1] - points[k]
        if step:
            share += step * np.clip((time - centre) / width + 0.5, 0.0, 1.0)
    return share


def driver(time, share, enable):
    """Pull-up and pull-down of DRIVER_OHMS each, both off until enable."""
    on = (time >= enable).astype(float)
    return {"c": SLICE_PAD, "g_up": on * share / DRIVER_OHMS, "g_down": on * (1 - share) / DRIVER_OHMS}


def burst(vddq, bits=None, dt=1e-12):
    """Waveforms at the DRAM pad of DQ, DQS_t and DQS_c for one write burst, and the CPU seconds of the solves."""
    bits = measure.prbs6(timeline.BURST_BITS) if bits is None else np.asarray(bits)
    stop = FIRST_BIT + bits.size * UI + TAIL
    grid = channel.grid(stop, dt)
    dram = {"c": DRAM_PAD, "g_up": np.full(grid.size, 1 / ODT_OHMS), "g_down": np.zeros(grid.size)}
    strobe = [1 - k % 2 for k in range(bits.size)]
    aggressors = {"near": [vddq * ramp(grid, measure.prbs6(bits.size + 16, start), FIRST_BIT - 8 * UI,
                                       AGGRESSOR_EDGE) for start in AGGRESSOR_STARTS],
                  "far": [vddq, vddq]}
    params = {"vddq": vddq}

    started = time.process_time()
    dq = channel.solve("dq", driver(grid, ramp(grid, bits, FIRST_BIT, DRIVER_RAMP), DRIVER_ON), dram, stop, dt,
                       aggressors, params)
    dqs_t = channel.solve("dqs", driver(grid, ramp(grid, strobe, FIRST_BIT, DRIVER_RAMP), DRIVER_ON), dram,
                          stop, dt, params=params)
    dqs_c = channel.solve("dqs", driver(grid, ramp(grid, [1 - s for s in strobe], FIRST_BIT, DRIVER_RAMP, 1),
                                        DRIVER_ON), dram, stop, dt, params=params)
    cpu = time.process_time() - started
    return {"time": grid, "dq": dq["far"], "dqs_t": dqs_t["far"], "dqs_c": dqs_c["far"], "bits": bits,
            "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    vddq = float(run_deck.corner(arguments.corner)["vdd"])

    first = burst(vddq)
    again = burst(vddq)
    result = write_eye.write_eye(again["time"], again["dq"], again["dqs_t"], again["dqs_c"], again["bits"],
                           start=FIRST_BIT - 4 * UI)
    edges = write_eye.eye_edges(again["time"], again["dq"], result["edges"], again["bits"], result["threshold"])
    margin = eye.timing_margin(edges, JITTER_RMS, NOISE_RMS)
    print(f"burst_first_cpu_s = {first['cpu_s']:.3f}")
    print(f"burst_cpu_s = {again['cpu_s']:.3f}")
    print(f"ideal_write_opening_mv = {result['opening'] * 1e3:.1f}")
    print(f"ideal_write_eye_mv = {result['eye_height'] * 1e3:.1f}")
    print(f"ideal_write_phase_ps = {result['phase'] * 1e12:.1f}")
    print(f"ideal_write_margin_ui_estimate = {margin['margin_ui']:.3f}")


if __name__ == "__main__":
    main()
