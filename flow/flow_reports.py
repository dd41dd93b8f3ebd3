"""Readers for the reports of the logic's OpenROAD flow and of its timing sessions."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class ReportError(RuntimeError):
    """A report is missing, garbled or lacks a figure."""


def _single(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    if len(found) > 1:
        raise ReportError(f"{len(found)} lines of {what} in the report, expected one")
    return found[0]


def drc_violations(report):
    """Violations listed in detailed routing's DRC report, one 'violation type:' entry each."""
    entries = re.findall(r"^violation type:\s*(\S.*)$", report, flags=re.MULTILINE)
    for line in report.splitlines():
        if line.strip() and not re.match(r"^(violation type:|\s+srcs:|\s+bbox\s*=|\s+\S)", line):
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    return len(entries)


def route_log_violations(log):
    """Violations after detailed routing's last iteration, from its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("no count of violations in the detailed routing log")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed routing log does not reach its end")
    return int(counts[-1])


def time_unit_ns(report):
    """One time unit of the session in ns, from report_units."""
    unit = _single(r"^\s*time\s+1(\w+)\s*$", report, "time unit")
    if unit not in TIME_UNITS_NS:
        raise ReportError(f"unknown time unit {unit!r}")
    return TIME_UNITS_NS[unit]


def worst_slacks_ns(report):
    """Worst setup (max) and hold (min) slack of a session in ns."""
    scale = time_unit_ns(report)
    setup = float(_single(rf"^worst slack max ({NUMBER})\s*$", report, "worst setup slack"))
    hold = float(_single(rf"^worst slack min ({NUMBER})\s*$", report, "worst hold slack"))
    return setup * scale, hold * scale


def derate_pct(sdc):
    """The smallest early and late derate over cell and net delays, in percent, from the constraints
    that a session writes back."""
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        options = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise ReportError(f"unparsed derate line: {line!r}")
        if options - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock",
                      "-rise", "-fall"}:
            raise ReportError(f"derate line on objects or with unknown options: {line!r}")
        sides = [side for side in ("early", "late") if f"-{side}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in options]
        kinds = kinds or ["cell_delay", "net_delay"]
        for side in sides:
            for kind in kinds:
                factors.setdefault((side, kind), []).append(float(values[0]))
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell_delay", "net_delay")
               if (side, kind) not in factors]
    if missing:
        raise ReportError(f"no derate for {', '.join(missing)} in the session's constraints")
    early = max(max(factors[("early", kind)]) for kind in ("cell_delay", "net_delay"))
    late = min(min(factors[("late", kind)]) for kind in ("cell_delay", "net_delay"))
    return round(min((1.0 - early) * 100.0, (late - 1.0) * 100.0), 6)


def cell_usage(report):
    """Cell count and area in um^2 of the logic's cells, leaving out the physical-only ones (fill,
    taps, endcaps), from the cell type table of report_cell_usage."""
    blocks = re.findall(r"^Cell type report:\s+Count\s+Area\s*\n((?:[ \t]+\S.*\n?)+)", report,
                        flags=re.MULTILINE)
    if len(blocks) != 1:
        raise ReportError(f"{len(blocks)} cell type tables in the report, expected one")
    rows = {}
    for line in blocks[0].splitlines():
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            raise ReportError(f"unparsed line in the cell type table: {line!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise ReportError("no total in the cell type table")
    count, area = rows.pop("Total")
    if sum(number for number, _ in rows.values()) != count:
        raise ReportError("the cell type table does not add up to its total")
    for physical in ("Fill cell", "Tap cell", "Endcap cell"):
        if physical in rows:
            count -= rows[physical][0]
            area -= rows[physical][1]
    return count, area


def worst(values, what):
    """The smallest of the corners' figures; every corner must have one."""
    if not values:
        raise ReportError(f"no corner gave {what}")
    for corner, value in values.items():
        if value is None or value != value:
            raise ReportError(f"corner {corner} gave no {what}")
    return min(values.values())
