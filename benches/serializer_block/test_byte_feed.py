import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "gearbox"))
import check_netlist  # noqa: E402
import measure  # noqa: E402
import serializer_bench as bench  # noqa: E402
from model import timeline  # noqa: E402

VDD = 0.7


def test_words_carry_the_first_byte_low():
    assert bench.words_of([0x12, 0x34, 0xAB, 0xCD]) == [0x3412, 0xCDAB]


def test_gearbox_instance_has_the_view_port_order():
    lines = bench.gearbox(VDD, [0x8001])
    instance = next(line for line in lines if line.startswith("xgear "))
    nodes = instance.split()[1:-1]
    assert len(nodes) == len(check_netlist.PORTS) + 2
    assert nodes[28:36] == [f"d{bit}" for bit in range(8)]
    assert nodes[-2:] == ["vdd_core", "0"]


def pwl_points(line):
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return list(zip(values[::2], values[1::2]))


def first_change(points):
    """Middle of the first ramp of a PWL source and the level it goes to."""
    index = next(index for index in range(1, len(points)) if points[index][1] != points[index - 1][1])
    return (points[index - 1][0] + points[index][0]) / 2, points[index][1]


def test_words_change_after_word_clk_by_the_launch_delay():
    lines = bench.gearbox(VDD, [0x8001, 0x0000])
    middle = (bench.FIRST_WORD - 1) * timeline.WORD_PERIOD + 10e-12 + timeline.LAUNCH_DELAY
    for bit in (0, 15):
        source = next(line for line in lines if line.startswith(f"vtx{bit} "))
        assert first_change(pwl_points(source)) == (pytest.approx(middle), VDD)
        # back to 0 when the second word is launched
        assert pwl_points(source)[-1] == (pytest.approx(middle + timeline.WORD_PERIOD + 10e-12), 0)
    idle = next(line for line in lines if line.startswith("vtx7 "))
    assert all(level == 0 for _, level in pwl_points(idle))


def test_timing_words_turn_every_bit_both_ways_in_both_halves():
    data_bytes = [0, 0] + [word >> shift & 0xFF for word in bench.TIMING_WORDS for shift in (0, 8)] + [0, 0]
    for half in (0, 1):
        for bit in range(8):
            levels = [byte >> bit & 1 for byte in data_bytes]
            changes = [(index % 2, levels[index]) for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
            assert (half, 1) in changes and (half, 0) in changes


def test_bytes_change_half_a_period_from_the_ck6_load():
    lines = bench.byte_sources(VDD, [0x00, 0x01, 0x01, 0x00])
    points = pwl_points(next(line for line in lines if line.startswith("vd0 ")))
    assert first_change(points) == (pytest.approx(0.5 * timeline.SER_PERIOD + timeline.LAUNCH_DELAY), VDD)
    assert (points[-2][0] + points[-1][0]) / 2 == pytest.approx(2.5 * timeline.SER_PERIOD + timeline.LAUNCH_DELAY)
    assert next(line for line in lines if line.startswith("rd0 ")).split()[1:] == ["d0_src", "d0", "100"]


def test_byte_timing_reads_the_data_inputs_against_ck6():
    class Setup:
        vdd = VDD

    time = np.arange(0, 12e-9, 1e-12)
    ramp = 20e-12

    def square(first, period):
        phase = (time - first + ramp / 2) % period
        return VDD * np.clip(np.minimum(phase, period / 2 + ramp - phase) / ramp, 0, 1)

    columns = {"time": time, "v(ck6)": square(45e-12, 1e-9)}
    columns.update({f"v(d{bit})": square(540e-12, 2e-9) for bit in range(8)})
    columns["v(d3)"] = square(590e-12, 2e-9)
    figures = bench.byte_timing(Setup(), columns)
    assert figures["byte_setup_ps"] == pytest.approx(455, abs=1)
    assert figures["byte_hold_ps"] == pytest.approx(495, abs=1)
    del columns["v(d5)"]
    with pytest.raises(KeyError):
        bench.byte_timing(Setup(), columns)
    columns["v(d5)"] = np.zeros_like(time)
    columns.update({f"v(d{bit})": np.zeros_like(time) for bit in range(8)})
    with pytest.raises(measure.MeasureError):
        bench.byte_timing(Setup(), columns)


def test_drive_codes_in_half_steps_reach_the_driver_inputs():
    lines = bench.driver(VDD, (57, 64))
    levels = {line.split()[1][:-4]: float(line.split()[3]) for line in lines if re.match(r"v(pu|pd)\d ", line)}
    assert {name for name, level in levels.items() if level} == {"puh", "pu2", "pu3", "pu4", "pd5"}
    assert len(levels) == 14
    driver = next(line for line in lines if line.startswith("xdrv ")).split()
    assert driver[4:11] == ["pu0", "pu1", "pu2", "pu3", "pu4", "pu5", "puh"]
    assert driver[11:18] == ["pd0", "pd1", "pd2", "pd3", "pd4", "pd5", "pdh"]


def test_loop_starts_at_the_locked_levels():
    class Setup:
        vdd = VDD

    lock = {"vctrl_end": 0.38931, "bias_end": {"xcp.upcas": 0.41, "in_dll": 0.3}}
    lines = bench.loop(Setup(), lock)
    assert ".ic v(vctrl)=0.38931" in lines
    assert ".ic v(xcp.upcas)=0.41000 v(in_dll)=0.30000" in lines
