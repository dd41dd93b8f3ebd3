#!/usr/bin/env python3
"""Resolution time, output hold, kickback and energy of the slicer over corners and common modes."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

EDGES = ("t_outp_rise", "t_outp_fall", "t_outn_rise", "t_outn_fall")
DECISIONS = 4
LADDER_OHMS = 1000
PAD_OHMS = 50
HOLD_INPUT = 1e-4


def deck_text(deck, corner, overrides):
    """Deck with the corner header, its own defaults dropped where overridden, includes made absolute."""
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        if line.lower().startswith(".param"):
            # a later .param wins in ngspice, so the deck's default would hide the override
            kept = [item for item in line.split()[1:] if item.split("=")[0] not in overrides]
            line = ".param " + " ".join(kept) if kept else ""
        body.append(line.replace(".include ../../circuits/", f".include {ROOT / 'circuits'}/"))
    return "\n".join([lines[0], run_deck.header(corner, overrides), *body, ".end", ""])


def simulate(deck, corner, overrides, folder):
    """Measures of one run; a crossing that never happens is left out rather than failing the run."""
    try:
        log = run_deck.run(deck_text(deck, corner, overrides), folder, deck.stem)
    except RuntimeError as error:
        log = (folder / f"{deck.stem}.log").read_text()
        others = [line for line in log.split("\n") if run_deck.ERRORS.search(line) and "measure" not in line]
        if others or "measure" not in str(error):
            raise
    found = run_deck.measures(log)
    for line in log.split("\n"):
        if "failed!" in line and line.split()[1].lower() in found:
            del found[line.split()[1].lower()]
    return found


def resolution(corner, cm, difference, base):
    found = simulate(HERE / "slicer_resolve.sp", corner, {"vcm": cm, "vdiff": difference, "rreference": PAD_OHMS},
                     base / f"resolve_{corner}_{cm * 1e3:.0f}mv_{difference * 1e3:g}mv")
    vdd = run_deck.corner(corner)["vdd"]
    times = [found.get(edge) for edge in EDGES]
    return {"resolve_ps": None if None in times else max(times) * 1e12,
            "energy_fj": -found["q_supply"] * vdd / DECISIONS * 1e15,
            "clock_fj": -found["q_clock"] * vdd * 1e15}


def kickback(corner, cm, base):
    found = simulate(HERE / "slicer_resolve.sp", corner, {"vcm": cm, "rreference": LADDER_OHMS},
                     base / f"kickback_{corner}_{cm * 1e3:.0f}mv")
    return max(found["inn_max"] - cm, cm - found["inn_min"]) * 1e3


def hold(corner, cm, base):
    """Worst excursion, as a share of vdd, of an output held through repeated decisions of a tiny input."""
    vdd = run_deck.corner(corner)["vdd"]
    worst = 0.0
    for sign in (1, -1):
        found = simulate(HERE / "slicer_hold.sp", corner, {"vcm": cm, "vdiff": sign * HOLD_INPUT},
                         base / f"hold_{corner}_{cm * 1e3:.0f}mv_{sign:+d}")
        high, low = (found["outp_min"], found["outn_max"]) if sign > 0 else (found["outn_min"], found["outp_max"])
        worst = max(worst, (vdd - high) / vdd, low / vdd)
    return worst * 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--cms", default="0.45,0.52,0.6")
    parser.add_argument("--differences", default="0.001,0.005,0.02,0.1")
    parser.add_argument("--dir", default=str(ROOT / "run" / "slicer" / "sweep"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    base = Path(arguments.dir).resolve()
    corners = arguments.corners.split(",")
    cms = [float(cm) for cm in arguments.cms.split(",")]
    differences = [float(difference) for difference in arguments.differences.split(",")]

    cases = [(corner, cm, difference) for corner in corners for cm in cms for difference in differences]
    points = [(corner, cm) for corner in corners for cm in cms]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        resolved = list(pool.map(lambda case: resolution(*case, base), cases))
        kicks = list(pool.map(lambda point: kickback(*point, base), points))
        holds = list(pool.map(lambda point: hold(*point, base), points))

    print(f"{'corner':>6} {'cm_v':>5} {'input_mv':>8} {'resolve_ps':>10} {'energy_fj':>9} {'clock_fj':>8}")
    for (corner, cm, difference), result in zip(cases, resolved):
        time = "none" if result["resolve_ps"] is None else f"{result['resolve_ps']:.1f}"
        print(f"{corner:>6} {cm:>5.2f} {difference * 1e3:>8g} {time:>10} {result['energy_fj']:>9.2f} "
              f"{result['clock_fj']:>8.2f}")
    print()
    print(f"{'corner':>6} {'cm_v':>5} {'kickback_mv':>11} {'hold_droop_pct':>14}")
    for (corner, cm), kick, droop in zip(points, kicks, holds):
        print(f"{corner:>6} {cm:>5.2f} {kick:>11.2f} {droop:>14.2f}")


if __name__ == "__main__":
    main()
