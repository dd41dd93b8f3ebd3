import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import timeline  # noqa: E402
from model.dram import Dram, prbs6  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from model.params import load_params  # noqa: E402
from model.read import crossings  # noqa: E402

import model_double  # noqa: E402

T = timeline.SER_PERIOD
UI = timeline.UI
PS = 1e-12
COMMAND_WORD = 20
WORDS = COMMAND_WORD + 20
# rd_en falls this many word clocks after the command, once the burst's last strobe edge is in
RD_EN_OFF_WORDS = 8


def params(path_ps, **changes):
    """tt with a locked line (D = T from preset) and a strobe path of path_ps from the pad crossing to
    the slicers' sampling instant, the same at every code."""
    found = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    line = path_ps - found["dqs_receiver_delay_ps"] - found["slicer_sample_delay_ps"]
    found.update(dll_delay_min_ps=[1000.0, 2000.0], dll_static_error_ps=[0.0, 0.0], dqs_receiver_duty_error_ps=0.0,
                 dqs_delay_rise_ps=[line] * 64, dqs_delay_fall_ps=[line] * 64)
    found.update(changes)
    return found


def outs(word, rd_phase, vref_code=35):
    return dict(dll_preset=int(word < 2), dll_hold=0, dll_arm=0, dll_band=0, clk_en=1, zq_step=0, zq_rep_pu=0,
                zq_rep_pd=0, zq_swap=0, zq_strobe=0, zq_pu=56, zq_pd=56, vref_code=vref_code, dqs_code=0,
                rd_phase=rd_phase, rd_en=int(COMMAND_WORD + timeline.RD_EN_WORDS <= word < COMMAND_WORD + RD_EN_OFF_WORDS),
                drv_oe=0, drv_odt=1, dram_rd=int(word == COMMAND_WORD), tx_byte=0, dqst_byte=0, dqsc_byte=255)


def read(found, rd_phase, dram=None):
    front = FrontEnd(found, dram=dram, channel=model_double, aggressors=False)
    stream = []
    for edge in range(2 * WORDS):
        stream.append(front.step(edge, outs(edge // 2, rd_phase))["rx_byte"])
    bits = [byte >> i & 1 for byte in stream[2 * COMMAND_WORD:] for i in range(8)]
    return front, stream, bits


def find(bits, burst):
    text = "".join(map(str, bits))
    return text.find("".join(map(str, burst)))


def expected_position(front, found, rd_phase):
    """Stream bit of the burst's bit 0, from the design's rule and the strobe pair's pad crossings."""
    start = COMMAND_WORD * 2 * T + 4 * T
    times, true = front.waveform("dqs_t", "near", start, start + 14 * T)
    _, complement = front.waveform("dqs_c", "near", start, start + 14 * T)
    difference = true - complement
    index = np.nonzero(np.signbit(difference[1:]) != np.signbit(difference[:-1]))[0]
    # a strobe edge swings well past zero on both sides; a settled pair only wanders about it
    index = index[(index > 30) & (index < difference.size - 31)]
    index = index[(np.abs(difference[index - 30]) > 0.05) & (np.abs(difference[index + 31]) > 0.05)
                  & (np.sign(difference[index - 30]) != np.sign(difference[index + 31]))]
    pad = times[index] - difference[index] * (times[index + 1] - times[index]) / (difference[index + 1] - difference[index])
    assert pad.size == 4 + timeline.BURST_BITS

    path = found["dqs_receiver_delay_ps"] + found["dqs_delay_rise_ps"][0]
    sample = (path + found["slicer_sample_delay_ps"]) * PS
    shift = math.floor(sample / UI)
    first_edge = 5 - shift                     # edges count from 1, the first preamble edge
    byte, position = divmod(first_edge + 3, 8)
    last_edge = 8 * byte + 4
    moved = pad[last_edge - 1] + path * PS + found["deserializer_move_ps"] * PS
    clock = found["dll_ck0_offset_ps"] * PS + (T / 2 if rd_phase else 0)
    setup = found["deserializer_setup_ps"] * PS
    taken = clock + math.ceil((moved + setup - clock) / T) * T
    settled = taken + found["deserializer_clock_to_q_ps"] * PS
    step = math.ceil(settled / T) - 1
    return 8 * (step - 2 * COMMAND_WORD) + position


@pytest.mark.parametrize("rd_phase", [0, 1])
@pytest.mark.parametrize("path_ps", [60.0, 190.0, 310.0])
def test_bit_0_lands_where_the_design_puts_it(path_ps, rd_phase):
    found = params(path_ps)
    front, _, bits = read(found, rd_phase)
    assert find(bits, prbs6(64)) == expected_position(front, found, rd_phase)
    assert front.deserializer.mixed == 0


def test_unequal_paths_land_one_bit_apart():
    _, _, early = read(params(190.0), 0)
    _, _, late = read(params(310.0), 0)
    assert find(late, prbs6(64)) == find(early, prbs6(64)) - 1


def test_rd_phase_moves_the_byte_by_half_a_period():
    _, stream0, _ = read(params(190.0), 0)
    _, stream1, _ = read(params(190.0), 1)
    assert stream1[2 * COMMAND_WORD:] != stream0[2 * COMMAND_WORD:]
    assert stream1[2 * COMMAND_WORD + 1:-1] == stream0[2 * COMMAND_WORD + 2:] or \
        stream1[2 * COMMAND_WORD:-1] == stream0[2 * COMMAND_WORD + 1:]


def test_slipped_burst_lands_a_bit_late():
    found = params(190.0)
    front, _, normal = read(found, 0)
    _, _, slipped = read(found, 0, Dram("slip"))
    position = find(normal, prbs6(64))
    assert find(slipped, prbs6(64)[:-1]) == position + 1
    assert slipped[position] == 1


def test_all_zero_burst():
    found = params(190.0)
    front, _, normal = read(found, 0)
    position = find(normal, prbs6(64))
    _, _, zero = read(found, 0, Dram("all_zero"))
    assert zero[position:position + 64] == [0] * 64
    assert find(zero, prbs6(64)) == -1


def test_no_strobe_captures_nothing():
    front, stream, _ = read(params(190.0), 0, Dram("no_strobe"))
    assert front.deserializer.strobes == [0, 0]
    assert set(stream) == {0}


def test_vref_settles_with_the_ladder_time_constant():
    found = params(190.0)
    front = FrontEnd(found, channel=model_double, aggressors=False)
    front.step(0, outs(0, 0, vref_code=10))
    front.step(1, outs(0, 0, vref_code=50))
    change = T + timeline.LAUNCH_DELAY
    tau = found["vref_tau_ns"] * 1e-9
    low, high = found["vref_v"][10], found["vref_v"][50]
    assert front._vref_at(change) == pytest.approx(low)
    assert front._vref_at(change + tau) == pytest.approx(high - (high - low) / math.e)
    assert front._vref_at(change + 10 * tau) == pytest.approx(high, abs=1e-4 * (high - low))


def test_a_sweep_of_codes_solves_each_line_once():
    found = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    front = FrontEnd(found, channel=model_double, aggressors=False)
    spacing = 12
    edge = 0
    for read_number in range(-1, 6):
        for word in range(spacing):
            values = outs(word + COMMAND_WORD, 0)
            values.update(dqs_code=8 * max(read_number, 0), dll_preset=0)
            if read_number < 0:
                values.update(dram_rd=0, rd_en=0)
            for _ in range(2):
                front.step(edge, values)
                edge += 1
    assert front.solves == 3
    assert front.cache_hits == 3 * 5
