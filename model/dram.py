"""The bench's DRAM: writes sampled on the strobe pair, reads answered on the shared timeline."""

from dataclasses import dataclass, field

from model import timeline

MODES = ("normal", "no_strobe", "all_zero", "slip", "training")
SEED = (1, 0, 0, 0, 0, 0)
# pin model (channel/dram.sp)
PIN_CAP = 250e-15
OHM = 48.0
EDGE = 50e-12
# the DRAM turns its termination off this long before it parks the strobe pair
ODT_LEAD = 0.1e-9
# a strobe crossing counts once the pair has been this far apart on both sides of it
STROBE_HYSTERESIS = 0.02


def prbs6(count, seed=SEED):
    """PRBS6 (x^6 + x^5 + 1), the first six bits being the seed, earliest first."""
    if len(seed) != 6 or not any(seed) or any(bit not in (0, 1) for bit in seed):
        raise ValueError("PRBS6 needs a non-zero seed of six bits")
    bits = list(seed)
    while len(bits) < count:
        bits.append(bits[-5] ^ bits[-6])
    return bits[:count]


@dataclass
class Read:
    """One read as the DRAM drives it: levels per UI from park on, for DQ and DQS_t."""
    command: float
    scale: float
    dq: list
    strobe: list
    strobe_driven: bool
    bits: list = field(default_factory=list)

    @property
    def ui(self):
        return timeline.UI * self.scale

    @property
    def park(self):
        return self.command + timeline.park_time(0) * self.scale

    @property
    def bit0(self):
        return self.command + timeline.read_bit0_time(0) * self.scale

    @property
    def end(self):
        return self.command + timeline.read_end_time(0) * self.scale

    @property
    def odt_off(self):
        return self.park - ODT_LEAD * self.scale


class Dram:
    """Memory of the last burst written, preloaded with the training burst.

    Test modes: no_strobe (the pair is never driven on reads), all_zero (reads drive 0 on every
    bit), slip (the burst leaves one UI late behind a 1), training (reads answer the training
    burst whatever was written).
    """

    def __init__(self, mode="normal", seed=SEED, burst=None):
        self.mode = mode
        self.training = list(burst) if burst is not None else prbs6(timeline.BURST_BITS, seed)
        if len(self.training) != timeline.BURST_BITS or any(bit not in (0, 1) for bit in self.training):
            raise ValueError(f"the training burst must hold {timeline.BURST_BITS} bits of 0 and 1")
        self.samples = {}
        self.reads = []

    @property
    def mode(self):
        return self._mode

    @mode.setter
    def mode(self, mode):
        """A bench may change the mode between reads; each read takes the mode that stands at its command."""
        if mode not in MODES:
            raise ValueError(f"DRAM mode {mode!r} is not one of {', '.join(MODES)}")
        self._mode = mode

    def record(self, times, bits):
        """Bits sampled on a write, each at its sampling instant; a later record of the same instant wins."""
        for time, bit in zip(times, bits):
            self.samples[round(time * 1e13)] = (time, int(bit))

    def writes(self, before=None, ui=timeline.UI):
        """The runs of written bits, earliest first; a gap of more than 1.5 UI ends a run."""
        points = sorted(value for value in self.samples.values() if before is None or value[0] < before)
        runs = []
        for time, bit in points:
            if runs and time - runs[-1][-1][0] < 1.5 * ui:
                runs[-1].append((time, bit))
            else:
                runs.append([(time, bit)])
        return [[bit for _, bit in run] for run in runs]

    def memory(self, before=None, ui=timeline.UI):
        """The burst a read answers: the training burst overwritten by each burst written, in order."""
        burst = list(self.training)
        for run in self.writes(before, ui):
            for start in range(0, len(run), timeline.BURST_BITS):
                chunk = run[start:start + timeline.BURST_BITS]
                burst[:len(chunk)] = chunk
        return burst

    def read(self, command, scale=1.0):
        """Schedule a read for a command launched at time command (a word_clk edge)."""
        if self.mode == "training":
            bits = list(self.training)
        elif self.mode == "all_zero":
            bits = [0] * timeline.BURST_BITS
        else:
            bits = self.memory(before=command, ui=timeline.UI * scale)
        park = round(timeline.PARK_TIME / timeline.UI)
        preamble = timeline.PREAMBLE_UI
        post = round(timeline.POSTAMBLE_TIME / timeline.UI)
        data = bits if self.mode != "slip" else [1] + bits[:-1]
        dq = [1] * (park + preamble) + list(data) + [1] * post
        strobe = timeline.read_strobe_levels(timeline.BURST_BITS)
        read = Read(command, scale, dq, strobe, self.mode != "no_strobe", bits)
        self.reads.append(read)
        return read
