#!/usr/bin/env python3
"""The whole lane at one corner: a PRBS write burst to the DRAM and a read burst back.

Under signoff (bench lane) every block is its transistor schematic. Run by hand, blocks may be
swapped for their bring-up views: python3 benches/lane.py --corner tt --behavioural all
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_common  # noqa: E402
import dll_lock  # noqa: E402
import measure  # noqa: E402

UI = 125e-12
SER = 1e-9
WORD = 2e-9
BURST_BITS = 64
# Words and dqs_en change midway between the falling edge of word_clk and the rising edge that
# starts their word. The serializer's ck6 register loads a byte about 45 ps after every word_clk
# edge (the low byte after the rising edge, the high byte after the falling edge), so a word that
# changes just after either edge races a load: at tt, words launched 50 ps after the rising edge
# lost the low byte to the previous word, and words launched 50 ps after the falling edge sent
# their high byte first.
LAUNCH = -WORD / 4

# write timeline, in word_clk periods and ser_clk edges
FIRST_WORD = 2
# ser_clk edges from the word_clk edge that launches a word to the ck0 edge that starts its bit 0
# (the lane at tt: the word launched after the word_clk edge at 4 ns leaves the driver from 4.38 ns)
TX_LATENCY = 0
# the read: DQS parked low, rd_en, two preamble cycles, the burst, then the strobe stops
READ_PARK = 14.0e-9
READ_ENABLE = 15.0e-9
READ_PREAMBLE = 15.3e-9
STOP = 30e-9

SUPPLIES = ("vdd_dll", "vdd_ser", "vdd_drv", "vddq_drv", "vddq_term", "vdd_core", "vddq_misc")
AGGRESSOR_STARTS = [(1, 1, 0, 1, 0, 1), (0, 0, 1, 1, 1, 0)]
DQS_BLOCK = ["xdqsrx", "xdqsdelay"]


def burst():
    return measure.prbs6(BURST_BITS)


class Lane:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup.vdd
        self.notes = []

    # code search, standing in for the logic's calibration and training

    def driver_ohms(self, name, codes):
        """Pull-up and pull-down impedance at vddq/2 for each code given, from one operating point.

        Every code has a driver of its own with its pad held at vddq/2, so that one solution serves
        them all: an operating point from scratch for each code would cost seconds each.
        """
        vdd = self.vdd
        lines = ["vddq vddq 0 {vdd}", "vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}", "vhigh high 0 {vdd}"]
        for mode in ("pu", "pd"):
            for code in codes:
                bits = [("high" if code >> i & 1 else "0") for i in range(6)]
                pull_up = " ".join(bits) + " 0 0 0 0 0 0" if mode == "pu" else "0 0 0 0 0 0 " + " ".join(bits)
                oe, odt = ("0", "high") if mode == "pu" else ("high", "0")
                lines += [f"xdrv{mode}{code} 0 {oe} {odt} {pull_up} pad{mode}{code} vddq vdd 0 driver",
                          f"vpad{mode}{code} pad{mode}{code} half 0"]
        lines += [".control", "op"]
        for mode in ("pu", "pd"):
            for code in codes:
                lines += [f"let amps{mode}{code} = i(vpad{mode}{code})", f"print amps{mode}{code}"]
        lines += [".endc"]
        log = self.setup.run(name, "\n".join(lines))
        values = bench_common.measured(log, [f"amps{mode}{code}" for mode in ("pu", "pd") for code in codes])
        return {mode: {code: abs(vdd / 2 / values[f"amps{mode}{code}"]) if values[f"amps{mode}{code}"] else np.inf
                       for code in codes} for mode in ("pu", "pd")}

    def search_zq(self):
        """Pull-up and pull-down codes nearest 50 ohm at vddq/2: a coarse pass over the range, then every
        code of the bracket that holds 50 ohm. The impedance falls as the code rises."""
        coarse = sorted(set(range(0, 64, 9)) | {63})
        first = self.driver_ohms("zq_coarse", coarse)
        fine = set()
        for mode in ("pu", "pd"):
            ohms = [first[mode][code] for code in coarse]
            if not ohms[0] >= 50 >= ohms[-1]:
                raise RuntimeError(f"the {mode} codes span {ohms[0]:.1f} to {ohms[-1]:.1f} ohm, which misses 50 ohm")
            index = max(index for index in range(len(coarse)) if ohms[index] >= 50)
            fine.update(range(coarse[index], coarse[min(index + 1, len(coarse) - 1)] + 1))
        second = self.driver_ohms("zq_fine", sorted(fine))
        values = {}
        for mode in ("pu", "pd"):
            table = {**first[mode], **second[mode]}
            best = min(table, key=lambda code: abs(table[code] - 50))
            values[mode] = (best, float(table[best]))
        return values

    def search_vref(self, zq):
        """The ladder code nearest the middle of the read levels (termination high, DRAM pulling low).

        The ladder's taps are evenly spaced, so its ends give the code to try, and that code and its
        two neighbours are checked in a second operating point.
        """
        vdd = self.vdd
        pu, pd = zq["pu"][0], zq["pd"][0]

        def run(name, codes):
            lines = ["vddq vddq 0 {vdd}", "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}",
                     "xdrv 0 0 high " + " ".join("high" if pu >> i & 1 else "0" for i in range(6)) + " " +
                     " ".join("high" if pd >> i & 1 else "0" for i in range(6)) + " pad vddq vdd 0 driver",
                     "rdram pad 0 48"]
            for code in codes:
                bits = " ".join("high" if code >> i & 1 else "0" for i in range(6))
                lines.append(f"xladder{code} {bits} ref{code} vref75_{code} vhalf_{code} vddq 0 vref_ladder")
            lines += [".control", "op", "let low = v(pad)", "print low"]
            for code in codes:
                lines += [f"let ref{code} = v(ref{code})", f"print ref{code}"]
            lines += [".endc"]
            log = self.setup.run(name, "\n".join(lines))
            values = bench_common.measured(log, ["low"] + [f"ref{code}" for code in codes])
            return values["low"], {code: values[f"ref{code}"] for code in codes}

        low, ends = run("vref_ends", [0, 63])
        middle = (low + vdd) / 2
        guess = int(round(np.interp(middle, [ends[0], ends[63]], [0, 63])))
        near = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 63]
        _, refs = run("vref_near", near)
        code = min(refs, key=lambda code: abs(refs[code] - middle))
        return code, float(refs[code]), float(low)

    def strobe_delays(self, codes, zq, name):
        """Flight time of DQS through its channel, and the delay from the pad to the delayed strobe for each code.

        The DRAM drives a short toggling strobe into the channel, the slice terminates it at its pull-up
        code, and the receiver, delay line and both slicers' clocks follow as in the lane. The pad delay
        is taken at the receiver's own 75% threshold. Each code has a copy of the strobe path on the
        one pad, so that one transient serves them all (ngspice fails on a second run of a deck with
        T lines).
        """
        vdd = self.vdd
        period = 2 * UI
        strobe = bench_common.bits_pwl([1, 0] * 6 + [0], 0.5e-9, period / 2, 50e-12, 0, vdd, before=0)
        lines = ["vddq vddq 0 {vdd}", "vdd vdd 0 {vdd}",
                 f"vdata dram_data 0 {bench_common.pwl(strobe)}", f"vdrv dram_drv 0 {vdd}", f"vodt odt 0 {vdd}",
                 "xladder 0 0 0 0 0 0 vref vref75 vhalf vddq 0 vref_ladder"]
        lines += [f"vpu{i} pu{i} 0 {vdd if zq['pu'][0] >> i & 1 else 0}" for i in range(6)]
        lines += ["xdram far 0 dram_drv dram_data vddq 0 dram_pin", "xch dqs far 0 channel_dqs", "cdqs dqs 0 200f",
                  "xdrv 0 0 odt " + " ".join(f"pu{i}" for i in range(6)) + " 0 0 0 0 0 0 dqs vddq vdd 0 driver"]
        # each code has a receiver, delay line and slicer pair of its own on the one pad; a receiver's
        # input is a few hundredths of the pad's 200 fF
        for code in codes:
            bits = " ".join("vdd" if code >> i & 1 else "0" for i in range(6))
            lines += [f"xdqsrx{code} dqs vref75 in_rx{code} strobe{code} vdd 0 dqs_receiver",
                      f"irx{code} vdd in_rx{code} 20u",
                      f"xdqsdelay{code} strobe{code} {bits} dqsd{code} dqsdb{code} vdd 0 dqs_delay",
                      f"xse{code} dqsd{code} vref75 vref se{code} seb{code} vdd 0 slicer",
                      f"xso{code} dqsdb{code} vref75 vref so{code} sob{code} vdd 0 slicer"]
        saved = ["v(dram_data)", "v(dqs)"] + [f"v({node}{code})" for code in codes for node in ("dqsd", "dqsdb")]
        lines += [".save " + " ".join(saved), f".tran 1p 4.5n 0 {bench_common.MAX_STEP}", ".control", "run",
                  f"meas tran flight trig v(dram_data) val={vdd / 2:.4f} rise=last targ v(dqs) val={0.75 * vdd:.4f} rise=last"]
        for code in codes:
            lines += [f"meas tran rise{code} trig v(dqs) val={0.75 * vdd:.4f} rise=last targ v(dqsd{code}) val={vdd / 2:.4f} rise=last",
                      f"meas tran fall{code} trig v(dqs) val={0.75 * vdd:.4f} fall=last targ v(dqsdb{code}) val={vdd / 2:.4f} rise=last"]
        lines += [".endc"]
        log = self.setup.run(name, "\n".join(lines), direct_op=True)
        values = bench_common.measured(log, ["flight"] + [f"{edge}{code}" for code in codes for edge in ("rise", "fall")])
        return values["flight"], {code: (values[f"rise{code}"], values[f"fall{code}"]) for code in codes}

    def search_strobe(self, zq):
        """Delay code that puts the slicers' clocks half a UI (plus whole UIs) after the strobe edges at the pad.

        Only codes up to the first one whose delay fails to grow are used (a line that swallows the
        strobe's pulses gives no delay, or a wrong one), and each such code is noted.
        """
        coarse = [0, 16, 32, 48, 63]
        flight, table = self.strobe_delays(coarse, zq, "strobe_coarse")
        delays = np.array([np.mean(table[code]) for code in coarse])
        usable = 1
        while usable < len(coarse) and delays[usable] > delays[usable - 1]:
            usable += 1
        for code, delay in zip(coarse[usable:], delays[usable:]):
            self.notes.append(f"strobe delay code {code} gave {delay * 1e12:.0f} ps, not more than the code before; "
                              "codes from there on are not used")
        coarse, delays = coarse[:usable], delays[:usable]
        for shift in range(4):
            target = UI / 2 + shift * UI
            if delays[0] <= target <= delays[-1]:
                code = int(round(np.interp(target, delays, coarse)))
                _, fine = self.strobe_delays([code], zq, "strobe_fine")
                return {"strobe": code, "shift": shift, "strobe_delay": float(np.mean(fine[code])),
                        "strobe_dcd": float(fine[code][0] - fine[code][1]), "flight": float(flight)}
        raise RuntimeError(f"no strobe code reaches half a UI: delays {delays[0] * 1e12:.0f} to {delays[-1] * 1e12:.0f} ps")

    # the lane

    def deck(self, codes, vctrl, bias=None):
        vdd = self.vdd
        bits = burst()
        lines = []

        # supplies, counted apart for the write-path energy
        for name in SUPPLIES:
            lines.append(f"{name} {name} 0 {{vdd}}")

        # clocks and reference current
        lines += [f"vser ser_src 0 pulse(0 {vdd} 0 20p 20p {SER / 2 - 20e-12:.4e} {SER:.4e})", "rser ser_src ser_clk 100",
                  f"vword word_src 0 pulse(0 {vdd} 0 20p 20p {WORD / 2 - 20e-12:.4e} {WORD:.4e})", "rword word_src word_clk 100",
                  "iref vdd_core iref 20u"]

        # resets
        lines += [f"vrst rst_src 0 {bench_common.pwl([(0, 0), (1.5e-9, 0), (1.52e-9, vdd)])}", "rrst rst_src rst_n 100",
                  f"vpdrst pdrst_src 0 {bench_common.pwl([(0, 0), (1.2e-9, 0), (1.22e-9, vdd)])}", "rpdrst pdrst_src pd_rst_n 100"]

        # write words and dqs enable, changed midway between word_clk edges (LAUNCH)
        words = [0xFFFF] * FIRST_WORD + [int("".join(str(b) for b in bits[16 * w:16 * w + 16][::-1]), 2) for w in range(4)]
        words += [0xFFFF] * (int(STOP / WORD) - len(words) + 1)
        for bit in range(16):
            points = [(0.0, vdd if words[0] >> bit & 1 else 0)]
            for index, word in enumerate(words[1:], start=1):
                level = vdd if word >> bit & 1 else 0
                if level != points[-1][1]:
                    start = index * WORD + LAUNCH
                    points += [(start, points[-1][1]), (start + 20e-12, level)]
            lines += [f"vtx{bit} tx{bit}_src 0 {bench_common.pwl(points)}", f"rtx{bit} tx{bit}_src tx_word{bit} 100"]
        enable_on, enable_off = FIRST_WORD * WORD + LAUNCH, (FIRST_WORD + 4) * WORD + LAUNCH
        lines += [f"vdqsen dqsen_src 0 {bench_common.pwl([(0, 0), (enable_on, 0), (enable_on + 20e-12, vdd), (enable_off, vdd), (enable_off + 20e-12, 0)])}",
                  "rdqsen dqsen_src dqs_en 100"]

        # write timing at the driver inputs
        first_bit, drive_on, drive_off = self.timeline()

        # blocks: DLL
        phases = " ".join(f"ck{index}" for index in range(9))
        lines += ["xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias",
                  f"xline ser_clk vctrl band in_dll {phases} vdd_dll 0 dll_line",
                  "xpd ck0 ck4 ck8 pd_rst_n up dn late vdd_dll 0 dll_pd",
                  "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp",
                  "clate late 0 1f"]
        lines += bench_common.code_sources("band", ["band"], 0, vdd)
        lines += bench_common.code_sources("hold", ["hold"], 0, vdd)
        lines += bench_common.code_sources("preset", ["preset"], 0, vdd)
        # The lane skips the operating point (uic): ngspice finds none with gmin or source stepping,
        # and its transient fallback leaves the bias's 100 fF nodes far from their values. It starts
        # the supplies, vctrl and the nodes with large capacitors at their locked values from the
        # DLL bench; every other node starts at 0 V and settles in the first nanosecond, and the
        # channel charges before the first write bit.
        lines.append(f".ic v(vctrl)={vctrl:.5f}")
        lines.append(".ic " + " ".join(f"v({name})={vdd}" for name in SUPPLIES))
        if bias:
            lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in bias.items()))

        # gearbox
        tx = " ".join(f"tx_word{i}" for i in range(16))
        rx_byte = " ".join(f"q{i}" for i in range(8))
        lines.append(f"xgear ser_clk word_clk rst_n dqs_en {tx} {rx_byte} " + " ".join(f"txb{i}" for i in range(8)) + " " +
                     " ".join(f"dqsb{i}" for i in range(8)) + " " + " ".join(f"rx_word{i}" for i in range(16)) + " vdd_core 0 gearbox")
        for index in range(16):
            lines.append(f"crx{index} rx_word{index} 0 1f")

        # serializers and drivers
        ck = " ".join(f"ck{index}" for index in range(8))
        lines += ["xserdq " + " ".join(f"txb{i}" for i in range(8)) + f" {ck} dout_dq vdd_ser 0 serializer",
                  "xserdqs " + " ".join(f"dqsb{i}" for i in range(8)) + f" {ck} dout_dqs vdd_core 0 serializer"]
        pu = " ".join(f"pu{i}" for i in range(6))
        pd = " ".join(f"pd{i}" for i in range(6))
        lines += [f"xdrvdq dout_dq oe odt {pu} {pd} dq_pad vddq_drv vdd_drv 0 driver",
                  f"xdrvdqs dout_dqs oe odt {pu} {pd} dqs_pad vddq_misc vdd_core 0 driver",
                  "cdqpad dq_pad 0 200f", "cdqspad dqs_pad 0 200f"]
        lines += bench_common.code_sources("pu", [f"pu{i}" for i in range(6)], codes["pu"], vdd)
        lines += bench_common.code_sources("pd", [f"pd{i}" for i in range(6)], codes["pd"], vdd)
        oe = [(0, 0), (drive_on, 0), (drive_on + 20e-12, vdd), (drive_off, vdd), (drive_off + 20e-12, 0)]
        odt = [(0, 0), (drive_off, 0), (drive_off + 20e-12, vdd)]
        lines += [f"voe oe_src 0 {bench_common.pwl(oe)}", "roe oe_src oe 100",
                  f"vodt odt_src 0 {bench_common.pwl(odt)}", "rodt odt_src odt 100"]

        # channel and the DRAM
        lines += ["xchdq near_a1 dq_pad near_a2 far_a1 dq_far far_a2 0 channel_dq",
                  "xchdqs dqs_pad dqs_far 0 channel_dqs"]
        dram_odt = [(0, vdd), (READ_PARK - 0.1e-9, vdd), (READ_PARK - 0.08e-9, 0)]
        lines += [f"vdramodt dram_odt 0 {bench_common.pwl(dram_odt)}"]
        read_dq, read_dqs, drive = self.read_waveforms(bits)
        lines += [f"vdramdrv dram_drv 0 {bench_common.pwl(drive)}",
                  f"vdramdq dram_dq_data 0 {bench_common.pwl(read_dq)}",
                  f"vdramdqs dram_dqs_data 0 {bench_common.pwl(read_dqs)}",
                  "xdramdq dq_far dram_odt dram_drv dram_dq_data vddq_term 0 dram_pin",
                  "xdramdqs dqs_far dram_odt dram_drv dram_dqs_data vddq_misc 0 dram_pin"]

        # aggressors: with DQ on writes (driven at the controller end), and on reads (at the DRAM end)
        for index, start in enumerate(AGGRESSOR_STARTS, start=1):
            pattern = measure.prbs6(BURST_BITS + 16, start=start)
            near = bench_common.bits_pwl(pattern, first_bit + 20e-12 - 8 * UI, UI, 35e-12, 0, vdd, before=1)
            near += [(first_bit + (BURST_BITS + 8) * UI + 20e-12, near[-1][1]), (first_bit + (BURST_BITS + 8) * UI + 55e-12, vdd)]
            far = bench_common.bits_pwl(pattern, self.read_bit0 - 8 * UI, UI, 35e-12, 0, vdd, before=1)
            far += [(self.read_bit0 + (BURST_BITS + 8) * UI, far[-1][1]), (self.read_bit0 + (BURST_BITS + 8) * UI + 35e-12, vdd)]
            lines += [f"vnear{index} near{index}_src 0 {bench_common.pwl(near)}", f"rnear{index} near{index}_src near_a{index} 50",
                      f"vfar{index} far{index}_src 0 {bench_common.pwl(far)}", f"rfar{index} far{index}_src far_a{index} 48",
                      f"cfar{index} far_a{index} 0 250f", f"cnear{index} near_a{index} 0 200f"]

        # read path
        lines += [f"xladder {' '.join(f'vc{i}' for i in range(6))} vref vref75 vhalf vddq_misc 0 vref_ladder",
                  "xdqsrx dqs_pad vref75 in_rx strobe vdd_core 0 dqs_receiver",
                  f"xdqsdelay strobe {' '.join(f'dc{i}' for i in range(6))} dqsd dqsdb vdd_core 0 dqs_delay",
                  "xse dqsd dq_pad vref se seb vdd_core 0 slicer",
                  "xso dqsdb dq_pad vref so sob vdd_core 0 slicer",
                  f"xdes se so dqsd dqsdb rd_en rd_phase ck0 ck4 {rx_byte} vdd_core 0 deserializer",
                  "chalf vhalf 0 1f"]
        lines += bench_common.code_sources("vc", [f"vc{i}" for i in range(6)], codes["vref"], vdd)
        lines += bench_common.code_sources("dc", [f"dc{i}" for i in range(6)], codes["strobe"], vdd)
        lines += bench_common.code_sources("phase", ["rd_phase"], codes["rd_phase"], vdd)
        lines += [f"vrden rden_src 0 {bench_common.pwl([(0, 0), (READ_ENABLE, 0), (READ_ENABLE + 20e-12, vdd)])}",
                  "rrden rden_src rd_en 100"]

        vectors = ["v(dq_far)", "v(dqs_far)", "v(dq_pad)", "v(dqs_pad)", "v(dout_dq)", "v(vctrl)", "v(word_clk)"]
        vectors += [f"v(rx_word{i})" for i in range(16)]
        vectors += ["v(dqsd)", "v(se)", "v(so)", "v(ck0)", "v(ck4)"] + [f"v(q{i})" for i in range(8)]
        vectors += [f"i({name})" for name in ("vdd_dll", "vdd_ser", "vdd_drv", "vddq_drv", "vddq_term")]
        lines += [".save " + " ".join(vectors), f".tran 1p {STOP:.4e} 0 {bench_common.MAX_STEP} uic", ".control", "run",
                  *bench_common.wrdata("lane.txt", vectors), ".endc"]
        return "\n".join(lines), vectors

    def timeline(self):
        """The write's first bit at the driver input, and when the driver turns on and off."""
        first_bit = (2 * FIRST_WORD + TX_LATENCY) * SER
        self.first_bit_driver = first_bit
        self.turnaround = first_bit + 9.5 * SER
        return first_bit, first_bit - 1.5 * SER, self.turnaround

    def read_waveforms(self, bits):
        """The DRAM's read: DQ and DQS levels for its 48 ohm driver, and when it drives."""
        vdd = self.vdd
        edge = 50e-12
        self.read_bit0 = READ_PREAMBLE + 4 * UI
        strobe = [1 - index % 2 for index in range(4 + BURST_BITS)]
        dqs = bench_common.bits_pwl([0] + strobe + [0], READ_PREAMBLE - UI, UI, edge, 0, vdd, before=0)
        data = [1] * 5 + list(bits) + [1]
        dq = bench_common.bits_pwl(data, READ_PREAMBLE - UI, UI, edge, 0, vdd, before=1)
        end = self.read_bit0 + (BURST_BITS + 2) * UI
        drive = [(0, 0), (READ_PARK, 0), (READ_PARK + 20e-12, vdd), (end, vdd), (end + 20e-12, 0)]
        dqs = [(0, 0)] + [point for point in dqs if point[0] > 0]
        dq = [(0, vdd)] + [point for point in dq if point[0] > 0]
        return dq, dqs, drive

    # analysis

    def write_figures(self, columns, bits):
        vdd = self.vdd
        time = columns["time"]
        # the strobe's own middle while the slice drives it; from the turnaround on, the DRAM parks it low
        during = (time > self.first_bit_driver - 0.5e-9) & (time < self.turnaround)
        dqs_level = (columns["v(dqs_far)"][during].max() + columns["v(dqs_far)"][during].min()) / 2
        times, directions = measure.crossings(time, columns["v(dqs_far)"], dqs_level)
        window = (times > self.first_bit_driver - 0.5e-9) & (times < self.turnaround + 1e-9)
        times, directions = times[window], directions[window]
        rises = np.nonzero(directions > 0)[0]
        if rises.size == 0:
            raise RuntimeError("the write strobe never rose at the DRAM")
        edges = times[rises[0]:rises[0] + BURST_BITS]
        if edges.size != BURST_BITS:
            raise RuntimeError(f"{edges.size} write strobe edges at the DRAM, {BURST_BITS} expected")
        height, phase = measure.eye_height(time, columns["v(dq_far)"], edges[0], UI, bits)
        ones = measure.sample(time, columns["v(dq_far)"], edges[0] + np.arange(BURST_BITS) * UI + phase)
        threshold = (ones[bits == 1].min() + ones[bits == 0].max()) / 2
        received = (measure.sample(time, columns["v(dq_far)"], edges + UI / 2) > threshold).astype(int)
        return {"write_errors": measure.compare_bits(bits, received), "write_eye_mv": height * 1e3,
                "write_phase_ps": phase * 1e12, "dram_vref_v": threshold, "write_edges": edges}

    def read_stream(self, columns):
        """rx_word bits in line order, one word for each word_clk period, sampled mid-word."""
        vdd = self.vdd
        time = columns["time"]
        rises, directions = measure.crossings(time, columns["v(word_clk)"], vdd / 2)
        rises = rises[directions > 0]
        instants = rises[:-1] + WORD / 2
        words = np.array([measure.sample(time, columns[f"v(rx_word{bit})"], instants) > vdd / 2 for bit in range(16)]).T
        return rises[:-1], words.astype(int).ravel()

    def read_position(self, codes, strobe_delay):
        """Where the burst's bit 0 must stand in the read stream, fixed by the design's timing.

        The rings start at position 2, so strobe edge e (1 at the first preamble edge) fills bit
        (e + 3) mod 8 of byte (e + 3) // 8. Bit b of the burst is sampled by edge 5 + b - shift. A
        byte moves on its last edge, the byte register takes it on the chosen phase, and the gearbox
        puts the byte that it samples at ser_clk edge s at stream bit 8 (s + 1).
        """
        shift = codes["shift"]
        first_edge = 5 - shift
        byte, offset = divmod(first_edge + 3, 8)
        last_edge = 8 * byte + 4
        moved = READ_PREAMBLE + codes["flight"] + (last_edge - 1) * UI + strobe_delay + codes["move_delay"]
        clock = codes["clock_offset"] + (SER / 2 if codes["rd_phase"] else 0)
        taken = clock + np.ceil((moved - clock) / SER) * SER
        sampled = np.ceil((taken + 60e-12) / SER) * SER
        return int(round(8 * (sampled / SER + 1))) + offset

    def choose_phase(self, flight, strobe_delay, move_delay, clock_offset):
        """rd_phase whose clock edge falls nearest the middle of the byte's 1 ns hold."""
        moved = READ_PREAMBLE + flight + 3 * UI + strobe_delay + move_delay
        best = None
        for phase in (0, 1):
            clock = clock_offset + phase * SER / 2
            distance = abs(((clock - moved) % SER) - SER / 2)
            if best is None or distance < best[0]:
                best = (distance, phase)
        return best[1]

    def energy(self, columns, edges):
        start, stop = edges[0] - 0.5 * UI, edges[0] + (BURST_BITS - 0.5) * UI
        parts = {}
        for name in ("vdd_dll", "vdd_ser", "vdd_drv", "vddq_drv", "vddq_term"):
            parts[name] = measure.energy(columns["time"], self.vdd, -columns[f"i({name})"], start, stop) / BURST_BITS
        return parts


def plot_eyes(columns, write, folder, corner, vdd):
    """Write eye at the DRAM pad and read eye at the slice's pad, folded on two UIs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = columns["time"]
    # a run that ends before the read burst (a write-only deck) gets the write eye alone
    panels = [("v(dq_far)", write["write_edges"][0], "write, DRAM pad")]
    if time[-1] > READ_PREAMBLE + (BURST_BITS + 8) * UI:
        panels.append(("v(dq_pad)", None, "read, slice pad"))
    figure, axes = plt.subplots(1, len(panels), figsize=(4 * len(panels), 3.2), dpi=100, squeeze=False)
    axes = axes[0]
    for axis, (node, start, title) in zip(axes, panels):
        if start is None:
            crossings, directions = measure.crossings(time, columns["v(dqs_pad)"], 0.75 * vdd)
            later = crossings[crossings > READ_PREAMBLE + 0.3e-9]
            start = later[4]
        for bit in range(BURST_BITS - 1):
            window = (time >= start + (bit - 0.5) * UI) & (time <= start + (bit + 1.5) * UI)
            axis.plot((time[window] - start - bit * UI) * 1e12, columns[node][window], color="tab:blue", lw=0.4, alpha=0.5)
        axis.set_title(f"{title}, {corner}")
        axis.set_xlabel("time in UI window (ps)")
        axis.set_xlim(-0.5 * UI * 1e12, 1.5 * UI * 1e12)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("volts")
    axes[0].axhline(write["dram_vref_v"], color="tab:red", lw=0.8)
    figure.tight_layout()
    path = Path(folder) / f"lane_eyes_{corner}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "benches/lane.py (make lane)"})
    plt.close(figure)


def replot(folder, corner, plots):
    """Eye plots of a finished lane run, from its saved waveforms (folder/lane/lane.txt)."""
    if not plots:
        raise SystemExit("lane: --replot needs --plots or LANE_PLOTS")
    path = folder / "lane" / "lane.txt"
    names = path.read_text().split("\n", 1)[0].split()[1:]
    columns = bench_common.read_columns(path, names)
    vdd = float(bench_common.run_deck.corner(corner)["vdd"])
    lane = Lane(argparse.Namespace(vdd=vdd))
    lane.timeline()
    write = lane.write_figures(columns, burst())
    plot_eyes(columns, write, plots, corner, vdd)
    print(f"write_errors = {write['write_errors']}", f"write_eye_mv = {write['write_eye_mv']:.1f}", sep="\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--behavioural", default="", help="blocks to take as bring-up views, comma-separated, or all")
    parser.add_argument("--plots", default=os.environ.get("LANE_PLOTS"), help="folder for the eye plots")
    parser.add_argument("--replot", default=None, help="a lane run's folder: draw its eye plots again, simulating nothing")
    arguments = parser.parse_args()
    if arguments.replot:
        replot(Path(arguments.replot), arguments.corner, arguments.plots)
        return
    behavioural = bench_common.BLOCKS if arguments.behavioural == "all" else [b for b in arguments.behavioural.split(",") if b]
    setup = bench_common.Setup(arguments.corner, arguments.dir, behavioural)
    lane = Lane(setup)
    bits = burst()

    # the DLL locks on its block bench while the codes are searched: two ngspice runs at a time
    with ThreadPoolExecutor(2) as pool:
        locking = None if setup.is_behavioural("dll_line") else pool.submit(dll_lock.lock, setup)
        zq = lane.search_zq()
        vref_code, vref, low = lane.search_vref(zq)
        strobe = lane.search_strobe(zq)
        lock = locking.result() if locking else None
    vctrl = lock["vctrl_end"] if lock else 0.4
    bias = lock["bias_end"] if lock else None
    # strobe edge to holding register (the deserializer bench: 182 ps at tt, 246 at ss, 144 at ff)
    move_delay, clock_offset = 180e-12, 30e-12
    rd_phase = lane.choose_phase(strobe["flight"], strobe["strobe_delay"], move_delay, clock_offset)
    codes = {"pu": zq["pu"][0], "pd": zq["pd"][0], "vref": vref_code, "rd_phase": rd_phase,
             "move_delay": move_delay, "clock_offset": clock_offset, **strobe}

    text, vectors = lane.deck(codes, vctrl, bias)
    setup.run("lane", text)
    columns = bench_common.read_columns(setup.folder / "lane" / "lane.txt", vectors)

    write = lane.write_figures(columns, bits)
    _, stream = lane.read_stream(columns)
    position = lane.read_position(codes, strobe["strobe_delay"])
    if position < 0 or position + BURST_BITS > stream.size:
        raise RuntimeError(f"the read burst would stand at bit {position} of a {stream.size}-bit stream")
    received = stream[position:position + BURST_BITS]
    read_errors = measure.compare_bits(bits, received)
    energy = lane.energy(columns, write["write_edges"])

    print(f"zq_pu_code = {zq['pu'][0]}", f"zq_pu_ohm = {zq['pu'][1]:.2f}", f"zq_pd_code = {zq['pd'][0]}",
          f"zq_pd_ohm = {zq['pd'][1]:.2f}", f"vref_code = {vref_code}", f"vref_v = {vref:.4f}",
          f"strobe_code = {strobe['strobe']}", f"strobe_shift = {strobe['shift']}",
          f"strobe_delay_ps = {strobe['strobe_delay'] * 1e12:.1f}", f"strobe_dcd_ps = {strobe['strobe_dcd'] * 1e12:.1f}",
          f"dqs_flight_ps = {strobe['flight'] * 1e12:.1f}",
          f"rd_phase = {rd_phase}", f"vctrl_start_v = {vctrl:.4f}", sep="\n")
    if lock is not None:
        print(f"dll_lock_error_ps = {lock['error_end'] * 1e12:.2f}")
    print(f"write_errors = {write['write_errors']}", f"read_errors = {read_errors}",
          f"bits_compared = {2 * BURST_BITS}", f"write_eye_mv = {write['write_eye_mv']:.1f}",
          f"write_energy_pj = {sum(energy.values()) * 1e12:.4f}", sep="\n")
    for name, value in energy.items():
        print(f"energy_{name}_pj = {value * 1e12:.4f}")
    print("read stream: " + "".join(map(str, stream)), file=sys.stderr)
    print(f"read burst expected at stream bit {position}", file=sys.stderr)
    if arguments.plots:
        plot_eyes(columns, write, arguments.plots, setup.corner, setup.vdd)
    for note in lane.notes:
        print("note: " + note, file=sys.stderr)


if __name__ == "__main__":
    main()
