#!/usr/bin/env python3
# writes doc/plots/channel_loss.png: .venv/bin/python channel/plot_loss.py
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "channel"))
import channel_bench as bench  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-12))


def main():
    folder = ROOT / "run" / "channel"
    bench.run_sparams(folder)
    dq = bench.load_touchstone(folder / "channel_dq.s6p", 6)
    dqs = bench.load_touchstone(folder / "channel_dqs.s2p", 2)
    band = dq.f <= 10e9
    frequency = dq.f[band] / 1e9

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency, decibels(dq.s[band, 4, 1]), label="dq S21")
    axes.plot(frequency, decibels(dqs.s[band, 1, 0]), "--", label="dqs S21")
    axes.plot(frequency, decibels(dq.s[band, 4, 0]), label="far-end crosstalk, a1 to dq")
    axes.plot(frequency, decibels(dq.s[band, 1, 0]), label="near-end crosstalk, a1 to dq")
    loss = bench.at_frequency(dq, 4, 1, 4e9)
    axes.plot([4], [loss], "ko")
    axes.annotate(f"{loss:.2f} dB at 4 GHz", (4, loss), xytext=(4.4, loss + 3))

    axes.set_xlim(0, 10)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
