"""Bench timing shared by the link model and the transistor lane."""

UI = 125e-12
SER_PERIOD = 1e-9
WORD_PERIOD = 2e-9
BURST_BITS = 64
BURST_WORDS = BURST_BITS // 16

# controller flops: clock to output after word_clk rises
LAUNCH_DELAY = 50e-12

# write
# a word launched at word_clk edge n is sampled by the slice at edge n + 1; from that edge to the
# ck0 rising edge that starts the word's bit 0 at the driver input
WRITE_LATENCY_SER = 1
# the drivers turn on this many word clocks before the burst's first word is launched, so that
# DQS_t low and DQS_c high stand for at least one byte before bit 0
WRITE_OE_LEAD_WORDS = 1
# the DRAM samples DQ a quarter strobe period after each crossing of DQS_t and DQS_c
WRITE_SAMPLE_DELAY = UI / 2
# The bench's neighbours of DQ run their PRBS over the write burst with a byte to spare on either
# side, timed from ser_clk: each aggressor bit is centred this long after the ser_clk edge that
# starts the same bit of DQ at ck0. That matches DQ's own path at tt only, so at ss DQ's edges
# trail the aggressors' by about 35 ps, and the model must time them the same way.
AGGRESSOR_LEAD = 0.4e-9

# read
# a read command at word_clk edge k: the DRAM parks the pair (DQS_t low, DQS_c high) at
# (k + READ_LATENCY_WORDS) word clocks plus PARK_OFFSET, holds it for one byte, sends two
# toggling preamble cycles, then the burst with DQ edge-aligned to DQS, then parks again
READ_LATENCY_WORDS = 2
PARK_OFFSET = 0.85e-9
PARK_TIME = 8 * UI
PREAMBLE_UI = 4
POSTAMBLE_TIME = 8 * UI
# rd_en rises LAUNCH_DELAY after word_clk edge k + RD_EN_WORDS, while the parked pair holds the
# rings' clocks low and before the first preamble edge reaches them
RD_EN_WORDS = 3


def launch_time(edge):
    """When the bench's flops change tx_word and dqs_en after word_clk edge edge."""
    return edge * WORD_PERIOD + LAUNCH_DELAY


def oe_time(first_edge):
    """When the drivers turn on for a burst whose first word is launched at word_clk edge first_edge."""
    return launch_time(first_edge - WRITE_OE_LEAD_WORDS)


def write_bit0_time(first_edge):
    """The ser_clk edge whose ck0 edge starts the burst's bit 0 at the driver input (ck0's own delay
    from ser_clk not included)."""
    return (first_edge + 1) * WORD_PERIOD + WRITE_LATENCY_SER * SER_PERIOD


def park_time(command_edge):
    return (command_edge + READ_LATENCY_WORDS) * WORD_PERIOD + PARK_OFFSET


def read_bit0_time(command_edge):
    """When the DRAM starts driving the burst's bit 0 at its own pin."""
    return park_time(command_edge) + PARK_TIME + PREAMBLE_UI * UI


def read_end_time(command_edge):
    """When the DRAM stops driving, after the parked pair that follows the burst."""
    return read_bit0_time(command_edge) + BURST_BITS * UI + POSTAMBLE_TIME


def read_strobe_levels(burst_bits=BURST_BITS):
    """DQS_t in each UI from park_time on (DQS_c is its complement): parked, preamble, burst, parked."""
    park = round(PARK_TIME / UI)
    toggling = [1 - index % 2 for index in range(PREAMBLE_UI + burst_bits)]
    return [0] * park + toggling + [0] * round(POSTAMBLE_TIME / UI)


def rd_en_time(command_edge):
    return (command_edge + RD_EN_WORDS) * WORD_PERIOD + LAUNCH_DELAY
