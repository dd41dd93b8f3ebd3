import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import idle_bench  # noqa: E402
import measure  # noqa: E402
from test_dll_settled import PERIOD, VDD, wave  # noqa: E402

OFFSET = 0.32e-9
IDLE = 40e-9
# the cycles after wake that the bench reads
COUNT = idle_bench.WAKE_CYCLES + 1


def idle_record(locked_error=-1e-12, woken=None, droop=-2e-3, vctrl=0.4, lose=None, died=None):
    """Columns of an idle run: the clock edges pass until sleep and again from the period after wake,
    ck8 lands locked_error after the next ck0 before sleep and woken[k] after it in cycle k after wake,
    each phase ck_i i/8 of the way, and vctrl steps by droop across the idle. lose drops a ck0 edge,
    and died = (cycle, phase) drops that cycle's pulse after wake from that phase on."""
    sleep, wake, stop = idle_bench.idle_times(IDLE, COUNT - 1)
    woken = np.linspace(8e-12, 4e-12, COUNT) if woken is None else np.asarray(woken)
    before = idle_bench.CLOCK_START + PERIOD * np.arange(int((sleep - idle_bench.CLOCK_START) / PERIOD) + 1)
    after = wake - idle_bench.LAUNCH + PERIOD * np.arange(1, COUNT + 4)
    rise0 = np.concatenate([before, after]) + OFFSET
    delays = np.concatenate([np.full(before.size, PERIOD + locked_error), PERIOD + woken,
                             np.full(after.size - COUNT, np.inf)])
    time = np.concatenate([np.arange(0, sleep + 3e-9, 1e-12), np.linspace(sleep + 3e-9, wake, 50)[1:],
                           np.arange(wake + 1e-12, stop + 2 * PERIOD, 1e-12)])
    level = vctrl + droop * np.clip((time - sleep) / (wake - sleep), 0, 1)
    columns = {"time": time, "v(vctrl)": level}
    for phase in range(9):
        rises = rise0 + phase * delays / 8 if phase else rise0
        if died is not None and phase >= died[1]:
            rises = np.delete(rises, before.size + died[0] - 1)
        if lose is not None and phase == 0:
            rises = np.delete(rises, lose)
        columns[f"v(ck{phase})"] = wave(time, rises[np.isfinite(rises)])
    return columns, sleep, wake


def test_errors_before_sleep_and_after_wake():
    columns, sleep, wake = idle_record()
    assert idle_bench.sleep_errors(columns, VDD, sleep)[-4:] == pytest.approx([-1e-12] * 4, abs=0.05e-12)
    woken = idle_bench.wake_errors(columns, VDD, wake, COUNT)
    assert list(woken) == list(range(1, COUNT + 1))
    assert cycles(woken) == pytest.approx(np.linspace(8e-12, 4e-12, COUNT), abs=0.05e-12)


def cycles(errors):
    return np.array([errors[cycle] for cycle in sorted(errors)])


@pytest.mark.parametrize("sign", [1, -1])
def test_wake_error_keeps_its_sign(sign):
    columns, sleep, wake = idle_record(woken=sign * np.full(COUNT, 30e-12))
    assert cycles(idle_bench.wake_errors(columns, VDD, wake, COUNT)) == pytest.approx(sign * np.full(COUNT, 30e-12), abs=0.05e-12)


def test_a_line_beyond_two_periods_after_wake_reads_its_own_error():
    slow = np.linspace(1.64e-9, 1.60e-9, COUNT)
    columns, sleep, wake = idle_record(woken=slow)
    assert cycles(idle_bench.wake_errors(columns, VDD, wake, COUNT)) == pytest.approx(slow, abs=0.05e-12)


def test_a_first_pulse_that_dies_after_wake_leaves_the_others_right():
    # a hold that let vctrl fall to vss at ss: D near 1.63 T, and the first pulse after wake dies at
    # ck6, where a count of edges from wake reads every error a period long
    slow = np.linspace(0.67e-9, 0.63e-9, COUNT)
    columns, sleep, wake = idle_record(woken=slow, died=(1, 6))
    errors = idle_bench.wake_errors(columns, VDD, wake, COUNT)
    assert list(errors) == list(range(2, COUNT + 1))
    assert cycles(errors) == pytest.approx(slow[1:], abs=0.05e-12)
    found = idle_bench.wake_figures(errors, 0.0, COUNT - 1)
    assert found["wake_phase_error_ps"] == pytest.approx(slow[COUNT - 2] * 1e12, abs=0.05)
    assert "wake_cycle1_error_ps" not in found


@pytest.mark.parametrize("droop", [-2e-3, 5e-3])
def test_droop_is_vctrl_at_wake_less_vctrl_at_sleep(droop):
    columns, sleep, wake = idle_record(droop=droop)
    found = idle_bench.droop_figures(columns, sleep, wake)
    assert found["droop_mv"] == pytest.approx(droop * 1e3, abs=1e-3)
    assert found["droop_mv_per_us"] == pytest.approx(droop * 1e3 / (IDLE * 1e6), rel=1e-3)
    assert found["vctrl_sleep_v"] == pytest.approx(0.4, abs=1e-6)
    assert found["vctrl_wake_v"] == pytest.approx(0.4 + droop, abs=1e-6)


def test_too_short_a_record_fails():
    columns, sleep, wake = idle_record()
    with pytest.raises(measure.MeasureError):
        idle_bench.wake_errors(columns, VDD, wake, COUNT + 2)
    short = {name: value[columns["time"] < wake - 1e-9] for name, value in columns.items()}
    with pytest.raises(measure.MeasureError):
        idle_bench.wake_errors(short, VDD, wake, COUNT)
    with pytest.raises(measure.MeasureError):
        idle_bench.droop_figures(short, sleep, wake)
    early = {name: value[columns["time"] < sleep - 2e-9] for name, value in columns.items()}
    with pytest.raises(measure.MeasureError):
        idle_bench.sleep_errors(early, VDD, sleep)


def test_a_lost_edge_after_wake_fails():
    sleep, _, _ = idle_bench.idle_times(IDLE, COUNT - 1)
    edges_before = int((sleep - idle_bench.CLOCK_START) / PERIOD) + 1
    columns, sleep, wake = idle_record(lose=edges_before + 3)
    with pytest.raises(measure.MeasureError, match="lost"):
        idle_bench.wake_errors(columns, VDD, wake, COUNT)


def test_a_garbled_vctrl_trace_gives_no_droop():
    columns, sleep, wake = idle_record()
    columns["v(vctrl)"] = np.where(columns["time"] > wake - 1e-9, np.nan, columns["v(vctrl)"])
    with pytest.raises(measure.MeasureError):
        idle_bench.droop_figures(columns, sleep, wake)
    columns["v(vctrl)"] = columns["v(vctrl)"][:10]
    with pytest.raises(measure.MeasureError):
        idle_bench.droop_figures(columns, sleep, wake)


def test_swapped_sleep_and_wake_fail():
    columns, sleep, wake = idle_record()
    with pytest.raises(measure.MeasureError):
        idle_bench.droop_figures(columns, wake, sleep)


def test_wake_figures_take_the_burst_cycle_less_the_static_error():
    errors = dict(enumerate(np.linspace(20e-12, 2e-12, COUNT), start=1))
    for static in (-1e-12, 1.5e-12):
        found = idle_bench.wake_figures(errors, static, COUNT - 1)
        assert found["wake_phase_error_raw_ps"] == pytest.approx(errors[COUNT - 1] * 1e12)
        assert found["wake_phase_error_ps"] == pytest.approx((errors[COUNT - 1] - static) * 1e12)
        assert found["wake_cycle1_error_ps"] == pytest.approx(20) and f"wake_cycle{COUNT}_error_ps" in found
    unsettled = idle_bench.wake_figures(errors, None, COUNT - 1)
    assert "wake_phase_error_ps" not in unsettled and "wake_phase_error_raw_ps" in unsettled
    with pytest.raises(measure.MeasureError):
        idle_bench.wake_figures({cycle: errors[cycle] for cycle in range(1, COUNT - 1)}, 0.0, COUNT - 1)
    with pytest.raises(measure.MeasureError):
        idle_bench.wake_figures({**errors, 3: np.nan}, 0.0, COUNT - 1)


def test_idle_times_fall_on_word_clocks_and_stop_after_the_burst_cycle():
    sleep, wake, stop = idle_bench.idle_times(1e-6, 8)
    assert (wake - sleep) == pytest.approx(1e-6, abs=1e-15)
    assert ((sleep - idle_bench.LAUNCH - idle_bench.CLOCK_START) / PERIOD) % 2 == pytest.approx(0, abs=1e-6)
    first = wake - idle_bench.LAUNCH + PERIOD
    assert stop == pytest.approx(first + 11.7 * PERIOD, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        idle_bench.idle_times(0)


def test_clock_source_stops_over_the_idle_and_keeps_its_grid():
    text = idle_bench.clock_source(VDD, 30e-9, 10.2e-9, 20.2e-9)
    values = np.array(text[len("pwl("):-1].split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    rises = times[1:][(levels[1:] == VDD) & (levels[:-1] == 0)] - 20e-12
    starts = idle_bench.CLOCK_START + PERIOD * np.arange(30)
    expected = starts[((starts < 10.2e-9) | (starts >= 20.2e-9 - 20e-12)) & (starts < 30e-9)]
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) > 0)


def test_the_gate_sees_the_clock_into_and_out_of_the_idle():
    sleep, wake, _ = idle_bench.idle_times()
    pause, resume = idle_bench.clock_pause(sleep, wake)
    # two gated rises after the one that carries sleep, then held low; after the restart two gated
    # rises ahead of the one that carries wake
    starts = idle_bench.CLOCK_START + PERIOD * np.arange(20)
    assert np.count_nonzero((starts > sleep) & (starts < pause)) == 2
    assert (wake - idle_bench.LAUNCH - resume) == pytest.approx(2 * PERIOD, abs=1e-15)
    assert ((pause - idle_bench.CLOCK_START) / PERIOD) % 1 == pytest.approx(0, abs=1e-6)


class FakeSetup:
    vdd = VDD
    netlist = '.include "/nowhere/cells.sp"\n'
    signoff = False

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {"idle": 120.0}


def test_the_decks_start_where_they_should(tmp_path):
    setup = FakeSetup(tmp_path)
    text, vectors = idle_bench.settle_body(setup, 0.24)
    assert ".ic v(vctrl)=0.24000" in text and "xgate ser_clk clk_en gclk" in text
    assert "clock_gate.sp" in text and vectors[:2] == ["v(ck0)", "v(ck8)"]
    # the settling run stops on its settled test alone, never on the lock window
    assert f"if inside >= {idle_bench.dll_lock.LOCK_CYCLES + 1}" not in text and "let settled = 1" in text
    start = {"vctrl_end": 0.25, "bias_end": {"xcp.upcas": 0.41, "xline.vbp": 0.33}}
    text, vectors, (sleep, wake) = idle_bench.idle_body(setup, start)
    assert ".ic v(vctrl)=0.25000 v(xcp.upcas)=0.41000 v(xline.vbp)=0.33000" in text
    assert wake - sleep == pytest.approx(1e-6, abs=1e-15)


def bench_parts(monkeypatch, columns, sleep, wake, settled=True, point=None, static=-1e-12):
    monkeypatch.setattr(idle_bench.dll_lock, "open_loop_point",
                        point or (lambda setup: {"vctrl": 0.243, "cpu_s": 80.0}))
    result = {"settled": settled, "vctrl_end": 0.2441, "bias_end": {}, "error_end": static, "cpu_s": 200.0,
              "settled_cycles": 41 if settled else None}
    monkeypatch.setattr(idle_bench, "settle", lambda setup, vctrl: result)
    monkeypatch.setattr(idle_bench, "idle_run", lambda setup, start: (columns, sleep, wake))


def printed(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.split("\n") if " = " in line}


def test_the_bench_prints_both_rows_and_its_cpu(monkeypatch, tmp_path, capsys):
    woken = np.linspace(20e-12, 2e-12, COUNT)
    columns, sleep, wake = idle_record(woken=woken, droop=-0.3e-3)
    bench_parts(monkeypatch, columns, sleep, wake)
    idle_bench.measure_idle(FakeSetup(tmp_path))
    found = printed(capsys)
    assert found["droop_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert found["wake_phase_error_ps"] == pytest.approx(woken[COUNT - 2] * 1e12 + 1, abs=0.05)
    assert found["static_error_ps"] == pytest.approx(-1) and found["idle_locked_error_ps"] == pytest.approx(-1, abs=0.05)
    assert found["open_loop_cpu_s"] == 80 and found["settle_cpu_s"] == 200 and found["idle_cpu_s"] == 120


def test_a_lost_edge_leaves_out_the_phase_error_only(monkeypatch, tmp_path, capsys):
    sleep, _, _ = idle_bench.idle_times(IDLE, COUNT - 1)
    columns, sleep, wake = idle_record(lose=int((sleep - idle_bench.CLOCK_START) / PERIOD) + 4)
    bench_parts(monkeypatch, columns, sleep, wake)
    idle_bench.measure_idle(FakeSetup(tmp_path))
    found = printed(capsys)
    assert "droop_mv" in found and "wake_phase_error_ps" not in found and "wake_phase_error_raw_ps" not in found


def test_a_broken_hold_still_gives_both_rows(monkeypatch, tmp_path, capsys):
    slow = np.linspace(1.64e-9, 1.60e-9, COUNT)
    columns, sleep, wake = idle_record(woken=slow, droop=-0.39)
    bench_parts(monkeypatch, columns, sleep, wake)
    idle_bench.measure_idle(FakeSetup(tmp_path))
    found = printed(capsys)
    assert found["droop_mv"] == pytest.approx(-390, abs=0.01)
    assert found["wake_phase_error_ps"] == pytest.approx(slow[COUNT - 2] * 1e12 + 1, abs=0.05)


def test_an_unsettled_loop_gives_the_droop_and_no_phase_row(monkeypatch, tmp_path, capsys):
    columns, sleep, wake = idle_record()
    bench_parts(monkeypatch, columns, sleep, wake, settled=False)
    idle_bench.measure_idle(FakeSetup(tmp_path))
    found = printed(capsys)
    assert found["settled"] == 0 and "static_error_ps" not in found
    assert "droop_mv" in found and "wake_phase_error_ps" not in found and "wake_phase_error_raw_ps" in found


def test_no_lock_point_prints_nothing_but_cpu_and_exits_zero(monkeypatch, tmp_path, capsys):
    def nowhere(setup):
        raise measure.MeasureError("no level brings D to 1000 ps")

    columns, sleep, wake = idle_record()
    bench_parts(monkeypatch, columns, sleep, wake, point=nowhere)
    monkeypatch.setattr(idle_bench.bench_common, "Setup", lambda corner, folder, blocks: FakeSetup(tmp_path))
    monkeypatch.setattr(sys, "argv", ["idle_bench.py", "--corner", "ss", "--dir", str(tmp_path)])
    idle_bench.main()
    found = printed(capsys)
    assert set(found) == {"cpu_s"}


def test_an_ngspice_failure_exits_non_zero_after_the_figures_found(monkeypatch, tmp_path, capsys):
    def crash(setup, start):
        raise RuntimeError("ngspice failed on idle.sp: timestep too small")

    columns, sleep, wake = idle_record()
    bench_parts(monkeypatch, columns, sleep, wake)
    monkeypatch.setattr(idle_bench, "idle_run", crash)
    monkeypatch.setattr(idle_bench.bench_common, "Setup", lambda corner, folder, blocks: FakeSetup(tmp_path))
    monkeypatch.setattr(sys, "argv", ["idle_bench.py", "--corner", "ss", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        idle_bench.main()
    assert "timestep too small" in str(stop.value.code)
    found = printed(capsys)
    assert found["static_error_ps"] == pytest.approx(-1) and "cpu_s" in found and "droop_mv" not in found


def test_the_idle_run_checks_from_the_cycle_after_the_burst_cycle_up_to_its_fixed_stop(tmp_path):
    start = {"vctrl_end": 0.25, "bias_end": {}}
    text, _, (sleep, wake) = idle_bench.idle_body(FakeSetup(tmp_path), start)
    _, _, stop = idle_bench.idle_times()
    at = lambda name: float(re.search(rf"(?m)^let {name} = (\S+)$", text).group(1))
    first = wake - idle_bench.LAUNCH + PERIOD
    assert at("check") == pytest.approx(first + (COUNT + idle_bench.dll_lock.CHECK_PHASE) * PERIOD, abs=1e-15)
    assert at("final") == pytest.approx(stop, abs=1e-15)
    assert float(re.search(r"(?m)^\.tran 1p (\S+)", text).group(1)) > stop
    lines = text.split("\n")
    assert "  if tail8 > tail0 - period / 10" in lines and lines.index("run") < lines.index("while check < final - period / 2")
    assert lines[-2].startswith("wrdata idle.txt")
