"""The serializer: bits at the driver input from the bytes and the DLL's phases."""

PS = 1e-12


class Serializer:
    """Byte register on ck6; bit i of that byte drives the output from ck<i> of the next launch.

    The byte register takes whatever byte stands at its input when ck6 rises, so a line far from
    lock (ck6 late in the period or early) loads the gearbox's next or previous byte, as the
    transistors would. Bit i starts at ck<i> plus the rise or fall delay plus the sum of the width
    errors of the bits before it. With the clock stopped the last bit ends when ck7 falls.
    """

    def __init__(self, params):
        self.rise = params["serializer_delay_rise_ps"] * PS
        self.fall = params["serializer_delay_fall_ps"] * PS
        widths = params["serializer_width_error_ps"]
        mean = sum(widths) / len(widths)
        self.shift = [sum(width - mean for width in widths[:i]) * PS for i in range(8)]
        self.level = 0
        self.loaded = 0
        self.sent = 0
        self.pending = None
        self.last = None

    def resolve(self, byte_at):
        """Load the byte register at the last ck6 edge, once the byte standing then is known."""
        if self.pending is not None:
            byte = byte_at(self.pending)
            if byte is not None:
                self.loaded = byte
                self.pending = None

    def emit(self, launch, byte_at):
        """Driver-input transitions (time, level) for one period: a launch, or None with the clock stopped."""
        self.resolve(byte_at)
        transitions = []
        if launch is None:
            self.sent = 0
            if self.last is not None and self.level:
                transitions.append((self.last.phases[7] + self.last.period / 2 + self.fall, 0))
                self.level = 0
            self.last = None
            return transitions

        if self.pending is not None:
            raise RuntimeError("the serializer's byte register was never loaded before the next launch")
        self.sent = self.loaded
        for i in range(8):
            bit = self.loaded >> i & 1
            if bit != self.level:
                transitions.append((launch.phases[i] + self.shift[i] + (self.rise if bit else self.fall), bit))
                self.level = bit
        self.pending = launch.phases[6]
        self.last = launch
        self.resolve(byte_at)
        return transitions

    def upcoming(self, byte_at):
        """The byte the next launch will send, as far as it is known now."""
        if self.pending is None:
            return self.loaded
        byte = byte_at(self.pending)
        return self.loaded if byte is None else byte
