"""Parameter set of the link model at one corner, kept as one JSON file per corner.

Every field below must be present, and no other. Times are in ps, voltages in V or mV and
impedances in ohm, as the field's name says. Codes in half steps run from 0 to 127 (the 6-bit
code is the value >> 1 and the half-step leg the value & 1), and a higher code is a stronger leg.
Lists indexed by band hold the 8 Gb/s band first and the 4 Gb/s band second.

General

    corner                      name of the corner the figures belong to
    source                      where the figures come from (free text, or a list of lines)
    vdd_v, vddq_v               core and driver supplies

DLL (line, phase detector and charge pump)

    dll_loop_gain               [band 0, band 1] share of the phase error removed each cycle
    dll_static_error_ps         [band 0, band 1] ck8 less the ck0 edge one period later, at lock
    dll_phase_error_ps          [8] ck<i> less (ck0 + i D / 8) at lock, ck0's entry 0
    dll_ck0_offset_ps           ck0 rising after ser_clk rising
    dll_delay_min_ps            [band 0, band 1] line delay D at the preset end (vctrl = vdd)
    dll_delay_max_ps            [band 0, band 1] line delay D at vctrl = 0
    dll_line_gain_ps_per_mv     [band 0, band 1] change of D for 1 mV of vctrl near lock (negative)
    dll_hold_droop_mv_per_us    drift of vctrl while the pump is held, upward positive
    dll_late_offset_ps          late reads 1 while T/2 - x < D <= T - x, x being this figure

Serializer

    serializer_delay_rise_ps    ck<i> rising to the driver input crossing vdd/2, bit rising
    serializer_delay_fall_ps    the same for a falling bit
    serializer_width_error_ps   [8] width of bit i less (ck<i+1> - ck<i>); the mean is removed

Driver

    driver_pu_ohm               [128] pull-up impedance at vddq/2 against code in half steps
    driver_pd_ohm               [128] pull-down impedance at vddq/2 against code in half steps
    driver_delay_ps             driver input crossing vdd/2 to the pad crossing its mid level
    driver_rise_ps              pad rise, 20 to 80%, into the DRAM's termination through the channel
    driver_fall_ps              pad fall, 20 to 80%, likewise
    driver_pad_cap_ff           the IP's own capacitance at the pad, beside the bench's pad and ESD

ZQ

    zq_pu_node_v                [128] zq pin against the pull-up replica's code, 240 ohm to vss
    zq_pd_node_v                [128][128] middle of the replica pair, by pull-up code, then pull-down code
    zq_resistor_ohm             the bench's resistor on the zq pin
    zq_comparator_offset_mv     input-referred offset of the comparator: it decides 1 when its
                                positive input exceeds its negative input by more than this

Read slicers

    slicer_offset_mv            input-referred offset, as for the comparator
    slicer_aperture_ps          width of the window over which the latch averages its input
    slicer_sample_delay_ps      clock crossing vdd/2 to the middle of that window
    slicer_resolve_ps           clock crossing vdd/2 to the output, for a 5 mV input

Reference ladder

    vref_v                      [64] vref against code
    vhalf_v                     the vddq/2 tap
    vref_tau_ns                 time constant of vref after a code change

Strobe path

    dqs_receiver_delay_ps       pad crossing of DQS_t and DQS_c to the receiver output, mean of edges
    dqs_receiver_duty_error_ps  rising output's delay less the falling output's
    dqs_receiver_offset_mv      input-referred offset: out = 1 while DQS_t - DQS_c exceeds it
    dqs_delay_rise_ps           [64] receiver output rising to the even slicer's clock rising
    dqs_delay_fall_ps           [64] receiver output falling to the odd slicer's clock rising

Deserializer (from the slicers' clocks)

    deserializer_capture_ps     strobe edge to the capture flop's load
    deserializer_move_ps        odd position 3 strobe edge to the holding register's clock
    deserializer_setup_ps       holding register's clock to the byte register's clock, least
    deserializer_hold_ps        byte register's clock to the holding register's clock, least
    deserializer_clock_to_q_ps  selected ck0 or ck4 edge to q settled
"""

import json
import math
from pathlib import Path

CODES = 128
VREF_CODES = 64
DQS_CODES = 64

# name: (kind, length); kind "number", "text" or "table" (a square list of lists); length None for a scalar
FIELDS = {
    "corner": ("text", None),
    "source": ("text", None),
    "vdd_v": ("number", None),
    "vddq_v": ("number", None),

    "dll_loop_gain": ("number", 2),
    "dll_static_error_ps": ("number", 2),
    "dll_phase_error_ps": ("number", 8),
    "dll_ck0_offset_ps": ("number", None),
    "dll_delay_min_ps": ("number", 2),
    "dll_delay_max_ps": ("number", 2),
    "dll_line_gain_ps_per_mv": ("number", 2),
    "dll_hold_droop_mv_per_us": ("number", None),
    "dll_late_offset_ps": ("number", None),

    "serializer_delay_rise_ps": ("number", None),
    "serializer_delay_fall_ps": ("number", None),
    "serializer_width_error_ps": ("number", 8),

    "driver_pu_ohm": ("number", CODES),
    "driver_pd_ohm": ("number", CODES),
    "driver_delay_ps": ("number", None),
    "driver_rise_ps": ("number", None),
    "driver_fall_ps": ("number", None),
    "driver_pad_cap_ff": ("number", None),

    "zq_pu_node_v": ("number", CODES),
    "zq_pd_node_v": ("table", CODES),
    "zq_resistor_ohm": ("number", None),
    "zq_comparator_offset_mv": ("number", None),

    "slicer_offset_mv": ("number", None),
    "slicer_aperture_ps": ("number", None),
    "slicer_sample_delay_ps": ("number", None),
    "slicer_resolve_ps": ("number", None),

    "vref_v": ("number", VREF_CODES),
    "vhalf_v": ("number", None),
    "vref_tau_ns": ("number", None),

    "dqs_receiver_delay_ps": ("number", None),
    "dqs_receiver_duty_error_ps": ("number", None),
    "dqs_receiver_offset_mv": ("number", None),
    "dqs_delay_rise_ps": ("number", DQS_CODES),
    "dqs_delay_fall_ps": ("number", DQS_CODES),

    "deserializer_capture_ps": ("number", None),
    "deserializer_move_ps": ("number", None),
    "deserializer_setup_ps": ("number", None),
    "deserializer_hold_ps": ("number", None),
    "deserializer_clock_to_q_ps": ("number", None),
}

# fields that must be above zero, item by item
POSITIVE = {"vdd_v", "vddq_v", "dll_loop_gain", "dll_delay_min_ps", "dll_delay_max_ps", "dll_late_offset_ps",
            "driver_pu_ohm", "driver_pd_ohm", "driver_rise_ps", "driver_fall_ps", "zq_resistor_ohm",
            "slicer_aperture_ps", "slicer_resolve_ps", "vref_v", "vhalf_v", "vref_tau_ns",
            "dqs_receiver_delay_ps", "dqs_delay_rise_ps", "dqs_delay_fall_ps", "deserializer_capture_ps",
            "deserializer_move_ps", "deserializer_clock_to_q_ps"}


class ParamsError(ValueError):
    """A parameter set that the model can't use."""


def _number(name, value, label=None):
    label = label or name
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{label} must be a finite number, not {value!r}")
    if name in POSITIVE and value <= 0:
        raise ParamsError(f"{label} must be above zero, not {value!r}")
    return float(value)


def validate(params):
    """Check a parameter dict field by field; return a clean copy (numbers as floats)."""
    if not isinstance(params, dict):
        raise ParamsError("a parameter set is a JSON object")
    missing = sorted(set(FIELDS) - set(params))
    unknown = sorted(set(params) - set(FIELDS))
    if missing:
        raise ParamsError(f"missing field{'s' if len(missing) > 1 else ''}: {', '.join(missing)}")
    if unknown:
        raise ParamsError(f"unknown field{'s' if len(unknown) > 1 else ''}: {', '.join(unknown)}")

    clean = {}
    for name, (kind, length) in FIELDS.items():
        value = params[name]
        if kind == "text":
            if isinstance(value, list) and value and all(isinstance(line, str) for line in value):
                clean[name] = list(value)
            elif isinstance(value, str) and value:
                clean[name] = value
            else:
                raise ParamsError(f"{name} must be a non-empty string or list of strings")
        elif kind == "table":
            if not isinstance(value, list) or len(value) != length or \
                    not all(isinstance(row, list) and len(row) == length for row in value):
                raise ParamsError(f"{name} must be {length} lists of {length} numbers")
            clean[name] = [[_number(name, item, f"{name}[{row}][{column}]") for column, item in enumerate(items)]
                           for row, items in enumerate(value)]
        elif length is None:
            clean[name] = _number(name, value)
        else:
            if not isinstance(value, list) or len(value) != length:
                raise ParamsError(f"{name} must be a list of {length} numbers")
            clean[name] = [_number(name, item, f"{name}[{index}]") for index, item in enumerate(value)]

    # relations the model relies on
    for band in range(2):
        if clean["dll_delay_min_ps"][band] >= clean["dll_delay_max_ps"][band]:
            raise ParamsError(f"dll_delay_min_ps must lie below dll_delay_max_ps in band {band}")
    if clean["dll_phase_error_ps"][0] != 0:
        raise ParamsError("dll_phase_error_ps[0] must be 0, since ck0 is the reference")
    if any(later <= earlier for earlier, later in zip(clean["vref_v"], clean["vref_v"][1:])):
        raise ParamsError("vref_v must rise with code")
    nodes = clean["zq_pu_node_v"] + [value for row in clean["zq_pd_node_v"] for value in row]
    if not all(0 < value < clean["vddq_v"] for value in nodes):
        raise ParamsError("the zq node tables must lie between 0 and vddq_v")
    return clean


def load_params(path):
    """Read and check one corner's parameter file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"can't read {path}: {error}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    try:
        return validate(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None


def save_params(params, path):
    """Write a checked parameter set, one field a line and lists kept on one line."""
    clean = validate(params)
    lines = []
    for name in FIELDS:
        if FIELDS[name][0] == "table":
            rows = ",\n    ".join(json.dumps(row) for row in clean[name])
            lines.append(f"  {json.dumps(name)}: [\n    {rows}\n  ]")
        else:
            lines.append(f"  {json.dumps(name)}: {json.dumps(clean[name])}")
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")
