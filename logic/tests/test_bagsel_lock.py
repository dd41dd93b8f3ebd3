import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

SETTLE = 64


async def start(dut):
    dut.enable.value = 0
    dut.late.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, 2000, unit="ps").start()
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def run(dut, late, words):
    """Drive late word by word from a list (its last value holds); return the words at which
    found and locked first read 1, or None."""
    dut.enable.value = 1
    found = locked = None
    for word in range(words):
        dut.late.value = late[min(word, len(late) - 1)]
        await FallingEdge(dut.clk)
        if found is None and dut.found.value:
            found = word
        if locked is None and dut.locked.value:
            locked = word
    dut.enable.value = 0
    await FallingEdge(dut.clk)
    assert not dut.found.value and not dut.locked.value, "disable did not clear the detector"
    return found, locked


@cocotb.test()
async def lock_from_above_half(dut):
    # a preset between T/2 and T reads late from the start and locks where it falls
    await start(dut)
    found, locked = await run(dut, [1] * 30 + [0], 200)
    assert found == 30 and locked == 30 + SETTLE


@cocotb.test()
async def change_at_half_period_ignored(dut):
    # a preset below T/2 reads 0, then 1 from T/2 on, and locks only on the fall at T
    await start(dut)
    found, locked = await run(dut, [0] * 12 + [1] * 25 + [0], 200)
    assert found == 37 and locked == 37 + SETTLE


@cocotb.test()
async def dither_after_lock(dut):
    # inside the dead zone late dithers; lock stays
    await start(dut)
    late = [1] * 20 + [0, 1] * 60
    found, locked = await run(dut, late, 140)
    assert found == 20 and locked == 20 + SETTLE


@cocotb.test()
async def never_reaches_period(dut):
    # a line that can't reach T keeps late high, and one started past T keeps it low
    await start(dut)
    assert await run(dut, [1], 400) == (None, None)
    assert await run(dut, [0], 400) == (None, None)
    assert await run(dut, [0] * 10 + [1], 400) == (None, None)


def test_lock_detect():
    from logic.bench import simulate

    total, failed = simulate.run("lock_detect", [ROOT / "logic" / "lock_detect.sv"], "test_bagsel_lock",
                                 ROOT / "build" / "logic" / "unit" / "lock_detect")
    assert total == 4 and failed == 0, f"{failed} of {total} lock_detect tests failed"
