"""The first burst after an idle: the burst sent, what the DRAM caught of it and what came back."""

from model import timeline

WORD_BITS = 16
WORD_NS = timeline.WORD_PERIOD * 1e9
# the logic counts the idle in 2 ns units whatever the band
IDLE_UNIT_NS = 2.0
# the logic's count starts on the word after the one that stops the clock
IDLE_COUNT_LAG = 1


class WakeError(ValueError):
    """A wake result that can't be judged."""


def burst_words(bits):
    """The words of a burst, bit j of word w being bit 16 w + j on the line."""
    bits = [int(bit) for bit in bits]
    if len(bits) != timeline.BURST_BITS or any(bit not in (0, 1) for bit in bits):
        raise WakeError(f"a burst is {timeline.BURST_BITS} bits of 0 and 1")
    return [sum(bits[WORD_BITS * word + j] << j for j in range(WORD_BITS))
            for word in range(timeline.BURST_WORDS)]


def capture_errors(samples, sent, start, stop):
    """Errors of a write burst as the DRAM sampled it between start and stop.

    samples are the DRAM's (time, bit) pairs. The k-th sample in the window is compared with bit k
    sent. Every bit that differs, every bit sent and not sampled, and every sample past the burst's
    length counts as an error. Returns the errors and the samples found.
    """
    if not stop > start:
        raise WakeError("the capture window must end after it starts")
    sent = [int(bit) for bit in sent]
    if not sent:
        raise WakeError("no bits sent")
    caught = [int(bit) for time, bit in sorted(samples) if start < time < stop]
    wrong = sum(bit != want for bit, want in zip(caught, sent))
    return {"errors": wrong + abs(len(caught) - len(sent)), "captured": len(caught)}


def word_errors(sent, back):
    """Bit errors of the words read back against those sent; a word that never came counts 16."""
    if not sent:
        raise WakeError("no words sent")
    if len(back) > len(sent):
        raise WakeError(f"{len(back)} words read back for {len(sent)} sent")
    wrong = sum(bin((word ^ got) & 0xFFFF).count("1") for word, got in zip(sent, back))
    return wrong + WORD_BITS * (len(sent) - len(back))


def launch_edge(take_edge):
    """The ser_clk edge whose ck0 edge starts bit 0 of a write taken at ser_clk edge take_edge."""
    word = round(timeline.WORD_PERIOD / timeline.SER_PERIOD)
    if take_edge % word:
        raise WakeError(f"a write is taken on a word_clk edge, not at ser_clk edge {take_edge}")
    return round(timeline.write_bit0_time(take_edge // word + 1) / timeline.SER_PERIOD)


def idle_lengths(idle_time, gated_words):
    """The idle in ns from the logic's idle_time register and from the word clocks the bench saw
    with clk_en low; the two must agree to the word."""
    if isinstance(idle_time, bool) or not isinstance(idle_time, int) or idle_time < 0:
        raise WakeError(f"idle_time {idle_time!r} is not a count")
    if isinstance(gated_words, bool) or not isinstance(gated_words, int) or gated_words <= 0:
        raise WakeError(f"the clock was gated for {gated_words!r} word clocks")
    register = idle_time * IDLE_UNIT_NS
    counted = (gated_words - IDLE_COUNT_LAG) * WORD_NS
    if register != counted:
        raise WakeError(f"idle_time gives {register:g} ns, the gated word clocks {counted:g} ns")
    return register
