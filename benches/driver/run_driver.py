#!/usr/bin/env python3
"""Driver benches at one or more corners: impedance against code in half steps, then the pad
transient and the pad admittance at the codes nearest 50 ohm."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import bench_common  # noqa: E402
import pad_measure  # noqa: E402
import run_deck  # noqa: E402

ROOT = HERE.parent.parent


def simulate(deck, corner, folder, overrides=None):
    lines = (HERE / deck).read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    body = body.replace(".include ../../circuits/", f".include {ROOT}/circuits/")
    # ngspice keeps the last .param of a name, so the deck's own default must go
    for name in overrides or {}:
        body = re.sub(rf"(?im)^(\.param\b.*?)\s+{name}=\S+", r"\1", body)
        body = re.sub(r"(?im)^\.param\s*$\n?", "", body)
    text = "\n".join([lines[0], run_deck.header(corner, overrides), body, ".end", ""])
    return run_deck.measures(run_deck.run(text, folder, Path(deck).stem))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--dir", default=str(ROOT / "run" / "driver"))
    arguments = parser.parse_args()
    for corner in arguments.corners:
        folder = Path(arguments.dir) / corner
        impedance = pad_measure.driver_impedance(bench_common.Setup(corner, folder))
        figures = {}
        for side in ("pu", "pd"):
            table = impedance[f"{side}_ohm"]
            code = int(np.argmin(np.abs(table - 50)))
            # the larger whole-code step either side, in % of 50 ohm
            near = table[max(code - 2, 0):code + 3]
            figures.update({f"code_{side}": code, f"z_{side}": table[code], f"z_{side}_code0": table[0],
                            f"z_{side}_code127": table[-1],
                            f"step_{side}_pct": 2 * np.max(np.abs(near[2:] - near[:-2]))})
        codes = {"code_pu": figures["code_pu"], "code_pd": figures["code_pd"]}
        figures.update(simulate("driver_tran.sp", corner, folder, codes))
        figures.update(simulate("driver_ac.sp", corner, folder, codes))
        for name, value in figures.items():
            print(f"{corner} {name} = {value:.6g}")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
