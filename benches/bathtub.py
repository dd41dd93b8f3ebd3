#!/usr/bin/env python3
"""The bathtub plot of the model's write from a model stage's folder (params.json and codes.json).

Run by hand: python3 benches/bathtub.py run/model_stage/ss --out run/model_stage/plots
"""

import argparse
import json
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_common  # noqa: E402
import model_stage  # noqa: E402
from model import bathtub, eye  # noqa: E402
from model.params import ParamsError, load_params  # noqa: E402


class BathtubError(ValueError):
    """A run folder that gives no bathtub."""


def model_folder(folder):
    """The folder of a model stage's params.json and codes.json: folder itself or its model/."""
    folder = Path(folder)
    for place in (folder, folder / "model"):
        if (place / "params.json").is_file() and (place / "codes.json").is_file():
            return place
    raise BathtubError(f"no params.json and codes.json in {folder} or {folder / 'model'}")


def from_folder(folder):
    """The model's write at the folder's parameters and codes, its edges and its margin."""
    place = model_folder(folder)
    try:
        params = load_params(place / "params.json")
        codes = json.loads((place / "codes.json").read_text())
    except (ParamsError, ValueError) as error:
        raise BathtubError(str(error)) from None
    missing = [name for name in ("zq_pu", "zq_pd", "vref_code", "dqs_code", "rd_phase") if name not in codes]
    if missing:
        raise BathtubError(f"{place / 'codes.json'} lacks {', '.join(missing)}")
    bits = lane_common.burst()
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
    path = bathtub.plot(edges, margin, Path(arguments.out) / f"bathtub_{corner}.png", corner)
    print(f"write_margin_ui = {margin['margin_ui']:.4f}")
    print(f"write_margin_centre_ps = {margin['centre'] * 1e12:.2f}")
    print(f"bathtub_cpu_s = {clock.process_time() - started:.1f}")
    print(f"plot: {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
