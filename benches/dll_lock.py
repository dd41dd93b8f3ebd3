"""The DLL's block bench: bias, line, phase detector and charge pump, loaded by the serializers' input stages.

lock() starts from preset and returns the settled vctrl, which the lane and serializer benches
start from. settle() starts the loop at a chosen vctrl, as after a wake, and tracks the phase error.
"""

import numpy as np

import bench_common
import measure

PERIOD = 1e-9
PHASES = [f"ck{index}" for index in range(9)]
# nodes of the bias, charge pump and line that carry the large capacitors (100 fF in the bias,
# 200 fF on the pump's bias lines, 50 fF on the line's): the lane skips its operating point and
# starts them at their locked values, as it starts vctrl
BIAS_NODES = ["iref", "xbias.ngate", "xbias.pgate", "xbias.pcascode", "ip_cp", "in_cp", "in_rx", "in_dll",
              "xline.vbp", "xline.vbn"]


def phase_loads(copies):
    """Each phase feeds the input inverter (3+3 fins) of a serializer for each copy named, and ck0
    and ck4 also feed the deserializer's clock select (a 2+2 gate)."""
    lines = []
    for index in range(8):
        for copy in copies:
            lines += [f"xload{copy}{index}n load{copy}{index} ck{index} 0 0 nfet nfin=3",
                      f"xload{copy}{index}p load{copy}{index} ck{index} vdd_core vdd_core pfet nfin=3",
                      f"cload{copy}{index} load{copy}{index} 0 0.5f"]
    for index in (0, 4):
        lines += [f"xmux{index}n mux{index} ck{index} 0 0 nfet nfin=2",
                  f"xmux{index}p mux{index} ck{index} vdd_core vdd_core pfet nfin=2",
                  f"cmux{index} mux{index} 0 0.5f"]
    return lines


def body(setup, stop, preset_until, release, vctrl_start=None, band=0, save="dll"):
    vdd = setup.vdd
    lines = [
        "vdd_dll vdd_dll 0 {vdd}",
        "vdd_core vdd_core 0 {vdd}",
        "iref vdd_core iref 20u",
        "xbias iref ip_cp in_cp in_rx in_dll vdd_core 0 bias",
        "xrxload in_rx in_rx 0 0 nfet nfin=2",
        f"vser ser_src 0 pulse(0 {vdd} 0.2n 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e})",
        "rser ser_src ser_clk 100",
        "xline ser_clk vctrl band in_dll " + " ".join(PHASES) + " vdd_dll 0 dll_line",
        "xpd ck0 ck4 ck8 rst_n up dn late vdd_dll 0 dll_pd",
        "xcp up dn hold preset ip_cp in_cp vctrl vdd_dll 0 dll_cp",
        f"vband band_src 0 {vdd if band else 0}",
        "rband band_src band 100",
        "vhold hold_src 0 0",
        "rhold hold_src hold 100",
        "vpreset preset_src 0 " + ("0" if preset_until is None else
                                   bench_common.pwl([(0, vdd), (preset_until, vdd), (preset_until + 20e-12, 0)])),
        "rpreset preset_src preset 100",
        f"vrst rst_src 0 {bench_common.pwl([(0, 0), (release, 0), (release + 20e-12, vdd)])}",
        "rrst rst_src rst_n 100",
        "clate late 0 1f",
    ]
    lines += phase_loads(("dq", "dqs"))
    if vctrl_start is not None:
        lines.append(f".ic v(vctrl)={vctrl_start:.5f}")
    vectors = ["v(ck0)", "v(ck8)", "v(vctrl)", "v(late)", "i(vdd_dll)"] + [f"v({node})" for node in BIAS_NODES]
    lines += [".save " + " ".join(vectors), f".tran 1p {stop:.4e} 0 {bench_common.MAX_STEP}", ".control", "run",
              *bench_common.wrdata(save + ".txt", vectors), ".endc"]
    return "\n".join(lines), vectors


def phase_errors(columns, vdd):
    """For each ck8 rising edge, its time less that of the nearest ck0 rising edge."""
    ck0, direction0 = measure.crossings(columns["time"], columns["v(ck0)"], vdd / 2)
    ck8, direction8 = measure.crossings(columns["time"], columns["v(ck8)"], vdd / 2)
    rise0, rise8 = ck0[direction0 > 0], ck8[direction8 > 0]
    if rise0.size < 3 or rise8.size < 3:
        raise measure.MeasureError("the line gave too few edges")
    nearest = rise0[np.clip(np.searchsorted(rise0, rise8), 1, rise0.size - 1)]
    before = rise0[np.clip(np.searchsorted(rise0, rise8) - 1, 0, rise0.size - 1)]
    pick = np.where(np.abs(rise8 - before) < np.abs(rise8 - nearest), before, nearest)
    return rise8, rise8 - pick


def settle_cycles(times, errors, release, limit=4e-12):
    """Cycles after release until the phase error stays within limit to the end; None if it never does."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(np.ceil((times[outside[-1] + 1] - release) / PERIOD))


def run(setup, name, stop, preset_until, release, vctrl_start=None, band=0):
    text, vectors = body(setup, stop, preset_until, release, vctrl_start, band, save=name)
    setup.run(name, text)
    columns = bench_common.read_columns(setup.folder / name / f"{name}.txt", vectors)
    times, errors = phase_errors(columns, setup.vdd)
    tail = columns["time"] > stop - 10 * PERIOD
    return {"times": times, "errors": errors, "columns": columns,
            "vctrl_end": float(np.mean(columns["v(vctrl)"][tail])),
            "bias_end": {node: float(np.mean(columns[f"v({node})"][tail])) for node in BIAS_NODES},
            "error_end": float(np.mean(errors[times > stop - 10 * PERIOD])),
            "settle": settle_cycles(times, errors, release)}


def lock(setup, stop=180e-9):
    """Lock from preset; the figures and the settled vctrl.

    The loop slews for about 100 cycles from preset before it settles. The run takes the benches'
    common largest step of 5 ps: at 10 ps the runs at ff and ff_hot stopped with a time step too
    small at the reference current's node.
    """
    return run(setup, "dll_lock", stop, preset_until=2e-9, release=3e-9)
