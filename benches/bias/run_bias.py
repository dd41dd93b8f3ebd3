#!/usr/bin/env python3
"""Run the bias deck at every corner and print its figures as one table."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUTPUTS = ("ip", "cp", "rx", "dll")


def simulate(corner, base):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "run_deck.py"), str(HERE / "bias_dc.sp"),
                           "--corner", corner, "--dir", str(base / corner)], capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(done.stderr or done.stdout)
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in done.stdout.strip().split("\n")))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "run" / "bias"))
    parser.add_argument("--corners", default="tt,ss,ff,ff_hot")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(corners, pool.map(lambda corner: simulate(corner, Path(arguments.dir)), corners)))

    print("corner  output  load V  on load uA  range uA         worst %")
    for corner, figures in results.items():
        for output in OUTPUTS:
            print(f"{corner:7} {output:7} {figures[output + '_volts']:.3f}   {figures[output + '_user'] * 1e6:7.2f}"
                  f"     {figures[output + '_min'] * 1e6:6.2f} to {figures[output + '_max'] * 1e6:6.2f}"
                  f"  {figures[output + '_error']:5.1f}")
        print(f"{corner:7} supply  {figures['supply_vdd'] * 1e6:.1f} uA from vdd, "
              f"{figures['supply_all'] * 1e6:.1f} uA with ip_cp, iref at {figures['iref_volts']:.3f} V")


if __name__ == "__main__":
    main()
