import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))


class Comparator:
    """A replica whose node crosses vhalf at the code ideal, and an offset in codes.

    In the pull-up step the node rises with code; in the pull-down step it falls. The decision is
    1 when the positive input (the node, or vhalf when swapped) is above the other by more than
    the offset.
    """

    def __init__(self, ideal, offset, pull_down=False, inverted=False):
        self.ideal, self.offset, self.pull_down, self.inverted = ideal, offset, pull_down, inverted

    def decide(self, trial, swap):
        above = (trial / 2 - self.ideal) * (-1 if self.pull_down else 1)
        difference = -above if swap else above
        return int((difference > self.offset) != self.inverted)


def expected_code(ideal, shift):
    """Each pass rounds its own threshold, ideal +- shift, to the nearer code."""
    first = min(max(int(ideal + shift + 0.5), 0), 63)
    second = min(max(int(ideal - shift + 0.5), 0), 63)
    return first, second


async def search(dut, comparator):
    await FallingEdge(dut.clk)
    dut.pull_down.value = int(comparator.pull_down)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    strobes = {0: 0, 1: 0}
    for _ in range(400):
        await RisingEdge(dut.clk)
        if dut.strobe.value:
            swap = int(dut.swap.value)
            strobes[swap] += 1
            decision = comparator.decide(dut.trial.value.to_unsigned(), swap)
            # the comparator's decision reaches the search through two flops
            cocotb.start_soon(deliver(dut, decision))
        if dut.done.value:
            break
    assert dut.done.value, f"the search never finished, ideal {comparator.ideal}, pull_down {comparator.pull_down}"
    assert strobes == {0: 7, 1: 7}, f"strobes per pass {strobes}"
    return (dut.code.value.to_unsigned(), dut.first.value.to_unsigned(), dut.second.value.to_unsigned(),
            int(dut.fail.value))


async def deliver(dut, decision):
    await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.cmp.value = decision


async def start(dut):
    dut.start.value = 0
    dut.pull_down.value = 0
    dut.cmp.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, 2000, unit="ps").start()
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


@cocotb.test()
async def rounding_and_offset(dut):
    await start(dut)
    cases = [(30.3, 0.0), (30.7, 0.0), (12.49, 0.0), (12.51, 0.0), (34.98, 2.49), (34.98, -2.49),
             (20.5 - 0.02, 1.3), (45.52, -1.7), (1.2, 0.0), (61.6, 0.0)]
    for pull_down in (False, True):
        for ideal, offset in cases:
            code, first, second, fail = await search(dut, Comparator(ideal, offset, pull_down))
            # a pull-down's node falls with code, so its offset moves the threshold the other way
            shift = -offset if pull_down else offset
            want_first, want_second = expected_code(ideal, shift)
            assert (first, second) == (want_first, want_second), \
                f"ideal {ideal}, offset {offset}, pull_down {pull_down}: {first}, {second}"
            assert code == first + second and not fail
            assert abs(code / 2 - ideal) <= 0.5, f"ideal {ideal}, offset {offset}: {code / 2}"


@cocotb.test()
async def offset_cancels(dut):
    # T3's case: two codes apart by about five, whose mean in half steps is the nearer half step
    await start(dut)
    code, first, second, fail = await search(dut, Comparator(34.98, 2.49))
    assert (first, second, code, fail) == (37, 32, 69, 0)
    code, _, _, _ = await search(dut, Comparator(34.98, 0.0))
    assert code == 70


@cocotb.test()
async def rails(dut):
    await start(dut)
    for ideal, rail in ((70.0, 63), (-3.0, 0)):
        for pull_down in (False, True):
            code, first, second, fail = await search(dut, Comparator(ideal, 0.0, pull_down))
            assert fail, f"ideal {ideal}: a comparator that never changed did not fail"
            assert first == rail and second == rail

    # a code that starts a search at the rail but turns on its last trial is still a result
    code, first, second, fail = await search(dut, Comparator(0.7, 0.0))
    assert (first, second, fail) == (1, 1, 0)


@cocotb.test()
async def inverted_comparator(dut):
    # a comparator of the wrong sense drives both passes into a rail, which the search reports
    await start(dut)
    for ideal in (20.2, 40.6):
        _, first, second, fail = await search(dut, Comparator(ideal, 0.0, inverted=True))
        assert fail and first in (0, 63) and second in (0, 63)


def test_zq_search():
    from logic.bench import simulate

    total, failed = simulate.run("zq_search", [ROOT / "logic" / "zq_search.sv"], "test_bagsel_zq",
                                 ROOT / "build" / "logic" / "unit" / "zq_search")
    assert total == 4 and failed == 0, f"{failed} of {total} zq_search tests failed"
