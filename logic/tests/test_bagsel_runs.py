import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))


async def start(dut):
    for name in ("clear", "update", "lane_base", "mask", "passed", "code", "last"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, 2000, unit="ps").start()
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def sweep(dut, passing, lanes=64):
    """passing(lane, code) -> bool; every code from 0 to 63, four lanes a word, as the search does."""
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    for code in range(64):
        for base in range(0, lanes, 4):
            dut.update.value = 1
            dut.lane_base.value = base
            dut.mask.value = 0xF
            dut.passed.value = sum(int(passing(base + k, code)) << k for k in range(4))
            dut.code.value = code
            dut.last.value = int(code == 63)
            await FallingEdge(dut.clk)
    dut.update.value = 0
    await FallingEdge(dut.clk)
    return (dut.best_length.value.to_unsigned(), dut.best_start.value.to_unsigned(),
            dut.best_lane.value.to_unsigned())


def eyes(runs):
    """runs: {lane: [(first, last), ...]}"""
    return lambda lane, code: any(first <= code <= last for first, last in runs.get(lane, []))


@cocotb.test()
async def longest_run_wins(dut):
    await start(dut)

    # two eyes of unequal width in neighbouring offsets, in both orders
    assert await sweep(dut, eyes({3: [(5, 12)], 4: [(30, 50)]})) == (21, 30, 4)
    assert await sweep(dut, eyes({3: [(5, 30)], 4: [(40, 50)]})) == (26, 5, 3)

    # runs in the other rd_phase, a run that reaches the last code, and a gap inside one lane
    assert await sweep(dut, eyes({35: [(50, 63)], 2: [(0, 9)]})) == (14, 50, 35)
    assert await sweep(dut, eyes({7: [(0, 9), (11, 31)], 8: [(0, 19)]})) == (21, 11, 7)

    # equal runs keep the first seen; every code passing is a run of 64
    assert await sweep(dut, eyes({9: [(10, 19)], 40: [(10, 19)], 20: [(30, 39)]})) == (10, 10, 9)
    assert await sweep(dut, lambda lane, code: lane == 63) == (64, 0, 63)

    # nothing passes
    assert await sweep(dut, eyes({})) == (0, 0, 0)


@cocotb.test()
async def masked_lanes(dut):
    # a single lane, as in the reference sweep: other lanes of the group are left alone
    await start(dut)
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    for code in range(64):
        dut.update.value = 1
        dut.lane_base.value = 60
        dut.mask.value = 0b0100
        dut.passed.value = 0b1011
        dut.code.value = code
        dut.last.value = int(code == 63)
        await FallingEdge(dut.clk)
    dut.update.value = 0
    await FallingEdge(dut.clk)
    assert dut.best_length.value.to_unsigned() == 0

    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    for code in range(64):
        dut.update.value = 1
        dut.lane_base.value = 60
        dut.mask.value = 0b0100
        dut.passed.value = 0b0100 if 20 <= code <= 33 else 0b1011
        dut.code.value = code
        dut.last.value = int(code == 63)
        await FallingEdge(dut.clk)
    dut.update.value = 0
    await FallingEdge(dut.clk)
    assert (dut.best_length.value.to_unsigned(), dut.best_start.value.to_unsigned(),
            dut.best_lane.value.to_unsigned()) == (14, 20, 62)


def test_run_tracker():
    from logic.bench import simulate

    total, failed = simulate.run("run_tracker", [ROOT / "logic" / "run_tracker.sv"], "test_bagsel_runs",
                                 ROOT / "build" / "logic" / "unit" / "run_tracker")
    assert total == 2 and failed == 0, f"{failed} of {total} run_tracker tests failed"
