"""Bathtub of the model's write at the DRAM: estimated bit error ratio against sampling offset."""

from pathlib import Path

import numpy as np

from model import eye

LOG10 = np.log(10)
FLOOR = -30
POINTS = 801


def curves(edges, jitter_rms, noise_rms, points=POINTS):
    """Offsets across the UI from the sampling instant, with log10 of the error ratio from the
    opening edges, from the closing edges and from both."""
    ui = edges["ui"]
    offsets = np.linspace(-ui / 2, ui / 2, points)
    left, right = eye.edge_log_ratios(edges, jitter_rms, noise_rms, offsets)
    return {"offsets": offsets, "left": left / LOG10, "right": right / LOG10,
            "total": np.logaddexp(left, right) / LOG10}


def plot(edges, margin, path, corner, script="benches/bathtub.py"):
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
