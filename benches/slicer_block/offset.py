#!/usr/bin/env python3
"""Input-referred offset of the slicer over fixed mismatch seeds, by bisection on the differential input."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

DEVICE = re.compile(r"^(x\w+\s+\w+\s+\w+\s+\w+\s+\w+\s+)(nfet|pfet)(\s+nfin=(\d+))", re.I)
SIGMA_ONE_FIN = 10e-3

DECK = """slicer offset step
.include {netlist}
.param cm={cm}
.option method=gear

vsupply vdd 0 {{vdd}}
vclock clksource 0 pulse(0 {{vdd}} 90p 20p 20p 105p 250p)
rclock clksource clk 100

* cycles: +{preset}, high side, -{preset}, low side
vdata datasource 0 pwl(0 {{cm+{preset}/2}} 270p {{cm+{preset}/2}} 290p {{cm+({high})/2}} 520p {{cm+({high})/2}}
+ 540p {{cm-{preset}/2}} 770p {{cm-{preset}/2}} 790p {{cm+({low})/2}})
vreference refsource 0 pwl(0 {{cm-{preset}/2}} 270p {{cm-{preset}/2}} 290p {{cm-({high})/2}} 520p {{cm-({high})/2}}
+ 540p {{cm+{preset}/2}} 770p {{cm+{preset}/2}} 790p {{cm-({low})/2}})
rdata datasource inp 50
cdata inp 0 200f
rreference refsource inn 50
creference inn 0 200f

xslicer clk inp inn outp outn vdd 0 slicer

xloadpp loadp outp vdd vdd pfet nfin=2
xloadpn loadp outp 0 0 nfet nfin=2
xloadnp loadn outn vdd vdd pfet nfin=2
xloadnn loadn outn 0 0 nfet nfin=2
cloadp outp 0 0.5f
cloadn outn 0 0.5f

.tran 0.5p 1050p 0 0.5p
.meas tran after_high find v(outp) at=580p
.meas tran after_low find v(outp) at=1040p
.end
"""


def seeded_netlist(seed):
    """Circuit text with every device given its own threshold shift; seed 0 is the mismatch-free cell."""
    generator = np.random.default_rng(seed)
    lines, shifts = [], []
    for line in (ROOT / "circuits" / "slicer.sp").read_text().split("\n"):
        match = DEVICE.match(line)
        if match:
            fins = int(match[4])
            shift = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins)) if seed else 0.0
            shifts.append(shift)
            line = f"{match[1]}{match[2]}{match[3]} dvt={shift:.6e}{line[match.end():]}"
        elif line.lower().startswith(".include devices.sp"):
            line = f".include {ROOT / 'circuits' / 'devices.sp'}"
        lines.append(line)
    if not shifts:
        raise SystemExit("offset: no nfet or pfet found in circuits/slicer.sp")
    return "\n".join(lines)


def decide(folder, corner, netlist, cm, preset, high, low):
    deck = DECK.format(netlist=netlist, cm=cm, preset=preset, high=high, low=low)
    lines = deck.split("\n")
    log = run_deck.run("\n".join([lines[0], run_deck.header(corner), *lines[1:]]), folder, "step")
    found = run_deck.measures(log)
    if "after_high" not in found or "after_low" not in found:
        raise RuntimeError(f"offset: no decision in {folder}/step.log")
    threshold = run_deck.corner(corner)["vdd"] / 2
    return found["after_high"] > threshold, found["after_low"] > threshold


def offset(seed, corner, cm, span, steps, base):
    """Thresholds after a high and after a low decision, in volts of inp - inn."""
    folder = base / f"seed_{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "slicer.sp"
    netlist.write_text(seeded_netlist(seed))
    preset = 4 * span
    bounds = {"high": [-span, span], "low": [-span, span]}

    # both ends must decide their own way, or the threshold is outside the span
    ends = [decide(folder, corner, netlist, cm, preset, -span, -span), decide(folder, corner, netlist, cm, preset, span, span)]
    if any(ends[0]) or not all(ends[1]):
        raise RuntimeError(f"offset: seed {seed} threshold outside +-{span * 1e3:.0f} mV")

    for _ in range(steps):
        middle = {side: sum(bounds[side]) / 2 for side in bounds}
        after_high, after_low = decide(folder, corner, netlist, cm, preset, middle["high"], middle["low"])
        bounds["high"][1 if after_high else 0] = middle["high"]
        bounds["low"][1 if after_low else 0] = middle["low"]
    return tuple(sum(bounds[side]) / 2 for side in ("high", "low"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--cm", type=float, default=0.52)
    parser.add_argument("--span", type=float, default=0.04, help="search range, volts either side of zero")
    parser.add_argument("--steps", type=int, default=9)
    parser.add_argument("--dir", default=str(ROOT / "run" / "slicer" / "offset"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    base = Path(arguments.dir).resolve() / arguments.corner

    seeds = [0] + list(range(1, arguments.seeds + 1))
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda seed: offset(seed, arguments.corner, arguments.cm, arguments.span,
                                                     arguments.steps, base), seeds))

    print(f"{'seed':>4} {'offset_mv':>10} {'hysteresis_mv':>14}")
    offsets = []
    for seed, (after_high, after_low) in zip(seeds, results):
        value = (after_high + after_low) / 2
        if seed:
            offsets.append(value)
        print(f"{seed:>4} {value * 1e3:>10.2f} {(after_high - after_low) * 1e3:>14.2f}")
    offsets = np.array(offsets)
    worst = offsets[np.argmax(np.abs(offsets))]
    print(f"offset_worst_mv = {abs(worst) * 1e3:.3f}")
    print(f"offset_worst_signed_mv = {worst * 1e3:.3f}")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1) * 1e3:.3f}")
    print(f"offset_mean_mv = {np.mean(offsets) * 1e3:.3f}")
    print(f"seeds = {len(offsets)}")


if __name__ == "__main__":
    main()
