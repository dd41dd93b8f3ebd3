#!/usr/bin/env python3
"""Bathtub of the model's write at the DRAM: estimated bit error ratio against sampling offset.

Run on a model stage's folder (params.json and codes.json), for example
python3 model/bathtub.py run/wake/model_ss/model --out run/wake/plots
"""

import argparse
import json
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import eye  # noqa: E402

LOG10 = np.log(10)
FLOOR = -30
POINTS = 801


class BathtubError(RuntimeError):
    """A run folder that gives no bathtub."""


def curves(edges, jitter_rms, noise_rms, points=POINTS):
    """Offsets across the UI from the sampling instant, with log10 of the error ratio from the
    opening edges, from the closing edges and from both."""
    ui = edges["ui"]
    offsets = np.linspace(-ui / 2, ui / 2, points)
    left, right = eye.edge_log_ratios(edges, jitter_rms, noise_rms, offsets)
    return {"offsets": offsets, "left": left / LOG10, "right": right / LOG10,
            "total": np.logaddexp(left, right) / LOG10}


def plot(edges, margin, path, corner, script="model/bathtub.py"):
    """The bathtub with the target ratio and the margin at it marked; a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = curves(edges, margin["jitter_rms"], margin["noise_rms"])
    ui = edges["ui"]
    scale = 1 / ui
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    x = found["offsets"] * scale
    shown = {name: np.where(found[name] < FLOOR, np.nan, found[name]) for name in ("left", "right", "total")}
    axis.plot(x, shown["total"], lw=3.0, color="0.75", label="both")
    axis.plot(x, shown["left"], lw=1.0, color="tab:blue", label="edges opening a bit")
    axis.plot(x, shown["right"], lw=1.0, color="tab:orange", label="edges closing a bit")
    target = np.log10(margin["ber"])
    axis.axhline(target, color="tab:red", lw=0.8)
    if margin["margin"] > 0:
        low = (margin["centre"] - margin["margin"] / 2) * scale
        high = (margin["centre"] + margin["margin"] / 2) * scale
        axis.annotate("", xy=(low, target), xytext=(high, target),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red", "lw": 1.2})
        axis.text((low + high) / 2, target + 0.8, f"{margin['margin_ui']:.3f} UI at {margin['ber']:.0e}",
                  ha="center", color="tab:red", fontsize=8)
    axis.set_xlim(-0.5, 0.5)
    axis.set_ylim(FLOOR, 0.5)
    axis.set_xlabel("sampling offset from the DRAM's instant (UI)")
    axis.set_ylabel("log10 bit error ratio")
    axis.set_title(f"Model write bathtub at {corner} (schematic parameters), estimate", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": script})
    plt.close(figure)
    return path


def model_folder(folder):
    """The folder of a model stage's params.json and codes.json: folder itself or its model/."""
    folder = Path(folder)
    for place in (folder, folder / "model"):
        if (place / "params.json").is_file() and (place / "codes.json").is_file():
            return place
    raise BathtubError(f"no params.json and codes.json in {folder} or {folder / 'model'}")


def from_folder(folder):
    """The model's write at the folder's parameters and codes, its edges and its margin."""
    import lane
    import model_stage
    from model.params import ParamsError, load_params

    place = model_folder(folder)
    try:
        params = load_params(place / "params.json")
        codes = json.loads((place / "codes.json").read_text())
    except (ParamsError, ValueError) as error:
        raise BathtubError(str(error)) from None
    missing = [name for name in ("zq_pu", "zq_pd", "vref_code", "dqs_code", "rd_phase") if name not in codes]
    if missing:
        raise BathtubError(f"{place / 'codes.json'} lacks {', '.join(missing)}")
    bits = lane.burst()
    columns = model_stage.model_write(params, codes, bits)
    _, edges = model_stage.write_edges(columns, bits)
    margin = eye.timing_margin(edges, model_stage.JITTER_RMS, model_stage.NOISE_RMS, model_stage.TARGET_BER)
    return params["corner"], edges, margin


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="a model stage's folder, or the lane's folder above it")
    parser.add_argument("--out", required=True, help="folder for bathtub_<corner>.png")
    arguments = parser.parse_args()
    started = clock.process_time()
    try:
        corner, edges, margin = from_folder(arguments.folder)
    except (BathtubError, RuntimeError, ValueError) as error:
        sys.exit(f"bathtub: {error}")
    path = plot(edges, margin, Path(arguments.out) / f"bathtub_{corner}.png", corner)
    print(f"write_margin_ui = {margin['margin_ui']:.4f}")
    print(f"write_margin_centre_ps = {margin['centre'] * 1e12:.2f}")
    print(f"bathtub_cpu_s = {clock.process_time() - started:.1f}")
    print(f"plot: {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
