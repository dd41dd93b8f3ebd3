"""A stand-in for the link model's front end, for the controller's unit tests only.

It keeps the contract's step(edge, outs) -> ins and little else: a first-order DLL with the late
bit, a ZQ comparator against ideal codes, a DRAM that keeps the last burst written, and a read
path that lands the burst in the rx_byte stream at a bit offset set by the strobe delay code.
"""

import random

BURST = [int(bit) for bit in "1000001000011000101001111010001110010010110111011001101010111111"]
UI = 125.0


class FrontEndDouble:
    def __init__(self, delay_min=850.0, delay_max=1400.0, gain=0.15, late_offset=10.0, droop_ps_per_us=2.0,
                 zq_pu=30.3, zq_pd=27.8, zq_offset=0.0, strobe=True, dram="normal", seed=3,
                 delay_ps=lambda code: 150.0 + 4.0 * code, eye=(20.0, 105.0), flips=()):
        self.delay_min, self.delay_max = delay_min, delay_max
        self.gain, self.late_offset, self.droop = gain, late_offset, droop_ps_per_us
        self.delay = delay_min
        self.armed = False
        self.zq_ideal = (zq_pu, zq_pd)
        self.zq_offset = zq_offset
        self.zq_decision = 0
        self.strobe = strobe
        self.dram = dram
        self.delay_ps = delay_ps
        self.eye = eye
        # (vref_code, dqs_code) pairs where a read comes back with one bit inverted
        self.flips = set(flips)
        self.rng = random.Random(seed)
        self.memory = list(BURST)
        self.written = []
        self.stream = {}
        self.last = {}
        self.reads = []
        self.band = 0

    def period(self):
        return 1000.0 * (2 if self.band else 1)

    def late(self):
        position = self.delay + self.late_offset
        period = self.period()
        return int(period / 2 < position <= period)

    def landing(self, code, phase):
        """Bit offset of the burst in the capture window, or None where the slicers miss the eye."""
        sample = self.delay_ps(code) - UI / 2
        shift, within = divmod(sample, UI)
        if not self.eye[0] <= within <= self.eye[1]:
            return None
        # the byte register on ck4 takes each byte half a period later, a byte later in the stream
        if phase == 1 and self.delay_ps(code) < 250.0 or phase == 0 and self.delay_ps(code) > 330.0:
            return None
        return 8 + int(shift) + 8 * phase

    def step(self, edge, outs):
        # dll
        if outs["dll_band"] != self.band:
            self.band = outs["dll_band"]
        period = self.period()
        high = self.delay_max * (2 if self.band else 1)
        low = self.delay_min * (2 if self.band else 1)
        if outs["dll_preset"]:
            self.delay = low
            self.armed = False
        elif outs["clk_en"] and outs["dll_arm"] and not outs["dll_hold"]:
            if self.armed:
                self.delay += self.gain * (period - self.delay)
            self.armed = True
        else:
            self.armed = self.armed and outs["dll_arm"]
        if outs["dll_hold"]:
            self.delay += self.droop * period * 1e-6
        self.delay = min(max(self.delay, low), high)

        # zq: the node rises with a pull-up code and falls with a pull-down code
        if outs["zq_strobe"]:
            step = outs["zq_step"]
            trial = (outs["zq_rep_pd"] if step else outs["zq_rep_pu"]) / 2
            above = (trial - self.zq_ideal[step]) * (-1 if step else 1)
            difference = -above if outs["zq_swap"] else above
            self.zq_decision = int(difference > self.zq_offset)

        # dram: a write burst is the bytes sent while DQS_t toggles
        if outs["drv_oe"] and outs["dqst_byte"] == 0x55:
            self.written += [outs["tx_byte"] >> i & 1 for i in range(8)]
            if len(self.written) == 64:
                self.memory = self.written
                self.written = []
        if outs["dram_rd"] and not self.last.get("dram_rd"):
            self.command(edge, outs)
        self.last = outs

        byte = 0
        if outs["rd_en"]:
            byte = sum(self.stream.get(8 * (edge + 1) + i, 0) << i for i in range(8))
        return {"dll_late": self.late(), "zq_cmp": self.zq_decision, "rx_byte": byte}

    def command(self, edge, outs):
        """The window's first byte is the one sampled at ser_clk edge edge + 7 (read latency 2)."""
        burst = [0] * 64 if self.dram == "all_zero" else list(self.memory)
        if self.dram == "slip":
            burst = [1] + burst[:-1]
        if (outs["vref_code"], outs["dqs_code"]) in self.flips:
            burst[5] ^= 1
        offset = self.landing(outs["dqs_code"], outs["rd_phase"]) if self.strobe else None
        base = 8 * (edge + 7)
        self.reads.append((edge, outs["dqs_code"], outs["rd_phase"], offset))
        for position in range(48):
            self.stream[base + position] = self.rng.getrandbits(1) if self.strobe else 0
        if offset is None:
            for position in range(48, 96):
                self.stream[base + position] = self.rng.getrandbits(1) if self.strobe else 0
            return
        for index, bit in enumerate(burst + [1] * 16):
            self.stream[base + offset + index] = bit
