#!/usr/bin/env python3
"""Run the dqs receiver decks over corners and reference offsets and print a table."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

WORKERS = 2
TRANSIENT = HERE / "dqs_receiver_tran.sp"
COMMON_MODE = HERE / "dqs_receiver_dc.sp"


def deck_text(deck, corner, overrides):
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    after = "".join(f".param {key}={value}\n" for key, value in overrides.items())
    text = "\n".join([lines[0], run_deck.header(corner), body, after, ".end", ""])
    return text.replace(".include ../../", f".include {ROOT}/")


def simulate(deck, corner, overrides, folder):
    name = "_".join([deck.stem, corner] + [f"{key}{value}" for key, value in overrides.items()])
    try:
        log = run_deck.run(deck_text(deck, corner, overrides), Path(folder) / name, "deck")
    except RuntimeError as error:
        print(f"failed: {error}", file=sys.stderr)
        return {}
    return run_deck.measures(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff,ff_hot")
    parser.add_argument("--dir", default=str(ROOT / "run" / "dqs_receiver"))
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")

    jobs = [(TRANSIENT, corner, {"ref_shift": shift}) for corner in corners for shift in (0, 0.015, -0.015)]
    # slower pad edges show how the duty error of an offset reference grows as the slope falls
    jobs += [(TRANSIENT, "tt", {"ref_shift": shift, "tedge": "100p"}) for shift in (0, 0.015, -0.015)]
    jobs += [(COMMON_MODE, corner, {"vcm": vcm}) for corner in corners for vcm in (0.45, 0.55, 0.65)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: simulate(*job, arguments.dir), jobs))

    print("corner  edge   ref_shift  slope      delay_rise  delay_fall  dcd    first  out_rise  out_fall  current  "
          "ref_kick  steady")
    for (deck, corner, overrides), found in zip(jobs, results):
        if deck != TRANSIENT:
            continue
        edge = overrides.get("tedge", "50p")
        if "dcd" not in found:
            print(f"{corner:6s}  {edge:5s}  {overrides['ref_shift'] * 1e3:+5.0f} mV   failed")
            continue
        steady = max(found[f"{window}_max"] - found[f"{window}_min"] for window in ("rest", "park", "release"))
        print(f"{corner:6s}  {edge:5s}  {overrides['ref_shift'] * 1e3:+5.0f} mV   {found['pad_slope'] * 1e-9:4.1f} mV/ps  "
              f"{found['delay_rise'] * 1e12:6.1f} ps   {found['delay_fall'] * 1e12:6.1f} ps   "
              f"{found['dcd'] * 1e12:+5.1f}  {found['delay_first'] * 1e12:5.1f}  "
              f"{found['out_edge_rise'] * 1e12:5.1f} ps  {found['out_edge_fall'] * 1e12:5.1f} ps  "
              f"{found['current_toggle'] * 1e6:5.1f} uA  {found['ref_kick'] * 1e3:5.2f} mV  {steady * 1e3:5.2f} mV")

    print("\ncorner  vcm     trip offset  span 10-90%  tail     in_rx")
    for (deck, corner, overrides), found in zip(jobs, results):
        if deck != COMMON_MODE:
            continue
        if "trip" not in found:
            print(f"{corner:6s}  {overrides['vcm']:.2f} V  failed")
            continue
        print(f"{corner:6s}  {overrides['vcm']:.2f} V  {(found['trip'] - overrides['vcm']) * 1e3:+6.2f} mV    "
              f"{found['span'] * 1e3:5.2f} mV    {found['tail_volts'] * 1e3:5.0f} mV  {found['in_rx_volts'] * 1e3:5.0f} mV")


if __name__ == "__main__":
    main()
