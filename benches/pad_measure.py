"""Driver and ZQ replica measurements at one corner, for the pad bench and the link model.

Codes are in half steps throughout: value = 2 x (6-bit code) + half-step bit, 0 to 127.
"""

import numpy as np

import bench_common
import measure

BITS = 6
CODES = 2 ** (BITS + 1)
# per half step, the conductance each code input adds: half-step leg first, then bits 0 to 5
WEIGHTS = [1] + [2 ** (bit + 1) for bit in range(BITS)]
# codes measured outright to check the sum of the one-hot runs
CHECK_CODES = (127, 85, 42)
# largest disagreement allowed between a code measured outright and the sum of its legs
CHECK_TOLERANCE = 2e-3


class PadError(measure.MeasureError):
    """A run's results can't give the figure asked for."""


def split(value):
    """The 6-bit code and the half-step bit of a code in half steps."""
    value = int(value)
    if not 0 <= value < CODES:
        raise PadError(f"code {value} is outside 0 to {CODES - 1} half steps")
    return value >> 1, value & 1


def bus(value, high="hi", low="0"):
    """Node names for bits 0 to 5 and the half-step bit of a code in half steps."""
    code, half = split(value)
    return [high if code >> bit & 1 else low for bit in range(BITS)] + [high if half else low]


def one_hot_codes():
    """Code 0, then one code for each input alone: the half-step bit, then bits 0 to 5."""
    return [0] + [1] + [2 ** (bit + 1) for bit in range(BITS)]


def sum_of_legs(values):
    """Any code's value from code 0 and the one-hot codes, when each input adds its own share.

    values holds code 0's figure first, then the half-step bit's and bits 0 to 5's, as
    one_hot_codes orders them. Returns the 128 codes' figures.
    """
    values = np.asarray(values, dtype=float)
    if values.shape[0] != len(WEIGHTS) + 1 or not np.all(np.isfinite(values)):
        raise PadError(f"{len(WEIGHTS) + 1} finite one-hot figures are needed, got {values.shape}")
    base, shares = values[0], values[1:] - values[0]
    table = []
    for value in range(CODES):
        on = [value & 1] + [value >> (bit + 1) & 1 for bit in range(BITS)]
        table.append(base + sum(share * flag for share, flag in zip(shares, on)))
    return np.array(table)


def impedance_from_currents(vddq, currents):
    """Impedance at vddq/2 from the pad current, which must flow the right way and not vanish."""
    currents = np.asarray(currents, dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise PadError("a leg current is missing, zero or of the wrong sign")
    return 0.5 * vddq / currents


def driver_impedance(setup, codes=()):
    """Pull-up and pull-down impedance at vddq/2 against code in half steps.

    Every leg works alone between its rail and the pad, which a source holds at vddq/2, so a code's
    pad current is code 0's plus the share of each input that is set. One operating point runs
    every one-hot code on both sides, together with a few codes outright that check the sum. codes
    are (pull-up, pull-down) pairs to run outright as well; their impedances come back in
    "outright" in the same order.
    """
    pairs = [(int(pu), int(pd)) for pu, pd in codes]
    for code in [code for pair in pairs for code in pair]:
        split(code)
    runs = one_hot_codes() + list(CHECK_CODES)
    up = runs + [pu for pu, _ in pairs]
    down = runs + [pd for _, pd in pairs]
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}"]
    for index, (pu, pd) in enumerate(zip(up, down)):
        lines += [f"xup{index} hi hi 0 {' '.join(bus(pu))} 0 0 0 0 0 0 0 padup{index} vddq vdd 0 driver",
                  f"vup{index} padup{index} 0 {{vdd/2}}",
                  f"xdown{index} 0 hi 0 0 0 0 0 0 0 0 {' '.join(bus(pd))} paddown{index} vddq vdd 0 driver",
                  f"vdown{index} paddown{index} 0 {{vdd/2}}"]
    lines += [".control", "op"]
    for index in range(len(up)):
        lines += [f"let iup{index} = i(vup{index})", f"let idown{index} = -i(vdown{index})",
                  f"print iup{index} idown{index}"]
    lines += [".endc"]
    log = setup.run("driver_impedance", "\n".join(lines))
    values = bench_common.measured(log, [f"{side}{index}" for index in range(len(up)) for side in ("iup", "idown")])
    result = {"outright": [[0.0, 0.0] for _ in pairs]}
    for column, (side, key, sequence) in enumerate((("iup", "pu_ohm", up), ("idown", "pd_ohm", down))):
        currents = np.array([values[f"{side}{index}"] for index in range(len(up))])
        table = sum_of_legs(currents[:len(WEIGHTS) + 1])
        for index in range(len(WEIGHTS) + 1, len(up)):
            value = sequence[index]
            if abs(table[value] / currents[index] - 1) > CHECK_TOLERANCE:
                raise PadError(f"{key} at code {value}: the legs sum to {table[value]:.6g} A, "
                               f"the code draws {currents[index]:.6g} A")
        result[key] = impedance_from_currents(setup.vdd, table)
        outright = impedance_from_currents(setup.vdd, currents[len(runs):])
        for index, ohm in enumerate(outright):
            result["outright"][index][column] = float(ohm)
    return result


def termination_lines(pu, pd, pad, vdd):
    """A driver in termination mode at the codes given, its pad held at vddq/2 with an ac source."""
    return [f"xterm 0 0 hi {' '.join(bus(pu))} {' '.join(bus(pd))} {pad} vddq vdd 0 driver",
            f"vpad {pad} 0 dc {vdd / 2:.6g} ac 1"]


def return_loss(setup, pu, pd, pad_esd=200e-15, reference=50.0, stop=4e9, points=80):
    """Worst return loss at the pad up to stop with termination on, in dB as a positive number.

    The pad sees the driver's termination at codes pu and pd (half steps) beside pad_esd of pad and
    ESD, against a reference line. Also gives the IP's own capacitance at stop and the termination's
    small-signal resistance at the lowest frequency.
    """
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}"]
    lines += termination_lines(pu, pd, "pad", setup.vdd)
    lines += [".control", f"ac lin {points} {stop / points:.6g} {stop:.6g}",
              "let yip = -i(vpad)/v(pad)",
              "let w = 2*pi*frequency",
              f"let ytotal = yip + j(w*{pad_esd:.6g})",
              f"let gamma = (1 - {reference}*ytotal)/(1 + {reference}*ytotal)",
              "let loss = -db(gamma)",
              "let last = length(frequency) - 1",
              "let return_loss_db = vecmin(loss)",
              "let r_term = 1/real(yip[0])",
              "let c_ip_ff = real(1e15*imag(yip[last])/w[last])",
              "print return_loss_db r_term c_ip_ff", ".endc"]
    log = setup.run("return_loss", "\n".join(lines))
    values = bench_common.measured(log, ["return_loss_db", "r_term", "c_ip_ff"])
    if not values["return_loss_db"] > 0 or not values["r_term"] > 0:
        raise PadError(f"return loss run gave {values}")
    return values


EDGE_LEAD = 300e-12
UI = 125e-12
EDGE_BIT_COUNT = 32


def edge_bits():
    return [int(bit) for bit in measure.prbs6(EDGE_BIT_COUNT)]


def edge_lines(pu, pd, vdd):
    """A driver at codes pu and pd sending PRBS6 through the DQ channel into the DRAM's termination."""
    points = bench_common.bits_pwl(edge_bits(), EDGE_LEAD, UI, 15e-12, 0.0, vdd, before=0)
    return ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vterm vterm 0 {vdd}",
            f"vsrc src 0 {bench_common.pwl(points)}",
            # two inverters stand in for the serializer's last stages
            "xsrc1n mid src 0 0 nfet nfin=2", "xsrc1p mid src vdd vdd pfet nfin=2",
            "xsrc2n din mid 0 0 nfet nfin=4", "xsrc2p din mid vdd vdd pfet nfin=4",
            f"xdrv din hi 0 {' '.join(bus(pu))} {' '.join(bus(pd))} pad vddq vdd 0 driver",
            "cpad pad 0 200f",
            "xch agg1 pad agg2 far1 far far2 0 channel_dq",
            "ragg1 agg1 vterm 50", "ragg2 agg2 vterm 50", "rfar1 far1 vterm 48", "rfar2 far2 vterm 48",
            "xdram far hi 0 0 vterm 0 dram_pin"]


def edge_levels(time, pad, delay):
    """The pad's high and low levels: medians of the pad at every bit's middle, the bits delay late."""
    bits = np.array(edge_bits())
    middles = EDGE_LEAD + delay + (np.arange(bits.size) + 0.5) * UI
    if middles[-1] > time[-1]:
        raise PadError("the pad waveform does not reach the end of the pattern")
    values = measure.sample(time, pad, middles)
    return float(np.median(values[bits == 1])), float(np.median(values[bits == 0]))


def pad_edges(setup, pu, pd):
    """The pad's 20 to 80% rise and fall times into the DRAM's termination through the channel, and
    the delay from the driver input crossing vdd/2 to the pad crossing its mid level."""
    stop = EDGE_LEAD + (EDGE_BIT_COUNT + 1) * UI
    lines = edge_lines(pu, pd, setup.vdd)
    name = "pad_edges"
    vectors = ["v(pad)", "v(din)"]
    lines += [".control", "save " + " ".join(vectors), f"tran 1p {stop + 0.4e-15:.6e} 0 2p"]
    lines += bench_common.wrdata(f"{name}.txt", vectors) + [".endc"]
    setup.run(name, "\n".join(lines))
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", vectors)
    return edge_figures(columns["time"], columns["v(pad)"], columns["v(din)"], setup.vdd)


def edge_figures(time, pad, din, vdd):
    """Rise, fall and delay of pad_edges' pattern from its waveforms at the pad and the driver input."""
    # the first bit's crossing at the pad, against its launch, places the bit middles
    rough = 0.5 * (pad.max() + pad.min())
    times, _ = measure.crossings(time, pad, rough)
    if not times.size:
        raise PadError("the pad never switched")
    high, low = edge_levels(time, pad, times[0] - EDGE_LEAD)
    if not high > low:
        raise PadError("the pad sits lower on the pattern's ones than on its zeros")
    rise, fall = measure.edge_times(time, pad, high, low)
    pad_times, pad_directions = measure.crossings(time, pad, 0.5 * (high + low))
    din_times, din_directions = measure.crossings(time, din, 0.5 * vdd)
    expected = np.count_nonzero(np.diff([0] + edge_bits()))
    if pad_times.size != expected or din_times.size != expected or np.any(pad_directions != din_directions):
        raise PadError(f"{expected} edges sent, {din_times.size} at the driver input and {pad_times.size} at the pad")
    delays = pad_times - din_times
    if np.any(delays <= 0) or np.any(delays > UI):
        raise PadError("a pad edge does not follow its driver input edge within a UI")
    return {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "delay_ps": float(np.mean(delays)) * 1e12,
            "high_v": high, "low_v": low}


def replica_bus(pu, pd):
    return " ".join(bus(pu) + bus(pd))


def crossing(volts, values):
    """The voltage at which values, rising or falling along volts, first pass through zero."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    sign = np.sign(values)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if not index.size:
        raise PadError("no balance within the swept range")
    k = index[0]
    return float(volts[k] - values[k] * (volts[k + 1] - volts[k]) / (values[k + 1] - values[k]))


def replica_checks():
    """Codes run outright with the resistor on the zq pin: (step, swap, pull-up code, pull-down code)."""
    return [(0, 0, 85, 0), (0, 1, 42, 0), (1, 0, 85, 42), (1, 1, 42, 85)]


def replica_table(setup, resistor=240.0, sweep_step=2e-3):
    """The comparator's replica node against code in half steps, with the resistor on the zq pin.

    pu_step_v[pu] is the zq pin with the pull-up replica at pu against the resistor to vss, and
    pd_step_v[pu][pd] the middle of the pair with its pull-up at pu and its pull-down at pd. Each
    leg works alone between its rail and a node, so the replica's current against the node's voltage
    is the sum of the one-hot codes' shares, from one swept run; the balance with the resistor (or
    between the pair's two halves) then gives the node. A few codes run outright through the mux
    check the sum.
    """
    vdd = setup.vdd
    one_hot = one_hot_codes()
    cases = [(0, 0)] + [(code, 0) for code in one_hot[1:]] + [(0, code) for code in one_hot[1:]]
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}", "vhi hi 0 {vdd}", "vhalf vhalf 0 {vdd/2}",
             "vnode node 0 {vdd/2}"]
    for index, (pu, pd) in enumerate(cases):
        lines += [f"xrep{index} {replica_bus(pu, pd)} hi 0 0 vhalf zq{index} mid{index} inp{index} inn{index} "
                  "vddq vdd 0 zq_replica",
                  f"vzq{index} zq{index} node 0", f"vmid{index} mid{index} node 0"]
    for index, (step, swap, pu, pd) in enumerate(replica_checks()):
        high = lambda flag: "hi" if flag else "0"
        lines += [f"xcheck{index} {replica_bus(pu, pd)} hi {high(step)} {high(swap)} vhalf zqc{index} midc{index} "
                  f"inpc{index} innc{index} vddq vdd 0 zq_replica",
                  f"rzq{index} zqc{index} 0 {resistor}"]
    start, stop = 0.1 * vdd, 0.9 * vdd
    name = "replica_table"
    vectors = [f"i(vzq{index})" for index in range(len(cases))] + [f"i(vmid{index})" for index in range(len(cases))]
    lines += [".control", "op"]
    for index in range(len(replica_checks())):
        lines += [f"let checkp{index} = v(inpc{index})", f"let checkn{index} = v(innc{index})",
                  f"print checkp{index} checkn{index}"]
    lines += [f"dc vnode {start:.6g} {stop:.6g} {sweep_step:.6g}"]
    lines += bench_common.wrdata(f"{name}.txt", vectors) + [".endc"]
    log = setup.run(name, "\n".join(lines))
    checks = bench_common.measured(log, [f"check{side}{index}" for index in range(len(replica_checks()))
                                         for side in ("p", "n")])
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", vectors)
    volts = columns["time"]
    # current out of each replica into its node, which ngspice gives as the current into the ammeter
    zq = np.array([columns[f"i(vzq{index})"] for index in range(len(cases))])
    mid = np.array([columns[f"i(vmid{index})"] for index in range(len(cases))])
    return build_replica_table(volts, zq, mid, resistor, vdd, checks)


def replica_currents(zq, mid):
    """Every code's current into the zq pin (by pull-up code) and into the middle (by both codes).

    zq and mid hold the one-hot runs' currents against the swept voltage, in the order code 0,
    the pull-up's one-hot codes, the pull-down's one-hot codes.
    """
    count = len(WEIGHTS)
    zq = np.asarray(zq, dtype=float)
    mid = np.asarray(mid, dtype=float)
    if zq.shape[0] != 2 * count + 1 or mid.shape != zq.shape or not np.all(np.isfinite(zq)) \
            or not np.all(np.isfinite(mid)):
        raise PadError(f"{2 * count + 1} finite one-hot sweeps are needed for each node")
    zq_table = sum_of_legs(zq[:count + 1])
    pu_share = sum_of_legs(mid[:count + 1]) - mid[0]
    pd_share = sum_of_legs(np.concatenate([mid[:1], mid[count + 1:]])) - mid[0]
    return zq_table, mid[0], pu_share, pd_share


def build_replica_table(volts, zq, mid, resistor, vddq, checks=None, tolerance=0.5e-3):
    zq_table, mid_base, pu_share, pd_share = replica_currents(zq, mid)
    pu_step = np.array([crossing(volts, zq_table[pu] - volts / resistor) for pu in range(CODES)])
    pd_step = np.array([[crossing(volts, mid_base + pu_share[pu] + pd_share[pd]) for pd in range(CODES)]
                        for pu in range(CODES)])
    table = {"vddq_v": float(vddq), "resistor_ohm": float(resistor), "pu_step_v": pu_step, "pd_step_v": pd_step}
    for index, (step, swap, pu, pd) in enumerate(replica_checks() if checks is not None else []):
        node = pd_step[pu][pd] if step else pu_step[pu]
        positive, negative = (vddq / 2, node) if swap else (node, vddq / 2)
        for label, found, expected in (("positive", checks[f"checkp{index}"], positive),
                                       ("negative", checks[f"checkn{index}"], negative)):
            if abs(found - expected) > tolerance:
                raise PadError(f"step {step} swap {swap} codes {pu}/{pd}: the comparator's {label} input "
                               f"is {found:.5f} V, the legs give {expected:.5f} V")
    return table


def balance(values, level):
    """The fractional code at which a table of node voltages passes level.

    The table must pass level exactly once. Steps that run the wrong way elsewhere are allowed,
    because the search only needs the sign of the node against level.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise PadError("a node table needs two finite values or more")
    above = values > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise PadError(f"the node passes {level:.4f} V {changes.size} times over the codes "
                       f"({values.min():.4f} to {values.max():.4f} V)")
    k = changes[0]
    return float(k + (level - values[k]) / (values[k + 1] - values[k]))


def at_code(table, code):
    """A table against code in half steps, read at a fractional code."""
    table = np.asarray(table, dtype=float)
    return float(np.interp(code, np.arange(table.shape[0]), table)) if table.ndim == 1 else \
        np.array([np.interp(code, np.arange(table.shape[0]), table[:, column]) for column in range(table.shape[1])])


def replica_impedance(table, impedance):
    """The driver's impedance where each replica step balances exactly, at fractional codes.

    The pull-up step balances where the zq pin sits at vddq/2, and the pull-down step where the
    middle of the pair does with its pull-up at that code. With a perfect replica and a resistor of
    exactly 240 ohm both are 50 ohm.
    """
    half = table["vddq_v"] / 2
    pu = balance(table["pu_step_v"], half)
    pd = balance(at_code(np.asarray(table["pd_step_v"]), pu), half)
    return {"pu_code": pu, "pd_code": pd, "pu_ohm": at_code(impedance["pu_ohm"], pu),
            "pd_ohm": at_code(impedance["pd_ohm"], pd)}
