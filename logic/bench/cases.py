"""Cases of the logic bench: each a parameter set of the model, a DRAM mode and a self-checking
procedure run on bagsel_ctrl and the gearbox."""

import json
import random
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
KINDS = ("traffic", "zq_fail", "lock_timeout", "no_strobe", "two_eyes", "refused_read", "zq_offset", "band",
         "wake")
STEPS = ("lock", "zq", "train")
CASE_FIELDS = {"about", "params", "override", "dram", "steps", "kind", "expect"}
SEED = 7


class CaseError(ValueError):
    """A case file that the bench can't use."""


def load_case(path):
    """Read a case file and the model parameters it names; returns (case, params)."""
    from model.params import ParamsError, load_params, validate

    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CaseError(f"{path}: {error}") from None
    if not isinstance(case, dict):
        raise CaseError(f"{path}: a case is a JSON object")
    missing = sorted({"about", "params", "kind"} - set(case))
    unknown = sorted(set(case) - CASE_FIELDS)
    if missing or unknown:
        raise CaseError(f"{path}: missing {missing}, unknown {unknown}")
    if case["kind"] not in KINDS:
        raise CaseError(f"{path}: kind {case['kind']!r} is not one of {', '.join(KINDS)}")
    steps = case.setdefault("steps", list(STEPS))
    if not steps or any(step not in STEPS for step in steps):
        raise CaseError(f"{path}: steps must be a list drawn from {', '.join(STEPS)}")
    case.setdefault("override", {})
    case.setdefault("dram", "normal")
    case.setdefault("expect", {})
    case["name"] = path.stem.removeprefix("logic_")
    try:
        params = load_params(path.parent / case["params"])
        override = case["override"]
        unknown = sorted(set(override) - set(params))
        if unknown:
            raise CaseError(f"{path}: override names unknown fields {unknown}")
        params = validate({**params, **override})
    except ParamsError as error:
        raise CaseError(f"{path}: {error}") from None
    return case, params


def case_files(names=None):
    files = sorted(CASES.glob("logic_*.json"))
    if names:
        files = [path for path in files if path.stem.removeprefix("logic_") in names]
    return files


# verdict helpers, pure functions of what the bench read back

def longest_runs(row, codes=64):
    """Longest run of codes with zero errors in one lane: (length, start); (0, 0) for none.

    row maps code (as a string or int) to errors; a code missing from row counts as failing."""
    best = (0, 0)
    start = None
    for code in range(codes + 1):
        errors = row.get(str(code), row.get(code)) if code < codes else None
        if errors == 0:
            if start is None:
                start = code
        elif start is not None:
            if code - start > best[0]:
                best = (code - start, start)
            start = None
    return best


def best_lane(sweep):
    """The lane (rd_phase, bit offset) with the longest run of a delay sweep, earliest first on ties
    in the order the logic closes runs (by end code, then rd_phase, then offset)."""
    candidates = []
    for phase, lanes in sweep.items():
        for offset, row in lanes.items():
            length, start = longest_runs(row)
            if length:
                candidates.append((-length, min(start + length, 63), int(phase), int(offset), start))
    if not candidates:
        return None
    negative, _, phase, offset, start = min(candidates)
    return {"rd_phase": phase, "bit_offset": offset, "start": start, "length": -negative}


def write_timing_error(samples, take_edge, ck0_offset_s, ser_period=1e-9):
    """How far the DRAM's first sample of a write lies past where the shared timeline puts it, in
    seconds, for a write taken at ser_clk edge take_edge (a word_clk edge).

    samples are the DRAM's (time, bit) pairs. The first word is launched on the next word_clk edge,
    and its bit 0 leaves on the ck0 edge that model/timeline.py gives plus ck0's offset, to be sampled
    a quarter strobe period after the strobe's first crossing. What remains is the serializer, driver
    and channel delay (665 ps on the ss parameters), which can't be negative. A byte serialized a
    period early gives a negative figure, one a period late a figure above a period."""
    from model import timeline

    scale = ser_period / timeline.SER_PERIOD
    word = round(timeline.WORD_PERIOD / timeline.SER_PERIOD)
    if take_edge % word:
        raise ValueError(f"a write is taken on a word_clk edge, not at ser_clk edge {take_edge}")
    start = take_edge * ser_period
    after = [time for time, _ in samples if time > start]
    if not after:
        raise ValueError(f"the DRAM sampled nothing after the write taken at edge {take_edge}")
    first_edge = take_edge // word + 1
    expected = timeline.write_bit0_time(first_edge) * scale + ck0_offset_s + timeline.WRITE_SAMPLE_DELAY * scale
    return min(after) - expected


def zq_crossing(node, vhalf):
    """Half-step code (fractional) where a monotonic node table crosses vhalf, by interpolation."""
    rising = node[-1] > node[0]
    for index in range(len(node) - 1):
        low, high = node[index], node[index + 1]
        if (low <= vhalf < high) if rising else (low >= vhalf > high):
            return index + (vhalf - low) / (high - low)
    raise ValueError("the ZQ table never crosses vhalf")


def zq_search_codes(node, vhalf, offset_v, rising=True):
    """The two passes of the logic's search on a table, as the design defines them: each pass the
    largest whole code not too strong, then the half-step trial, on a threshold moved by the offset
    one way and then the other. A rising table is the pull-up step's, a falling one the pull-down's."""
    codes = []
    for sign in (1, -1):
        threshold = vhalf + sign * offset_v

        def strong(half):
            return node[half] > threshold if rising else node[half] < threshold

        code = 0
        for bit in (32, 16, 8, 4, 2, 1):
            if not strong(2 * (code | bit)):
                code |= bit
        if not strong(2 * code + 1) and code < 63:
            code += 1
        codes.append(code)
    return codes


# the procedures

class Outcome:
    def __init__(self):
        self.reasons = []
        self.found = {}

    def require(self, condition, reason):
        if not condition:
            self.reasons.append(reason)
        return condition

    @property
    def passed(self):
        return not self.reasons


SWEEP_RUNS = (("dqs", "dqs_run"), ("vref", "vref_run"), ("recentre", "recentre_run"))


def runs_against_trace(regs, trace):
    """Where a sweep's run register and the longest error-free run of the same sweep's trace on
    the trained lane differ: a list of messages, empty when every sweep agrees."""
    phase, offset = str(regs["rd_phase"]), str(regs["bit_offset"])
    problems = []
    for step, name in SWEEP_RUNS:
        row = trace.get(step, {}).get(phase, {}).get(offset)
        if not row:
            problems.append(f"no {step} trace at rd_phase {phase}, offset {offset}")
            continue
        length, start = longest_runs(row)
        run = regs[name]
        if (run["start"], run["length"]) != (start, length):
            problems.append(f"{name} is {run['length']} codes from {run['start']}, the {step} trace's run "
                            f"{length} codes from {start}")
    return problems


def brought_up_cleanly(outcome, regs, trace):
    status = regs["status"]
    outcome.require(status["ready"], "not ready after bring-up")
    outcome.require(status["locked"], "not locked")
    outcome.require(not status["zq_fail"], "zq_fail set")
    outcome.require(not status["train_fail"], "train_fail set")
    late = [name for name, value in regs["timeouts"].items() if value]
    outcome.require(not late, f"step time-outs {late}")
    if status["ready"]:
        for problem in runs_against_trace(regs, trace):
            outcome.require(False, problem)


async def loopback(bench, outcome, rng, bursts, label):
    for index in range(bursts):
        words = [rng.getrandbits(16) for _ in range(4)]
        await bench.write_burst(words)
        back = await bench.read_burst()
        outcome.require(back == words, f"{label} burst {index}: wrote {[hex(w) for w in words]}, "
                                       f"read {[hex(w) for w in back]}")


async def run_case(bench, front, case, params):
    """Bring the logic up on the model and judge the case; returns an Outcome."""
    from logic.bench import harness

    outcome = Outcome()
    expect = case["expect"]
    kind = case["kind"]
    rng = random.Random(SEED)
    await bench.reset()
    outcome.found["bring_up_words"] = await bench.bring_up(case["steps"])
    regs = await bench.registers()
    outcome.found["registers"] = regs
    status, timeouts = regs["status"], regs["timeouts"]

    if kind == "traffic":
        brought_up_cleanly(outcome, regs, bench.training_trace())
        if status["ready"]:
            await loopback(bench, outcome, rng, expect.get("bursts", 2), "random")
            # the first burst's bit 0 at the DRAM, against the timeline the transistor lane shares
            lateness = write_timing_error(list(front.dram.samples.values()), bench.write_edges[0],
                                          params["dll_ck0_offset_ps"] * 1e-12)
            outcome.found["write_delay_ps"] = lateness * 1e12
            outcome.require(0 <= lateness < 1e-9, f"the first write's bit 0 reached the DRAM {lateness * 1e12:.0f} ps "
                                                   "past where the timeline puts it (0 to 1000 ps expected)")
            await bench.write_reg("ctrl", harness.CTRL_PRBS_WRITE | harness.CTRL_PRBS_CHECK)
            await bench.write_burst([0] * 4)
            await bench.read_burst()
            errors = await bench.read_reg("errors")
            outcome.require(errors == 0, f"{errors} errors in a PRBS burst written and read back")

    elif kind == "zq_fail":
        outcome.require(status["zq_fail"], "zq_fail not set")
        outcome.require((regs["zq_pu"], regs["zq_pd"]) == (64, 64),
                        f"codes {regs['zq_pu']}, {regs['zq_pd']} instead of the reset codes 64, 64")
        outcome.require(set(regs["zq_pu_search"]) <= {0, 63}, f"pull-up searches {regs['zq_pu_search']} not at a rail")

    elif kind == "lock_timeout":
        outcome.require(timeouts["lock"], "no lock time-out")
        outcome.require(not status["locked"] and not status["ready"], "locked or ready without lock")
        outcome.require(status["done"], "the sequencer did not end")

    elif kind == "no_strobe":
        outcome.require(status["train_fail"], "train_fail not set")
        outcome.require(not status["ready"], "ready without training")
        codes = (regs["vref_code"], regs["dqs_code"], regs["rd_phase"], regs["bit_offset"])
        outcome.require(codes == (32, 32, 0, 0), f"codes {codes} instead of the reset codes")

    elif kind == "two_eyes":
        brought_up_cleanly(outcome, regs, bench.training_trace())
        sweep = bench.training_trace().get("dqs", {})
        best = best_lane(sweep)
        outcome.found["longest"] = best
        eyes = sorted((int(phase), int(offset)) for phase, lanes in sweep.items() for offset, row in lanes.items()
                      if longest_runs(row)[0] >= regs["min_run"])
        outcome.found["lanes_with_an_eye"] = eyes
        outcome.require(len({offset for _, offset in eyes}) >= 2, f"the sweep met fewer than two eyes: {eyes}")
        outcome.require(best is not None and (regs["rd_phase"], regs["bit_offset"]) == (best["rd_phase"], best["bit_offset"]),
                        f"took offset {regs['bit_offset']} at rd_phase {regs['rd_phase']}, the longest run is {best}")
        low, high = expect["dqs_code"]
        outcome.require(low <= regs["dqs_code"] <= high, f"delay code {regs['dqs_code']} outside {low} to {high}, "
                                                          "where the wider eye lies")
        if status["ready"]:
            await loopback(bench, outcome, rng, 1, "random")

    elif kind == "refused_read":
        brought_up_cleanly(outcome, regs, bench.training_trace())
        if status["ready"]:
            clean = await bench.check_read()
            outcome.require(clean == 0, f"{clean} errors in a check read of the training burst")
            front.dram.mode = case["expect"]["mode"]
            refused = await bench.check_read()
            outcome.found["check_errors"] = refused
            outcome.require(refused >= expect.get("least_errors", 1),
                            f"the training checker took a {front.dram.mode} read ({refused} errors)")
            await bench.write_reg("ctrl", harness.CTRL_PRBS_CHECK)
            await bench.read_burst()
            errors = await bench.read_reg("errors")
            outcome.found["self_synchronising_errors"] = errors
            outcome.require(errors == 0, f"the self-synchronising checker counted {errors} errors, 0 by design")

    elif kind == "zq_offset":
        from model import zq

        outcome.require(status["done"] and not status["zq_fail"], "ZQ calibration failed")
        offset = params["zq_comparator_offset_mv"] * 1e-3
        vhalf = params["vhalf_v"]
        codes = range(len(params["zq_pu_node_v"]))
        node = [zq.node_voltage(params, 0, code, 0) for code in codes]
        ideal = zq_crossing(node, vhalf) / 2
        outcome.found["ideal_pu_code"] = ideal
        want = zq_search_codes(node, vhalf, offset)
        outcome.require(regs["zq_pu_search"] == want, f"pull-up searches {regs['zq_pu_search']}, the design gives {want}")
        error = abs(regs["zq_pu"] / 2 - ideal)
        outcome.found["pu_error_codes"] = error
        outcome.require(error <= expect["max_error_codes"],
                        f"pull-up {regs['zq_pu'] / 2} codes, {error:.3f} from the ideal {ideal:.3f}")
        outcome.require(abs(regs["zq_pu_search"][0] - regs["zq_pu_search"][1]) >= expect["least_spread"],
                        f"the offset moved the two searches less than {expect['least_spread']} codes apart")

        node = [zq.node_voltage(params, 1, regs["zq_pu"], code) for code in codes]
        ideal = zq_crossing(node, vhalf) / 2
        outcome.found["ideal_pd_code"] = ideal
        want = zq_search_codes(node, vhalf, offset, rising=False)
        outcome.require(regs["zq_pd_search"] == want, f"pull-down searches {regs['zq_pd_search']}, the design gives {want}")
        error = abs(regs["zq_pd"] / 2 - ideal)
        outcome.found["pd_error_codes"] = error
        outcome.require(error <= expect["max_error_codes"],
                        f"pull-down {regs['zq_pd'] / 2} codes, {error:.3f} from the ideal {ideal:.3f}")

    elif kind == "band":
        brought_up_cleanly(outcome, regs, bench.training_trace())
        if status["ready"]:
            await loopback(bench, outcome, rng, 1, "8 Gb/s")
            # the delay search reads the training burst, which the DRAM answers only in its training
            # mode once a burst has been written, as a controller would set it up around a search
            front.dram.mode = "training"
            await bench.write_reg("ctrl", harness.CTRL_BAND)
            waited = await bench.until(lambda probe: probe["cmd_ready"] or not probe["state"], expect["words"],
                                       "the end of the band change")
            front.dram.mode = case["dram"]
            outcome.found["band_change_words"] = waited
            after = await bench.registers()
            outcome.found["after"] = after
            outcome.require(bench.probe["dll_band"] == 1, "dll_band not set")
            outcome.require(after["status"]["locked"] and not after["status"]["train_fail"], "no relock or training")
            for name in ("zq_pu", "zq_pd", "vref_code"):
                outcome.require(after[name] == regs[name], f"{name} changed over the band change")
            await loopback(bench, outcome, rng, 2, "4 Gb/s")

    elif kind == "wake":
        brought_up_cleanly(outcome, regs, bench.training_trace())
        if status["ready"]:
            await bench.write_reg("ctrl", harness.CTRL_IDLE)
            await bench.words(expect["idle_words"])
            await bench.write_reg("ctrl", 0)
            words = [rng.getrandbits(16) for _ in range(4)]
            # the logic wakes on the edge after the register write, the burst's first word is taken
            # on the edge after cmd_ready and launched on the next
            first_word = await bench.write_burst(words, limit=2000) - 1 + 2
            outcome.found["wake_to_first_word"] = first_word
            back = await bench.read_burst()
            outcome.require(back == words, f"first burst after wake read back {[hex(w) for w in back]}")
            after = await bench.registers()
            outcome.found["after"] = after
            outcome.require(after["status"]["long_wake"] == expect["long_wake"],
                            f"long_wake {after['status']['long_wake']} after {after['idle_time']} units of 2 ns")
            for name in ("zq_pu", "zq_pd", "vref_code", "dqs_code", "bit_offset", "rd_phase"):
                outcome.require(after[name] == regs[name], f"{name} changed over the idle")
            outcome.require(first_word <= expect["first_word_within"],
                            f"first word launched {first_word} word clocks after wake")
            outcome.require(after["status"]["locked"], "not locked after wake")
    return outcome


def module_ports(source, module):
    """(direction, name, width) of each port of a module, from its SystemVerilog header."""
    text = Path(source).read_text()
    header = re.search(rf"module\s+{module}\s*\((.*?)\);", text, re.S)
    if header is None:
        raise ValueError(f"no module {module} in {source}")
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", header.group(1), flags=re.S)
    ports = [(direction, name, abs(int(high) - int(low)) + 1 if high else 1)
             for direction, high, low, name
             in re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\]\s*)?(\w+)", body)]
    if not ports:
        raise ValueError(f"no ports read from module {module} in {source}")
    return ports
