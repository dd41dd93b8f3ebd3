#!/usr/bin/env python3
"""Pad bench: the ZQ replica at the corner, the logic's ZQ calibration on the model with +15 mV and
-15 mV of comparator offset, and the driver at the codes each run finds.

Every figure comes from the schematic except the codes, which the logic finds on the model.
CPU budget: 120 s a corner (the replica table and the driver's impedance about 25 s each, the
logic's two runs and the two return-loss runs about 10 s in all).
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_common  # noqa: E402
import pad_measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OFFSETS_MV = (15.0, -15.0)


class CalibrationMissing(RuntimeError):
    """The logic's ZQ calibration on the model can't be run."""


def logic_zq(setup, table, offset_mv):
    """Pull-up and pull-down codes in half steps that the logic's ZQ calibration on the model
    leaves in the driver, and its zq_fail flag.

    The model's ZQ comparator reads this corner's replica table, with offset_mv of offset on its
    positive input. A failed calibration keeps the reset codes, and the driver is measured there.
    """
    sys.path.insert(0, str(ROOT))
    try:
        from logic.bench.bringup import run_bringup
        from model.params import load_params
    except ImportError as error:
        raise CalibrationMissing(f"the logic's ZQ calibration on the model is not available ({error})") from error
    # the ZQ steps read only the supplies, vhalf and the ZQ fields, which are replaced here, so a
    # corner without a parameter file of its own (ff_hot) takes its process corner's
    base = CASES / f"model_{setup.corner}.json"
    if not base.exists():
        base = CASES / f"model_{setup.corner.split('_')[0]}.json"
    params = dict(load_params(base))
    params.update({"corner": setup.corner, "vdd_v": setup.vdd, "vddq_v": setup.vdd, "vhalf_v": setup.vdd / 2,
                   "zq_resistor_ohm": table["resistor_ohm"],
                   "zq_pu_node_v": [float(value) for value in table["pu_step_v"]],
                   "zq_pd_node_v": [[float(value) for value in row] for row in table["pd_step_v"]]})
    workdir = Path(setup.folder).resolve() / f"zq_{offset_mv:+.0f}mv"
    found = run_bringup(params, workdir, steps=["zq"], zq_offset_mv=offset_mv)
    return int(found["zq_pu"]), int(found["zq_pd"]), int(bool(found["zq_fail"]))


def farther(values, target=50.0):
    """The value farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise pad_measure.PadError("no finite impedance to pick the worst of")
    return float(values[np.argmax(np.abs(values - target))])


def report(figures, start):
    figures["pad_cpu_s"] = bench_common.process_cpu() - start
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    sys.stdout.flush()


def measured(label, function, *args):
    """function(*args), or None with the reason on stderr where the measurement finds nothing, so
    that the bench's other figures stand; an ngspice failure still ends the bench."""
    try:
        return function(*args)
    except pad_measure.PadError as error:
        print(f"pad_bench: no {label}: {error}", file=sys.stderr)
        return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    arguments = parser.parse_args()
    start = bench_common.process_cpu()
    setup = bench_common.Setup(arguments.corner, arguments.dir or ROOT / "run" / "pad_bench" / arguments.corner)
    figures = {}

    table = measured("replica table", pad_measure.replica_table, setup)
    if table is None:
        report(figures, start)
        return
    (setup.folder / "replica_table.json").write_text(json.dumps(
        {key: np.asarray(value).tolist() for key, value in table.items()}))
    try:
        codes = [logic_zq(setup, table, offset) for offset in OFFSETS_MV]
    except CalibrationMissing as error:
        # the replica's own figures still come out, and the bench fails
        impedance = pad_measure.driver_impedance(setup)
        balanced = pad_measure.replica_impedance(table, impedance)
        report({"replica_pu_ohm": balanced["pu_ohm"], "replica_pd_ohm": balanced["pd_ohm"]}, start)
        print(f"pad_bench: {error}", file=sys.stderr)
        sys.exit(2)

    impedance = measured("driver impedance", pad_measure.driver_impedance, setup,
                         [(pu, pd) for pu, pd, _ in codes])
    if impedance is not None:
        balanced = measured("replica impedance", pad_measure.replica_impedance, table, impedance)
        if balanced is not None:
            figures.update({"replica_pu_ohm": balanced["pu_ohm"], "replica_pd_ohm": balanced["pd_ohm"]})
        for name, index in (("ron_pu_ohm", 0), ("ron_pd_ohm", 1)):
            value = measured(name, farther, [pair[index] for pair in impedance["outright"]])
            if value is not None:
                figures[name] = value
    losses = [measured(f"return loss at {pu}/{pd}", pad_measure.return_loss, setup, pu, pd)
              for pu, pd, _ in codes]
    if all(loss is not None for loss in losses):
        figures["return_loss_db"] = min(loss["return_loss_db"] for loss in losses)
    for offset, (pu, pd, fail) in zip(OFFSETS_MV, codes):
        label = "plus" if offset > 0 else "minus"
        figures[f"zq_pu_code_{label}"] = pu
        figures[f"zq_pd_code_{label}"] = pd
        figures[f"zq_fail_{label}"] = fail
    report(figures, start)


if __name__ == "__main__":
    main()
