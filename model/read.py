"""The read path at the slice: strobe receiver, delay line, slicers and deserializer."""

import heapq

import numpy as np

PS = 1e-12
EVEN, ODD = 0, 1
# the rings are held at this position while rd_en is low, so the first edge after it loads position 2
HELD = 1
# a pad difference within this of the receiver's offset leaves its output as it stands, so that a
# settled pair at equal levels does not toggle it on rounding noise
RECEIVER_HYSTERESIS = 5e-3


def crossings(time, value, level, hysteresis, state=None):
    """Crossings of value through level that swing past level +- hysteresis on both sides, as
    (time, state after), state 1 above and 0 below; state is the one before the waveform, if known."""
    value = np.asarray(value, dtype=float) - level
    marks = np.where(value > hysteresis, 1, np.where(value < -hysteresis, 0, -1))
    if state is None:
        known = np.nonzero(marks >= 0)[0]
        state = int(marks[known[0]]) if known.size else int(value[0] > 0)
    marks = np.concatenate([[state], marks])
    index = np.where(marks >= 0, np.arange(marks.size), 0)
    np.maximum.accumulate(index, out=index)
    held = marks[index]
    flips = np.nonzero(held[1:] != held[:-1])[0]
    zeros = np.nonzero(np.signbit(value[1:]) != np.signbit(value[:-1]))[0]
    found = []
    for flip in flips:
        before = np.searchsorted(zeros, flip) - 1
        if before < 0:
            found.append((float(time[0]), int(held[flip + 1])))
            continue
        k = zeros[before]
        fraction = -value[k] / (value[k + 1] - value[k])
        found.append((float(time[k] + fraction * (time[k + 1] - time[k])), int(held[flip + 1])))
    return found


class StrobePath:
    """Receiver on DQS_t - DQS_c, then the delay line's true output to the even slicer's clock and its
    complement to the odd slicer's clock."""

    def __init__(self, params):
        self.delay = params["dqs_receiver_delay_ps"] * PS
        self.duty = params["dqs_receiver_duty_error_ps"] * PS
        self.offset = params["dqs_receiver_offset_mv"] * 1e-3
        self.rise = [value * PS for value in params["dqs_delay_rise_ps"]]
        self.fall = [value * PS for value in params["dqs_delay_fall_ps"]]

    def output(self, difference):
        """The receiver's output level for a pad difference (DQS_t - DQS_c)."""
        return int(difference > self.offset)

    def edges(self, time, difference, level):
        """Receiver output edges (time, level after) over a pad difference waveform, from level before it."""
        return crossings(time, difference, self.offset, RECEIVER_HYSTERESIS, level)

    def clock(self, crossing, level, code):
        """The slicer clock edge that a receiver edge makes: (time, side)."""
        if level:
            return crossing + self.delay + self.duty / 2 + self.rise[code], EVEN
        return crossing + self.delay - self.duty / 2 + self.fall[code], ODD


class Slicers:
    """Even and odd StrongARM latches: each averages DQ over its aperture and compares with vref."""

    def __init__(self, params):
        self.offset = params["slicer_offset_mv"] * 1e-3
        self.aperture = params["slicer_aperture_ps"] * PS
        self.sample = params["slicer_sample_delay_ps"] * PS
        self.resolve = params["slicer_resolve_ps"] * PS

    def window(self, clock):
        middle = clock + self.sample
        return middle - self.aperture / 2, middle + self.aperture / 2

    def decide(self, mean, vref):
        return int(mean - vref > self.offset)


class Deserializer:
    """Rings, capture flops, holding register and byte register, run on timed events.

    Each slicer clock edge steps that slicer's ring (or holds it at position 1 while rd_en is low)
    and loads the capture flop the ring then points at, capture_ps later, with the slicer's output
    as it stands then. The odd position 3 load moves the eight captures into the holding register
    move_ps after its edge. The byte register takes the holding register on the selected ck0 or
    ck4 edge; a move inside its setup and hold window gives a byte of old and new bits mixed.
    """

    def __init__(self, params):
        self.capture = params["deserializer_capture_ps"] * PS
        self.move = params["deserializer_move_ps"] * PS
        self.setup = params["deserializer_setup_ps"] * PS
        self.hold = params["deserializer_hold_ps"] * PS
        self.clock_to_q = params["deserializer_clock_to_q_ps"] * PS
        self.resolve = params["slicer_resolve_ps"] * PS

        self.events = []
        self.order = 0
        self.ring = [HELD, HELD]
        self.captures = [[0] * 4, [0] * 4]
        self.outputs = [[(-1.0, 0)], [(-1.0, 0)]]
        self.moves = [(-1.0, 0)]
        self.q = [(-1.0, 0)]
        self.strobes = [0, 0]
        self.mixed = 0

    def _push(self, time, kind, *data):
        heapq.heappush(self.events, (time, self.order, kind, data))
        self.order += 1

    def strobe(self, time, side):
        self._push(time, "strobe", side)

    def clear(self, time):
        """rd_en falls: both rings go to their start position."""
        self._push(time, "clear")

    def clock(self, time, phase):
        # acted on once every move up to the end of its hold window is known
        self._push(time + self.hold, "clock", phase, time)

    def holding_at(self, time):
        value = 0
        for moved, byte in self.moves:
            if moved <= time:
                value = byte
        return value

    def q_at(self, time):
        value = 0
        for changed, byte in self.q:
            if changed <= time:
                value = byte
        return value

    def _output_at(self, side, time):
        value = 0
        for ready, bit in self.outputs[side]:
            if ready <= time:
                value = bit
        return value

    def run(self, until, decide, rd_en, rd_phase):
        """Process every event before until. decide(time, side) is the slicer's decision at its clock
        edge; rd_en(time) and rd_phase(time) are the controls as they stand then."""
        while self.events and self.events[0][0] < until:
            time, _, kind, data = heapq.heappop(self.events)
            if kind == "strobe":
                side = data[0]
                self.strobes[side] += 1
                bit = decide(time, side)
                self.outputs[side] = self.outputs[side][-1:] + [(time + self.resolve, bit)]
                if rd_en(time):
                    self.ring[side] = (self.ring[side] + 1) % 4
                else:
                    self.ring[side] = HELD
                position = self.ring[side]
                self._push(time + self.capture, "capture", side, position)
                if side == ODD and position == 3 and rd_en(time):
                    self._push(time + self.move, "move")
            elif kind == "clear":
                self.ring = [HELD, HELD]
            elif kind == "capture":
                side, position = data
                self.captures[side][position] = self._output_at(side, time)
            elif kind == "move":
                even, odd = self.captures
                bits = [even[0], odd[0], even[1], odd[1], even[2], odd[2], even[3], odd[3]]
                self.moves = self.moves[-3:] + [(time, sum(bit << i for i, bit in enumerate(bits)))]
            elif kind == "clock":
                phase, edge = data
                if phase != (4 if rd_phase(edge) else 0):
                    continue
                byte = self.holding_at(edge - self.setup)
                if any(edge - self.setup < moved < edge + self.hold for moved, _ in self.moves):
                    # a move inside the window: the register takes the new odd bits and the old even
                    # bits, so that the byte reads wrong
                    byte = (self.holding_at(edge + self.hold) & 0xAA) | (byte & 0x55)
                    self.mixed += 1
                self.q = self.q[-3:] + [(edge + self.clock_to_q, byte)]
