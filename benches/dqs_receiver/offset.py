#!/usr/bin/env python3
"""Input-referred offset of the dqs receiver from single-device threshold shifts.

Each device ahead of the output inverter is shifted by one sigma (10 mV / sqrt(nfin)) on its own,
the DC threshold is found at the strobe's crossing level, and the shifts are summed root-square.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

WORKERS = 2
CIRCUIT = ROOT / "circuits" / "dqs_receiver.sp"
DECK = HERE / "dqs_receiver_dc.sp"
SIGMA_ONE_FIN = 0.010


def amplifier_devices(circuit):
    """Name and fin count of every device ahead of the output inverter."""
    found = re.findall(r"(?m)^(x\w+) \w+ \w+ \w+ \w+ [np]fet nfin=(\d+)", circuit)
    return [(name, int(nfin)) for name, nfin in found if not name.startswith("xout")]


def threshold(corner, device, folder, common):
    circuit = CIRCUIT.read_text().replace(".include devices.sp", f".include {ROOT}/circuits/devices.sp")
    tag = "none"
    if device:
        name, nfin = device
        tag = name
        circuit = re.sub(rf"(?m)^({name} .*nfin=\d+)", rf"\g<1> dvt={SIGMA_ONE_FIN / math.sqrt(nfin):.6g}", circuit)
    place = Path(folder).resolve() / f"{corner}_{tag}"
    place.mkdir(parents=True, exist_ok=True)
    (place / "dqs_receiver.sp").write_text(circuit)
    lines = DECK.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    body = body.replace(".include ../../circuits/dqs_receiver.sp", f".include {place}/dqs_receiver.sp")
    text = "\n".join([lines[0], run_deck.header(corner), body, f".param vcm={common}", ".end", ""])
    return run_deck.measures(run_deck.run(text, place, "deck"))["trip"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--dir", default=str(ROOT / "run" / "dqs_receiver" / "offset"))
    parser.add_argument("--vcm", type=float, default=0.52, help="common mode, the strobe's crossing level")
    arguments = parser.parse_args()
    devices = amplifier_devices(CIRCUIT.read_text())
    for corner in arguments.corners.split(","):
        with ThreadPoolExecutor(WORKERS) as pool:
            trips = list(pool.map(lambda device: threshold(corner, device, arguments.dir, arguments.vcm),
                                  [None] + devices))
        shifts = [trip - trips[0] for trip in trips[1:]]
        for (name, nfin), shift in zip(devices, shifts):
            print(f"{corner:6s}  {name:12s} {nfin:2d} fins  {shift * 1e3:+6.2f} mV")
        print(f"{corner:6s}  systematic {(trips[0] - arguments.vcm) * 1e3:+6.2f} mV  "
              f"sigma {math.sqrt(sum(shift ** 2 for shift in shifts)) * 1e3:5.2f} mV")


if __name__ == "__main__":
    main()
