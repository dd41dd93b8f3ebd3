"""Setup and hold of a register's data inputs against the rising edges of its clock."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def setup_hold(time, data, clock, level, start, stop):
    """Least setup and least hold over every crossing of every data input, all taken at level.

    A data crossing between start and stop counts when a rising clock edge lies on each side of
    it: its hold is the time since the edge before, its setup the time to the edge after.
    Returns (setup, hold) in the units of time.
    """
    if not data:
        raise measure.MeasureError("no data input given")
    if not start < stop:
        raise measure.MeasureError("the window must start before it stops")
    edges, directions = measure.crossings(time, clock, level)
    rises = edges[directions > 0]
    if rises.size < 2:
        raise measure.MeasureError("the clock rises fewer than twice")
    setups, holds = [], []
    for value in data:
        changes, _ = measure.crossings(time, value, level)
        changes = changes[(changes > start) & (changes < stop)]
        after = np.searchsorted(rises, changes, side="right")
        counted = (after > 0) & (after < rises.size)
        setups += list(rises[after[counted]] - changes[counted])
        holds += list(changes[counted] - rises[after[counted] - 1])
    if not setups:
        raise measure.MeasureError("no data input changes between two clock edges in the window")
    return float(min(setups)), float(min(holds))
