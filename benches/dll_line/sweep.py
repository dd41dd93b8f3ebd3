#!/usr/bin/env python3
"""Sweep the DLL line's vctrl, find the lock point and measure the phases there."""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

DECK = HERE / "dll_line_tran.sp"
WORKERS = 2
LOCK_STEPS = 4
LOCK_TOLERANCE = 1e-12


OVERRIDES = {}


def deck_text(corner, values):
    lines = DECK.read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    # the deck's own .param line is rewritten, because a later .param overrides one in the header
    for name, value in values.items():
        body = re.sub(rf"(?m)^(\.param .*\b{name}=)[^\s]+", rf"\g<1>{value:.6g}", body)
    text = "\n".join([lines[0], run_deck.header(corner, OVERRIDES), body, ".end", ""])
    return re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{DECK.parent / m[2]}"', text)


def simulate(corner, band, vctrl, folder):
    name = f"{corner}_band{band}_v{vctrl * 1000:.1f}"
    found = {"corner": corner, "band": band, "vctrl": vctrl}
    try:
        log = run_deck.run(deck_text(corner, {"vctrl_level": vctrl, "band_level": band}), Path(folder) / name, "deck")
    except RuntimeError as error:
        print(f"failed: {error}", file=sys.stderr)
        return found
    found.update(run_deck.measures(log))
    return found


def period(band):
    return 1e-9 * (1 + band)


def lock(corner, band, points, folder):
    """Secant steps on D(vctrl) = T from the two sweep points around it, bounded by LOCK_STEPS."""
    target = period(band)
    ordered = sorted((p for p in points if "delay" in p), key=lambda p: p["vctrl"])
    pairs = [(a, b) for a, b in zip(ordered, ordered[1:]) if (a["delay"] - target) * (b["delay"] - target) <= 0]
    if not pairs:
        return None
    low, high = pairs[0]
    best = None
    for _ in range(LOCK_STEPS):
        slope = (high["delay"] - low["delay"]) / (high["vctrl"] - low["vctrl"])
        guess = low["vctrl"] + (target - low["delay"]) / slope
        best = simulate(corner, band, guess, folder)
        best["slope"] = slope
        if "delay" not in best or abs(best["delay"] - target) < LOCK_TOLERANCE:
            break
        if (best["delay"] - target) * (low["delay"] - target) > 0:
            low = best
        else:
            high = best
    return best


def summary(point):
    spaces = [point[f"space{i}"] for i in range(8)]
    ideal = point["delay"] / 8
    return {"error_ps": max(abs(s - ideal) for s in spaces) * 1e12,
            "spread_ps": (max(spaces) - min(spaces)) * 1e12,
            "error_to_t_ps": max(abs(s - period(point["band"]) / 8) for s in spaces) * 1e12}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--band", action="append", type=int, default=[])
    parser.add_argument("--vctrl", default="0,0.1,0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.6,vdd")
    parser.add_argument("--lock", action="store_true", help="refine to D = T and measure there")
    parser.add_argument("--dir", default=str(ROOT / "run" / "dll_line"))
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the corner's own")
    parser.add_argument("--out", default=None, help="json file for the results")
    arguments = parser.parse_args()
    OVERRIDES.update(item.split("=", 1) for item in arguments.param)
    corners = arguments.corner or ["tt"]
    bands = arguments.band or [0]

    jobs = []
    for corner in corners:
        supply = run_deck.corner(corner)["vdd"]
        levels = [supply if item == "vdd" else float(item) for item in arguments.vctrl.split(",")]
        jobs += [(corner, band, level) for band in bands for level in levels]
    with ThreadPoolExecutor(WORKERS) as pool:
        points = list(pool.map(lambda job: simulate(*job, arguments.dir), jobs))

    locks = []
    if arguments.lock:
        cases = [(corner, band) for corner in corners for band in bands]
        chosen = lambda case: [p for p in points if (p["corner"], p["band"]) == case]
        with ThreadPoolExecutor(WORKERS) as pool:
            locks = [item for item in pool.map(lambda case: lock(*case, chosen(case), arguments.dir), cases) if item]

    for point in points:
        print(f"{point['corner']:6s} band {point['band']} vctrl {point['vctrl']:.4f} "
              f"D {point.get('delay', float('nan')) * 1e12:8.1f} ps")
    for point in locks:
        figures = summary(point)
        print(f"lock {point['corner']:6s} band {point['band']} vctrl {point['vctrl']:.4f} "
              f"D {point['delay'] * 1e12:.1f} ps  K_D {point['slope'] * 1e9:.2f} ps/mV  "
              f"spacing error {figures['error_ps']:.2f} ps (to T/8 {figures['error_to_t_ps']:.2f})  "
              f"rise {point['rise1'] * 1e12:.1f} fall {point['fall1'] * 1e12:.1f} ps  "
              f"duty {point['high1'] / period(point['band']) * 100:.1f}%  current {-point['current'] * 1e6:.1f} uA")
    if arguments.out:
        Path(arguments.out).write_text(json.dumps({"points": points, "locks": locks}, indent=1))


if __name__ == "__main__":
    main()
