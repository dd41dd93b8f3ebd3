"""The DLL cycle by cycle: line delay, phases, the phase detector's arming and late bit, the pump."""

from collections import deque
from dataclasses import dataclass

PS = 1e-12
# launches kept for a look back over a burst
HISTORY = 64


@dataclass
class Launch:
    """One ser_clk edge through the line: the rising time of each phase ck0 to ck7."""
    index: int
    start: float
    period: float
    delay: float
    phases: list

    @property
    def ck8(self):
        return self.phases[0] + self.delay


class Dll:
    """Line delay D after preset, pumped once a cycle by the phase detector.

    Each pair of a ck8 edge and the ck0 edge that follows it (one period after ck8's own launch)
    moves D by -gain (error - static error), error being ck8 less ck0, so the error falls by the
    share gain each cycle. The detector pairs edges only once armed, which it is on the first ck4
    rising edge after a ck4 falling edge that follows the release of its rst_n.
    """

    def __init__(self, params, band=0):
        self.gain = params["dll_loop_gain"]
        self.static = [value * PS for value in params["dll_static_error_ps"]]
        self.phase_error = [value * PS for value in params["dll_phase_error_ps"]]
        self.offset = params["dll_ck0_offset_ps"] * PS
        self.low = [value * PS for value in params["dll_delay_min_ps"]]
        self.high = [value * PS for value in params["dll_delay_max_ps"]]
        self.line_gain = [value * PS for value in params["dll_line_gain_ps_per_mv"]]
        self.droop = params["dll_hold_droop_mv_per_us"] / 1e-6
        self.late_offset = params["dll_late_offset_ps"] * PS

        self.band = band
        self.delay = self.low[band]
        self.late = 0
        self.launches = []
        self.history = deque(maxlen=HISTORY)
        self.armed_at = None
        self.release = None
        self.fell = False
        self.ck4 = []
        self.pending = None
        self.pairs = 0

    def launch_at(self, index):
        """The launch of ser_clk edge index among the recent ones; None if the clock was stopped then
        or the edge is too old."""
        for launch in reversed(self.history):
            if launch.index == index:
                return launch
            if launch.index < index:
                break
        return None

    def lock_error(self, launch):
        """ck8 less the ck0 edge a period after the launch, less the static error at lock."""
        return launch.delay - launch.period - self.static[self.band]

    def clamp(self):
        self.delay = min(max(self.delay, self.low[self.band]), self.high[self.band])

    def set_band(self, band):
        if band == self.band:
            return
        position = (self.delay - self.low[self.band]) / (self.high[self.band] - self.low[self.band])
        self.band = band
        self.delay = self.low[band] + position * (self.high[band] - self.low[band])

    def disarm(self):
        self.armed_at = None
        self.release = None
        self.fell = False
        self.pending = None

    def rearm(self, time):
        self.disarm()
        self.release = time

    def follow_arm(self, arm, was_armed, time):
        """The logic's dll_arm: a rise rearms the detector at time, and a low level keeps it disarmed."""
        if arm and not was_armed:
            self.rearm(time)
        elif not arm:
            self.disarm()

    def _arming(self, until):
        """Consume ck4 edges up to until; the detector arms on a rise that follows a fall after release."""
        while self.ck4 and self.ck4[0][0] < until:
            time, rising = self.ck4.pop(0)
            if self.release is None or self.armed_at is not None or time <= self.release:
                continue
            if not rising:
                self.fell = True
            elif self.fell:
                self.armed_at = time

    def _late(self, sample):
        """ck8, delayed by the late offset, sampled at a ck0 edge; 50% duty assumed."""
        for launch in self.launches[-3:]:
            rise = launch.ck8 + self.late_offset
            if rise <= sample < rise + launch.period / 2:
                return 1
        return 0

    def cycle(self, index, start, period, running, hold, preset):
        """Advance over one ser_clk period; return the Launch of its edge, or None with the clock stopped.

        hold and preset are the values that stand during the period.
        """
        launch = None
        if running:
            ck0 = start + self.offset
            if self.launches:
                self.late = self._late(ck0)

            # pair the last ck8 with this ck0
            if self.pending is not None:
                earlier = self.pending
                self._arming(min(earlier.ck8, ck0))
                if self.armed_at is not None and self.armed_at < min(earlier.ck8, ck0) and not hold:
                    error = earlier.ck8 - ck0
                    self.delay -= self.gain[self.band] * (error - self.static[self.band])
                    self.pairs += 1
                self.pending = None
            if preset:
                self.delay = self.low[self.band]
            self.clamp()

            delay = self.delay
            phases = [ck0 + i * delay / 8 + self.phase_error[i] for i in range(8)]
            launch = Launch(index, start, period, delay, phases)
            self.launches = self.launches[-2:] + [launch]
            self.history.append(launch)
            self.ck4 += [(phases[4], True), (phases[4] + period / 2, False)]
            self.pending = launch
        elif preset:
            self.delay = self.low[self.band]

        if hold:
            self.delay += self.droop * period * self.line_gain[self.band]
            self.clamp()
        return launch
