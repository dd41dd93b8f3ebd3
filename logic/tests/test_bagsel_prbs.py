import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

# one period of PRBS6 from the seed 100000, then its first bit again
BURST = "1000001000011000101001111010001110010010110111011001101010111111"
SEED = 11


def word_of(bits):
    return sum(int(bit) << index for index, bit in enumerate(bits))


def bits_of(word, count=16):
    return [word >> index & 1 for index in range(count)]


def prbs(count, start=0):
    bits = [int(bit) for bit in BURST[:6]]
    while len(bits) < start + count:
        bits.append(bits[-5] ^ bits[-6])
    return bits[start:start + count]


async def start(dut, inputs):
    for name, value in inputs.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 0
    Clock(dut.clk, 2000, unit="ps").start()
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


# generator

@cocotb.test()
async def generator_sequence(dut):
    await start(dut, {"seed": 0, "advance": 0})
    dut.seed.value = 1
    await FallingEdge(dut.clk)
    dut.seed.value = 0
    dut.advance.value = 1
    bits = []
    for _ in range(80):
        bits += bits_of(dut.word.value.to_unsigned())
        await FallingEdge(dut.clk)
    assert "".join(map(str, bits[:64])) == BURST
    assert bits == prbs(len(bits))
    assert bits[:63] == bits[63:126], "the period is not 63 bits"
    assert sum(bits[:63]) == 32

    # advance low holds the word, seed goes back to the start
    dut.advance.value = 0
    held = dut.word.value.to_unsigned()
    for _ in range(3):
        await FallingEdge(dut.clk)
        assert dut.word.value.to_unsigned() == held
    dut.seed.value = 1
    await FallingEdge(dut.clk)
    assert dut.word.value.to_unsigned() == word_of(BURST[:16])


# self-synchronising checker

async def check_bursts(dut, bursts):
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    for burst in bursts:
        for index in range(4):
            dut.restart.value = int(index == 0)
            dut.valid.value = 1
            dut.word.value = word_of(burst[16 * index:16 * index + 16])
            await FallingEdge(dut.clk)
    dut.valid.value = 0
    await FallingEdge(dut.clk)
    return dut.errors.value.to_unsigned()


@cocotb.test()
async def sync_checker(dut):
    await start(dut, {"clear": 0, "restart": 0, "valid": 0, "word": 0})
    rng = random.Random(SEED)

    # any phase of the sequence passes, a slipped burst and an all-zero burst too
    assert await check_bursts(dut, [prbs(64, rng.randrange(63)) for _ in range(5)]) == 0
    assert await check_bursts(dut, [[1] + prbs(63)]) == 0
    assert await check_bursts(dut, [[0] * 64, [0] * 64]) == 0

    # a flipped bit is seen by three predictions; all ones fails every checked bit
    burst = prbs(64)
    burst[30] ^= 1
    assert await check_bursts(dut, [burst]) == 3
    assert await check_bursts(dut, [[1] * 64]) == 58

    # the first six bits of a burst only fill the history
    burst = prbs(64)
    burst[2] ^= 1
    assert await check_bursts(dut, [burst]) == 2

    # errors add up over bursts until cleared
    burst = prbs(64)
    burst[40] ^= 1
    dut.restart.value = 1
    total = await check_bursts(dut, [burst, prbs(64), burst])
    assert total == 6


# training checker

async def load_window(dut, bits):
    for index in range(6):
        dut.shift.value = 1
        dut.word.value = word_of(bits[16 * index:16 * index + 16])
        await FallingEdge(dut.clk)
    dut.shift.value = 0


async def evaluate(dut):
    dut.evaluate.value = 1
    await FallingEdge(dut.clk)
    dut.evaluate.value = 0
    errors = {}
    bases = []
    for _ in range(12):
        await FallingEdge(dut.clk)
        if dut.result_valid.value:
            base = dut.result_base.value.to_unsigned()
            bases.append(base)
            packed = dut.result_errors.value.to_unsigned()
            for k in range(4):
                errors[base + k] = packed >> 7 * k & 0x7F
            if dut.done.value:
                break
    assert bases == list(range(0, 32, 4)), f"result groups {bases}"
    return errors


def stream(rng, offset, burst):
    bits = [rng.getrandbits(1) for _ in range(96)]
    bits[offset:offset + len(burst)] = burst
    return bits


@cocotb.test()
async def training_checker(dut):
    await start(dut, {"shift": 0, "word": 0, "evaluate": 0, "expected": word_of(BURST)})
    rng = random.Random(SEED)
    burst = [int(bit) for bit in BURST]

    # the burst at offset 5 passes there alone
    await load_window(dut, stream(rng, 5, burst))
    errors = await evaluate(dut)
    assert errors[5] == 0
    assert min(value for offset, value in errors.items() if offset != 5) >= 10

    # slipped by one bit it fails at offset 5, where the fixed latency expects it
    await load_window(dut, stream(rng, 6, burst))
    errors = await evaluate(dut)
    assert errors[5] >= 10 and errors[6] == 0

    # slipped the other way, and the slip as the DRAM sends it (one UI late behind a 1)
    await load_window(dut, stream(rng, 4, burst))
    assert (await evaluate(dut))[5] >= 10
    await load_window(dut, stream(rng, 5, [1] + burst[:-1]))
    assert (await evaluate(dut))[5] >= 10

    # all zero fails every offset by the burst's 33 ones
    await load_window(dut, [0] * 96)
    errors = await evaluate(dut)
    assert set(errors.values()) == {33}

    # one wrong bit counts once; the last offset reaches the window's end
    bits = stream(rng, 31, burst)
    bits[31 + 63] ^= 1
    await load_window(dut, bits)
    assert (await evaluate(dut))[31] == 1


def run(toplevel, testcase):
    from logic.bench import simulate

    total, failed = simulate.run(toplevel, [ROOT / "logic" / f"{toplevel}.sv"], "test_bagsel_prbs",
                                 ROOT / "build" / "logic" / "unit" / toplevel, testcase=testcase)
    assert total > 0 and failed == 0, f"{failed} of {total} {toplevel} tests failed"


def test_generator():
    run("prbs6_gen", "generator_sequence")


def test_sync_checker():
    run("prbs6_sync_check", "sync_checker")


def test_training_checker():
    run("burst_check", "training_checker")
