"""The cocotb side of the logic bench: clocks, the front end's step each ser_clk period, and the
controller's traffic through bagsel_ctrl's register port and data interface."""

from cocotb.clock import Clock
from cocotb.triggers import Timer

# probe fields of bench_top.sv, lowest bits first; the first 22 are the front end's outs
PROBE = (
    ("dll_preset", 1), ("dll_hold", 1), ("dll_arm", 1), ("dll_band", 1), ("clk_en", 1),
    ("zq_step", 1), ("zq_rep_pu", 7), ("zq_rep_pd", 7), ("zq_swap", 1), ("zq_strobe", 1),
    ("zq_pu", 7), ("zq_pd", 7), ("vref_code", 6), ("dqs_code", 6), ("rd_phase", 1), ("rd_en", 1),
    ("drv_oe", 1), ("drv_odt", 1), ("dram_rd", 1), ("tx_byte", 8), ("dqst_byte", 8), ("dqsc_byte", 8),
    ("cmd_ready", 1), ("rd_valid", 1), ("rd_word", 16), ("reg_rdata", 16),
    ("result_valid", 1), ("result_base", 5), ("result_errors", 28), ("state", 4),
)
PROBE_WIDTH = sum(width for _, width in PROBE)
OUTS = tuple(name for name, _ in PROBE[:22])

STATES = ("halt", "preset", "lock", "zq_pu", "zq_pd", "prepare", "dqs", "vref", "recentre", "ready",
          "sleep", "wake")

# register map of bagsel_ctrl
REG = {"ctrl": 0x00, "steps": 0x01, "status": 0x02, "timeout": 0x03, "state": 0x04, "zq_pu": 0x05,
       "zq_pd": 0x06, "zq_pu_search": 0x07, "zq_pd_search": 0x08, "vref": 0x09, "dqs": 0x0A,
       "read_align": 0x0B, "read_latency": 0x0C, "min_run": 0x0D, "dqs_run": 0x0E, "vref_run": 0x0F,
       "wake_count": 0x10, "idle_limit": 0x11, "idle_time": 0x12, "errors": 0x13, "check": 0x14,
       "recentre_run": 0x15}
CTRL_START, CTRL_IDLE, CTRL_BAND, CTRL_PRBS_WRITE, CTRL_PRBS_CHECK, CTRL_CHECK = (1 << bit for bit in range(6))
STEP_BITS = {"lock": 1, "zq": 2, "train": 4}
STATUS_BITS = ("done", "ready", "locked", "zq_fail", "train_fail", "asleep", "cmd_dropped", "long_wake",
               "check_done")
TIMEOUT_BITS = ("reset", "lock", "zq_pu", "zq_pd", "dqs", "vref", "recentre")

SER_PS = 1000
# clocks of the last bench started in this simulation; a new bench stops them first
RUNNING = []
UNKNOWN = frozenset("xzXZuUwW-")


class BenchError(RuntimeError):
    """The bench met something that it can't go on from (an unknown output, a stalled sequence)."""


def decode(value):
    fields = {}
    for name, width in PROBE:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def bits(value, names):
    return {name: bool(value >> index & 1) for index, name in enumerate(names)}


class Bench:
    """bench_top driven period by period, with front the link model's front end (or a double)."""

    def __init__(self, dut, front):
        self.dut = dut
        self.front = front
        self.edge = 0
        self.started = False
        self.probe = None
        self.band = 0
        self.trace = []
        self.write_edges = []
        self.words_run = 0
        self.gated_words = 0
        self.clocks = None
        self.clock_band = 0
        self.ins = {}

    # clocks and the front end

    def period_ps(self):
        return SER_PS * (2 if self.clock_band else 1)

    async def start(self):
        dut = self.dut
        while RUNNING:
            RUNNING.pop().stop()
        for name in ("reg_addr", "reg_wdata", "reg_we", "wr_en", "wr_word", "rd_req", "dll_late", "zq_cmp",
                     "rx_byte", "ser_clk", "word_clk"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(self.period_ps() // 2, unit="ps")
        self.started = True

    def start_clocks(self):
        """Both clocks rise now, together; every even edge from here is a word_clk rising edge."""
        while RUNNING:
            RUNNING.pop().stop()
        self.clock_band = self.band
        span = self.period_ps()
        self.clocks = (Clock(self.dut.ser_clk, span, unit="ps", impl="gpi"),
                       Clock(self.dut.word_clk, 2 * span, unit="ps", impl="gpi"))
        for clock in self.clocks:
            clock.start(start_high=True)
            RUNNING.append(clock)

    async def period(self):
        """One ser_clk period; returns at three quarters of it, where the controller's inputs may
        change for the next rising edge."""
        dut = self.dut
        span = self.period_ps()
        if self.clocks is None or self.band != self.clock_band and self.edge % 2 == 0:
            # the half-speed clocks take over at the next word_clk rising edge
            if self.clocks is not None:
                await Timer(span - span // 4 * 3, unit="ps")
            self.start_clocks()
            span = self.period_ps()
            await Timer(span // 4 * 3, unit="ps")
        else:
            await Timer(span, unit="ps")

        # outs as they stand once every flop of the period has switched, the gearbox's bytes on
        # the falling edge included
        # the handle's bit string, read directly, because building a LogicArray of 149 bits each
        # period cost most of the bench's time
        text = dut.probe._handle.get_signal_val_binstr()
        if not UNKNOWN.isdisjoint(text):
            raise BenchError(f"unknown output at ser_clk edge {self.edge}: {text}")
        self.probe = decode(int(text, 2))
        outs = {name: self.probe[name] for name in OUTS}
        ins = self.front.step(self.edge, outs)
        for name in ("dll_late", "zq_cmp", "rx_byte"):
            value = int(ins[name])
            if self.ins.get(name) != value:
                getattr(dut, name).value = value
                self.ins[name] = value

        if self.edge % 2 == 0 and self.probe["result_valid"]:
            self.record_result()
        self.band = self.probe["dll_band"]
        self.edge += 1

    async def word(self):
        """One word clock from a word_clk rising edge; returns the probe of its first period."""
        if self.edge % 2:
            raise BenchError("a word clock must start on a word_clk rising edge")
        await self.period()
        first = self.probe
        await self.period()
        self.words_run += 1
        self.gated_words += not first["clk_en"]
        return first

    async def words(self, count):
        for _ in range(count):
            await self.word()

    def record_result(self):
        probe = self.probe
        state = STATES[probe["state"]] if probe["state"] < len(STATES) else str(probe["state"])
        code = probe["vref_code"] if state == "vref" else probe["dqs_code"]
        for k in range(4):
            errors = probe["result_errors"] >> 7 * k & 0x7F
            self.trace.append((state, code, probe["rd_phase"], probe["result_base"] + k, errors))

    # controller side

    async def reset(self, words=4):
        if not self.started:
            await self.start()
        self.dut.rst_n.value = 0
        await self.words(words)
        self.dut.rst_n.value = 1
        await self.word()

    async def write_reg(self, name, value):
        dut = self.dut
        dut.reg_addr.value = REG[name]
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await self.word()
        dut.reg_we.value = 0

    async def read_reg(self, name):
        self.dut.reg_addr.value = REG[name]
        await self.word()
        return self.probe["reg_rdata"]

    async def status(self):
        return bits(await self.read_reg("status"), STATUS_BITS)

    async def until(self, condition, limit, what):
        """Run word clocks until condition(probe) holds; a BenchError after limit words."""
        for count in range(limit):
            probe = await self.word()
            if condition(probe):
                return count + 1
        raise BenchError(f"{what} did not happen within {limit} word clocks")

    async def bring_up(self, steps=("lock", "zq", "train"), limit=40000):
        """Start the sequencer and run it to its end; returns the word clocks it took."""
        await self.write_reg("steps", sum(STEP_BITS[step] for step in steps))
        await self.write_reg("ctrl", CTRL_START)
        self.dut.reg_addr.value = REG["status"]
        return await self.until(lambda probe: probe["reg_rdata"] & 1, limit, "the end of bring-up")

    async def write_burst(self, words, limit=64):
        """Wait for cmd_ready and write four words; returns the word clock count waited."""
        dut = self.dut
        waited = await self.until(lambda probe: probe["cmd_ready"], limit, "cmd_ready for a write")
        # the ser_clk edge (a word_clk edge) that takes the write
        self.write_edges.append(self.edge)
        for word in words:
            dut.wr_en.value = 1
            dut.wr_word.value = word
            await self.word()
        dut.wr_en.value = 0
        dut.wr_word.value = 0
        return waited

    async def read_burst(self, limit=64, partial=False):
        """Wait for cmd_ready, request a read and collect the four words that come back; with
        partial, the words that came within limit word clocks, however few."""
        dut = self.dut
        await self.until(lambda probe: probe["cmd_ready"], limit, "cmd_ready for a read")
        dut.rd_req.value = 1
        await self.word()
        dut.rd_req.value = 0
        words = []
        for _ in range(limit):
            probe = await self.word()
            if probe["rd_valid"]:
                words.append(probe["rd_word"])
                if len(words) == 4:
                    return words
        if partial:
            return words
        raise BenchError(f"the read returned {len(words)} words within {limit} word clocks")

    async def check_read(self, limit=64):
        """A read compared by the training checker at the trained offset; returns its errors."""
        await self.until(lambda probe: probe["cmd_ready"], limit, "cmd_ready for a check")
        await self.write_reg("ctrl", await self.read_reg("ctrl") | CTRL_CHECK)
        self.dut.reg_addr.value = REG["status"]
        await self.until(lambda probe: probe["reg_rdata"] >> STATUS_BITS.index("check_done") & 1, limit,
                         "the check read")
        return await self.read_reg("check")

    async def registers(self):
        """Every register of interest, decoded."""
        values = {name: await self.read_reg(name) for name in REG}
        pu_search, pd_search = values["zq_pu_search"], values["zq_pd_search"]
        align = values["read_align"]
        return {
            "status": bits(values["status"], STATUS_BITS),
            "timeouts": bits(values["timeout"], TIMEOUT_BITS),
            "state": STATES[values["state"]] if values["state"] < len(STATES) else values["state"],
            "zq_pu": values["zq_pu"], "zq_pd": values["zq_pd"],
            "zq_pu_search": [pu_search & 0x3F, pu_search >> 8 & 0x3F],
            "zq_pd_search": [pd_search & 0x3F, pd_search >> 8 & 0x3F],
            "vref_code": values["vref"], "dqs_code": values["dqs"],
            "bit_offset": align & 0x1F, "rd_phase": align >> 8 & 1,
            "read_latency": values["read_latency"], "min_run": values["min_run"],
            "dqs_run": {"start": values["dqs_run"] & 0x3F, "length": values["dqs_run"] >> 8 & 0x7F},
            "vref_run": {"start": values["vref_run"] & 0x3F, "length": values["vref_run"] >> 8 & 0x7F},
            "recentre_run": {"start": values["recentre_run"] & 0x3F, "length": values["recentre_run"] >> 8 & 0x7F},
            "wake_count": values["wake_count"], "idle_limit": values["idle_limit"],
            "idle_time": values["idle_time"], "errors": values["errors"], "check": values["check"],
        }

    def training_trace(self):
        """Errors against code for each step, rd_phase and bit offset of the last bring-up."""
        trace = {}
        for state, code, phase, offset, errors in self.trace:
            trace.setdefault(state, {}).setdefault(str(phase), {}).setdefault(str(offset), {})[str(code)] = errors
        return trace
