import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, Timer, ValueChange
from cocotb.utils import get_sim_time

FULL_SPEED = 1000
HALF_SPEED = 2000
LAUNCH = 50
SEED = 7
WRITE_OUTPUTS = ("tx_byte", "dqst_byte", "dqsc_byte")
OUTPUTS = (*WRITE_OUTPUTS, "rx_word")


def now():
    return int(get_sim_time(unit="ps"))


def known(dut):
    return all(getattr(dut, name).value.is_resolvable for name in OUTPUTS)


def strobe_bytes(strobe):
    return (0x55, 0xAA) if strobe else (0x00, 0xFF)


class Clocks:
    """ser_clk and word_clk at one band, rising together on a grid of ser_clk periods."""

    def __init__(self, dut, ser_period):
        self.dut = dut
        self.ser_period = ser_period
        self.word_period = 2 * ser_period
        self.ser = Clock(dut.ser_clk, ser_period, unit="ps")
        self.word = Clock(dut.word_clk, self.word_period, unit="ps")

    async def start(self):
        await Timer(self.word_period - now() % self.word_period, unit="ps")
        self.ser.start(start_high=True)
        self.word.start(start_high=True)
        self.origin = now()
        return self.origin

    async def pause_ser(self, periods):
        """Stop ser_clk low after a falling edge and restart it on the grid, as a clock gate would."""
        elapsed = (now() - self.origin) % self.ser_period
        await Timer(self.ser_period - elapsed + self.ser_period * 3 // 4, unit="ps")
        self.ser.stop()
        self.dut.ser_clk.value = 0
        await Timer(periods * self.ser_period + self.ser_period // 4, unit="ps")
        self.ser = Clock(self.dut.ser_clk, self.ser_period, unit="ps")
        self.ser.start(start_high=True)


async def drive_words(dut, start, period, count, rng, sent):
    for index in range(count):
        await Timer(start + index * period + LAUNCH - now(), unit="ps")
        word, strobe = rng.getrandbits(16), rng.getrandbits(1)
        dut.tx_word.value = word
        dut.dqs_en.value = strobe
        sent.append((word, strobe))


async def drive_bytes(dut, start, period, count, rng, offsets, sent):
    for index in range(count):
        await Timer(start + index * period + rng.randint(*offsets) - now(), unit="ps")
        byte = rng.getrandbits(8)
        dut.rx_byte.value = byte
        sent.append(byte)


async def record_changes(signal, times):
    while True:
        await ValueChange(signal)
        times.append(now())


async def reset(dut, clocks, periods=4):
    dut.rst_n.value = 0
    await Timer(clocks.origin + periods * clocks.ser_period + 300 - now(), unit="ps")
    dut.rst_n.value = 1


async def traffic(dut, read_offsets, ser_period=FULL_SPEED, pause=0, words=200):
    """Random words and bytes in both directions, checked at a fixed latency.

    read_offsets are in thousandths of a ser_clk period after its rising edge.
    """
    rng = random.Random(SEED)
    dut.tx_word.value = 0
    dut.dqs_en.value = 0
    dut.rx_byte.value = 0
    dut.rst_n.value = 0
    clocks = Clocks(dut, ser_period)
    origin = await clocks.start()
    await reset(dut, clocks)
    if pause:
        await clocks.pause_ser(pause)

    # traffic starts a word period after reset and after any pause of ser_clk
    start = origin + ((now() - origin) // clocks.word_period + 2) * clocks.word_period
    words_sent, bytes_sent = [], []
    offsets = tuple(offset * ser_period // 1000 for offset in read_offsets)
    cocotb.start_soon(drive_words(dut, start, clocks.word_period, words, rng, words_sent))
    cocotb.start_soon(drive_bytes(dut, start, ser_period, 2 * words, rng, offsets, bytes_sent))
    tx_changes, rx_changes = [], []
    for name in WRITE_OUTPUTS:
        cocotb.start_soon(record_changes(getattr(dut, name), tx_changes))
    cocotb.start_soon(record_changes(dut.rx_word, rx_changes))

    # write: word j, launched after word edge j and sampled on edge j + 1, stands at the
    # serializer over ser_clk rising edge 2j + 3 (low byte) and 2j + 4 (high byte), both
    # sampled a quarter period either side of the edge, where ck6 loads
    errors, written, read = 0, 0, 0
    for period in range(3, 2 * words + 2):
        edge = start + period * ser_period
        for offset in (-ser_period // 4, ser_period // 4):
            await Timer(edge + offset - now(), unit="ps")
            await ReadOnly()
            assert known(dut), f"unknown output at {now()} ps"
            word, strobe = words_sent[(period - 3) // 2]
            expected = word >> 8 if (period - 3) % 2 else word & 0xFF
            errors += dut.tx_byte.value.to_unsigned() != expected
            errors += (dut.dqst_byte.value.to_unsigned(), dut.dqsc_byte.value.to_unsigned()) != strobe_bytes(strobe)
        written += (period - 3) % 2

        # read: the word that follows word edge n holds bytes 2n - 2 (low) and 2n - 1
        if period % 2 == 0:
            await Timer(edge + 600 * ser_period // 1000 - now(), unit="ps")
            await ReadOnly()
            low, high = bytes_sent[period - 2], bytes_sent[period - 1]
            errors += dut.rx_word.value.to_unsigned() != (high << 8 | low)
            read += 1
    assert errors == 0, f"{errors} mismatches"

    # every write byte leaves on a falling edge of ser_clk, every read word on a rising word_clk edge
    stray = [time for time in tx_changes if time > start and (time - origin) % ser_period != ser_period // 2]
    assert not stray, f"a write byte changed away from a falling ser_clk edge at {stray[:4]} ps"
    stray = [time for time in rx_changes if (time - origin) % clocks.word_period]
    assert not stray, f"rx_word changed away from a word_clk edge at {stray[:4]} ps"
    dut._log.info("checked %d words written and %d words read", written, read)


def cleared(dut):
    return (dut.tx_byte.value == 0 and dut.dqst_byte.value == 0 and dut.dqsc_byte.value == 0xFF
            and dut.rx_word.value == 0)


@cocotb.test()
async def reset_clears_outputs(dut):
    rng = random.Random(SEED)
    dut.tx_word.value = rng.getrandbits(16)
    dut.dqs_en.value = 1
    dut.rx_byte.value = rng.getrandbits(8)
    dut.rst_n.value = 1
    await Timer(100, unit="ps")
    assert not known(dut), "outputs are known before any reset, so the unknown check is blind"

    # the write side clears on the next falling edge of ser_clk, the read side on the next word_clk edges
    dut.rst_n.value = 0
    clocks = Clocks(dut, FULL_SPEED)
    origin = await clocks.start()
    cocotb.start_soon(reset(dut, clocks))
    for step in range(40 * FULL_SPEED // 50):
        await Timer(50, unit="ps")
        if step % 20 == 0:
            dut.tx_word.value = rng.getrandbits(16)
            dut.dqs_en.value = rng.getrandbits(1)
            dut.rx_byte.value = rng.getrandbits(8)
        if now() - origin > clocks.word_period:
            assert known(dut), f"unknown output at {now()} ps"
            if dut.rst_n.value == 0:
                assert cleared(dut), f"output not cleared in reset at {now()} ps"

    # assert again in the middle of traffic, away from any edge
    await Timer(250 - (now() - origin) % FULL_SPEED + FULL_SPEED, unit="ps")
    dut.rst_n.value = 0
    await Timer(2 * clocks.word_period, unit="ps")
    assert cleared(dut), f"output not cleared in reset at {now()} ps"
    dut.rst_n.value = 1
    for _ in range(200):
        await Timer(50, unit="ps")
        assert known(dut), f"unknown output at {now()} ps"


@cocotb.test()
async def traffic_byte_on_ck0(dut):
    await traffic(dut, (70, 100))


@cocotb.test()
async def traffic_byte_on_ck4(dut):
    await traffic(dut, (570, 600))


@cocotb.test()
async def traffic_half_speed(dut):
    await traffic(dut, (70, 600), ser_period=HALF_SPEED)


@cocotb.test()
async def traffic_after_odd_ser_clk_pause(dut):
    await traffic(dut, (70, 100), pause=3)


def test_gearbox():
    from cocotb_tools.runner import get_results, get_runner

    root = Path(__file__).resolve().parents[2]
    build = root / "build" / "gearbox" / "rtl_sim"
    runner = get_runner("icarus")
    runner.build(sources=[root / "logic" / "gearbox.sv"], hdl_toplevel="gearbox", build_dir=build,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], always=True)
    results = runner.test(hdl_toplevel="gearbox", test_module="test_gearbox", build_dir=build,
                          test_dir=build, seed=SEED)
    total, failed = get_results(results)
    assert failed == 0, f"{failed} of {total} gearbox tests failed"
