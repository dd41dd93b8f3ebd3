#!/usr/bin/env python3
"""The read strobe path at one corner, from the DRAM's pins to the slicers' clocks.

measure(setup) is what the link model and the lane take their strobe figures from. Run by hand:
python3 benches/strobe_path.py --corner ss
"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import bench_common  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from model import timeline  # noqa: E402

UI = timeline.UI
CODES = 64
TARGET_OHM = 50.0
SIGMA_ONE_FIN = 10e-3

# DRAM sequence of the pads run: off (both pads at the termination's level), parked, then
# toggling at 4 GHz until the pads' crossings have settled, then parked again
DRAM_ON = 0.3e-9
FIRST_TOGGLE = DRAM_ON + 0.3e-9
TOGGLES = 24
DRAM_EDGE = 50e-12
# the pads run stops this long after the last toggle leaves the DRAM: flight and the code-0 path
PADS_TAIL = 1.4e-9
# The pads' crossings ring for a dozen edges after the park, because the channel's skin loss has a
# long tail, so the steady figures take the edges from this index on.
STEADY_FROM = 12
# The codes run drives the pads with their steady period, as a sum of harmonics: a replay of the
# recorded points puts a breakpoint at each one and held the time step near 1 ps.
HARMONICS = 11
FIT_LIMIT = 3e-3
# the codes run starts from a long high, so it takes the second crossing of each direction
REPLAY_STEADY = 1
# codes a run, so that a run that fails costs a quarter of the table
GROUP = 16
# The largest step of every codes run again once one of them stops with a time step too small.
# At ff the delays at 5 ps lie 2.9 ps above those at 0.5 ps and at 2 ps 0.5 ps above, so all
# codes take the same step to keep the table's steps true.
RETRY_STEP = "2p"
# Corners whose codes runs start at the retry step. The truncation error test never shortens the
# step of these runs, because their node charges lie far under chgtol, so each step carries a
# whole edge. At ff a 5 ps run stops at a point that moves with the codes in the deck (395 ps in
# codes 32 to 47, 34.5 ps in codes 40 to 47), and its first try cost 230 CPU s before the retry.
CODES_STEP = {"ff": RETRY_STEP}
# the pair counts as parked once DQS_t sits this far under DQS_c
PARK_MARGIN = 0.1
# The park check starts where the pair first moves this far apart. Through the channel the pads part
# slowly, and the receiver resolves a few mV, so its output falls well before PARK_MARGIN is reached.
PARK_SEPARATION = 2e-3
# the slicers' data inputs, fixed, since the slicers only load the clocks here
SLICER_DATA = (0.52, 0.50)
# cells of the decks run by hand, beside the bench's channel and DRAM pin
BLOCKS = ["driver", "slicer", "dqs_receiver", "dqs_delay"]


def pair_crossings(time, true, complement):
    """Crossings of DQS_t and DQS_c: times, and +1 where DQS_t rises through DQS_c."""
    true = np.asarray(true, dtype=float)
    complement = np.asarray(complement, dtype=float)
    if true.shape != complement.shape:
        raise MeasureError("DQS_t and DQS_c differ in length")
    return crossings(time, true - complement, 0.0)


def parked_at(time, true, complement, margin=PARK_MARGIN):
    """First time at which DQS_t sits margin or more under DQS_c."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(true, dtype=float) - np.asarray(complement, dtype=float)
    if time.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise MeasureError("the strobe pair's waveforms are garbled")
    below = np.nonzero(difference <= -margin)[0]
    if below.size == 0:
        raise MeasureError("the strobe pair never parks")
    return float(time[below[0]])


def toggles(time, true, complement, margin=PARK_MARGIN):
    """Crossings of the pair after it parks, which must start with DQS_t rising and alternate."""
    start = parked_at(time, true, complement, margin)
    times, directions = pair_crossings(time, true, complement)
    keep = times > start
    times, directions = times[keep], directions[keep]
    if times.size == 0:
        raise MeasureError("the strobe pair never toggles after it parks")
    if directions[0] != 1 or np.any(directions[1:] == directions[:-1]):
        raise MeasureError("the strobe pair's crossings do not alternate from a rise of DQS_t")
    return times, directions


def follow(reference, output, limit):
    """Delay of each output edge after its reference edge, the k-th after the k-th.

    Every reference edge must have exactly one output edge in the window from the first reference
    edge to limit past the last, and each delay must lie between 0 and limit.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.size == 0:
        raise MeasureError("no reference edges")
    window = output[(output > reference[0]) & (output < reference[-1] + limit)]
    if window.size != reference.size:
        raise MeasureError(f"{window.size} output edges for {reference.size} reference edges")
    delays = window - reference
    if np.any(delays <= 0) or np.any(delays >= limit):
        raise MeasureError("an output edge lies outside its reference edge's window")
    return delays


def park_check(time, true, complement, output, vdd, settle=0.2e-9, margin=PARK_MARGIN, separation=PARK_SEPARATION):
    """How the output behaves from the moment the pair parks to its first toggle.

    The park starts at the last sample, before the pair is margin apart, at which DQS_t was less than
    separation under DQS_c. A pair that is parked from the start has no rest and fails.
    Returns the output's mean level over settle before that (where it may rest anywhere), its
    crossings of vdd/2 from then to the first toggle, the last of them as +1 or -1 (0 for none), and
    its highest level from settle after the park to the first toggle. A clean park has at most one
    crossing, a fall, and stays low.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    difference = np.asarray(true, dtype=float) - np.asarray(complement, dtype=float)
    together = np.nonzero((time < parked_at(time, true, complement, margin)) & (difference > -separation))[0]
    if together.size == 0:
        raise MeasureError("the pair does not rest together before it parks")
    start = float(time[together[-1]])
    toggle_times, _ = toggles(time, true, complement, margin)
    first = toggle_times[0]
    if first - start <= settle:
        raise MeasureError("the pair toggles before the output has had time to settle")
    times, directions = crossings(time, output, vdd / 2)
    inside = (times > start) & (times < first)
    before = (time > start - settle) & (time < start)
    parked = (time > start + settle) & (time < first)
    if not before.any() or not parked.any():
        raise MeasureError("no samples before the park or while parked")
    return {"rest": float(np.mean(output[before])), "crossings": int(np.count_nonzero(inside)),
            "last": int(directions[inside][-1]) if inside.any() else 0, "parked_max": float(np.max(output[parked]))}


def park_clean(check, vdd):
    """True when the output went low once at most and stayed under a tenth of vdd while parked."""
    return check["crossings"] <= 1 and check["last"] in (0, -1) and check["parked_max"] < 0.1 * vdd


def line_figures(time, strobe, out, outb, vdd, toggles=4):
    """Delays and pulses of one delay line driven by the dqs_delay bench's strobe.

    The strobe starts low and gives toggles edges at 4 GHz, then a high pulse, a long high and a low
    pulse. The k-th rise of out follows the k-th rise of the strobe and the k-th rise of outb its
    k-th fall. Returns the steady delays (the last toggle of each sense), each pulse's width at the
    strobe and at both outputs, and whether both outputs swing past a tenth of vdd from each rail
    within each pulse. Raises MeasureError when an output edge is missing.
    """
    time = np.asarray(time, dtype=float)
    rising, falling = edges_of(time, strobe, vdd / 2, 1), edges_of(time, strobe, vdd / 2, -1)
    half = toggles // 2
    if rising.size != half + 3 or falling.size != half + 2:
        raise MeasureError(f"the strobe rose {rising.size} and fell {falling.size} times, not {half + 3} and {half + 2}")
    edges = {("out", 1): rising, ("out", -1): falling, ("outb", 1): falling, ("outb", -1): rising}
    found = {}
    for (name, direction), reference in edges.items():
        wave = out if name == "out" else outb
        output = edges_of(time, wave, vdd / 2, direction)
        if output.size != reference.size:
            raise MeasureError(f"{name} crossed {output.size} times where the strobe gave {reference.size} edges")
        delays = output - reference
        if np.any(delays <= 0):
            raise MeasureError(f"an edge of {name} comes before its strobe edge")
        found[(name, direction)] = output
    high = slice(half, half + 1)
    figures = {"rise": float(found[("out", 1)][half - 1] - rising[half - 1]),
               "fall": float(found[("outb", 1)][half - 1] - falling[half - 1]),
               "high_in": float(falling[half] - rising[half]),
               "high_out": float(found[("out", -1)][half] - found[("out", 1)][half]),
               "high_outb": float(found[("outb", 1)][half] - found[("outb", -1)][half]),
               "low_in": float(rising[half + 2] - falling[half + 1]),
               "low_out": float(found[("out", 1)][half + 2] - found[("out", -1)][half + 1]),
               "low_outb": float(found[("outb", -1)][half + 2] - found[("outb", 1)][half + 1])}

    def extreme(wave, start, stop, pick):
        window = (time >= start) & (time <= stop)
        return pick(np.asarray(wave, dtype=float)[window]) if window.any() else np.nan

    swings = [extreme(out, found[("out", 1)][high][0], found[("out", -1)][high][0], np.max) > 0.9 * vdd,
              extreme(outb, found[("outb", -1)][high][0], found[("outb", 1)][high][0], np.min) < 0.1 * vdd,
              extreme(out, found[("out", -1)][half + 1], found[("out", 1)][half + 2], np.min) < 0.1 * vdd,
              extreme(outb, found[("outb", 1)][half + 1], found[("outb", -1)][half + 2], np.max) > 0.9 * vdd]
    figures["pulses_pass"] = int(all(swings))
    return figures


def edges_of(time, value, level, direction):
    times, directions = crossings(time, value, level)
    return times[directions == direction]


def steady(delays, skip=STEADY_FROM):
    """Mean of the delays from index skip on; there must be at least one."""
    delays = np.asarray(delays, dtype=float)
    if delays.size <= skip:
        raise MeasureError(f"{delays.size} edges, more than {skip} needed")
    return float(np.mean(delays[skip:]))


def worst(values):
    """The value of the largest magnitude, keeping its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or one that is not finite")
    return float(values[np.argmax(np.abs(values))])


def termination_code(low, high, half, target=TARGET_OHM, codes=CODES):
    """Pull-up code in half steps whose conductance lies nearest 1/target.

    low, high and half are the conductances at code 0, at code codes - 1 and at code 0 with the
    half-step leg alone. Every leg unit carries the same current, so the conductance is linear in
    code. Returns the code (6-bit code times 2, plus 1 for the half-step leg) and its impedance.
    """
    unit = (high - low) / (codes - 1)
    if not (low > 0 and unit > 0 and half > low):
        raise MeasureError("the pull-up conductances do not grow with code")
    candidates = range(2 * codes)
    conductance = {code: low + unit * (code >> 1) + (half - low) * (code & 1) for code in candidates}
    best = min(candidates, key=lambda code: abs(1 / conductance[code] - target))
    return best, 1 / conductance[best]


def amplifier_devices(text):
    """Names of the receiver's devices ahead of its output inverter, in the order of the text."""
    import re
    return [name for name in re.findall(r"(?m)^(x\w+) \w+ \w+ \w+ \w+ [np]fet nfin=\d+", text)
            if not name.startswith("xout")]


def seeded_receiver(seed, text=None, every_device=False):
    """The receiver's text with threshold shifts drawn from seed.

    The shifts go on the input pair, or with every_device on every device ahead of the output
    inverter, drawn in the order of the text. Returns the text and the shifts in volts by device;
    seed 0 leaves every device matched.
    """
    import re
    text = text if text is not None else (ROOT / "circuits" / "dqs_receiver.sp").read_text()
    shifts = {}
    generator = np.random.default_rng(seed)
    names = amplifier_devices(text) if every_device else ("xint", "xinc")
    if every_device and not {"xint", "xinc"} <= set(names):
        raise MeasureError("no input pair among the receiver's devices")
    for name in names:
        pattern = re.compile(rf"(?m)^({name}\s.*?\bnfin=(\d+))")
        found = pattern.search(text)
        if not found:
            raise MeasureError(f"no device {name} in the receiver")
        shifts[name] = float(generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(found[2])))) if seed else 0.0
        text = pattern.sub(lambda match: f"{match[1]} dvt={shifts[name]:.6e}", text, count=1)
    text = text.replace(".include devices.sp", f'.include "{ROOT / "circuits" / "devices.sp"}"')
    return text, shifts


def code_lines(prefix, nodes, code, high="codehigh"):
    """Static code inputs behind 100 ohm from a shared high level, as a register would drive them."""
    return [f"r{prefix}{index} {high if code >> index & 1 else 0} {node} 100" for index, node in enumerate(nodes)]


def clock_loads(name, clock, vdd="vdd"):
    """A slicer on the clock and the capture ring's input inverter (3+3 fins)."""
    return [f"xslicer{name} {clock} slicep slicen slice{name}p slice{name}n {vdd} 0 slicer",
            f"xringn{name} ring{name} {clock} 0 0 nfet nfin=3", f"xringp{name} ring{name} {clock} {vdd} {vdd} pfet nfin=3",
            f"cring{name} ring{name} 0 0.15f"]


def bench_supplies(vdd):
    data_high, data_low = SLICER_DATA
    # 100 Mohm from every node to ground, a few nA at most. Without it runs at ff stopped with a time
    # step too small: the delay line's varactors leave internal nodes with no conductance while
    # their channel is off, and at 1 Tohm the matrix stayed near singular.
    return [".option rshunt=1e8", "vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", f"vhigh codehigh 0 {vdd}",
            f"vslicep slicep 0 {data_high}", f"vslicen slicen 0 {data_low}"]


def dram_pair(vdd, toggles_count=TOGGLES):
    """Both DRAM pins, off until DRAM_ON, then parked, then toggling from FIRST_TOGGLE."""
    bits = [1, 0] * (toggles_count // 2)
    true = bench_common.bits_pwl(bits + [0], FIRST_TOGGLE, UI, DRAM_EDGE, 0, vdd, before=0)
    complement = bench_common.bits_pwl([1 - bit for bit in bits] + [1], FIRST_TOGGLE, UI, DRAM_EDGE, 0, vdd, before=1)
    drive = [(0, 0), (DRAM_ON - 10e-12, 0), (DRAM_ON + 10e-12, vdd)]
    return [f"vdramt datat 0 {bench_common.pwl(true)}", f"vdramc datac 0 {bench_common.pwl(complement)}",
            f"vdramdrv dramdrv 0 {bench_common.pwl(drive)}", "vdramodt dramodt 0 0",
            "xdramt fart dramodt dramdrv datat vddq 0 dram_pin", "xdramc farc dramodt dramdrv datac vddq 0 dram_pin",
            "xchannelt padt fart 0 channel_dqs", "xchannelc padc farc 0 channel_dqs",
            "cpadt padt 0 200f", "cpadc padc 0 200f"]


def termination(code):
    """The slice's two pull-up terminations at a code in half steps."""
    pull_up = [f"pu{index}" for index in range(6)] + ["puh"]
    bits = (code >> 1) | ((code & 1) << 6)
    lines = code_lines("pu", pull_up, bits)
    legs = " ".join(pull_up)
    lines += [f"rodt codehigh odt 100",
              f"xtermt 0 0 odt {legs} 0 0 0 0 0 0 0 padt vddq vdd 0 driver",
              f"xtermc 0 0 odt {legs} 0 0 0 0 0 0 0 padc vddq vdd 0 driver"]
    return lines


def shorter_step(text):
    """The deck with its largest transient step cut to RETRY_STEP."""
    shorter = text.replace(f" 0 {bench_common.MAX_STEP}\n.control", f" 0 {RETRY_STEP}\n.control")
    if shorter == text:
        raise RuntimeError("no largest step to shorten in the deck")
    return shorter


def codes_step(corner):
    """Largest step of the codes runs at a corner, as ngspice writes it."""
    return CODES_STEP.get(corner, bench_common.MAX_STEP)


def stopped_short(error):
    return "timestep too small" in str(error).lower()


def find_termination(setup):
    """The pull-up code nearest 50 ohm at vddq/2, from one operating point of three drivers."""
    legs = {"low": "0 0 0 0 0 0 0", "high": "high high high high high high 0", "half": "0 0 0 0 0 0 high"}
    lines = ["vddq vddq 0 {vdd}", "vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}", "vhigh high 0 {vdd}"]
    for name, bits in legs.items():
        lines += [f"xdrv{name} 0 0 high {bits} 0 0 0 0 0 0 0 pad{name} vddq vdd 0 driver", f"vpad{name} pad{name} half 0"]
    lines += [".control", "op"] + [f"let amps{name} = i(vpad{name})\nprint amps{name}" for name in legs] + [".endc"]
    log = setup.run("strobe_termination", "\n".join(lines))
    values = bench_common.measured(log, [f"amps{name}" for name in legs])
    conductance = {name: abs(values[f"amps{name}"]) / (setup.vdd / 2) for name in legs}
    return termination_code(conductance["low"], conductance["high"], conductance["half"])


def pads_deck(setup, code):
    """The pair through the channel into the receiver, the delay line at code 0 and the clock loads."""
    vdd = setup.vdd
    lines = bench_supplies(vdd) + dram_pair(vdd) + termination(code)
    lines += ["irx 0 in_rx 20u", "xrx padt padc in_rx rx vdd 0 dqs_receiver",
              "xline rx 0 0 0 0 0 0 even odd vdd 0 dqs_delay"] + clock_loads("even", "even") + clock_loads("odd", "odd")
    vectors = ["v(datat)", "v(datac)", "v(padt)", "v(padc)", "v(rx)", "v(even)", "v(odd)"]
    stop = FIRST_TOGGLE + (TOGGLES - 1) * UI + PADS_TAIL
    lines += [".save " + " ".join(vectors), f".tran 1p {stop:.4e} 0 {bench_common.MAX_STEP}", ".control", "run",
              *bench_common.wrdata("pads.txt", vectors), ".endc"]
    return "\n".join(lines), vectors


def pads_figures(columns, vdd):
    """Flight, receiver and code-0 clock delays from the pads run, each edge against its pad crossing."""
    time = columns["time"]
    launch_times, _ = toggles(time, columns["v(datat)"], columns["v(datac)"])
    pad_times, pad_directions = toggles(time, columns["v(padt)"], columns["v(padc)"])
    if pad_times.size != launch_times.size:
        raise MeasureError(f"{pad_times.size} crossings at the pads for {launch_times.size} at the DRAM")
    rising, falling = pad_times[pad_directions == 1], pad_times[pad_directions == -1]
    limit = 2 * UI
    skip = STEADY_FROM // 2
    figures = {"flight": steady(pad_times - launch_times)}
    receiver_rise = follow(rising, edges_of(time, columns["v(rx)"], vdd / 2, 1), limit)
    receiver_fall = follow(falling, edges_of(time, columns["v(rx)"], vdd / 2, -1), limit)
    figures.update(receiver_rise=steady(receiver_rise, skip), receiver_fall=steady(receiver_fall, skip),
                   receiver_first=float(receiver_rise[0]))
    clock_limit = PADS_TAIL - 0.2e-9
    even = follow(rising, edges_of(time, columns["v(even)"], vdd / 2, 1), clock_limit)
    odd = follow(falling, edges_of(time, columns["v(odd)"], vdd / 2, 1), clock_limit)
    figures.update(clock_rise=steady(even, skip), clock_fall=steady(odd, skip), clock_first=float(even[0]))
    middle = (np.interp(pad_times, time, columns["v(padt)"]) + np.interp(pad_times, time, columns["v(padc)"])) / 2
    figures["crossing_level"] = float(np.mean(middle[STEADY_FROM:]))
    return figures, pad_times, pad_directions


def harmonics(time, value, start, period, count=HARMONICS, points=512):
    """Mean, cosine and sine terms of value over one period from start, and the worst misfit."""
    grid = start + period * np.arange(points) / points
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / points
    if count >= spectrum.size:
        raise MeasureError("more harmonics than the samples hold")
    terms = [float(spectrum[0].real)] + [(2 * float(spectrum[k].real), -2 * float(spectrum[k].imag)) for k in range(1, count + 1)]
    misfit = float(np.max(np.abs(periodic(terms, grid - start, period) - samples)))
    return terms, misfit


def periodic(terms, time, period):
    """The waveform that harmonics() describes, at the given times from the start of its period."""
    time = np.asarray(time, dtype=float)
    value = np.full(time.shape, terms[0])
    for k, (cosine, sine) in enumerate(terms[1:], start=1):
        value = value + cosine * np.cos(2 * np.pi * k * time / period) + sine * np.sin(2 * np.pi * k * time / period)
    return value


def periodic_source(name, node, terms, period, shift):
    """A behavioural source for the bench that gives the waveform from shift into its period at time 0."""
    omega = 2 * np.pi / period
    parts = [f"{terms[0]:.6g}"]
    for k, (cosine, sine) in enumerate(terms[1:], start=1):
        argument = f"{k * omega:.9e}*(time+{shift:.6e})"
        parts.append(f"{cosine:+.6g}*cos({argument}) {sine:+.6g}*sin({argument})")
    return f"b{name} {node} 0 v=" + " ".join(parts)


def steady_period(columns, pad_times, pad_directions):
    """Harmonics of both pads over the last whole period of the toggling, and when DQS_t peaks in it."""
    time = columns["time"]
    rising = pad_times[pad_directions == 1]
    if rising.size < 2:
        raise MeasureError("the pads rose fewer than twice")
    start, period = float(rising[-2]), 2 * UI
    true, misfit_true = harmonics(time, columns["v(padt)"], start, period)
    complement, misfit_complement = harmonics(time, columns["v(padc)"], start, period)
    misfit = max(misfit_true, misfit_complement)
    if misfit > FIT_LIMIT:
        raise MeasureError(f"the pads' steady period is fitted within {misfit * 1e3:.1f} mV only")
    grid = np.linspace(0, period, 256, endpoint=False)
    peak = float(grid[np.argmax(periodic(true, grid, period) - periodic(complement, grid, period))])
    return true, complement, peak, misfit


def codes_deck(setup, true, complement, peak, stop, codes, step=bench_common.MAX_STEP):
    """Every code's own receiver, delay line and clock loads, on the pads' steady period from DQS_t's peak."""
    lines = bench_supplies(setup.vdd)
    lines += [periodic_source("padt", "padt", true, 2 * UI, peak), periodic_source("padc", "padc", complement, 2 * UI, peak)]
    vectors = ["v(padt)", "v(padc)"]
    for code in codes:
        bits = [f"c{code}_{index}" for index in range(6)]
        lines += [f"irx{code} 0 in_rx{code} 20u", f"xrx{code} padt padc in_rx{code} rx{code} vdd 0 dqs_receiver",
                  f"xline{code} rx{code} {' '.join(bits)} even{code} odd{code} vdd 0 dqs_delay"]
        lines += code_lines(f"c{code}_", bits, code)
        lines += clock_loads(f"even{code}", f"even{code}") + clock_loads(f"odd{code}", f"odd{code}")
        vectors += [f"v(rx{code})", f"v(even{code})", f"v(odd{code})"]
    lines += [".save " + " ".join(vectors), f".tran 1p {stop:.4e} 0 {step}", ".control", "run",
              *bench_common.wrdata("codes.txt", vectors), ".endc"]
    return "\n".join(lines), vectors


def codes_figures(columns, vdd, codes, limit):
    """Pads and receiver output to each slicer clock, for every code, on the steady edges."""
    time = columns["time"]
    pad_times, pad_directions = pair_crossings(time, columns["v(padt)"], columns["v(padc)"])
    rising, falling = pad_times[pad_directions == 1], pad_times[pad_directions == -1]
    count = REPLAY_STEADY + 1
    if rising.size < count or falling.size < count:
        raise MeasureError(f"the replayed pads crossed {rising.size} and {falling.size} times, {count} needed")
    table = {}
    for code in codes:
        # The run starts with DQS_t high and every node settled, so the k-th rise of the receiver and
        # of the even clock follows the k-th rising crossing, and likewise for the falls and the odd clock.
        delays = {}
        for name, node, direction, reference in (("receiver_rise", "rx", 1, rising), ("receiver_fall", "rx", -1, falling),
                                                 ("even", "even", 1, rising), ("odd", "odd", 1, falling)):
            edges = edges_of(time, columns[f"v({node}{code})"], vdd / 2, direction)
            if edges.size < count:
                raise MeasureError(f"code {code}: {node} crossed {edges.size} times in that direction, {count} needed")
            delays[name] = edges[:count] - reference[:count]
            if np.any(delays[name] <= 0) or np.any(delays[name] > limit):
                raise MeasureError(f"code {code}: an edge of {node} lies outside its crossing's window")
        index = REPLAY_STEADY
        table[code] = {"pad_rise": float(delays["even"][index]), "pad_fall": float(delays["odd"][index]),
                       "line_rise": float(delays["even"][index] - delays["receiver_rise"][index]),
                       "line_fall": float(delays["odd"][index] - delays["receiver_fall"][index])}
    return table


def offset_deck(common, vdd):
    """The receiver's threshold at the strobe's crossing level, DQS_t swept up and down about DQS_c."""
    low, high = common - 0.03, common + 0.03
    return "\n".join([
        "vdd vdd 0 {vdd}", f"vc padc 0 {common:.5f}", f"vt padt 0 {common:.5f}", "irx 0 in_rx 20u",
        "xrx padt padc in_rx rx vdd 0 dqs_receiver", "xloadn load rx 0 0 nfet nfin=4", "xloadp load rx vdd vdd pfet nfin=6",
        ".control", f"dc vt {low:.5f} {high:.5f} 0.1m", f"meas dc up find v(padt) when v(rx)={vdd / 2:.5f}",
        f"dc vt {high:.5f} {low:.5f} -0.1m", f"meas dc down find v(padt) when v(rx)={vdd / 2:.5f}",
        "print up down", ".endc"])


def measure(setup, codes=range(CODES), termination_half_steps=None):
    """The strobe path's figures at setup's corner, in seconds unless the name says otherwise.

    Returns the flight from the DRAM's launch to the pads' crossing, the receiver's delay and duty
    error with the pair through the channel, its offset, and for each code in codes the delay from
    the pads' crossing to the even slicer's clock (strobe rising) and to the odd slicer's clock
    (strobe falling), and from the receiver's output to each clock. The model's fields (dqs_*, in
    ps) are filled when codes holds all 64.
    """
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] >= CODES:
        raise ValueError(f"codes must lie in 0 to {CODES - 1}")
    vdd = setup.vdd
    if termination_half_steps is None:
        termination_half_steps, impedance = find_termination(setup)
    else:
        impedance = float("nan")

    text, vectors = pads_deck(setup, termination_half_steps)
    reruns = 0
    # CPU of the runs done again at the shorter step
    redone = 0.0
    try:
        setup.run("strobe_pads", text, direct_op=True)
    except RuntimeError as error:
        if not stopped_short(error):
            raise
        reruns += 1
        redone += getattr(error, "cpu_s", 0.0)
        setup.run("strobe_pads", shorter_step(text), direct_op=True)
    pads = bench_common.read_columns(setup.folder / "strobe_pads" / "pads.txt", vectors)
    figures, pad_times, pad_directions = pads_figures(pads, vdd)

    true, complement, peak, misfit = steady_period(pads, pad_times, pad_directions)
    # the second crossing of each direction is measured, and its clocks must have risen by the stop
    limit = 1.8 * figures["clock_rise"]
    stop = (REPLAY_STEADY + 1) * 2 * UI + limit
    groups = [codes[first:first + GROUP] for first in range(0, len(codes), GROUP)]
    step = codes_step(setup.corner)
    decks = [codes_deck(setup, true, complement, peak, stop, group, step) for group in groups]
    try:
        for index, (text, _) in enumerate(decks):
            setup.run(f"strobe_codes{index}", text)
    except RuntimeError as error:
        if not stopped_short(error) or step == RETRY_STEP:
            raise
        reruns += len(decks)
        redone += getattr(error, "cpu_s", 0.0) + sum(getattr(setup, "cpu", {}).get(f"strobe_codes{done}", 0.0)
                                                     for done in range(index))
        for index, (text, _) in enumerate(decks):
            setup.run(f"strobe_codes{index}", shorter_step(text))
    table = {}
    for index, (group, (_, vectors)) in enumerate(zip(groups, decks)):
        replayed = bench_common.read_columns(setup.folder / f"strobe_codes{index}" / "codes.txt", vectors)
        table.update(codes_figures(replayed, vdd, group, limit))

    log = setup.run("strobe_offset", offset_deck(figures["crossing_level"], vdd))
    trips = bench_common.measured(log, ["up", "down"])
    offset = (trips["up"] + trips["down"]) / 2 - figures["crossing_level"]
    hysteresis = trips["up"] - trips["down"]

    cpu = getattr(setup, "cpu", {})
    found = {"corner": setup.corner, "termination_half_steps": termination_half_steps, "termination_ohm": impedance,
             "flight": figures["flight"], "crossing_level": figures["crossing_level"],
             "receiver_rise": figures["receiver_rise"], "receiver_fall": figures["receiver_fall"],
             "receiver_delay": (figures["receiver_rise"] + figures["receiver_fall"]) / 2,
             "receiver_dcd": figures["receiver_rise"] - figures["receiver_fall"],
             "receiver_first": figures["receiver_first"], "receiver_offset": offset, "receiver_hysteresis": hysteresis,
             "replay_misfit": misfit, "reruns": reruns, "codes_step": step, "redone_cpu_s": redone,
             "code0_clock_rise": figures["clock_rise"], "code0_clock_fall": figures["clock_fall"],
             "code0_clock_first": figures["clock_first"],
             "codes": codes, "clock_rise": [table[code]["pad_rise"] for code in codes],
             "clock_fall": [table[code]["pad_fall"] for code in codes],
             "line_rise": [table[code]["line_rise"] for code in codes],
             "line_fall": [table[code]["line_fall"] for code in codes],
             "cpu_s": sum(seconds for name, seconds in cpu.items() if name.startswith("strobe_")) + redone}
    found.update(dqs_flight_ps=found["flight"] * 1e12, dqs_receiver_delay_ps=found["receiver_delay"] * 1e12,
                 dqs_receiver_duty_error_ps=found["receiver_dcd"] * 1e12, dqs_receiver_offset_mv=offset * 1e3)
    if codes == list(range(CODES)):
        found.update(dqs_delay_rise_ps=[value * 1e12 for value in found["line_rise"]],
                     dqs_delay_fall_ps=[value * 1e12 for value in found["line_fall"]])
    return found


def table_figures(codes, rise, fall):
    """Range, largest and smallest step, and the duty error's extremes of a delay table."""
    codes = list(codes)
    if len(codes) < 2 or codes != sorted(codes):
        raise MeasureError("the table needs two codes or more, in order")
    figures = {}
    for name, delays in (("rise", np.asarray(rise)), ("fall", np.asarray(fall))):
        steps = np.diff(delays) / np.diff(codes)
        figures[f"{name}_range"] = float(delays[-1] - delays[0])
        figures[f"{name}_step_max"] = float(steps.max())
        figures[f"{name}_step_min"] = float(steps.min())
    duty = np.asarray(rise) - np.asarray(fall)
    figures["dcd_worst"] = worst(duty)
    return figures


def parse_codes(text):
    codes = set()
    for part in text.split(","):
        first, _, last = part.partition("-")
        codes.update(range(int(first), int(last or first) + 1))
    return sorted(codes)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder (default run/strobe_path/CORNER)")
    parser.add_argument("--codes", default=f"0-{CODES - 1}", help="delay codes, as 0-63 or 0,31,32,63")
    arguments = parser.parse_args()
    folder = arguments.dir or ROOT / "run" / "strobe_path" / arguments.corner
    setup = bench_common.Setup(arguments.corner, folder, blocks=BLOCKS)
    try:
        found = measure(setup, parse_codes(arguments.codes))
    except (RuntimeError, MeasureError) as error:
        sys.exit(f"strobe_path: {error}")
    print(f"termination_half_steps = {found['termination_half_steps']}")
    print(f"termination_ohm = {found['termination_ohm']:.2f}")
    for name in ("flight", "receiver_rise", "receiver_fall", "receiver_delay", "receiver_dcd", "receiver_first",
                 "code0_clock_rise", "code0_clock_fall", "code0_clock_first"):
        print(f"{name}_ps = {found[name] * 1e12:.2f}")
    print(f"crossing_level_v = {found['crossing_level']:.4f}")
    print(f"receiver_offset_mv = {found['receiver_offset'] * 1e3:.3f}")
    print(f"receiver_hysteresis_mv = {found['receiver_hysteresis'] * 1e3:.3f}")
    print(f"replay_misfit_mv = {found['replay_misfit'] * 1e3:.3f}")
    print(f"reruns = {found['reruns']}")
    print(f"codes_step_ps = {float(found['codes_step'].rstrip('p')):g}")
    for index, code in enumerate(found["codes"]):
        print(f"clock_rise_ps_{code} = {found['clock_rise'][index] * 1e12:.2f}")
        print(f"clock_fall_ps_{code} = {found['clock_fall'][index] * 1e12:.2f}")
        print(f"line_rise_ps_{code} = {found['line_rise'][index] * 1e12:.2f}")
        print(f"line_fall_ps_{code} = {found['line_fall'][index] * 1e12:.2f}")
    if len(found["codes"]) > 1:
        summary = table_figures(found["codes"], found["clock_rise"], found["clock_fall"])
        for name, value in summary.items():
            print(f"clock_{name}_ps = {value * 1e12:.2f}")
    for name, seconds in getattr(setup, "cpu", {}).items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"strobe_redone_cpu_s = {found['redone_cpu_s']:.1f}")
    print(f"strobe_path_cpu_s = {found['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
