import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import timeline, wake  # noqa: E402
from model.dll import Dll  # noqa: E402
from model.dram import prbs6  # noqa: E402
from model.params import load_params  # noqa: E402

T = 1e-9
PS = 1e-12
BITS = prbs6(64)


# words of the burst

def test_burst_words_put_bit_0_first_in_the_low_word():
    bits = [0] * 64
    bits[0] = 1
    bits[17] = 1
    bits[63] = 1
    assert wake.burst_words(bits) == [0x0001, 0x0002, 0x0000, 0x8000]
    words = wake.burst_words(BITS)
    assert [(words[k // 16] >> (k % 16)) & 1 for k in range(64)] == BITS


@pytest.mark.parametrize("bits", [BITS[:63], BITS + [1], [2] + BITS[1:]])
def test_burst_words_refuse_a_wrong_burst(bits):
    with pytest.raises(wake.WakeError):
        wake.burst_words(bits)


# the DRAM's capture

def samples_of(bits, start=10e-9, ui=timeline.UI):
    return [(start + k * ui, bit) for k, bit in enumerate(bits)]


def test_capture_of_the_burst_sent_has_no_errors_in_either_order():
    samples = samples_of(BITS)
    assert wake.capture_errors(samples, BITS, 9e-9, 30e-9) == {"errors": 0, "captured": 64}
    assert wake.capture_errors(samples[::-1], BITS, 9e-9, 30e-9) == {"errors": 0, "captured": 64}


def test_capture_counts_wrong_missing_and_extra_bits():
    flipped = list(BITS)
    flipped[5] ^= 1
    flipped[40] ^= 1
    assert wake.capture_errors(samples_of(flipped), BITS, 9e-9, 30e-9)["errors"] == 2
    # the last four bits never sampled
    assert wake.capture_errors(samples_of(BITS[:60]), BITS, 9e-9, 30e-9) == {"errors": 4, "captured": 60}
    # one strobe edge too many at the end
    assert wake.capture_errors(samples_of(BITS + [BITS[-1]]), BITS, 9e-9, 30e-9)["errors"] == 1
    # nothing caught at all
    assert wake.capture_errors([], BITS, 9e-9, 30e-9) == {"errors": 64, "captured": 0}


def test_capture_of_a_burst_a_bit_late_fails_badly():
    late = wake.capture_errors(samples_of(BITS[1:]), BITS, 9e-9, 30e-9)
    assert late["errors"] > 20


def test_capture_takes_only_the_window():
    samples = samples_of([1, 1, 1], start=1e-9) + samples_of(BITS) + samples_of([0, 0], start=40e-9)
    assert wake.capture_errors(samples, BITS, 9e-9, 30e-9) == {"errors": 0, "captured": 64}
    with pytest.raises(wake.WakeError):
        wake.capture_errors(samples, BITS, 30e-9, 9e-9)
    with pytest.raises(wake.WakeError):
        wake.capture_errors(samples, [], 9e-9, 30e-9)


# the words read back

def test_word_errors():
    sent = [0x1234, 0xFFFF, 0x0000, 0x8001]
    assert wake.word_errors(sent, list(sent)) == 0
    assert wake.word_errors(sent, [0x1235, 0xFFFF, 0x0000, 0x8001]) == 1
    assert wake.word_errors(sent, [0x1234, 0x0000, 0xFFFF, 0x8001]) == 32
    assert wake.word_errors(sent, [0x1234, 0xFFFF, 0x0000]) == 16
    assert wake.word_errors(sent, []) == 64
    with pytest.raises(wake.WakeError):
        wake.word_errors(sent, sent + [0])
    with pytest.raises(wake.WakeError):
        wake.word_errors([], [])


# timing of the first burst and the idle

def test_launch_edge_follows_the_shared_timeline():
    # taken at ser_clk edge 100 (word_clk edge 50), launched from word_clk edge 51, bit 0 on ck0 of
    # ser_clk edge 2 * 52 + 1
    assert wake.launch_edge(100) == 105
    assert wake.launch_edge(0) == 5
    with pytest.raises(wake.WakeError):
        wake.launch_edge(101)


def test_idle_lengths_agree_to_the_word():
    assert wake.idle_lengths(500, 501) == 1000.0
    assert wake.idle_lengths(10000, 10001) == 20000.0
    for idle_time, gated in ((500, 500), (500, 502), (501, 501)):
        with pytest.raises(wake.WakeError, match="ns"):
            wake.idle_lengths(idle_time, gated)
    for idle_time, gated in ((None, 501), (True, 501), (-1, 0), (500, 0), (500, "501")):
        with pytest.raises(wake.WakeError):
            wake.idle_lengths(idle_time, gated)


# the DLL's error at a launch

def dll_params(**changes):
    found = load_params(ROOT / "tests" / "cases" / "model_tt.json")
    found.update(dll_static_error_ps=[1.0, 1.0], dll_hold_droop_mv_per_us=0.0)
    found.update(changes)
    return found


def test_launch_at_and_lock_error():
    dll = Dll(dll_params(dll_delay_min_ps=[905.0, 1800.0], dll_loop_gain=[0.1, 0.1]))
    for n in range(6):
        dll.cycle(n, n * T, T, n != 3, False, n < 2)
    assert dll.launch_at(4).index == 4 and dll.launch_at(3) is None and dll.launch_at(9) is None
    # ck8 5 ps ahead of the next ck0 and a static error of +1 ps leave -96 ps
    assert dll.lock_error(dll.launch_at(5)) == pytest.approx(-96 * PS)
    late = Dll(dll_params(dll_delay_min_ps=[1005.0, 1800.0]))
    late.cycle(0, 0.0, T, True, False, True)
    assert late.lock_error(late.launch_at(0)) == pytest.approx(4 * PS)


def test_hold_droop_moves_the_delay_both_ways():
    for droop, sign in ((2.0, -1), (-2.0, 1)):
        dll = Dll(dll_params(dll_hold_droop_mv_per_us=droop, dll_delay_min_ps=[800.0, 1800.0]))
        dll.delay = T
        for n in range(1000):
            dll.cycle(n, n * T, T, False, True, False)
        # 2 mV over 1 us at the line's gain of about -2.6 ps/mV
        expected = droop * dll_params()["dll_line_gain_ps_per_mv"][0] * PS
        assert dll.delay - T == pytest.approx(expected, rel=1e-6)
        assert (dll.delay - T) * sign > 4 * PS


def test_a_stopped_clock_makes_no_launch_to_find():
    dll = Dll(dll_params())
    dll.cycle(0, 0.0, T, False, True, False)
    assert dll.launch_at(0) is None


def test_bring_up_refuses_a_garbled_wake(tmp_path):
    from logic.bench.bringup import run_bringup
    for wakes in ([{"idle_words": 0}], [{"idle": 500}], [{"idle_words": 500, "extra": 1}], [{"idle_words": "500"}],
                  [500]):
        with pytest.raises(ValueError, match="idle_words"):
            run_bringup(ROOT / "tests" / "cases" / "model_ss.json", tmp_path, steps=["zq"], wakes=wakes)
