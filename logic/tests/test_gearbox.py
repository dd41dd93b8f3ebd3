import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, Timer, ValueChange
from cocotb.utils import get_sim_time

SER_PERIOD = 1000
WORD_PERIOD = 2 * SER_PERIOD
LAUNCH = 50
STABLE_FROM, STABLE_TO = 600, 950
SEED = 7
OUTPUTS = ("tx_byte", "dqs_byte", "rx_word")


def now():
    return int(get_sim_time(unit="ps"))


def known(dut):
    return all(getattr(dut, name).value.is_resolvable for name in OUTPUTS)


async def start_clocks(dut):
    """Both clocks rise together at the returned time, then every other ser_clk edge."""
    await Timer(SER_PERIOD - now() % SER_PERIOD, unit="ps")
    Clock(dut.ser_clk, SER_PERIOD, unit="ps").start(start_high=True)
    Clock(dut.word_clk, WORD_PERIOD, unit="ps").start(start_high=True)
    return now()


async def drive_words(dut, origin, count, rng, sent):
    for index in range(count):
        await Timer(origin + index * WORD_PERIOD + LAUNCH - now(), unit="ps")
        word, strobe = rng.getrandbits(16), rng.getrandbits(1)
        dut.tx_word.value = word
        dut.dqs_en.value = strobe
        sent.append((word, strobe))


async def drive_bytes(dut, origin, count, rng, offsets, sent):
    for index in range(count):
        await Timer(origin + index * SER_PERIOD + rng.randint(*offsets) - now(), unit="ps")
        byte = rng.getrandbits(8)
        dut.rx_byte.value = byte
        sent.append(byte)


async def record_changes(signal, times):
    while True:
        await ValueChange(signal)
        times.append(now())


async def reset(dut, origin, periods=4):
    dut.rst_n.value = 0
    await Timer(origin + periods * SER_PERIOD + 300 - now(), unit="ps")
    dut.rst_n.value = 1


async def traffic(dut, read_offsets, words=200):
    """Random words and bytes in both directions, checked at a fixed latency."""
    rng = random.Random(SEED)
    dut.tx_word.value = 0
    dut.dqs_en.value = 0
    dut.rx_byte.value = 0
    dut.rst_n.value = 0
    origin = await start_clocks(dut)
    await reset(dut, origin)

    # traffic starts on the first word edge after reset
    start = origin + 3 * WORD_PERIOD
    words_sent, bytes_sent = [], []
    cocotb.start_soon(drive_words(dut, start, words, rng, words_sent))
    cocotb.start_soon(drive_bytes(dut, start, 2 * words, rng, read_offsets, bytes_sent))
    tx_changes, rx_changes = [], []
    cocotb.start_soon(record_changes(dut.tx_byte, tx_changes))
    cocotb.start_soon(record_changes(dut.dqs_byte, tx_changes))
    cocotb.start_soon(record_changes(dut.rx_word, rx_changes))

    # write: word j is launched after word edge j, its low byte is held over ser_clk
    # period 2j and its high byte over period 2j + 1
    errors, written, read = 0, 0, 0
    for period in range(2 * words - 1):
        edge = start + period * SER_PERIOD
        await Timer(edge + STABLE_FROM - now(), unit="ps")
        await ReadOnly()
        assert known(dut), f"unknown output at {now()} ps"
        word, strobe = words_sent[period // 2]
        expected = word >> 8 if period % 2 else word & 0xFF
        errors += dut.tx_byte.value.to_unsigned() != expected
        written += period % 2
        errors += dut.dqs_byte.value.to_unsigned() != (0x55 if strobe else 0x00)
        late = [time for time in tx_changes if edge + STABLE_FROM < time <= edge + STABLE_TO]
        assert not late, f"tx_byte or dqs_byte changed at {late} ps, inside the capture window"

        # read: the word that follows word edge n holds bytes 2n - 2 (low) and 2n - 1
        if period % 2 == 0 and period >= 2:
            low, high = bytes_sent[period - 2], bytes_sent[period - 1]
            errors += dut.rx_word.value.to_unsigned() != (high << 8 | low)
            read += 1
    assert errors == 0, f"{errors} mismatches"

    stray = [time for time in rx_changes if (time - origin) % WORD_PERIOD]
    assert not stray, f"rx_word changed away from a word_clk edge at {stray[:4]} ps"
    dut._log.info("checked %d words written and %d words read", written, read)


def cleared(dut):
    return dut.tx_byte.value == 0 and dut.dqs_byte.value == 0 and dut.rx_word.value == 0


@cocotb.test()
async def reset_clears_outputs(dut):
    rng = random.Random(SEED)
    dut.tx_word.value = rng.getrandbits(16)
    dut.dqs_en.value = 1
    dut.rx_byte.value = rng.getrandbits(8)
    dut.rst_n.value = 1
    await Timer(100, unit="ps")
    assert not known(dut), "outputs are known before any reset, so the unknown check is blind"

    # the write side clears at once, the read side on the next word_clk edges
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert dut.tx_byte.value == 0 and dut.dqs_byte.value == 0

    origin = await start_clocks(dut)
    cocotb.start_soon(reset(dut, origin))
    for step in range(40 * SER_PERIOD // 50):
        await Timer(50, unit="ps")
        if step % 20 == 0:
            dut.tx_word.value = rng.getrandbits(16)
            dut.dqs_en.value = rng.getrandbits(1)
            dut.rx_byte.value = rng.getrandbits(8)
        if now() - origin > WORD_PERIOD:
            assert known(dut), f"unknown output at {now()} ps"
            if dut.rst_n.value == 0:
                assert cleared(dut), f"output not cleared in reset at {now()} ps"

    # assert again in the middle of traffic, away from any edge
    await Timer(250 - (now() - origin) % SER_PERIOD + SER_PERIOD, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert dut.tx_byte.value == 0 and dut.dqs_byte.value == 0
    await Timer(2 * WORD_PERIOD, unit="ps")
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
