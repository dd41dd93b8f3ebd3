import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_reports as reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

SLOW = (CASES / "flow_timing_slow.txt").read_text()
FAST = (CASES / "flow_timing_fast.txt").read_text()
SDC = (CASES / "flow_timing.sdc").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route_log.txt").read_text()


# route violations

def test_drc_report_counts_each_violation():
    assert reports.drc_violations(DRC) == 3


def test_empty_drc_report_is_no_violation():
    assert reports.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        reports.drc_violations(DRC + "Segmentation fault\n")


def test_route_log_gives_last_iteration():
    assert reports.route_log_violations(ROUTE_LOG) == 3


def test_route_log_cut_short_fails():
    cut = ROUTE_LOG[:ROUTE_LOG.index("Number of violations = 3.")]
    with pytest.raises(ReportError):
        reports.route_log_violations(cut)


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        reports.route_log_violations("[INFO DRT-0198] Complete detail routing.\n")


# slack

def test_slacks_in_ns_from_ps():
    assert reports.worst_slacks_ns(SLOW) == pytest.approx((0.087412, 0.031604))
    assert reports.worst_slacks_ns(FAST) == pytest.approx((0.412950, -0.006218))


def test_slacks_in_a_session_in_ns():
    text = SLOW.replace(" time 1ps", " time 1ns").replace("max 87.412", "max 0.087412").replace("min 31.604",
                                                                                              "min 0.031604")
    assert reports.worst_slacks_ns(text) == pytest.approx((0.087412, 0.031604))


@pytest.mark.parametrize("line", ["worst slack min 31.604\n", "worst slack max 87.412\n", " time 1ps\n"])
def test_missing_slack_or_unit_fails(line):
    with pytest.raises(ReportError):
        reports.worst_slacks_ns(SLOW.replace(line, ""))


@pytest.mark.parametrize("garbled", ["worst slack min 31.6.04\n", "worst slack min nan\n", "worst slack min\n"])
def test_garbled_slack_fails(garbled):
    with pytest.raises(ReportError):
        reports.worst_slacks_ns(SLOW.replace("worst slack min 31.604\n", garbled))


def test_second_slack_line_fails():
    with pytest.raises(ReportError):
        reports.worst_slacks_ns(SLOW + "worst slack max 12.000\n")


@pytest.mark.parametrize("values, expected", [
    ({"slow": 0.087, "fast": 0.412}, 0.087),
    ({"fast": 0.412, "slow": 0.087}, 0.087),
    ({"slow": 0.031, "fast": -0.006}, -0.006),
    ({"fast": -0.006, "slow": 0.031}, -0.006),
    ({"slow": -0.020, "fast": -0.006}, -0.020),
    ({"fast": -0.006, "slow": -0.020}, -0.020),
])
def test_worst_of_two_corners(values, expected):
    assert reports.worst(values, "a slack") == expected


@pytest.mark.parametrize("values", [{}, {"slow": 0.1, "fast": None}, {"slow": float("nan"), "fast": 0.1}])
def test_missing_corner_fails(values):
    with pytest.raises(ReportError):
        reports.worst(values, "a slack")


# derate

def test_derate_read_back():
    assert reports.derate_pct(SDC) == 5.0


def test_derate_by_delay_kind_takes_the_smaller():
    lines = ["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -late -cell_delay 1.0500",
             "set_timing_derate -early -net_delay 0.9800", "set_timing_derate -late -net_delay 1.0500"]
    assert reports.derate_pct("\n".join(lines)) == pytest.approx(2.0)


def test_derate_early_alone_fails():
    with pytest.raises(ReportError):
        reports.derate_pct(SDC.replace("set_timing_derate -late 1.0500\n", ""))


def test_no_derate_fails():
    with pytest.raises(ReportError):
        reports.derate_pct(SDC.replace("set_timing_derate", "# set_timing_derate"))


@pytest.mark.parametrize("line", ["set_timing_derate -late 1.05x", "set_timing_derate -late 1.05 [get_cells {u1}]",
                                  "set_timing_derate -late -bogus 1.05"])
def test_garbled_derate_fails(line):
    with pytest.raises(ReportError):
        reports.derate_pct(SDC.replace("set_timing_derate -late 1.0500", line))


# cells

def test_cell_count_and_area_without_taps():
    count, area = reports.cell_usage(SLOW)
    assert count == 11642 - 686
    assert area == pytest.approx(1431.35 - 20.00)


def test_cell_table_that_does_not_add_up_fails():
    with pytest.raises(ReportError):
        reports.cell_usage(SLOW.replace("Inverter                                588", "Inverter                                589"))


def test_missing_cell_table_fails():
    with pytest.raises(ReportError):
        reports.cell_usage(SLOW.replace("Cell type report:", "Cell report:"))


def test_cell_table_without_total_fails():
    with pytest.raises(ReportError):
        reports.cell_usage(SLOW.replace("  Total ", "  Sum "))


def test_missing_report_fails(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    with pytest.raises(ReportError):
        run.read(tmp_path / "5_route_drc.rpt")
