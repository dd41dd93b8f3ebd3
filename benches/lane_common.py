"""Codes, burst and figure lines shared by the lane bench and its model stage."""

import json
import math
import numbers
from pathlib import Path

import measure
from model import timeline

CODE_LIMITS = {"zq_pu": 127, "zq_pd": 127, "vref_code": 63, "dqs_code": 63, "rd_phase": 1, "bit_offset": 15,
               "read_latency": 64}
# the read slicer's common mode as a share of vddq, the middle of the read levels at the slice's pad
READ_COMMON = 0.745


class CodesError(ValueError):
    """Codes that the lane can't run with."""


def burst():
    return measure.prbs6(timeline.BURST_BITS)


def check_codes(codes, source):
    """Every key of CODE_LIMITS, each an integer from 0 to its limit, and the read after rd_en."""
    if not isinstance(codes, dict) or set(codes) != set(CODE_LIMITS):
        raise CodesError(f"{source} must hold exactly {', '.join(CODE_LIMITS)}")
    for name, largest in CODE_LIMITS.items():
        value = codes[name]
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= largest:
            raise CodesError(f"{name} = {value!r} in {source} is not an integer from 0 to {largest}")
    if codes["read_latency"] <= timeline.RD_EN_WORDS:
        raise CodesError(f"read_latency {codes['read_latency']} in {source} is not after rd_en")
    return dict(codes)


def read_codes(path):
    try:
        codes = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CodesError(f"can't read the codes in {path}: {error}") from None
    return check_codes(codes, path)


def write_codes(codes, path):
    """Write the codes and read them back with the lane's own check."""
    Path(path).write_text(json.dumps(codes) + "\n")
    return read_codes(path)


def is_figure(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def model_lines(figures, cpu, total, prefix="model_"):
    """The model stage's figures as `name = number` lines, each name after prefix, then its CPU by part."""
    lines = [f"{prefix}{name} = {number(value)}" for name, value in figures.items()]
    lines += [f"model_stage_{part}_cpu_s = {seconds:.1f}" for part, seconds in cpu.items()]
    lines.append(f"model_stage_cpu_s = {total:.1f}")
    return lines
