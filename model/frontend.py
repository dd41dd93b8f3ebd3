"""The slice's analog front end for the logic's bench, stepped once per ser_clk period."""

import bisect
import importlib
import math
import time as clock
from collections import OrderedDict

import numpy as np

from model import timeline, zq
from model.dll import Dll
from model.dram import EDGE as DRAM_EDGE, ODT_LEAD, OHM as DRAM_OHM, PIN_CAP, STROBE_HYSTERESIS, Dram, prbs6
from model.params import validate
from model.read import Deserializer, Slicers, StrobePath, crossings
from model.serializer import Serializer

PS = 1e-12
LINES = ("dq", "dqs_t", "dqs_c")
OUTS = ("dll_preset", "dll_hold", "dll_arm", "dll_band", "clk_en", "zq_step", "zq_rep_pu", "zq_rep_pd", "zq_swap",
        "zq_strobe", "zq_pu", "zq_pd", "vref_code", "dqs_code", "rd_phase", "rd_en", "drv_oe", "drv_odt", "dram_rd",
        "tx_byte", "dqst_byte", "dqsc_byte")
LIMITS = {"zq_rep_pu": 127, "zq_rep_pd": 127, "zq_pu": 127, "zq_pd": 127, "vref_code": 63, "dqs_code": 63,
          "tx_byte": 255, "dqst_byte": 255, "dqsc_byte": 255}
BYTES = {"dq": "tx_byte", "dqs_t": "dqst_byte", "dqs_c": "dqsc_byte"}
# ser_clk periods in a word clock: word_clk rises with every such ser_clk edge
WORD = round(timeline.WORD_PERIOD / timeline.SER_PERIOD)

# the bench's pad and ESD at the slice
PAD_CAP = 200e-15
DT = 1e-12
# each solve starts this long before its segment from the loads standing then, and runs this long
# past the last known activity, by which time the line has settled
LEAD = 4e-9
SETTLE = 4e-9
# a segment that has run this many periods hands over to a new one, so that a long write or a
# train of reads never grows one solve without bound
LONGEST = 32
# enable, termination and DRAM termination switching
SWITCH = 20e-12
AGGRESSOR_EDGE = 35e-12
AGGRESSOR_SEEDS = ((1, 1, 0, 1, 0, 1), (0, 0, 1, 1, 1, 0))
# solves kept, the least recently used dropped first; a read at one termination code is three
CACHED = 48
# changes this far outside a solve can still reach into it, through their ramps
WIDEST = 0.2e-9
# event times are rounded to this before the loads are built, so that the same read at another
# time gives the same arrays and the same cache entry
QUANTUM = 1e-15
OFF, ODT, DRIVE = 0, 1, 2
NEVER = -math.inf


class Track:
    """A value that changes at given instants, with the value before the first change."""

    def __init__(self, value):
        self.times = [NEVER]
        self.values = [value]

    def set(self, time, value):
        if value == self.values[-1] and time >= self.times[-1]:
            return False
        index = bisect.bisect_right(self.times, time)
        self.times.insert(index, time)
        self.values.insert(index, value)
        return True

    def at(self, time):
        return self.values[bisect.bisect_right(self.times, time) - 1]

    def between(self, start, stop):
        low = bisect.bisect_left(self.times, start)
        high = bisect.bisect_left(self.times, stop)
        return list(zip(self.times[low:high], self.values[low:high]))

    def any_between(self, start, stop):
        return bisect.bisect_left(self.times, stop) > bisect.bisect_left(self.times, start)


class Line:
    """What loads one line at each end, in time."""

    def __init__(self):
        self.mode = Track((OFF, 0, 0))
        self.level = Track(0)
        self.odt = Track(1)
        self.drive = Track(0)
        self.data = Track(1)
        self.near_aggressors = [Track(1), Track(1)]
        self.far_aggressors = [Track(1), Track(1)]
        # times of the changes that move the loads, in the order they became known
        self.changes = []


class Segment:
    def __init__(self, start, end, reason):
        self.start = start
        self.end = end
        self.reason = reason
        self.next = None
        self.solutions = {}
        self.extracted = False

    @property
    def owned_end(self):
        return self.end if self.next is None else min(self.end, self.next.start)


class Solution:
    def __init__(self, start, stop, time, near, far, known):
        self.start = start
        self.stop = stop
        self.time = time
        self.near = near
        self.far = far
        self.known = known


def ramp_sum(count, origin, events, initial, width):
    """Level on the grid origin + k DT from initial and its changes (time, value), each a linear ramp
    of width(step) centred on its time."""
    steps = np.zeros(count + 1)
    value = initial
    for time, new in events:
        step = new - value
        if step == 0:
            continue
        value = new
        span = width(step)
        centre = round((time - origin) / QUANTUM) * QUANTUM
        if centre + span / 2 <= 0:
            steps[0] += step
            continue
        first = max(int(math.floor((centre - span / 2) / DT)), 0)
        last = min(int(math.ceil((centre + span / 2) / DT)), count)
        if first >= count:
            continue
        index = np.arange(first, last + 1)
        ramp = np.clip((index * DT - centre) / span + 0.5, 0.0, 1.0) * step
        steps[first] += ramp[0]
        steps[first + 1:last + 1] += np.diff(ramp)
    return initial + np.cumsum(steps[:count])


def edge_ramp(edge_ps, cap, ohm):
    """Width of the linear Thevenin ramp that gives a 20 to 80% pad edge of edge_ps behind the pad's
    own RC: the two add roughly in quadrature, and a linear ramp's 20 to 80% is 0.6 of it."""
    rc = math.log(4) * cap * ohm
    return max(math.sqrt(max((edge_ps * PS) ** 2 - rc ** 2, 0.0)) / 0.6, 2 * DT)


class FrontEnd:
    """DLL, ZQ comparator, write path into the DRAM and read path into the byte register."""

    def __init__(self, params, dram=None, channel=None, aggressors=True, periods=(1e-9, 2e-9)):
        self.params = validate(params)
        params = self.params
        self.dram = dram if dram is not None else Dram()
        self.channel = channel
        self.aggressors = aggressors
        self.periods = periods

        self.dll = Dll(params)
        self.serializers = {line: Serializer(params) for line in LINES}
        self.strobe = StrobePath(params)
        self.slicers = Slicers(params)
        self.deserializer = Deserializer(params)
        self.lines = {line: Line() for line in LINES}
        self.segments = []
        self.cache = OrderedDict()
        self.solves = 0
        self.cache_hits = 0
        self.solve_seconds = 0.0

        self.vddq = params["vddq_v"]
        self.near_cap = PAD_CAP + params["driver_pad_cap_ff"] * 1e-15
        self.driver_delay = params["driver_delay_ps"] * PS
        # the pad's own time constant: the driver's 50 ohm beside the line's
        self.rise = edge_ramp(params["driver_rise_ps"], self.near_cap, 25.0)
        self.fall = edge_ramp(params["driver_fall_ps"], self.near_cap, 25.0)
        self.vref_tau = params["vref_tau_ns"] * 1e-9

        self.edge = 0
        self.base = (0, 0.0)
        self.period = None
        self.previous = None
        self.controls = None
        self.bytes = None
        self.vref = None
        self.vref_code = None
        self.zq_cmp = 0
        self.pad_done = None
        self.receiver = 0
        self.aggressor_state = [list(seed) for seed in AGGRESSOR_SEEDS]
        self.aggressors_moving = False
        self.strobe_before = 0
        self.reads = []

    # the contract

    def step(self, edge, outs):
        """Advance over the ser_clk period that starts at rising edge edge; return what the flops see
        at edge + 1."""
        if edge != self.edge:
            raise ValueError(f"step for edge {edge}, but the front end stands at edge {self.edge}")
        outs = self._checked(outs)
        previous = self.previous or outs

        # the bench's clocks take up a new band at the first word_clk rising edge after dll_band changes
        period = self.periods[previous["dll_band"]]
        if self.period is None or (period != self.period and edge % WORD == 0):
            self.base = (edge, self._start(edge) if self.period else 0.0)
            self.period = period
        period = self.period
        start = self._start(edge)
        stop = start + period
        switch = start + timeline.LAUNCH_DELAY

        # controls as the logic's flops switch them
        if self.previous is None:
            self.controls = {name: Track(outs[name]) for name in ("rd_en", "rd_phase", "dqs_code")}
            self.bytes = {line: Track(outs[BYTES[line]]) for line in LINES}
            value = self.params["vref_v"][outs["vref_code"]]
            self.vref = (NEVER, value, value)
            self.vref_code = outs["vref_code"]
        for name, track in self.controls.items():
            track.set(switch, outs[name])
        if previous["rd_en"] and not outs["rd_en"]:
            self.deserializer.clear(switch)
        # the gearbox's byte register loads on ser_clk's falling edge
        byte_switch = start + period / 2 + timeline.LAUNCH_DELAY
        for line in LINES:
            self.bytes[line].set(byte_switch, outs[BYTES[line]])
        if outs["vref_code"] != self.vref_code:
            self._set_vref(switch, outs["vref_code"])

        # DLL
        launch = self.dll.cycle(edge, start, period, bool(previous["clk_en"]), bool(previous["dll_hold"]),
                                bool(previous["dll_preset"]))
        self.dll.follow_arm(outs["dll_arm"], bool(self.previous and self.previous["dll_arm"]), switch)
        self.dll.set_band(outs["dll_band"])

        # drivers and serializers
        mode = DRIVE if outs["drv_oe"] else ODT if outs["drv_odt"] else OFF
        state = (mode, outs["zq_pu"] if mode else 0, outs["zq_pd"] if mode == DRIVE else 0)
        for line in LINES:
            self._near_mode(line, switch + self.driver_delay, state)
        for line in LINES:
            byte_at = self._byte_reader(line, byte_switch + period)
            for time, level in self.serializers[line].emit(launch, byte_at):
                self._near_level(line, time + self.driver_delay, level)
        if self.aggressors and launch is not None:
            self._near_aggressors(launch, self._byte_reader("dqs_t", byte_switch + period))

        # DRAM
        if outs["dram_rd"] and edge % WORD == 0:
            self._read_command(start, period)

        self._segments(start, stop, period)

        # read path
        if outs["rd_en"] or previous["rd_en"]:
            self._receiver(max(self.pad_done, start - period) if self.pad_done is not None else start - period, stop)
        if launch is not None:
            self.deserializer.clock(launch.phases[0], 0)
            self.deserializer.clock(launch.phases[4], 4)
        self.deserializer.run(stop, self._decide, lambda time: self.controls["rd_en"].at(time),
                              lambda time: self.controls["rd_phase"].at(time))

        # ZQ
        if outs["zq_strobe"]:
            node = zq.node_voltage(self.params, outs["zq_step"], outs["zq_rep_pu"], outs["zq_rep_pd"])
            self.zq_cmp = zq.compare(self.params, node, outs["zq_swap"])

        self.previous = outs
        self.edge += 1
        return {"dll_late": self.dll.late, "zq_cmp": self.zq_cmp, "rx_byte": self.deserializer.q_at(stop)}

    def _checked(self, outs):
        missing = [name for name in OUTS if name not in outs]
        if missing:
            raise KeyError(f"outs lacks {', '.join(missing)}")
        clean = {}
        for name in OUTS:
            value = int(outs[name])
            if not 0 <= value <= LIMITS.get(name, 1):
                raise ValueError(f"outs {name} = {value} is out of range")
            clean[name] = value
        return clean

    def _start(self, edge):
        first, time = self.base
        return time + (edge - first) * (self.period or self.periods[0])

    def _byte_reader(self, line, limit):
        track = self.bytes[line]
        return lambda time: track.at(time) if time < limit else None

    # loads at the two ends

    def _changed(self, line, time):
        self.lines[line].changes.append(time)

    def _near_mode(self, line, time, state):
        if self.lines[line].mode.set(time, state):
            self._changed(line, time)

    def _near_level(self, line, time, level):
        tracks = self.lines[line]
        tracks.level.set(time, level)
        if tracks.mode.at(time)[0] == DRIVE:
            self._changed(line, time)

    def _near_aggressors(self, launch, byte_at):
        """The neighbours as the lane bench drives them: each from its seed a byte before the strobe
        starts to toggle until a byte after it stops, high otherwise, and timed from ser_clk
        (timeline.AGGRESSOR_LEAD) rather than from DQ's own path."""
        strobe = self.serializers["dqs_t"]
        moving = bool(self.strobe_before or strobe.sent or strobe.upcoming(byte_at))
        self.strobe_before = strobe.sent
        if moving and not self.aggressors_moving:
            self.aggressor_state = [list(seed) for seed in AGGRESSOR_SEEDS]
        self.aggressors_moving = moving
        tracks = self.lines["dq"]
        ui = launch.period / 8
        for number, state in enumerate(self.aggressor_state):
            for i in range(8):
                bit = 1
                if moving:
                    state.append(state[-5] ^ state[-6])
                    bit = state.pop(0)
                time = launch.start + timeline.AGGRESSOR_LEAD + i * ui
                if tracks.near_aggressors[number].set(time, bit):
                    self._changed("dq", time)

    def _read_command(self, command, period):
        scale = period / timeline.SER_PERIOD
        if self.reads and command + (timeline.park_time(0) - ODT_LEAD) * scale < self.reads[-1].end:
            raise RuntimeError("a read command came while the DRAM still answers the one before")
        self._extract_before(command)
        read = self.dram.read(command, scale=scale)
        self.reads.append(read)
        ui = read.ui
        for line in LINES:
            tracks = self.lines[line]
            tracks.odt.set(read.odt_off, 0)
            tracks.odt.set(read.end, 1)
            self._changed(line, read.odt_off)
            if line == "dq":
                levels = read.dq
            elif not read.strobe_driven:
                continue
            else:
                levels = read.strobe if line == "dqs_t" else [1 - level for level in read.strobe]
            tracks.drive.set(read.park, 1)
            tracks.drive.set(read.end, 0)
            previous = tracks.data.at(read.park)
            for index, level in enumerate(levels):
                if level != previous:
                    tracks.data.set(read.park + index * ui, level)
                    previous = level
            if previous != 1:
                tracks.data.set(read.end, 1)
        if self.aggressors:
            tracks = self.lines["dq"]
            for number, seed in enumerate(AGGRESSOR_SEEDS):
                bits = prbs6(len(read.dq), seed)
                for index, bit in enumerate(bits + [1]):
                    tracks.far_aggressors[number].set(read.park + index * ui, bit)

    # segments of activity and the channel solves

    def _activity(self, line, start, stop):
        tracks = self.lines[line]
        if tracks.mode.any_between(start, stop) or tracks.odt.any_between(start, stop):
            return True
        if tracks.drive.at(start) or tracks.drive.any_between(start, stop):
            return True
        driving = tracks.mode.at(start)[0] == DRIVE
        return driving and (tracks.level.any_between(start, stop) or
                            any(track.any_between(start, stop) for track in tracks.near_aggressors))

    def _segments(self, start, stop, period):
        trigger = None
        if any(start <= read.odt_off < stop for read in self.reads[-4:]):
            trigger = "read"
        elif any(state[0] == DRIVE for _, state in self.lines["dq"].mode.between(start, stop)):
            trigger = "write"
        active = trigger is not None or any(self._activity(line, start, stop) for line in LINES)
        current = self.segments[-1] if self.segments else None
        live = current is not None and current.end > start
        if trigger or (active and (not live or start - current.start >= LONGEST * period)):
            segment = Segment(start, stop + SETTLE, trigger or "activity")
            if current is not None:
                current.next = segment
            self.segments.append(segment)
            current = segment
        if active:
            later = [read.end for read in self.reads[-4:] if read.odt_off < stop]
            current.end = max([current.end, stop + SETTLE] + [end + SETTLE for end in later])

        # bits the DRAM sampled in segments that are over
        for segment in self.segments[-8:]:
            if not segment.extracted and segment.owned_end <= start:
                self._extract(segment, segment.owned_end)
                segment.extracted = True

    def _segment_at(self, time):
        for segment in reversed(self.segments[-8:]):
            if segment.start <= time < segment.owned_end:
                return segment
            if segment.start <= time:
                return None
        return None

    def _solution(self, segment, line, until):
        solution = segment.solutions.get(line)
        tracks = self.lines[line]
        if solution is not None:
            later = tracks.changes[solution.known:]
            valid = min([solution.stop] + [time - WIDEST / 2 for time in later])
            if until <= valid:
                return solution
        return self._solve(segment, line)

    def _solve(self, segment, line):
        begin = segment.start - LEAD
        count = int(round((segment.end - begin) / DT)) + 1
        key = self._key(line, begin, count)
        if key in self.cache:
            self.cache_hits += 1
            self.cache.move_to_end(key)
            result = self.cache[key]
        else:
            near, far, aggressors = self._loads(line, begin, count)
            solver = self.channel or importlib.import_module("model.channel")
            started = clock.process_time()
            result = solver.solve("dq" if line == "dq" else "dqs", near, far, (count - 1) * DT, dt=DT,
                                  aggressors=aggressors, params={"vddq": self.vddq})
            self.solve_seconds += clock.process_time() - started
            self.solves += 1
            result = {name: np.asarray(result[name], dtype=float) for name in ("time", "near", "far")}
            if result["time"].size != count:
                raise RuntimeError(f"the channel solve gave {result['time'].size} points, {count} expected")
            self.cache[key] = result
            if len(self.cache) > CACHED:
                self.cache.popitem(last=False)
        solution = Solution(begin, segment.end, begin + result["time"], result["near"], result["far"],
                            len(self.lines[line].changes))
        segment.solutions[line] = solution
        return solution

    def _key(self, line, begin, count):
        """Everything the loads of a solve are built from, with times taken from its start."""
        tracks = self.lines[line]
        early = begin - WIDEST
        end = begin + (count - 1) * DT + WIDEST
        parts = [line, count, self.aggressors]
        for track in [tracks.mode, tracks.level, tracks.odt, tracks.drive, tracks.data,
                      *tracks.near_aggressors, *tracks.far_aggressors]:
            parts.append(track.at(early))
            parts.append(tuple((round((time - begin) / QUANTUM), value) for time, value in track.between(early, end)))
        return tuple(parts)

    def _loads(self, line, begin, count):
        tracks = self.lines[line]
        params = self.params
        end = begin + (count - 1) * DT + WIDEST
        early = begin - WIDEST

        def ramps(track, width):
            return ramp_sum(count, begin, track.between(early, end), track.at(early), width)

        # near: the driver's legs as a Thevenin source while it drives, its pull-ups alone as termination
        level = ramps(tracks.level, lambda step: self.rise if step > 0 else self.fall)
        near_up = np.zeros(count)
        near_down = np.zeros(count)
        states = [tracks.mode.at(early)] + [state for _, state in tracks.mode.between(early, end)]
        times = [None] + [time for time, _ in tracks.mode.between(early, end)]
        previous = None
        for time, (mode, pull_up, pull_down) in zip(times, states):
            up = np.zeros(count)
            down = np.zeros(count)
            if mode == ODT:
                up += 1 / params["driver_pu_ohm"][pull_up]
            elif mode == DRIVE:
                up = level / params["driver_pu_ohm"][pull_up]
                down = (1 - level) / params["driver_pd_ohm"][pull_down]
            if previous is None:
                near_up, near_down = up, down
            else:
                weight = ramp_sum(count, begin, [(time, 1.0)], 0.0, lambda step: SWITCH)
                near_up = near_up + weight * (up - previous[0])
                near_down = near_down + weight * (down - previous[1])
            previous = (up, down)

        # far: the DRAM's termination and its 48 ohm driver towards its data
        odt = ramps(tracks.odt, lambda step: SWITCH)
        drive = ramps(tracks.drive, lambda step: SWITCH)
        data = ramps(tracks.data, lambda step: DRAM_EDGE)
        far_up = (odt + drive * data) / DRAM_OHM
        far_down = drive * (1 - data) / DRAM_OHM

        # ramps summed in floating point can dip a rounding error under zero
        near = {"c": self.near_cap, "g_up": np.maximum(near_up, 0.0), "g_down": np.maximum(near_down, 0.0)}
        far = {"c": PIN_CAP, "g_up": np.maximum(far_up, 0.0), "g_down": np.maximum(far_down, 0.0)}
        aggressors = None
        if line == "dq" and self.aggressors:
            aggressors = {side: [self.vddq * np.clip(ramps(track, lambda step: AGGRESSOR_EDGE), 0.0, 1.0)
                                 for track in group]
                          for side, group in (("near", tracks.near_aggressors), ("far", tracks.far_aggressors))}
        return near, far, aggressors

    def _dc(self, line, time):
        """The level of a settled line from the loads at both ends."""
        tracks = self.lines[line]
        params = self.params
        mode, pull_up, pull_down = tracks.mode.at(time)
        up = down = 0.0
        if mode == ODT:
            up += 1 / params["driver_pu_ohm"][pull_up]
        elif mode == DRIVE:
            if tracks.level.at(time):
                up += 1 / params["driver_pu_ohm"][pull_up]
            else:
                down += 1 / params["driver_pd_ohm"][pull_down]
        if tracks.drive.at(time):
            if tracks.data.at(time):
                up += 1 / DRAM_OHM
            else:
                down += 1 / DRAM_OHM
        if tracks.odt.at(time):
            up += 1 / DRAM_OHM
        return self.vddq * up / (up + down) if up + down > 0 else self.vddq

    def waveform(self, line, end, start, stop):
        """Voltage at the slice pad (end "near") or the DRAM pin ("far") on the 1 ps grid from start to stop."""
        first = math.ceil(start / DT - 1e-6)
        last = math.floor(stop / DT + 1e-6)
        times = np.arange(first, last + 1) * DT
        values = np.empty(times.size)
        done = 0
        while done < times.size:
            time = times[done]
            segment = self._segment_at(time)
            if segment is None:
                later = [s.start for s in self.segments[-8:] if s.start > time]
                until = min(later) if later else math.inf
                count = int(np.searchsorted(times, until, side="left")) - done
                values[done:done + count] = self._dc(line, time)
            else:
                until = segment.owned_end
                count = int(np.searchsorted(times, until, side="left")) - done
                solution = self._solution(segment, line, times[done + count - 1])
                trace = solution.near if end == "near" else solution.far
                offset = int(round((times[done] - solution.start) / DT))
                values[done:done + count] = trace[offset:offset + count]
            done += max(count, 1)
        return times, values

    # write: the DRAM samples DQ on the strobe pair

    def _extract_before(self, time):
        for segment in self.segments[-8:]:
            if not segment.extracted and segment.start < time:
                self._extract(segment, min(segment.owned_end, time))

    def _extract(self, segment, stop):
        tracks = self.lines["dqs_t"]
        writing = tracks.mode.at(segment.start)[0] == DRIVE or any(
            state[0] == DRIVE for _, state in tracks.mode.between(segment.start, stop))
        if not writing or stop <= segment.start:
            return
        times, true = self.waveform("dqs_t", "far", segment.start, stop)
        _, complement = self.waveform("dqs_c", "far", segment.start, stop)
        found = crossings(times, true - complement, 0.0, STROBE_HYSTERESIS)
        found = [time for time, _ in found if not any(read.park <= time <= read.end for read in self.reads)]
        if not found:
            return
        scale = (self.period or timeline.SER_PERIOD) / timeline.SER_PERIOD
        instants = np.array(found) + timeline.WRITE_SAMPLE_DELAY * scale
        grid, dq = self.waveform("dq", "far", instants.min() - DT, instants.max() + DT)
        values = np.interp(instants, grid, dq)
        bits = []
        for instant, value in zip(instants, values):
            _, _, pull_down = self.lines["dq"].mode.at(instant)
            resistance = self.params["driver_pd_ohm"][pull_down]
            low = self.vddq * resistance / (resistance + DRAM_OHM)
            bits.append(int(value > (self.vddq + low) / 2))
        self.dram.record(instants, bits)

    # read: receiver, delay line, slicers, deserializer

    def _receiver(self, start, stop):
        times, true = self.waveform("dqs_t", "near", start, stop)
        _, complement = self.waveform("dqs_c", "near", start, stop)
        difference = true - complement
        level = self.receiver if self.pad_done is not None and self.pad_done >= start else \
            self.strobe.output(difference[0])
        for time, new in self.strobe.edges(times, difference, level):
            code = self.controls["dqs_code"].at(time)
            self.deserializer.strobe(*self.strobe.clock(time, new, code))
            level = new
        self.receiver = level
        self.pad_done = stop

    def _decide(self, time, side):
        low, high = self.slicers.window(time)
        times, values = self.waveform("dq", "near", low, high)
        mean = float(np.mean(values)) if values.size else float(self._dc("dq", time))
        return self.slicers.decide(mean, self._vref_at(time))

    def _set_vref(self, time, code):
        self.vref = (time, self._vref_at(time), self.params["vref_v"][code])
        self.vref_code = code

    def _vref_at(self, time):
        changed, start, target = self.vref
        if time <= changed:
            return start
        return target + (start - target) * math.exp(-(time - changed) / self.vref_tau)
