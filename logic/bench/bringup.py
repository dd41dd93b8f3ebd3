"""The logic's bring-up on the link model, for other benches."""

import json
import os
from pathlib import Path

from logic.bench import simulate

STEPS = ("lock", "zq", "train")


def run_bringup(params, workdir, steps=None, zq_offset_mv=None, dram="normal", wakes=None):
    """Run bagsel_ctrl's bring-up (all steps, or those named) on the model at params (a dict or a
    parameter file), with the ZQ comparator's offset replaced by zq_offset_mv if given.

    Returns what the logic found: ZQ codes in half steps (zq_pu, zq_pd) and each search's two
    codes, zq_fail, vref_code, dqs_code, bit_offset, rd_phase, read_latency, train_fail, locked,
    ready, the step time-outs, the chosen run of each sweep (dqs_run from the delay search at mid
    VREF, vref_run, recentre_run from the delay sweep at the trained VREF, each as start and length
    and each matching the same step's trace), and the training trace (errors against code for each
    step, rd_phase and bit offset), with the word clocks and CPU seconds it took. The read
    burst's bit 0 is bit bit_offset of the rx_word stream that starts with the word the gearbox
    takes on word_clk edge k + 2 + read_latency, k being the edge of the read command.

    wakes, a list of {"idle_words": n}, runs an idle of n word clocks after the bring-up for each,
    then a wake and a PRBS burst written and read back, in the same simulation. Each gives a dict
    under "wakes" (logic/bench/bench_cases.py, wake_burst), or one with "error" that ends the list.
    """
    from model.params import load_params, validate

    steps = list(STEPS if steps is None else steps)
    if not steps or any(step not in STEPS for step in steps):
        raise ValueError(f"steps must be drawn from {', '.join(STEPS)}")
    params = dict(load_params(params) if isinstance(params, (str, os.PathLike)) else validate(params))
    wakes = list(wakes or [])
    if any(not isinstance(wake, dict) or set(wake) != {"idle_words"} or isinstance(wake["idle_words"], bool)
           or not isinstance(wake["idle_words"], int) or wake["idle_words"] < 1 for wake in wakes):
        raise ValueError('each wake is {"idle_words": n}, n a positive count of word clocks')
    if zq_offset_mv is not None:
        params["zq_comparator_offset_mv"] = float(zq_offset_mv)

    # the simulator runs in a folder of its own, so every path it is given must stand alone
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    result = workdir / "bring_up.json"
    result.unlink(missing_ok=True)
    order = workdir / "bring_up_request.json"
    order.write_text(json.dumps({"bring_up": {"params": params, "steps": steps, "dram": dram, "wakes": wakes,
                                              "result": str(result)}}))
    total, failed = simulate.run("bench_top", simulate.BENCH_SOURCES, "logic.bench.bench_cases", workdir / "sim",
                                 testcase="bring_up", extra_env={"BAGSEL_LOGIC_REQUEST": str(order)})
    if failed or not result.exists():
        raise simulate.SimulationError(f"the logic's bring-up did not finish; see {workdir / 'sim' / 'test.log'}")
    return json.loads(result.read_text())
