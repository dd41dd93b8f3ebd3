"""cocotb side of the logic bench.

Each test takes its request from the JSON file named by BAGSEL_LOGIC_REQUEST and writes what it
found to the file the request names, so that a failed case is a result, not a lost simulation."""

import json
import os
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from logic.bench import cases, harness

ROOT = Path(__file__).resolve().parents[2]
UNKNOWN = frozenset("xzXZuUwW-")


def request():
    return json.loads(Path(os.environ["BAGSEL_LOGIC_REQUEST"]).read_text())


def write(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def output_ports(source, module):
    """Names of a module's output ports, from its SystemVerilog source."""
    return [name for direction, name, _ in cases.module_ports(source, module) if direction == "output"]


def unknown_bits(handle):
    return sum(character in UNKNOWN for character in handle._handle.get_signal_val_binstr())


@cocotb.test()
async def reset_unknowns(dut):
    """Output bits of bagsel_ctrl and the gearbox left unknown (x or z) after reset, with every
    input known and both clocks running through the reset. A request with assert_reset false
    holds rst_n high throughout, which the count must see."""
    job = request()
    if "reset" not in job:
        return
    asserted = job.get("assert_reset", True)
    for name in ("reg_addr", "reg_wdata", "reg_we", "wr_en", "wr_word", "rd_req", "dll_late", "zq_cmp", "rx_byte"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0 if asserted else 1
    dut.ser_clk.value = 0
    dut.word_clk.value = 0
    await Timer(500, unit="ps")
    for signal, period in ((dut.ser_clk, 1000), (dut.word_clk, 2000)):
        clock = Clock(signal, period, unit="ps", impl="gpi")
        clock.start(start_high=True)
        harness.RUNNING.append(clock)
    await Timer(4 * 2000 + 750, unit="ps")
    dut.rst_n.value = 1

    blocks = ((dut.ctrl, "bagsel_ctrl"), (dut.gearbox, "gearbox"))
    ports = [(block, module, name) for block, module in blocks
             for name in output_ports(ROOT / "logic" / f"{module}.sv", module)]
    worst = {}
    # one word clock after the release, then at each quarter period over four more
    await Timer(2000, unit="ps")
    for _ in range(16):
        for block, module, name in ports:
            key = f"{module}.{name}"
            worst[key] = max(worst.get(key, 0), unknown_bits(getattr(block, name)))
        await Timer(500, unit="ps")
    write(job["reset"], {"outputs": len(ports), "unknown_bits": sum(worst.values()),
                         "unknown": {key: value for key, value in worst.items() if value}})


@cocotb.test()
async def logic_cases(dut):
    """Every case of the request in turn, each from a reset and a new front end."""
    job = request()
    if "cases" not in job:
        return
    from model.dram import Dram
    from model.frontend import FrontEnd

    results = []
    for path in job["cases"]:
        started = time.process_time()
        result = {"name": Path(path).stem.removeprefix("logic_"), "file": str(path)}
        try:
            case, params = cases.load_case(path)
            front = FrontEnd(params, dram=Dram(case["dram"]))
            bench = harness.Bench(dut, front)
            outcome = await cases.run_case(bench, front, case, params)
            result.update(verdict="pass" if outcome.passed else "fail", reasons=outcome.reasons,
                          found=outcome.found, words=bench.words_run, edges=bench.edge)
        except Exception as error:
            result.update(verdict="fail", reasons=[f"{type(error).__name__}: {error}"],
                          traceback=traceback.format_exc(limit=6))
        result["cpu_s"] = time.process_time() - started
        results.append(result)
        write(job["results"], results)


@cocotb.test()
async def bring_up(dut):
    """One bring-up on the model for another bench, with what it found."""
    job = request()
    if "bring_up" not in job:
        return
    from model.dram import Dram
    from model.frontend import FrontEnd
    from model.params import validate

    order = job["bring_up"]
    started = time.process_time()
    params = validate(order["params"])
    front = FrontEnd(params, dram=Dram(order.get("dram", "normal")))
    bench = harness.Bench(dut, front)
    await bench.reset()
    words = await bench.bring_up(order["steps"])
    regs = await bench.registers()
    status = regs["status"]

    # the reference sweep and the recentring ran on the trained bit offset and rd_phase alone
    trace = bench.training_trace()
    lane = (str(regs["rd_phase"]), str(regs["bit_offset"]))
    for step in ("vref", "recentre"):
        if step in trace:
            trace[step] = {lane[0]: {lane[1]: trace[step].get(lane[0], {}).get(lane[1], {})}}
    found = {
        "zq_pu": regs["zq_pu"], "zq_pd": regs["zq_pd"], "zq_pu_search": regs["zq_pu_search"],
        "zq_pd_search": regs["zq_pd_search"], "zq_fail": status["zq_fail"],
        "vref_code": regs["vref_code"], "dqs_code": regs["dqs_code"], "bit_offset": regs["bit_offset"],
        "rd_phase": regs["rd_phase"], "read_latency": regs["read_latency"], "train_fail": status["train_fail"],
        "locked": status["locked"], "ready": status["ready"], "timeouts": regs["timeouts"],
        "dqs_run": regs["dqs_run"], "vref_run": regs["vref_run"], "recentre_run": regs["recentre_run"],
        "min_run": regs["min_run"],
        "trace": trace, "words": words, "edges": bench.edge,
        "cpu_s": time.process_time() - started,
    }
    if order.get("wakes") and status["ready"]:
        found["wakes"] = []
        before = regs
        for wanted in order["wakes"]:
            begun = time.process_time()
            try:
                outcome = await wake_burst(bench, front, int(wanted["idle_words"]), before)
            except Exception as error:
                # the logic's state is unknown after a failed wake, so no later wake runs
                found["wakes"].append({"idle_words": wanted["idle_words"], "error": f"{type(error).__name__}: {error}",
                                       "traceback": traceback.format_exc(limit=6)})
                break
            outcome["cpu_s"] = time.process_time() - begun
            found["wakes"].append(outcome)
            before = outcome.pop("registers")
    write(order["result"], found)


KEPT = ("zq_pu", "zq_pd", "vref_code", "dqs_code", "bit_offset", "rd_phase", "read_latency")


async def wake_burst(bench, front, idle_words, before):
    """Idle for idle_words word clocks, wake, write a PRBS burst as soon as cmd_ready allows and read
    it back; what the DRAM caught, what came back, and the model DLL's error at the burst's launch."""
    from model import timeline, wake
    from model.dram import prbs6

    bits = prbs6(timeline.BURST_BITS)
    words = wake.burst_words(bits)
    gated = bench.gated_words
    await bench.write_reg("ctrl", harness.CTRL_IDLE)
    await bench.words(idle_words)
    await bench.write_reg("ctrl", 0)
    # the logic wakes on the edge after the register write, the burst's first word is taken on the
    # edge after cmd_ready and launched on the next
    waited = await bench.write_burst(words, limit=2000)
    gated = bench.gated_words - gated
    take = bench.write_edges[-1]
    launch = front.dll.launch_at(wake.launch_edge(take))
    if launch is None:
        raise harness.BenchError(f"the DLL made no launch at ser_clk edge {wake.launch_edge(take)}")
    phase_error = front.dll.lock_error(launch)

    back = await bench.read_burst(partial=True)
    regs = await bench.registers()
    # the DRAM samples nothing while it answers the read
    start = take * timeline.SER_PERIOD
    reads = [read for read in front.dram.reads if read.command > start]
    if not reads:
        raise harness.BenchError("the DRAM saw no read after the burst")
    caught = wake.capture_errors(list(front.dram.samples.values()), bits, start, reads[0].park)
    return {"idle_words": idle_words, "idle_time": regs["idle_time"], "gated_words": gated,
            "word_clocks": waited - 1 + 2, "dram_errors": caught["errors"], "dram_samples": caught["captured"],
            "read_errors": wake.word_errors(words, back), "read_words": len(back),
            "phase_error_ps": phase_error * 1e12, "long_wake": regs["status"]["long_wake"],
            "locked": regs["status"]["locked"], "ready": regs["status"]["ready"],
            "codes_kept": all(regs[name] == before[name] for name in KEPT),
            "changed": {name: [before[name], regs[name]] for name in KEPT if regs[name] != before[name]},
            "registers": regs}
