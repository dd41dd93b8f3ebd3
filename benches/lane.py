#!/usr/bin/env python3
"""The whole lane at one corner: a PRBS write burst into the DRAM and a read burst back.

Every block is its transistor schematic under signoff. The DLL locks on its own bench, the model
stage (benches/model_stage.py) measures the blocks, builds the link model, runs the logic's
bring-up on it with the model's wakes after an idle, and the lane then runs with the codes that the
logic found. The write and the read are two decks, each with the blocks it exercises and the input
loads of the rest, run at once and each started from the DLL's locked vctrl and bias nodes. The
clock gate, enabled, stands in front of the DLL line and the gearbox in both, as in the slice.
--stage model stops after the model stage. --codes skips the model stage and is for bring-up runs
by hand only. With --jobs 2 (the default) two runs go at once: the DLL's lock beside the model
stage's blocks that need none, the blocks two at a time, and the two halves.

The bench exits non-zero only when ngspice or the logic simulator fails. A measurement that finds
nothing leaves its figures out and says why on stderr, and the other figures stand.
"""

import argparse
import contextlib
import copy
import json
import os
import sys
from concurrent.futures import Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import lane_common  # noqa: E402
import measure  # noqa: E402
import model_stage  # noqa: E402
from lane_common import CODE_LIMITS, burst  # noqa: E402
from model import timeline  # noqa: E402

UI = timeline.UI
SER = timeline.SER_PERIOD
WORD = timeline.WORD_PERIOD
BURST_BITS = timeline.BURST_BITS
EDGE = 20e-12

# run time of the word_clk edge that samples the idle word before the burst; the burst's first word
# is sampled one word clock later, so the gearbox's registers and the parked strobe bytes are set by
# a clean edge before it
WRITE_IDLE_EDGE = 0.5e-9
# run time at which the DRAM parks the strobe pair; the slice's termination has charged both strobe
# lines to vddq by then, so the receiver sees the pair go from 0.70/0.70 V into the park
READ_PARK = 0.85e-9
# from the ser_clk edge that starts bit 0 to its arrival at the DRAM (0.94 ns at tt, with room for
# the slow corner)
WRITE_ARRIVAL = 1.15e-9
# rx_word is read this long after the gearbox's edge, once its flops have settled; it holds until the
# next edge, where the logic's checker takes it
RX_SETTLED = 0.3e-9

SUPPLIES = ("vdd_dll", "vdd_ser", "vdd_drv", "vddq_drv", "vddq_term", "vdd_core", "vdd_dqs", "vddq_dqs",
            "vddq_misc", "vddq_dram")
# the ladder's supply, left out of the write half, because with klu an .ic needs a node that a device loads
LADDER_SUPPLY = "vddq_misc"
ENERGY = {"dll": "vdd_dll", "serializer": "vdd_ser", "predriver": "vdd_drv", "driver": "vddq_drv",
          "termination": "vddq_term"}
LOCK_KEYS = ("vctrl_end", "bias_end", "error_end", "locked", "within_window", "lock_cycles")
AGGRESSOR_STARTS = [(1, 1, 0, 1, 0, 1), (0, 0, 1, 1, 1, 0)]
HALVES = ("write", "read")


# flops of the gearbox leaf that a half leaves out, counted on the built netlists: the read leaf's
# on word_clk, and the write leaf's on ser_clk and on word_clk, whose D pin also takes word_clk
READ_WORD_CLOCKS = 24
WRITE_SER_CLOCKS = 10
WRITE_WORD_CLOCKS = 17
LEAVES = ("gearbox_write", "gearbox_read")


def supplies(half):
    return [name for name in SUPPLIES if half == "read" or name != LADDER_SUPPLY]


def leaf_includes(setup):
    """The gearbox's two leaves and the clock gate in a design run. Under signoff the lane's own
    cells hold them."""
    if setup.signoff:
        return []
    folder = ROOT / "benches" / "behavioural" if setup.is_behavioural("gearbox") else ROOT / "build" / "gearbox"
    paths = [folder / f"{leaf}.sp" for leaf in LEAVES] + [ROOT / "circuits" / "clock_gate.sp"]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise SystemExit(f"lane: no {', '.join(missing)} (run make gearbox)")
    return [f'.include "{path}"' for path in paths]


def inverter_loads(nodes, inputs, fins, supply="vdd_core", cap=None):
    """An inverter of fins + fins from each input to its node, on supply, with cap on the node if given."""
    lines = []
    for node, source in zip(nodes, inputs):
        lines += [f"x{node}n {node} {source} 0 0 nfet nfin={fins}",
                  f"x{node}p {node} {source} {supply} {supply} pfet nfin={fins}"]
        if cap:
            lines.append(f"c{node} {node} 0 {cap}")
    return lines


def flop_loads(name, node, count, fins=2):
    """count flop inputs on node, each the kit flop's input inverter."""
    return inverter_loads([f"{name}{index}" for index in range(count)], [node] * count, fins)


def pad_loads():
    """What the read path puts on the pads in the write half.

    The strobe receiver's front is kept whole (its tail mirror from in_rx, the 64-fin pair and the
    diode loads), because the diode loads keep the pair's gate-drain coupling as in the receiver and
    in_rx needs its mirror. Each slicer's 20-fin input device has its drain and source on ground,
    which gives the gate capacitance of the latch's evaluate phase, the larger of its two phases.
    """
    return ["xpadrxbias in_rx in_rx 0 0 nfet nfin=2",
            "xpadrxtail padrx_tail in_rx 0 0 nfet nfin=6",
            "xpadrxt padrx_loadt dqst_pad padrx_tail 0 nfet nfin=64",
            "xpadrxc padrx_loadc dqsc_pad padrx_tail 0 nfet nfin=64",
            "xpadrxloadt padrx_loadt padrx_loadt vdd_core vdd_core pfet nfin=16",
            "xpadrxloadc padrx_loadc padrx_loadc vdd_core vdd_core pfet nfin=16",
            "xpadslicee 0 dq_pad 0 0 nfet nfin=20",
            "xpadsliceo 0 dq_pad 0 0 nfet nfin=20"]


def serializer_phase_loads():
    """The three serializers' phase inputs in the read half: a 3 + 3 inverter a phase each, on its
    own supply, into the splitter's 0.5 fF."""
    lines = []
    for copy, supply in (("dq", "vdd_ser"), ("dqst", "vdd_dqs"), ("dqsc", "vdd_dqs")):
        lines += inverter_loads([f"serload{copy}{index}" for index in range(8)], [f"ck{index}" for index in range(8)],
                                3, supply, "0.5f")
    return lines


def deserializer_clock_loads():
    """The deserializer's byte clock select in the write half, a 2 + 2 gate on ck0 and on ck4."""
    return inverter_loads(["desload0", "desload4"], ["ck0", "ck4"], 2, cap="0.5f")


def run_model(setup, lock=None, plots=None):
    """The model stage in a folder of its own (model/ under the lane's), with its figures and codes
    checked.

    The stage gets a copy of the setup, so that its runs neither share folders with the lane's nor
    add to the lane's CPU figures. A failed simulation raises. What the stage could not measure is
    listed under "failed", and codes is None when it gave no codes the lane can run with.
    """
    staged = copy.copy(setup)
    staged.folder = Path(setup.folder) / "model"
    staged.folder.mkdir(parents=True, exist_ok=True)
    staged.cpu = {}
    # the stage prints its own progress, which goes to stderr so that the bench's figures stay its own
    with contextlib.redirect_stdout(sys.stderr):
        try:
            result = model_stage.run(staged, lock=lock, plots=plots)
        except ValueError as error:
            result = {"codes": None, "figures": {}, "cpu_s": {}, "failed": [f"the model stage: {error}"]}
    failed = list(result.get("failed") or [])
    figures = {}
    for name, value in (result.get("figures") or {}).items():
        if lane_common.is_figure(value):
            figures[name] = value
        else:
            failed.append(f"the model's {name} = {value!r} is not a number")
    codes = result.get("codes")
    if codes is not None:
        try:
            codes = lane_common.check_codes(codes, "the model stage's codes")
        except lane_common.CodesError as error:
            failed.append(str(error))
            codes = None
    parts = {part: float(seconds) for part, seconds in (result.get("cpu_s") or {}).items()}
    return {"codes": codes, "figures": figures, "cpu_parts": parts, "cpu_total": float(sum(parts.values())),
            "failed": failed}


def eye_agreement(model_eye, lane_eye):
    """Difference of the model's write eye from the lane's, in percent of the lane's."""
    if lane_eye <= 0:
        raise measure.MeasureError(f"the lane's write eye is {lane_eye:.1f} mV, closed")
    return 100 * abs(model_eye - lane_eye) / lane_eye


def model_lines(model):
    return lane_common.model_lines(model["figures"], model["cpu_parts"], model["cpu_total"])


class Lane:
    def __init__(self, setup, codes, extra_vectors=()):
        self.setup = setup
        self.vdd = setup.vdd
        self.codes = codes
        self.bits = burst()
        self.extra = list(extra_vectors)
        self.ladder = {}
        # run time less timeline time, so that the write's first word is launched at edge 0 and the
        # read's command falls at edge 0
        self.shift = {"write": WRITE_IDLE_EDGE, "read": READ_PARK - timeline.park_time(0)}

    def time(self, half, moment):
        return moment + self.shift[half]

    def first_edge(self, half, period):
        """Run time of the first rising edge of a clock of this period."""
        return self.shift[half] - np.floor(self.shift[half] / period + 1e-6) * period

    # timing of each half, in run time

    def write_bit0(self):
        """The ser_clk edge whose ck0 edge starts bit 0 at the driver input."""
        return self.time("write", timeline.write_bit0_time(0))

    def write_stop(self):
        return self.write_bit0() + WRITE_ARRIVAL + BURST_BITS * UI

    def read_words(self):
        """The word_clk edges at which the checker takes the words that hold the burst, in run time."""
        count = -(-(self.codes["bit_offset"] + BURST_BITS) // 16)
        first = self.codes["read_latency"]
        return self.time("read", (first + np.arange(count)) * WORD)

    def read_stop(self):
        return self.read_words()[-1] - WORD + RX_SETTLED + 0.05e-9

    # deck

    def clocks(self, half, stop):
        vdd = self.vdd
        lines = []
        for name, period in (("ser", SER), ("word", WORD)):
            points = [(0.0, 0.0)]
            for edge in np.arange(self.first_edge(half, period), stop + period, period):
                points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + period / 2 - EDGE / 2, vdd),
                           (edge + period / 2 + EDGE / 2, 0.0)]
            lines += self.source(name, f"{name}_clk", points)
        return lines

    def source(self, name, node, points, resistance=100):
        """A bench source behind its resistance. Its pwl is a function of time, which sets no
        breakpoints, because each breakpoint costs the run four short steps after it."""
        target = node if resistance is None else f"{name}_src"
        if len({value for _, value in points}) == 1:
            line = f"v{name} {target} 0 {points[0][1]:.6g}"
        else:
            cleaned = []
            for moment, value in points:
                if cleaned and moment <= cleaned[-1][0]:
                    moment = cleaned[-1][0] + 1e-15
                cleaned.append((moment, value))
            # a B source's pwl carries its last slope on past its last point, so it ends flat
            cleaned.append((cleaned[-1][0] + 1e-6, cleaned[-1][1]))
            line = f"b{name} {target} 0 v=pwl(time, " + ", ".join(f"{moment:.9e}, {value:.6g}" for moment, value in cleaned) + ")"
        return [line] if resistance is None else [line, f"r{name} {name}_src {node} {resistance}"]

    def level(self, name, node, changes, start=0):
        """A register output through 100 ohm: start, then each (time, level) in turn with 20 ps edges."""
        vdd = self.vdd
        points = [(0.0, vdd * start)]
        for moment, value in changes:
            if moment <= 0:
                points = [(0.0, vdd * value)]
            elif vdd * value != points[-1][1]:
                points += [(moment - EDGE / 2, points[-1][1]), (moment + EDGE / 2, vdd * value)]
        return self.source(name, node, points)

    def blocks(self, half):
        """The blocks that the half exercises, and the input loads of the rest."""
        codes = self.codes
        vdd = self.vdd
        phases = " ".join(f"ck{index}" for index in range(9))
        ck = " ".join(f"ck{index}" for index in range(8))
        rx_byte = " ".join(f"q{index}" for index in range(8))

        def byte(prefix):
            return " ".join(f"{prefix}{index}" for index in range(8))

        lines = leaf_includes(self.setup)

        # clock gate, enabled, in front of the line and the gearbox's ser_clk flops
        lines.append("xgate ser_clk clk_en gclk vdd_dll 0 clock_gate")
        lines += bench_common.code_sources("clken", ["clk_en"], 1, vdd)

        # DLL
        lines += ["iref vdd_core iref 20u",
                  "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias",
                  f"xline gclk vctrl band in_dll {phases} vdd_dll 0 dll_line",
                  "xpd ck0 ck4 ck8 pd_rst_n up dn late vdd_dll 0 dll_pd",
                  "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp",
                  "clate late 0 1f"]
        for name in ("band", "hold", "preset"):
            lines += bench_common.code_sources(name, [name], 0, vdd)

        # drivers, terminating in the read
        pu, pd = codes["zq_pu"], codes["zq_pd"]
        legs = " ".join(f"pu{index}" for index in range(6)) + " puh " + " ".join(f"pd{index}" for index in range(6)) + " pdh"
        lines += [f"xdrvdq dout_dq oe odt {legs} dq_pad vddq_drv vdd_drv 0 driver",
                  f"xdrvdqst dout_dqst oe odt {legs} dqst_pad vddq_dqs vdd_dqs 0 driver",
                  f"xdrvdqsc dout_dqsc oe odt {legs} dqsc_pad vddq_dqs vdd_dqs 0 driver",
                  "cdqpad dq_pad 0 200f", "cdqstpad dqst_pad 0 200f", "cdqscpad dqsc_pad 0 200f"]
        lines += bench_common.code_sources("pu", [f"pu{index}" for index in range(6)] + ["puh"], (pu >> 1) | (pu & 1) << 6, vdd)
        lines += bench_common.code_sources("pd", [f"pd{index}" for index in range(6)] + ["pdh"], (pd >> 1) | (pd & 1) << 6, vdd)

        if half == "write":
            tx = " ".join(f"tx_word{index}" for index in range(16))
            lines.append(f"xgear gclk word_clk rst_n dqs_en {tx} {byte('txb')} {byte('dqstb')} {byte('dqscb')} "
                         "vdd_core 0 gearbox_write")
            lines += flop_loads("readflop", "word_clk", READ_WORD_CLOCKS)
            lines += [f"xserdq {byte('txb')} {ck} dout_dq vdd_ser 0 serializer",
                      f"xserdqst {byte('dqstb')} {ck} dout_dqst vdd_dqs 0 serializer",
                      f"xserdqsc {byte('dqscb')} {ck} dout_dqsc vdd_dqs 0 serializer"]
            lines += deserializer_clock_loads()
            lines += pad_loads()
        else:
            rx = " ".join(f"rx_word{index}" for index in range(16))
            lines.append(f"xgear word_clk rst_n {rx_byte} {rx} vdd_core 0 gearbox_read")
            lines += [f"crx{index} rx_word{index} 0 1f" for index in range(16)]
            lines += flop_loads("serflop", "gclk", WRITE_SER_CLOCKS)
            lines += flop_loads("wordflop", "word_clk", WRITE_WORD_CLOCKS)
            lines += flop_loads("seenflop", "word_clk", 1, fins=3)
            lines += serializer_phase_loads()
            # the serializers' idle outputs: DQ high from the all-ones word, the pair parked
            lines += self.level("doutdq", "dout_dq", [], start=1)
            lines += self.level("doutdqst", "dout_dqst", [])
            lines += self.level("doutdqsc", "dout_dqsc", [], start=1)

            lines += [f"xladder {' '.join(f'vc{index}' for index in range(6))} vref vhalf vddq_misc 0 vref_ladder",
                      "chalf vhalf 0 1f",
                      "xdqsrx dqst_pad dqsc_pad in_rx strobe vdd_core 0 dqs_receiver",
                      f"xdqsdelay strobe {' '.join(f'dc{index}' for index in range(6))} dqsd dqsdb vdd_core 0 dqs_delay",
                      "xse dqsd dq_pad vref se seb vdd_core 0 slicer",
                      "xso dqsdb dq_pad vref so sob vdd_core 0 slicer",
                      f"xdes se so dqsd dqsdb rd_en rd_phase ck0 ck4 {rx_byte} vdd_core 0 deserializer"]
            lines += bench_common.code_sources("vc", [f"vc{index}" for index in range(6)], codes["vref_code"], vdd)
            lines += bench_common.code_sources("dc", [f"dc{index}" for index in range(6)], codes["dqs_code"], vdd)
            lines += bench_common.code_sources("phase", ["rd_phase"], codes["rd_phase"], vdd)

        # channel and DRAM pins
        lines += ["xchdq near_a1 dq_pad near_a2 far_a1 dq_far far_a2 0 channel_dq",
                  "xchdqst dqst_pad dqst_far 0 channel_dqs",
                  "xchdqsc dqsc_pad dqsc_far 0 channel_dqs",
                  "xdramdq dq_far dram_odt dram_drv dram_dq vddq_term 0 dram_pin",
                  "xdramdqst dqst_far dram_odt dram_drv dram_dqst vddq_dram 0 dram_pin",
                  "xdramdqsc dqsc_far dram_odt dram_drv dram_dqsc vddq_dram 0 dram_pin"]
        return lines

    def aggressors(self, start, near):
        """Both neighbours: PRBS from start (one UI a bit, 35 ps edges) at the driving end, idle high at the other."""
        vdd = self.vdd
        lines = []
        for index, seed in enumerate(AGGRESSOR_STARTS, start=1):
            pattern = measure.prbs6(BURST_BITS + 16, start=seed)
            moving = bench_common.bits_pwl(pattern, start - 8 * UI, UI, 35e-12, 0, vdd, before=1)
            end = start + (BURST_BITS + 8) * UI
            moving += [(end, moving[-1][1]), (end + 35e-12, vdd)]
            near_wave, far_wave = (moving, [(0, vdd)]) if near else ([(0, vdd)], moving)
            lines += self.source(f"near{index}", f"near_a{index}", near_wave, 50)
            lines += self.source(f"far{index}", f"far_a{index}", far_wave, 48)
            lines += [f"cnear{index} near_a{index} 0 200f", f"cfar{index} far_a{index} 0 250f"]
        return lines

    def ladder_levels(self):
        """vref and vhalf at the lane's VREF code, from an operating point of the ladder alone."""
        lines = ["vddq_misc vddq_misc 0 {vdd}", f"xladder {' '.join(f'vc{index}' for index in range(6))} vref vhalf vddq_misc 0 vref_ladder"]
        lines += bench_common.code_sources("vc", [f"vc{index}" for index in range(6)], self.codes["vref_code"], self.vdd)
        lines += [".control", "op", "let vref_level = v(vref)", "let vhalf_level = v(vhalf)", "print vref_level vhalf_level", ".endc"]
        values = bench_common.measured(self.setup.run("ladder", "\n".join(lines)), ["vref_level", "vhalf_level"])
        return {"vref": values["vref_level"], "vhalf": values["vhalf_level"]}

    def start(self, half, vctrl, bias):
        # The lane skips the operating point (uic): ngspice finds none with gmin or source stepping,
        # and its transient fallback leaves the bias's 100 fF nodes far from their values. vctrl and
        # the nodes with large capacitors start at their locked values from the DLL bench; every
        # other node starts at 0 V and settles before the clocks matter.
        lines = [f".ic v(vctrl)={vctrl:.5f}", ".ic " + " ".join(f"v({name})={self.vdd}" for name in supplies(half))]
        if bias:
            lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in bias.items()))
        # vref's 400 fF settles through the tap mux over about 10 ns, longer than the read's lead
        if self.ladder and half == "read":
            lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in self.ladder.items()))
        return lines

    def common(self, half, stop):
        lines = [f"{name} {name} 0 {{vdd}}" for name in supplies(half)]
        lines += self.clocks(half, stop)
        lines += self.level("rst", "rst_n", [(0.25e-9, 1)])
        lines += self.level("pdrst", "pd_rst_n", [(self.first_edge(half, SER) + 1.2e-9, 1)])
        lines += self.blocks(half)
        return lines

    def finish(self, half, stop, vectors):
        vectors = vectors + [vector for vector in self.extra if vector not in vectors]
        lines = [".save " + " ".join(vectors), f".tran 1p {stop:.5e} 0 {bench_common.MAX_STEP} uic", ".control", "run",
                 "rusage all", *bench_common.wrdata(f"{half}.txt", vectors), ".endc"]
        return lines, vectors

    def write_deck(self, vctrl, bias):
        vdd = self.vdd
        lines = self.common("write", self.write_stop())

        # words and dqs_en change LAUNCH_DELAY after each word_clk edge: idle words, the burst from
        # edge 0, idle again
        words = [int("".join(str(bit) for bit in self.bits[16 * word:16 * word + 16][::-1]), 2)
                 for word in range(timeline.BURST_WORDS)]
        launches = [self.time("write", timeline.launch_time(edge)) for edge in range(timeline.BURST_WORDS + 1)]
        for bit in range(16):
            changes = [(moment, word >> bit & 1) for moment, word in zip(launches, words)] + [(launches[-1], 1)]
            lines += self.level(f"tx{bit}", f"tx_word{bit}", changes, start=1)
        lines += self.level("dqsen", "dqs_en", [(launches[0], 1), (launches[-1], 0)])
        lines += self.level("oe", "oe", [(self.time("write", timeline.oe_time(0)), 1)])
        lines += self.level("odt", "odt", [])

        # the DRAM terminates every pin and never drives
        lines += self.level("dramodt", "dram_odt", [], start=1)
        lines += self.level("dramdrv", "dram_drv", [])
        lines += [f"vdramdq dram_dq 0 {vdd}", "vdramdqst dram_dqst 0 0", f"vdramdqsc dram_dqsc 0 {vdd}"]

        # neighbours switch with DQ at the slice's pads
        lines += self.aggressors(self.write_bit0() + timeline.AGGRESSOR_LEAD, near=True)
        lines += self.start("write", vctrl, bias)
        vectors = ["v(dq_far)", "v(dqst_far)", "v(dqsc_far)", "v(dqst_pad)", "v(dqsc_pad)"]
        vectors += [f"i({name})" for name in ENERGY.values()]
        finish, vectors = self.finish("write", self.write_stop(), vectors)
        return "\n".join(lines + finish), vectors

    def read_deck(self, vctrl, bias):
        vdd = self.vdd
        lines = self.common("read", self.read_stop())
        lines += self.level("oe", "oe", [])
        lines += self.level("odt", "odt", [], start=1)
        lines += self.level("rden", "rd_en", [(self.time("read", timeline.rd_en_time(0)), 1)])

        # the DRAM's read: the pair parked, two preamble cycles, the burst with DQ edge-aligned to
        # DQS_t, the pair parked again, then its driver lets go
        park = self.time("read", timeline.park_time(0))
        bit0 = self.time("read", timeline.read_bit0_time(0))
        strobe = timeline.read_strobe_levels()
        data = [1] * round((bit0 - park) / UI) + list(self.bits) + [1] * (len(strobe) - round((bit0 - park) / UI) - BURST_BITS)
        edge = 50e-12
        lines += self.source("dramdqst", "dram_dqst", bench_common.bits_pwl(strobe, park, UI, edge, 0, vdd, before=0), None)
        lines += self.source("dramdqsc", "dram_dqsc", bench_common.bits_pwl([1 - level for level in strobe], park, UI, edge, 0, vdd, before=1), None)
        lines += self.source("dramdq", "dram_dq", bench_common.bits_pwl(data, park, UI, edge, 0, vdd, before=1), None)
        lines += self.level("dramdrv", "dram_drv", [(park, 1), (self.time("read", timeline.read_end_time(0)), 0)])
        lines += self.level("dramodt", "dram_odt", [])

        lines += self.aggressors(bit0, near=False)
        lines += self.start("read", vctrl, bias)
        vectors = ["v(dq_pad)", "v(dqst_pad)", "v(dqsc_pad)"] + [f"v(rx_word{index})" for index in range(16)]
        finish, vectors = self.finish("read", self.read_stop(), vectors)
        return "\n".join(lines + finish), vectors

    # analysis

    def write_figures(self, columns):
        time = columns["time"]
        bits = self.bits
        vdd = self.vdd

        # the DRAM samples at each crossing of its strobe pair plus a quarter period, against a
        # reference trained to the middle of the eye at its own sampling instants
        taken = measure.dram_write(time, columns["v(dq_far)"], columns["v(dqst_far)"], columns["v(dqsc_far)"], bits,
                                   UI, timeline.WRITE_SAMPLE_DELAY, timeline.PARK_TIME)
        edges, received = taken["edges"], taken["received"]

        # energy over the burst: slice supplies while the burst leaves the pads, the DRAM's
        # termination while it arrives
        pads, directions = measure.pair_crossings(time, columns["v(dqst_pad)"], columns["v(dqsc_pad)"])
        pads = pads[(pads > edges[0] - 1.5e-9) & (directions > 0)]
        if pads.size == 0:
            raise measure.MeasureError("the write strobe never rose at the slice's pads")
        energy = {}
        for part, supply in ENERGY.items():
            first = edges[0] if part == "termination" else pads[0]
            energy[part] = measure.energy(time, vdd, -columns[f"i({supply})"], first - UI / 2,
                                          first + (BURST_BITS - 0.5) * UI) / BURST_BITS
        return {"write_errors": measure.compare_bits(bits, received), "compared": received.size,
                "write_eye_mv": taken["height"] * 1e3, "write_sample_mv": taken["opening"] * 1e3,
                "write_phase_ps": taken["phase"] * 1e12, "dram_vref_v": taken["threshold"],
                "write_flight_ps": (edges[0] - pads[0]) * 1e12, "edges": edges, "energy": energy}

    def read_stream(self, columns):
        """rx_word bits in line order, one word for each of the checker's edges."""
        time = columns["time"]
        instants = self.read_words() - WORD + RX_SETTLED
        words = np.array([measure.sample(time, columns[f"v(rx_word{bit})"], instants) > self.vdd / 2 for bit in range(16)]).T
        return words.astype(int).ravel()

    def burst_positions(self, stream):
        """Stream bits at which the whole burst lies, counted from bit 0 of the checker's first word."""
        size = BURST_BITS
        return [start for start in range(len(stream) - size + 1) if np.array_equal(stream[start:start + size], self.bits)]

    def read_figures(self, columns):
        stream = self.read_stream(columns)
        offset = self.codes["bit_offset"]
        received = stream[offset:offset + BURST_BITS]
        figures = {"read_errors": measure.compare_bits(self.bits, received), "compared": received.size, "stream": stream,
                   "found": self.burst_positions(stream)}

        # read eye at the slice's pad, against the pair's crossings there
        time = columns["time"]
        crossings, _ = measure.pair_crossings(time, columns["v(dqst_pad)"], columns["v(dqsc_pad)"])
        park = self.time("read", timeline.park_time(0))
        crossings = crossings[crossings > park + timeline.PARK_TIME]
        burst_edges = crossings[timeline.PREAMBLE_UI:timeline.PREAMBLE_UI + BURST_BITS]
        if burst_edges.size == BURST_BITS:
            height, _ = measure.eye_height(time, columns["v(dq_pad)"], burst_edges, UI, self.bits)
            figures["read_eye_mv"] = height * 1e3
            figures["edges"] = burst_edges
        return figures


def plot_eyes(write_columns, write, read_columns, read, folder, corner):
    """Write eye at the DRAM pad and read eye at the slice's pad, each folded on its own strobe crossings."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = []
    if write is not None:
        panels.append((write_columns, "v(dq_far)", write["edges"], "write, DRAM pad", write["dram_vref_v"]))
    if read is not None and "edges" in read:
        panels.append((read_columns, "v(dq_pad)", read["edges"], "read, slice pad", None))
    if not panels:
        return
    figure, axes = plt.subplots(1, len(panels), figsize=(4 * len(panels), 3.2), dpi=100, squeeze=False)
    for axis, (columns, node, edges, title, level) in zip(axes[0], panels):
        time = columns["time"]
        for start in edges[:-1]:
            window = (time >= start - 0.5 * UI) & (time <= start + 1.5 * UI)
            axis.plot((time[window] - start) * 1e12, columns[node][window], color="tab:blue", lw=0.4, alpha=0.5)
        if level is not None:
            axis.axhline(level, color="tab:red", lw=0.8)
        axis.set_title(f"{title}, {corner}")
        axis.set_xlabel("time from strobe crossing (ps)")
        axis.set_xlim(-0.5 * UI * 1e12, 1.5 * UI * 1e12)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("volts")
    figure.tight_layout()
    path = Path(folder) / f"lane_eyes_{corner}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "benches/lane.py"})
    plt.close(figure)


def lock_from_file(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane: can't read the DLL lock in {path}: {error}")


def codes_from_file(path):
    try:
        return lane_common.read_codes(path)
    except lane_common.CodesError as error:
        raise SystemExit(f"lane: {error}")


def keep_lock(setup, lock):
    if lock:
        (setup.folder / "lock.json").write_text(json.dumps({key: lock[key] for key in LOCK_KEYS if key in lock}, indent=1))


def lock_lines(lock):
    if not lock:
        return []
    lines = []
    if "error_end" in lock:
        lines.append(f"dll_lock_error_ps = {lock['error_end'] * 1e12:.2f}")
    if "locked" in lock:
        lines += [f"dll_locked = {int(bool(lock['locked']))}",
                  f"dll_locked_within_window = {int(bool(lock.get('within_window', lock['locked'])))}"]
    return lines


def measured_halves(lane, columns, failed):
    """Each half's figures from its waveforms, or None with the reason in failed when it finds nothing."""
    found = {}
    for half, measure_half in (("write", lane.write_figures), ("read", lane.read_figures)):
        if half not in columns:
            found[half] = None
            continue
        try:
            found[half] = measure_half(columns[half])
        except measure.MeasureError as error:
            failed.append(f"no {half} figures: {error}")
            found[half] = None
    return found["write"], found["read"]


def lane_lines(write, read, model, failed):
    """The transistor lane's figures, each only where its half was measured, and the eye agreement."""
    lines = []
    if write is not None:
        lines += [f"write_errors = {write['write_errors']}", f"write_eye_mv = {write['write_eye_mv']:.1f}",
                  f"write_sample_mv = {write['write_sample_mv']:.1f}", f"dram_vref_v = {write['dram_vref_v']:.4f}",
                  f"write_flight_ps = {write['write_flight_ps']:.1f}",
                  f"write_energy_pj = {sum(write['energy'].values()) * 1e12:.4f}"]
        lines += [f"write_energy_{part}_pj = {value * 1e12:.4f}" for part, value in write["energy"].items()]
    if read is not None:
        lines.append(f"read_errors = {read['read_errors']}")
        if "read_eye_mv" in read:
            lines.append(f"read_eye_mv = {read['read_eye_mv']:.1f}")
    compared = [half["compared"] for half in (write, read) if half is not None]
    if compared:
        lines.append(f"bits_compared = {sum(compared)}")
    if write is not None and model and "write_eye_mv" in model["figures"]:
        try:
            lines.append(f"eye_agreement_pct = {eye_agreement(model['figures']['write_eye_mv'], write['write_eye_mv']):.1f}")
        except measure.MeasureError as error:
            failed.append(f"no eye agreement: {error}")
    return lines


def cpu_lines(setup, columns):
    lines = []
    simulated = {half: columns[half]["time"][-1] for half in HALVES if half in columns}
    for half in HALVES:
        if half in simulated:
            lines.append(f"{half}_sim_ns = {simulated[half] * 1e9:.2f}")
        if half in setup.cpu:
            lines.append(f"lane_{half}_cpu_s = {setup.cpu[half]:.1f}")
    for part, name in (("dll_lock", "lane_dll_cpu_s"), ("ladder", "lane_ladder_cpu_s")):
        if part in setup.cpu:
            lines.append(f"{name} = {setup.cpu[part]:.1f}")
    if len(simulated) == len(HALVES) and all(np.isfinite(setup.cpu.get(half, np.nan)) for half in HALVES):
        spent = sum(setup.cpu[half] for half in HALVES)
        lines.append(f"lane_ui_cpu_s = {spent / (sum(simulated.values()) / UI):.3f}")
    lines.append(f"lane_cpu_s = {sum(setup.cpu.values()):.1f}")
    return lines


def say(failed):
    for problem in failed:
        print(f"lane: {problem}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--stage", choices=("model", "lane"), default="lane",
                        help="model: the DLL lock and the model stage only, printing the model's figures and codes; "
                             "lane (default): the model stage, then the lane with its codes")
    parser.add_argument("--codes", default=None,
                        help="JSON file of codes (" + ", ".join(CODE_LIMITS) + ") to run the lane with instead of the "
                             "model stage's; for bring-up runs by hand only")
    parser.add_argument("--behavioural", default="", help="blocks to take as bring-up views, comma-separated, or all")
    parser.add_argument("--view", action="append", default=[], help="BLOCK=FILE: a block from a file of its own, while designing")
    parser.add_argument("--lock", default=None,
                        help="JSON of an earlier DLL lock at this corner (vctrl_end, bias_end), for bring-up runs only; "
                             "the model stage then makes its own")
    parser.add_argument("--save", default="", help="more vectors to save in both runs, comma-separated, for bring-up")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure an earlier run's waveforms in --dir again, simulating nothing (bring-up)")
    parser.add_argument("--wire-factor", type=float, default=None, help="wire loads of the DLL line and serializer times this, outside signoff")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--plots", default=os.environ.get("LANE_PLOTS"), help="folder for the eye and training plots")
    arguments = parser.parse_args()
    if arguments.stage == "model" and (arguments.codes or arguments.measure_only):
        parser.error("--stage model finds the codes itself and simulates, so it takes neither --codes nor --measure-only")

    behavioural = bench_common.BLOCKS if arguments.behavioural == "all" else [b for b in arguments.behavioural.split(",") if b]
    views = dict(item.split("=", 1) for item in arguments.view)
    setup = bench_common.Setup(arguments.corner, arguments.dir, behavioural, views=views,
                               overrides=bench_common.wire_overrides(arguments.wire_factor),
                               jobs=arguments.jobs)
    extra = [vector for vector in arguments.save.split(",") if vector]
    try:
        run_bench(arguments, setup, extra)
    except RuntimeError as error:
        sys.exit(f"lane: {error}")


def run_bench(arguments, setup, extra):
    """The bench after its arguments. Raises RuntimeError when a simulation fails, after printing
    what it has."""
    model = None
    if arguments.measure_only:
        lock = lock_from_file(arguments.lock or setup.folder / "lock.json")
        saved = setup.folder / "model.json"
        if not arguments.codes and saved.exists():
            model = json.loads(saved.read_text())
        lane = Lane(setup, codes_from_file(arguments.codes or setup.folder / "codes.json"), extra)
        lane.ladder = json.loads((setup.folder / "ladder.json").read_text())
    elif arguments.codes:
        # the DLL locks on its own bench while the ladder's operating point is found
        lane = Lane(setup, codes_from_file(arguments.codes), extra)
        lock = lock_from_file(arguments.lock) if arguments.lock else None
        with ThreadPoolExecutor(arguments.jobs) as pool:
            locking = None if lock or setup.is_behavioural("dll_line") else pool.submit(dll_lock.lock, setup)
            lane.ladder = lane.ladder_levels()
            lock = locking.result() if locking else lock
        keep_lock(setup, lock)
    else:
        # the DLL locks on the lane's own setup while the model stage measures the blocks that need no lock
        lock = lock_from_file(arguments.lock) if arguments.lock else None
        made = None
        if lock is None and not setup.is_behavioural("dll_line"):
            made = bench_common.in_background(setup, dll_lock.lock, setup) if arguments.jobs > 1 else dll_lock.lock(setup)
        try:
            model = run_model(setup, made, arguments.plots)
        finally:
            # a stage that fails early must not leave the lock's run behind
            if isinstance(made, Future):
                wait([made])
        if made is not None:
            lock = made.result() if isinstance(made, Future) else made
        kept = {key: model[key] for key in ("codes", "figures", "cpu_parts", "cpu_total", "failed")}
        (setup.folder / "model.json").write_text(json.dumps(kept, indent=1, default=float))
        keep_lock(setup, lock)

        if arguments.stage == "model" or model["codes"] is None:
            # no codes, no transistor lane: the model's figures and the lock's stand alone
            for name, value in (model["codes"] or {}).items():
                print(f"code_{name} = {value}")
            print(*lock_lines(lock), *model_lines(model), sep="\n")
            if "dll_lock" in setup.cpu:
                print(f"lane_dll_cpu_s = {setup.cpu['dll_lock']:.1f}")
            print(f"bench_cpu_s = {model['cpu_total'] + sum(setup.cpu.values()):.1f}")
            say(model["failed"])
            if model["codes"] is None and arguments.stage == "lane":
                say(["no codes from the model stage, so the transistor lane was not run"])
            return
        lane = Lane(setup, model["codes"], extra)
        lane.ladder = lane.ladder_levels()

    if not arguments.measure_only:
        (setup.folder / "ladder.json").write_text(json.dumps(lane.ladder))
        (setup.folder / "codes.json").write_text(json.dumps(lane.codes))
    codes = lane.codes
    vctrl = lock["vctrl_end"] if lock else 0.4
    bias = lock["bias_end"] if lock else None

    # both halves, each measured on its own; a half whose run failed is reported after the other's figures
    decks = {"write": lane.write_deck(vctrl, bias), "read": lane.read_deck(vctrl, bias)}
    crashed = {}
    if arguments.measure_only:
        setup.cpu.update({half: float("nan") for half in decks})
    else:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            running = {half: pool.submit(setup.run, half, text) for half, (text, _) in decks.items()}
        crashed = {half: future.exception() for half, future in running.items() if future.exception() is not None}
    columns = {half: bench_common.read_columns(setup.folder / half / f"{half}.txt", vectors)
               for half, (_, vectors) in decks.items() if half not in crashed}
    failed = list(model.get("failed", [])) if model else []
    write, read = measured_halves(lane, columns, failed)

    lines = [f"code_{name} = {value}" for name, value in codes.items()]
    lines.append(f"vctrl_start_v = {vctrl:.4f}")
    lines += lock_lines(lock)
    lines.append(f"vref_start_v = {lane.ladder['vref']:.4f}")
    lines += lane_lines(write, read, model, failed)
    lines += cpu_lines(setup, columns)
    if model:
        lines += model_lines(model)
        lines.append(f"bench_cpu_s = {sum(setup.cpu.values()) + model['cpu_total']:.1f}")
    print(*lines, sep="\n")
    if read is not None:
        print("read stream: " + "".join(map(str, read["stream"])), file=sys.stderr)
        if read["read_errors"]:
            whole = ", ".join(map(str, read["found"])) or "nowhere"
            print(f"read burst whole at stream bit {whole}; compared at {codes['bit_offset']}", file=sys.stderr)
    say(failed)
    if arguments.plots:
        plot_eyes(columns.get("write"), write, columns.get("read"), read, arguments.plots, setup.corner)
    if crashed:
        raise next(iter(crashed.values()))


if __name__ == "__main__":
    main()
