"""bagsel_ctrl and the gearbox against a stand-in front end: the sequences, not the link."""

import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from frontend_double import FrontEndDouble  # noqa: E402
from logic.bench import cases, harness  # noqa: E402
from logic.bench.harness import Bench  # noqa: E402

SEED = 5


async def brought_up(dut, front, steps=("lock", "zq", "train")):
    bench = Bench(dut, front)
    await bench.reset()
    await bench.bring_up(steps)
    return bench, await bench.registers()


async def loopback(bench, rng, bursts=3):
    for _ in range(bursts):
        words = [rng.getrandbits(16) for _ in range(4)]
        await bench.write_burst(words)
        assert await bench.read_burst() == words


# the slice's controls and the controller's outputs, at their reset values
RESET_OUTPUTS = {
    "dll_preset": 1, "dll_hold": 0, "dll_arm": 0, "dll_band": 0, "clk_en": 1, "zq_step": 0, "zq_rep_pu": 64,
    "zq_rep_pd": 64, "zq_swap": 0, "zq_strobe": 0, "zq_pu": 64, "zq_pd": 64, "vref_code": 32, "dqs_code": 32,
    "rd_phase": 0, "rd_en": 0, "drv_oe": 0, "drv_odt": 0, "dram_rd": 0, "cmd_ready": 0, "rd_valid": 0,
    "rd_word": 0, "reg_rdata": 0,
}


@cocotb.test()
async def outputs_defined_before_the_clock(dut):
    # ser_clk may be gated by clk_en itself, so these must come out of reset with no clock edge at all
    for name in ("reg_addr", "reg_wdata", "reg_we", "wr_en", "wr_word", "rd_req", "dll_late", "zq_cmp", "rx_byte",
                 "ser_clk", "word_clk"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 1
    await Timer(100, unit="ps")
    dut.rst_n.value = 0
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    await Timer(1000, unit="ps")
    found = {}
    for name in RESET_OUTPUTS:
        text = getattr(dut.ctrl, name)._handle.get_signal_val_binstr()
        found[name] = int(text, 2) if set(text) <= {"0", "1"} else text
    assert found == RESET_OUTPUTS


@cocotb.test()
async def bring_up_and_traffic(dut):
    bench, regs = await brought_up(dut, FrontEndDouble())
    status = regs["status"]
    assert status["ready"] and status["locked"] and not status["zq_fail"] and not status["train_fail"]
    assert not any(regs["timeouts"].values())
    assert (regs["zq_pu"], regs["zq_pd"]) == (60, 56)
    assert regs["zq_pu_search"] == [30, 30] and regs["zq_pd_search"] == [28, 28]
    # the double's longest eye is offset 9 at rd_phase 0, codes 15 to 35
    assert (regs["bit_offset"], regs["rd_phase"], regs["dqs_code"]) == (9, 0, 25)
    assert regs["dqs_run"] == {"start": 15, "length": 21}
    assert regs["vref_code"] == 31 and regs["vref_run"]["length"] == 64
    trace = bench.training_trace()
    assert trace["dqs"]["0"]["9"]["20"] == 0 and trace["dqs"]["0"]["9"]["40"] > 0

    rng = random.Random(SEED)
    await loopback(bench, rng)

    # prbs writes, read back through the self-synchronising checker
    await bench.write_reg("ctrl", harness.CTRL_PRBS_WRITE | harness.CTRL_PRBS_CHECK)
    for _ in range(3):
        await bench.write_burst([0] * 4)
        await bench.read_burst()
    assert await bench.read_reg("errors") == 0
    assert not (await bench.status())["cmd_dropped"]


@cocotb.test()
async def trace_and_runs_agree(dut):
    # one error at delay code 34 of the search at mid VREF only, so the search and the recentring
    # at the trained VREF (31) end on different runs
    bench, regs = await brought_up(dut, FrontEndDouble(flips={(32, 34)}))
    trace = bench.training_trace()
    search = trace["dqs"]["0"]["9"]
    assert [search[str(code)] for code in range(32, 36)] == [0, 0, 1, 0]
    assert search["14"] > 0 and search["15"] == 0 and search["36"] > 0
    assert regs["dqs_run"] == {"start": 15, "length": 19}
    assert regs["vref_code"] == 31 and regs["vref_run"] == {"start": 0, "length": 64}
    recentre = trace["recentre"]["0"]["9"]
    assert recentre["34"] == 0 and recentre["35"] == 0 and recentre["36"] > 0
    assert regs["recentre_run"] == {"start": 15, "length": 21}
    assert (regs["bit_offset"], regs["rd_phase"], regs["dqs_code"]) == (9, 0, 25)
    assert cases.runs_against_trace(regs, trace) == []


@cocotb.test()
async def zq_offset_and_rail(dut):
    _, regs = await brought_up(dut, FrontEndDouble(zq_pu=34.98, zq_pd=20.51, zq_offset=2.49), ("zq",))
    assert regs["zq_pu_search"] == [37, 32] and regs["zq_pu"] == 69
    assert regs["zq_pd_search"] == [18, 23] and regs["zq_pd"] == 41
    assert regs["status"]["done"] and not regs["status"]["zq_fail"]

    _, regs = await brought_up(dut, FrontEndDouble(zq_pu=80.0), ("zq",))
    assert regs["status"]["zq_fail"] and (regs["zq_pu"], regs["zq_pd"]) == (64, 64)
    assert regs["zq_pu_search"] == [63, 63]


@cocotb.test()
async def lock_timeout(dut):
    _, regs = await brought_up(dut, FrontEndDouble(delay_max=900.0))
    assert regs["timeouts"]["lock"] and not regs["status"]["locked"] and not regs["status"]["ready"]
    assert regs["status"]["done"] and regs["zq_pu"] == 60


@cocotb.test()
async def no_strobe(dut):
    _, regs = await brought_up(dut, FrontEndDouble(strobe=False))
    assert regs["status"]["train_fail"] and not regs["status"]["ready"]
    assert (regs["vref_code"], regs["dqs_code"], regs["bit_offset"], regs["rd_phase"]) == (32, 32, 0, 0)


@cocotb.test()
async def check_read_refuses_slip(dut):
    front = FrontEndDouble()
    bench, regs = await brought_up(dut, front)
    assert await bench.check_read() == 0
    await bench.write_reg("ctrl", harness.CTRL_PRBS_CHECK)
    for mode in ("slip", "all_zero"):
        front.dram = mode
        assert await bench.check_read() > 0, f"the training checker took a {mode} read"
        await bench.read_burst()
    # the self-synchronising checker passes both, as its design says
    assert await bench.read_reg("errors") == 0


@cocotb.test()
async def idle_and_wake(dut):
    front = FrontEndDouble()
    bench, regs = await brought_up(dut, front)
    rng = random.Random(SEED)
    for idle_words, long_wake in ((450, False), (10000, True)):
        await bench.write_reg("ctrl", harness.CTRL_IDLE)
        await bench.words(idle_words)
        assert (await bench.status())["asleep"]
        await bench.write_reg("ctrl", 0)
        words = [rng.getrandbits(16) for _ in range(4)]
        waited = await bench.write_burst(words, limit=400)
        assert await bench.read_burst() == words
        after = await bench.registers()
        assert after["status"]["long_wake"] == long_wake
        for name in ("zq_pu", "zq_pd", "vref_code", "dqs_code", "bit_offset", "rd_phase"):
            assert after[name] == regs[name], f"{name} changed over the idle"
        # the register write takes a word clock before the wake itself
        if not long_wake:
            assert waited <= 5, f"cmd_ready {waited} word clocks after the wake was written"
        else:
            assert waited > 64


@cocotb.test()
async def idle_time_held_in_half_band(dut):
    # two units of 2 ns a word clock at 4 Gb/s, from 0, so the count must stop at 65534 exactly
    front = FrontEndDouble()
    bench, _ = await brought_up(dut, front)
    await bench.write_reg("ctrl", harness.CTRL_BAND)
    await bench.until(lambda probe: probe["cmd_ready"], 20000, "ready in the half band")
    await bench.write_reg("ctrl", harness.CTRL_BAND | harness.CTRL_IDLE)
    await bench.words(1000)
    await bench.write_reg("ctrl", harness.CTRL_BAND)
    # the wake takes the count on the edge after the write
    await bench.word()
    assert await bench.read_reg("idle_time") == 2000
    await bench.until(lambda probe: probe["cmd_ready"], 20000, "ready after the wake")
    await bench.write_reg("ctrl", harness.CTRL_BAND | harness.CTRL_IDLE)
    await bench.words(32800)
    await bench.write_reg("ctrl", harness.CTRL_BAND)
    # the wake takes the count on the edge after the write
    await bench.word()
    assert await bench.read_reg("idle_time") == 65534


@cocotb.test()
async def band_change(dut):
    front = FrontEndDouble()
    bench, regs = await brought_up(dut, front)
    await bench.write_reg("ctrl", harness.CTRL_BAND)
    await bench.until(lambda probe: probe["cmd_ready"], 20000, "ready in the half band")
    after = await bench.registers()
    assert after["status"]["locked"] and not after["status"]["train_fail"]
    assert after["vref_code"] == regs["vref_code"]
    assert bench.probe["dll_band"] == 1
    await loopback(bench, random.Random(SEED), bursts=2)


def test_ctrl():
    from logic.bench import simulate

    total, failed = simulate.run("bench_top", simulate.BENCH_SOURCES, "test_bagsel_ctrl",
                                 ROOT / "build" / "logic" / "unit" / "bench_top")
    assert total == 10 and failed == 0, f"{failed} of {total} bagsel_ctrl tests failed"
