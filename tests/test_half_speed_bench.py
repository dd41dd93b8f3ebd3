import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import half_speed_bench as bench  # noqa: E402
import measure  # noqa: E402
import test_serializer_bench as full  # noqa: E402

HALF = bench.HALF
VDD = full.VDD
# the levels that width_columns starts at
LOCK = {"vctrl_end": 0.30, "bias_end": {"xline.vbp": 0.45, "xline.vbn": 0.27, "iref": 0.42}, "error_end": 0.0}


def test_half_speed_widths_against_a_250_ps_ui():
    data_bytes, spans = bench.width_stream()
    bits = bench.serial.stream_bits(data_bytes)
    assert list(spans) == ["prbs"]
    found = bench.serial.analyse_widths(VDD, full.serialised(data_bytes, rate=HALF), data_bytes, spans, rate=HALF,
                                        fields=False)
    pad = np.abs(full.run_errors(bits, spans, pad=True)).max()
    assert "width_error_8g_pct" not in found and found["fields"] == {}
    assert abs(found["width_pad_worst_ps"]) == pytest.approx(pad, abs=0.1)
    assert found["width_error_4g_pct"] == pytest.approx(pad / 250 * 100, abs=0.05)
    assert found["ck0_after_ser_ps"] == pytest.approx((full.CK0 - full.RAMP / 2) * 1e12, abs=0.05)
    # the same serializer at 8 Gb/s has the same widths in ps and twice the share of its UI
    at_full = bench.serial.analyse_widths(VDD, full.serialised(data_bytes), data_bytes, spans, fields=False)
    assert at_full["width_error_8g_pct"] == pytest.approx(2 * found["width_error_4g_pct"], abs=0.1)


@pytest.mark.parametrize("worse", ["dout", "pad"])
def test_half_speed_figure_takes_the_worse_node(worse):
    data_bytes, spans = bench.width_stream()
    bits = bench.serial.stream_bits(data_bytes)
    # a pad whose edges undo the serializer's rise and fall skew is better than dout, and one that
    # doubles it is worse
    pad_rise, pad_fall = (full.PAD_RISE, full.PAD_RISE - (full.FALL - full.RISE)) if worse == "dout" else \
        (full.PAD_RISE, full.PAD_FALL)
    columns = full.serialised(data_bytes, rate=HALF, pad_rise=pad_rise, pad_fall=pad_fall)
    found = bench.serial.analyse_widths(VDD, columns, data_bytes, spans, rate=HALF, fields=False)
    dout = np.abs(full.run_errors(bits, spans, pad=False)).max()
    pad = np.abs(full.run_errors(bits, spans, pad=True, pad_rise=pad_rise, pad_fall=pad_fall)).max()
    assert (dout > pad + 3) if worse == "dout" else (pad > dout + 3)
    assert found["width_error_4g_pct"] == pytest.approx(max(dout, pad) / 250 * 100, abs=0.05)


def test_half_speed_run_read_at_the_wrong_rate_fails():
    data_bytes, spans = bench.width_stream()
    columns = full.serialised(data_bytes, rate=HALF)
    with pytest.raises(measure.MeasureError):
        bench.serial.analyse_widths(VDD, columns, data_bytes, spans, fields=False)


def test_stream_is_one_prbs_burst_after_the_lead_bytes():
    data_bytes, spans = bench.width_stream()
    start, stop = spans["prbs"]
    assert (start, stop) == (bench.serial.LEAD_BYTES, bench.serial.LEAD_BYTES + 8)
    assert data_bytes[:start] == [0] * start and data_bytes[stop:] == [0] * bench.serial.TAIL_BYTES
    assert list(bench.serial.stream_bits(data_bytes)[8 * start:8 * stop]) == list(measure.prbs6(64))


def test_run_lasts_past_its_alignment_search():
    """The alignment samples every bit from byte 1 at up to two UIs (dout) and three (pad) of 125 ps
    past ck0, which follows ser_clk by up to 0.62 ns at 500 MHz."""
    data_bytes, spans = bench.width_stream()
    last = 0.62e-9 + 8 * spans["prbs"][1] * HALF.ui + 3 * full.UI
    assert bench.serial.width_stop(data_bytes, HALF) > last


# byte register

def pwl_points(line):
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def changes(points):
    """(middle of each ramp, level after it) of a PWL source."""
    return [((earlier[0] + later[0]) / 2, later[1]) for earlier, later in zip(points, points[1:]) if earlier[1] != later[1]]


def test_register_takes_each_byte_inverted_half_a_period_from_its_falling_edges():
    lines = bench.byte_register(VDD, [0x00, 0x01, 0x03, 0x00])
    source = {line.split()[0]: line for line in lines if line.startswith("vbyten")}
    delay = bench.serial.BYTE_DELAY
    assert pwl_points(source["vbyten0"])[0] == (0.0, VDD)
    assert changes(pwl_points(source["vbyten0"])) == [(pytest.approx(delay), 0), (pytest.approx(2 * HALF.ser + delay), VDD)]
    assert changes(pwl_points(source["vbyten1"])) == [(pytest.approx(HALF.ser + delay), 0),
                                                     (pytest.approx(2 * HALF.ser + delay), VDD)]
    assert changes(pwl_points(source["vbyten7"])) == []
    # each D change sits half a period from the falling edges at (k + 1/2) periods
    for line in source.values():
        for when, _ in changes(pwl_points(line)):
            assert (when - delay) / HALF.ser == pytest.approx(round((when - delay) / HALF.ser))


def test_register_is_the_gearbox_output_stage():
    lines = bench.byte_register(VDD, [0x00, 0xA5])
    flops = [line.split() for line in lines if line.startswith("x")]
    assert len(flops) == bench.REGISTER_FLOPS
    assert all(flop[-1] == bench.FLOP and flop[1:4] == ["0", "vdd_core", "ser_gear"] for flop in flops)
    assert [flop[5] for flop in flops[:8]] == [f"d{bit}" for bit in range(8)]
    assert [flop[4] for flop in flops[:8]] == [f"byte_n{bit}" for bit in range(8)]
    assert "rsergear ser_src ser_gear 100" in lines
    assert {line.split()[1] for line in lines if line.startswith("cw")} == {f"d{bit}" for bit in range(8)} | \
        {f"spare{index}" for index in range(8, bench.REGISTER_FLOPS)}


# probes and the width run's figures

def width_columns(data_bytes, ck0=True):
    columns = full.serialised(data_bytes, rate=HALF)
    time = columns["time"]
    changes_ = []
    for index, byte in enumerate(data_bytes[1:], start=1):
        if byte != data_bytes[index - 1]:
            changes_.append(((index - 0.5) * HALF.ser + bench.serial.BYTE_DELAY, index))
    for bit in range(8):
        edges = [(when, data_bytes[index] >> bit & 1) for when, index in changes_
                 if (data_bytes[index] ^ data_bytes[index - 1]) >> bit & 1]
        columns[f"v(d{bit})"] = full.wave(time, edges, 0, VDD)
    columns["v(vctrl)"] = 0.30 + 0.01 * time / 1e-9
    columns["v(xline.vbp)"] = np.full_like(time, 0.45)
    columns["v(xline.vbn)"] = 0.27 - 0.002 * time / 1e-9
    columns["v(up)"] = np.zeros_like(time)
    columns["v(dn)"] = np.where(time > 4e-9, VDD, 0.0)
    if not ck0:
        columns["v(ck0)"] = np.zeros_like(time)
    return columns


def write_columns(path, columns, vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([columns["time"]] + [columns[name] for name in vectors])
    header = " ".join(["time"] + vectors)
    np.savetxt(path, data, header=header, comments="")


class FileSetup:
    """A setup whose runs write given columns where the bench reads them, and return the given logs;
    runs beyond the lists repeat their last entries."""

    def __init__(self, folder, columns, vectors=bench.WIDTH_VECTORS, logs=(full.RUSAGE,)):
        self.vdd = VDD
        self.folder = folder
        self.cpu = {}
        self.klu = True
        self.columns = columns if isinstance(columns, list) else [columns]
        self.vectors = vectors
        self.logs = list(logs)
        self.runs = []

    def run(self, name, text):
        index = min(len(self.runs), len(self.columns) - 1)
        assert f"wrdata {name}.txt " in text
        write_columns(self.folder / name / f"{name}.txt", self.columns[index], self.vectors)
        self.runs.append((name, self.klu))
        self.cpu[name] = 1.0
        return self.logs[min(len(self.runs) - 1, len(self.logs) - 1)]


def test_width_run_figures_from_a_known_run(tmp_path):
    data_bytes, spans = bench.width_stream()
    found = bench.width_run(FileSetup(tmp_path, width_columns(data_bytes)), LOCK, (24, 30))
    bits = bench.serial.stream_bits(data_bytes)
    pad = np.abs(full.run_errors(bits, spans, pad=True)).max()
    assert found["width_error_4g_pct"] == pytest.approx(pad / 250 * 100, abs=0.05)
    assert found["vctrl_at_0ns_v"] == pytest.approx(0.30) and found["vctrl_at_5ns_v"] == pytest.approx(0.35)
    assert found["line_vbn_at_5ns_v"] == pytest.approx(0.26) and found["line_vbp_at_0ns_v"] == pytest.approx(0.45)
    assert found["dn_at_0ns_v"] == 0 and found["dn_at_5ns_v"] == pytest.approx(VDD)
    assert found["first_ck0_rise_ns"] == pytest.approx(full.CK0 * 1e9, abs=1e-3)
    # bytes change 50 ps after each falling edge; ck6 rises at ck0 + 6 UI, 1.81 ns into each period
    assert found["register_byte_setup_ps"] == pytest.approx(760, abs=1)
    assert found["register_byte_hold_ps"] == pytest.approx(1240, abs=1)
    assert found["width_4g_timepoints"] == 5745


def test_width_run_without_ck0_keeps_its_start_levels(tmp_path, capsys):
    data_bytes, _ = bench.width_stream()
    found = bench.width_run(FileSetup(tmp_path, width_columns(data_bytes, ck0=False)), LOCK, (24, 30))
    assert "width_error_4g_pct" not in found and "first_ck0_rise_ns" not in found
    assert found["vctrl_at_5ns_v"] == pytest.approx(0.35)
    output = capsys.readouterr().out
    assert "no ck0 edge: ck0 never rises" in output and "no 4 Gb/s width" in output


def test_width_run_off_its_lock_keeps_its_start_levels(tmp_path, capsys):
    data_bytes, _ = bench.width_stream()
    # the levels that a transient operating point left in the run on the gearbox's cells at ff
    columns = width_columns(data_bytes)
    columns["v(vctrl)"] = columns["v(vctrl)"] - 0.2705
    found = bench.width_run(FileSetup(tmp_path, columns), LOCK, (24, 30))
    assert "width_error_4g_pct" not in found and "register_byte_setup_ps" not in found
    assert found["vctrl_at_0ns_v"] == pytest.approx(0.0295) and found["width_4g_timepoints"] == 5745
    assert "no 4 Gb/s width: the run started with vctrl at 0.0295 V" in capsys.readouterr().out


def test_a_start_lost_to_the_transient_operating_point_is_run_again_without_klu(tmp_path, capsys):
    data_bytes, _ = bench.width_stream()
    lost = width_columns(data_bytes)
    lost["v(vctrl)"] = lost["v(vctrl)"] - 0.2705
    setup = FileSetup(tmp_path, [lost, width_columns(data_bytes)],
                      logs=[bench.serial.TRANSIENT_OP + "\n" + full.RUSAGE, full.RUSAGE])
    found = bench.width_run(setup, LOCK, (24, 30))
    assert setup.runs == [("width_4g", True), ("width_4g_sparse", False)]
    assert found["vctrl_at_0ns_v"] == pytest.approx(0.30) and "width_error_4g_pct" in found
    assert "run again without KLU" in capsys.readouterr().out
    # lost again, it gives no width
    setup = FileSetup(tmp_path / "again", [lost], logs=[bench.serial.TRANSIENT_OP + "\n" + full.RUSAGE])
    found = bench.width_run(setup, LOCK, (24, 30))
    assert len(setup.runs) == 2 and "width_error_4g_pct" not in found


def test_width_run_with_a_vector_missing_fails(tmp_path):
    data_bytes, _ = bench.width_stream()
    short = [name for name in bench.WIDTH_VECTORS if name != "v(xline.vbn)"]
    with pytest.raises(RuntimeError, match="columns"):
        bench.width_run(FileSetup(tmp_path, width_columns(data_bytes), short), LOCK, (24, 30))


def test_start_levels_need_the_whole_window():
    time = np.linspace(0, 4e-9, 50)
    columns = {"time": time, **{name: np.zeros_like(time) for name in bench.PROBES}}
    with pytest.raises(measure.MeasureError, match="5 ns"):
        bench.start_levels(columns)
    del columns["v(up)"]
    with pytest.raises(KeyError):
        bench.start_levels(columns, (0.0,))


# band change

def source_levels(deck, name, vdd):
    """Times at which a pwl source line of the deck reaches vdd and leaves it."""
    line = next(line for line in deck.split("\n") if line.startswith(name + " "))
    points = pwl_points(line)
    rises = [later[0] for earlier, later in zip(points, points[1:]) if earlier[1] < vdd / 2 <= later[1]]
    falls = [later[0] for earlier, later in zip(points, points[1:]) if earlier[1] >= vdd / 2 > later[1]]
    return rises, falls


def test_band_change_deck_sequence():
    class Setup:
        vdd = VDD

    lock = {"vctrl_end": 0.39, "bias_end": {"iref": 0.48}}
    deck = bench.band_change_deck(Setup(), lock, "change")
    band, _ = source_levels(deck, "vband", VDD)
    preset_on, preset_off = source_levels(deck, "vpreset", VDD)
    release, _ = source_levels(deck, "vrst", VDD)
    clock_rises, _ = source_levels(deck, "vserfull", VDD)
    assert len(clock_rises) == bench.CHANGE_CYCLES and clock_rises[-1] < band[0]
    assert band == pytest.approx(preset_on) and len(band) == 1
    assert preset_on[0] < bench.RESTART_TIME < preset_off[0] < release[0]
    assert preset_off[0] - preset_on[0] > 4e-9
    pulse = next(line for line in deck.split("\n") if line.startswith("vserhalf "))
    assert pulse.split("pulse(")[1].split()[2] == f"{bench.RESTART_TIME:.4e}" and pulse.rstrip(")").endswith("2.0000e-09")
    # the 500 MHz edges sit on the lock checks' grid
    cycles = (bench.RESTART_TIME - bench.dll_lock.CLOCK_START) / 2e-9
    assert cycles == pytest.approx(round(cycles))
    assert ".ic v(vctrl)=0.39000" in deck and "v(iref)=0.48000" in deck
    assert "let period = 2.000000e-09" in deck


def test_from_time_keeps_the_later_samples():
    columns = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(a)": np.array([5.0, 6.0, 7.0, 8.0])}
    kept = bench.from_time(columns, 1.5)
    assert kept["time"].tolist() == [2.0, 3.0] and kept["v(a)"].tolist() == [7.0, 8.0]


# exit policy

WIDTHS = {"width_error_4g_pct": 0.85, "vctrl_at_0ns_v": 0.338}


def run_main(monkeypatch, capsys, lock, width, *options, change=None):
    """half_speed_bench's command with its runs replaced: lock, width and change are results or
    exceptions to raise. Returns the figures, the output, the exit status and the calls made."""
    made = []
    setup = full.FakeSetup()

    def give(value, name, seconds):
        def run(*args, **kwargs):
            made.append((name, args[1:]))
            if isinstance(value, Exception):
                raise value
            setup.cpu[name] = seconds
            return value
        return run

    monkeypatch.setattr(bench.bench_common, "Setup", lambda *args, **kwargs: setup)
    monkeypatch.setattr(bench.dll_lock, "lock", give(lock, "dll_lock", 220.0))
    monkeypatch.setattr(bench.serial, "drive_codes", give(((24, 30), (49.8, 49.9)), "driver_impedance", 16.0))
    monkeypatch.setattr(bench, "width_run", give(width, "width_4g", 400.0))
    monkeypatch.setattr(bench, "band_change", give(change, "dll_band_change", 500.0))
    monkeypatch.setattr(bench.sys, "argv", ["half_speed_bench.py", "--corner", "ff", *options])
    status = 0
    try:
        bench.main()
    except SystemExit as error:
        status = error.code
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return figures, output, status, made


def test_preset_in_band_1_without_a_1_ghz_lock(monkeypatch, capsys):
    figures, _, status, made = run_main(monkeypatch, capsys, full.geometric_lock(), WIDTHS)
    assert status == 0
    assert [args for name, args in made if name == "dll_lock"] == [(1,)]
    assert not any(name == "dll_band_change" for name, _ in made)
    assert float(figures["width_error_4g_pct"]) == pytest.approx(0.85)
    assert float(figures["dll_band1_lock_error_ps"]) == 0 and "dll_lock_error_ps" not in figures
    assert float(figures["half_speed_bench_cpu_s"]) == pytest.approx(636, abs=1)


def test_band_change_locks_at_1_ghz_first(monkeypatch, capsys):
    relocked = {**full.geometric_lock(), "vctrl_end": 0.34}
    figures, _, status, made = run_main(monkeypatch, capsys, full.geometric_lock(), WIDTHS, "--band-change",
                                        change=relocked)
    assert status == 0
    assert [name for name, _ in made if name != "driver_impedance"] == ["dll_lock", "dll_band_change", "width_4g"]
    assert [args for name, args in made if name == "dll_lock"] == [()]
    assert float(figures["dll_vctrl_lock_v"]) == pytest.approx(0.39)
    assert float(figures["dll_band1_vctrl_lock_v"]) == pytest.approx(0.34)


@pytest.mark.parametrize("lock", [full.geometric_lock(locked=False), measure.MeasureError("the line gave too few edges")])
def test_no_band_1_lock_gives_no_width_and_exits_cleanly(monkeypatch, capsys, lock):
    figures, output, status, made = run_main(monkeypatch, capsys, lock, WIDTHS)
    assert status == 0 and not any(name == "width_4g" for name, _ in made)
    assert "width_error_4g_pct" not in figures and "no " in output
    assert "half_speed_bench_cpu_s" in figures


def test_a_failed_relock_gives_no_width(monkeypatch, capsys):
    figures, output, status, made = run_main(monkeypatch, capsys, full.geometric_lock(), WIDTHS, "--band-change",
                                             change=full.geometric_lock(locked=False))
    assert status == 0 and not any(name == "width_4g" for name, _ in made)
    assert "dll_lock_error_ps" in figures and "width_error_4g_pct" not in figures


def test_an_ngspice_failure_fails_the_command(monkeypatch, capsys):
    failed = RuntimeError("ngspice failed on width_4g.sp: timestep too small")
    failed.cpu_s = 40.0
    figures, _, status, _ = run_main(monkeypatch, capsys, full.geometric_lock(), failed)
    assert status and "timestep too small" in str(status)
    assert "dll_band1_lock_error_ps" in figures and "width_error_4g_pct" not in figures
    assert float(figures["half_speed_bench_cpu_s"]) == pytest.approx(220 + 16 + 40, abs=1)


def test_a_log_without_its_cost_report_keeps_the_widths(tmp_path, capsys):
    data_bytes, _ = bench.width_stream()
    found = bench.width_run(FileSetup(tmp_path, width_columns(data_bytes), logs=["Note: no rusage here"]), LOCK, (24, 30))
    assert "width_error_4g_pct" in found and "width_4g_timepoints" not in found
    assert "no run costs" in capsys.readouterr().out
