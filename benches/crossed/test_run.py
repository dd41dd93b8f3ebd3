import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402


@pytest.fixture
def crossed():
    named = run.run_deck.corner
    run.install([run.corner_entry(name, *values) for name, values in run.CROSSED.items()])
    yield run.run_deck
    run.run_deck.corner = named


def header_lines(deck, name):
    return deck.header(name).split("\n")


def test_cold_slow_header(crossed):
    lines = header_lines(crossed, "ss_cold")
    assert lines[0].endswith("/7nm_SS.pm")
    assert ".temp 0.0" in lines
    assert ".param vdd=0.665" in lines
    assert ".param res_factor=1.2" in lines and ".param cap_factor=1.15" in lines


def test_passives_against_transistors(crossed):
    slow = header_lines(crossed, "ss_fastrc")
    fast = header_lines(crossed, "ff_slowrc")
    assert slow[0].endswith("/7nm_SS.pm") and fast[0].endswith("/7nm_FF.pm")
    assert ".temp 100.0" in slow and ".temp 0.0" in fast
    assert ".param res_factor=0.8" in slow and ".param res_factor=1.2" in fast
    assert ".param vdd=0.665" in slow and ".param vdd=0.735" in fast


def test_hot_fast_low_supply_differs_from_ff_hot(crossed):
    crossed_lines = header_lines(crossed, "ff_hot_lowvdd")
    named_lines = header_lines(crossed, "ff_hot")
    assert ".param vdd=0.665" in crossed_lines and ".param vdd=0.735" in named_lines
    assert [line for line in crossed_lines if line.startswith(".temp")] == [".temp 100.0"]


def test_named_corners_unchanged(crossed):
    lines = header_lines(crossed, "ss")
    assert ".temp 100" in lines and ".param res_factor=1.2" in lines


def test_unknown_corner_still_fails(crossed):
    with pytest.raises(SystemExit):
        crossed.corner("nokit_corner")


def test_named_corner_cannot_be_redefined():
    with pytest.raises(SystemExit):
        run.install([run.corner_entry("ss", "ff", 0.735, 0, 0.8, 0.85)])


@pytest.mark.parametrize("values", [("nokit", 0.7, 25, 1, 1), ("tt", 7.0, 25, 1, 1), ("tt", 0.7, 25, 0, 1),
                                    ("tt", 0.7, 300, 1, 1)])
def test_garbled_corner_refused(values):
    with pytest.raises(SystemExit):
        run.corner_entry("odd", *values)


def test_setup_takes_the_crossed_corner(crossed, tmp_path):
    import bench_common
    setup = bench_common.Setup("ff_hot_lowvdd", tmp_path, behavioural=("gearbox",))
    assert setup.vdd == pytest.approx(0.665)
    assert setup.params["cap_factor"] == pytest.approx(0.85)
    assert ".temp 100.0" in setup.header.split("\n")
