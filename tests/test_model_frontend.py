import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import timeline  # noqa: E402
from model.dll import Launch  # noqa: E402
from model.dram import Dram, prbs6  # noqa: E402
from model.frontend import OUTS, FrontEnd  # noqa: E402
from model.params import load_params  # noqa: E402
from model.serializer import Serializer  # noqa: E402

import model_double  # noqa: E402

T = timeline.SER_PERIOD
UI = timeline.UI
PS = 1e-12


@pytest.fixture(scope="module")
def base():
    return load_params(ROOT / "tests" / "cases" / "model_tt.json")


def outs(**changes):
    values = dict(dll_preset=0, dll_hold=0, dll_arm=0, dll_band=0, clk_en=1, zq_step=0, zq_rep_pu=0, zq_rep_pd=0,
                  zq_swap=0, zq_strobe=0, zq_pu=56, zq_pd=56, vref_code=35, dqs_code=0, rd_phase=0, rd_en=0,
                  drv_oe=0, drv_odt=1, dram_rd=0, tx_byte=0, dqst_byte=0, dqsc_byte=255)
    values.update(changes)
    return values


# contract

def test_step_returns_the_three_inputs(base):
    front = FrontEnd(base, channel=model_double)
    ins = front.step(0, outs())
    assert set(ins) == {"dll_late", "zq_cmp", "rx_byte"}
    assert all(isinstance(value, int) for value in ins.values())


def test_missing_or_bad_outputs_fail(base):
    front = FrontEnd(base, channel=model_double)
    values = outs()
    del values["rd_phase"]
    with pytest.raises(KeyError, match="rd_phase"):
        front.step(0, values)
    with pytest.raises(ValueError, match="vref_code"):
        front.step(0, outs(vref_code=64))
    with pytest.raises(ValueError, match="dll_arm"):
        front.step(0, outs(dll_arm=2))
    front.step(0, outs())
    with pytest.raises(ValueError, match="edge 5"):
        front.step(5, outs())
    assert len(OUTS) == 22


def test_overlapping_reads_fail(base):
    front = FrontEnd(base, channel=model_double)
    edge = 0
    for word in range(6):
        for _ in range(2):
            if word == 4 and edge % 2 == 0:
                with pytest.raises(RuntimeError, match="still answers"):
                    front.step(edge, outs(dram_rd=1))
                return
            front.step(edge, outs(dram_rd=int(word == 0)))
            edge += 1


# serializer

def launch(delay=T, start=0.0, offset=30 * PS):
    return Launch(0, start, T, delay, [start + offset + i * delay / 8 for i in range(8)])


def test_serializer_bits_follow_the_phases(base):
    serializer = Serializer(base)
    delay = base["serializer_delay_rise_ps"] * PS
    byte = 0b01010101
    first = launch()
    assert serializer.emit(first, lambda time: byte) == []
    second = launch(start=T)
    transitions = serializer.emit(second, lambda time: byte)
    assert [level for _, level in transitions] == [1, 0] * 4
    assert [time for time, _ in transitions] == pytest.approx([phase + delay for phase in second.phases])


def test_serializer_loads_the_byte_standing_at_ck6(base):
    serializer = Serializer(base)
    # a line this slow puts ck6 after the next ser_clk edge, where the gearbox already shows its next byte
    slow = launch(delay=1.5 * T)
    byte_at = lambda time: 0x00 if time < T + timeline.LAUNCH_DELAY else (0xFF if time < 2 * T else None)
    serializer.emit(slow, byte_at)
    transitions = serializer.emit(launch(delay=1.5 * T, start=T), byte_at)
    assert transitions[0][1] == 1 and len(transitions) == 1


def test_stopped_clock_ends_the_last_bit_when_ck7_falls(base):
    serializer = Serializer(base)
    serializer.emit(launch(), lambda time: 0x80)
    last = launch(start=T)
    serializer.emit(last, lambda time: 0x80)
    assert serializer.emit(None, lambda time: 0) == [(last.phases[7] + T / 2 + base["serializer_delay_fall_ps"] * PS, 0)]


# DRAM

def test_training_burst_is_one_prbs6_period_and_a_bit():
    bits = prbs6(64)
    assert bits[:6] == [1, 0, 0, 0, 0, 0] and bits[63] == bits[0]
    states = {tuple(bits[k:k + 6]) for k in range(63)}
    assert len(states) == 63


def test_dram_memory_takes_the_last_write():
    dram = Dram()
    assert dram.memory() == prbs6(64)
    data = prbs6(64, (0, 1, 1, 0, 1, 0))
    dram.record([1e-9 + k * UI for k in range(64)], data)
    assert dram.memory() == data
    dram.record([30e-9 + k * UI for k in range(16)], [0] * 16)
    assert dram.memory() == [0] * 16 + data[16:]
    assert dram.memory(before=20e-9) == data
    assert Dram("training").read(40e-9).bits == prbs6(64)


def test_dram_refuses_a_bad_mode_or_burst():
    with pytest.raises(ValueError, match="mode"):
        Dram("slow")
    with pytest.raises(ValueError, match="64 bits"):
        Dram(burst=[1, 0, 1])
    with pytest.raises(ValueError, match="seed"):
        Dram(seed=(0, 0, 0, 0, 0, 0))
    dram = Dram()
    dram.mode = "slip"
    with pytest.raises(ValueError, match="mode"):
        dram.mode = "slipped"


# idle

def test_idle_holds_late_and_the_byte_and_droops_in_hold(base):
    params = {**base, "dll_hold_droop_mv_per_us": 50.0}
    front = FrontEnd(params, channel=model_double)
    edge = 0
    for _ in range(200):
        ins = front.step(edge, outs(dll_arm=1, dll_preset=int(edge < 4)))
        edge += 1
    locked = front.dll.delay
    launches = len(front.dll.launches)
    for _ in range(500):
        idle = front.step(edge, outs(dll_arm=0, dll_hold=1, clk_en=0))
        edge += 1
        assert idle["dll_late"] == ins["dll_late"] and idle["rx_byte"] == ins["rx_byte"]
    assert front.dll.launches[-1].index == 200
    assert len(front.dll.launches) == launches
    # half a microsecond at 50 mV/us and the line's gain at lock
    assert front.dll.delay - locked == pytest.approx(25 * base["dll_line_gain_ps_per_mv"][0] * PS, rel=0.01)


def test_half_speed_doubles_the_period_from_the_next_word_clock(base):
    front = FrontEnd(base, channel=model_double)
    front.step(0, outs())
    front.step(1, outs(dll_band=1))
    assert front._start(2) == pytest.approx(2 * T)
    front.step(2, outs(dll_band=1))
    front.step(3, outs(dll_band=1))
    assert front._start(3) - front._start(2) == pytest.approx(2 * T)
    assert front._start(4) - front._start(3) == pytest.approx(2 * T)
    assert front.dll.band == 1


# write and read back through the channel model

def write_and_read(params, dram):
    front = FrontEnd(params, dram=dram)
    data = prbs6(64, (1, 1, 0, 0, 1, 0))
    values = [sum(data[8 * k + i] << i for i in range(8)) for k in range(8)]
    first, command = 40, 30
    stream = []
    for edge in range(2 * (command + 20)):
        word = edge // 2
        inside = first <= edge < first + 8
        step = outs(dll_preset=int(word < 2), drv_oe=int(first - 2 <= edge < first + 10),
                    drv_odt=int(not first - 2 <= edge < first + 10), tx_byte=values[edge - first] if inside else 0,
                    dqst_byte=0x55 if inside else 0, dqsc_byte=0xAA if inside else 0xFF, dqs_code=7,
                    dram_rd=int(word == command),
                    rd_en=int(command + timeline.RD_EN_WORDS <= word < command + 8))
        stream.append(front.step(edge, step)["rx_byte"])
    bits = "".join(str(byte >> i & 1) for byte in stream[2 * command:] for i in range(8))
    return front, data, bits


def test_write_then_read_back(base):
    params = {**base, "dll_delay_min_ps": [1000.0, 2000.0], "dll_static_error_ps": [0.0, 0.0]}
    front, data, bits = write_and_read(params, Dram())
    assert front.dram.writes() == [data]
    assert bits.find("".join(map(str, data))) >= 0
    assert bits.find("".join(map(str, prbs6(64)))) == -1

    front, _, bits = write_and_read(params, Dram("training"))
    assert front.dram.writes() == [data]
    assert bits.find("".join(map(str, prbs6(64)))) >= 0


# neighbours of DQ

AGGRESSOR_STARTS = ((1, 1, 0, 1, 0, 1), (0, 0, 1, 1, 1, 0))


def aggressor_write(params, first=5, count=2, periods=12):
    """A write of count bytes given from edge first, with the strobe toggling over them; DQ's and
    each neighbour's track."""
    front = FrontEnd(params, channel=model_double)
    for edge in range(periods):
        inside = first <= edge < first + count
        front.step(edge, outs(drv_oe=int(edge >= first - 2), drv_odt=0, tx_byte=0x0F if inside else 0,
                              dqst_byte=0x55 if inside else 0, dqsc_byte=0xAA if inside else 0xFF))
    return front.lines["dq"]


def burst_launch(tracks):
    """The ser_clk edge of the launch that sends the burst's first byte, from DQ's first rise."""
    return int(tracks.level.times[1] // T)


def aggressor_bits(track, first_bit_time, count):
    return [track.at(first_bit_time + (k + 0.5) * UI) for k in range(count)]


def test_aggressors_run_from_their_seeds_a_byte_either_side_of_the_strobe(base):
    tracks = aggressor_write(base)
    # two launches carry the burst, so the neighbours move over four and rest high around them
    start = (burst_launch(tracks) - 1) * T + timeline.AGGRESSOR_LEAD
    for track, seed in zip(tracks.near_aggressors, AGGRESSOR_STARTS):
        assert aggressor_bits(track, start, 32) == list(prbs6(32, seed))
        assert aggressor_bits(track, start - 8 * UI, 8) == [1] * 8
        assert aggressor_bits(track, start + 32 * UI, 16) == [1] * 16
    assert aggressor_bits(tracks.near_aggressors[0], start, 32) != aggressor_bits(tracks.near_aggressors[1], start, 32)


def test_aggressors_keep_to_ser_clk_when_the_dq_path_slows(base):
    fast = aggressor_write(base)
    slow = aggressor_write({**base, "dll_ck0_offset_ps": base["dll_ck0_offset_ps"] + 40.0,
                            "driver_delay_ps": base["driver_delay_ps"] + 30.0})
    moved = [b - a for a, b in zip(fast.level.times[1:], slow.level.times[1:])]
    assert moved and min(moved) == pytest.approx(70 * PS, abs=1 * PS)
    for before, after in zip(fast.near_aggressors, slow.near_aggressors):
        assert after.times == before.times and after.values == before.values
    # the first neighbour's seed falls at its third bit
    first = fast.near_aggressors[0].times[1]
    assert first == pytest.approx((burst_launch(fast) - 1) * T + timeline.AGGRESSOR_LEAD + 2 * UI, abs=0.01 * PS)


def test_aggressors_wait_for_a_burst(base):
    front = FrontEnd(base, channel=model_double)
    for edge in range(8):
        front.step(edge, outs(drv_oe=1, drv_odt=0, tx_byte=0x0F))
    assert all(track.values == [1] for track in front.lines["dq"].near_aggressors)


def test_aggressors_match_the_lane_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    assert tuple(map(tuple, lane.AGGRESSOR_STARTS)) == AGGRESSOR_STARTS
