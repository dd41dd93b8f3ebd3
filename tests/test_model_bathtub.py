import functools
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import bathtub as bathtub_bench  # noqa: E402
import lane_common  # noqa: E402
import model_double  # noqa: E402
import model_stage  # noqa: E402
from model import bathtub, eye, timeline  # noqa: E402
from model.params import load_params, save_params  # noqa: E402

UI = timeline.UI
PS = 1e-12
CODES = {"zq_pu": 56, "zq_pd": 56, "vref_code": 39, "dqs_code": 48, "rd_phase": 0, "bit_offset": 5,
         "read_latency": 6}


def edges(left=(-50e-12,), right=(40e-12,), slope=1e12, bits=2):
    left, right = np.array(left), np.array(right)
    return {"left": left, "right": right, "left_slope": np.full(left.size, slope),
            "right_slope": np.full(right.size, slope), "bits": bits, "ui": UI}


def test_curves_of_one_edge_each_side():
    found = bathtub.curves(edges(), 2e-12, 0.0, points=5)
    assert found["offsets"] == pytest.approx(np.linspace(-UI / 2, UI / 2, 5))
    # at the sampling instant: the opening edge 50 ps (25 sigma) before, the closing one 40 ps after
    middle = 2
    assert found["left"][middle] == pytest.approx(np.log10(ndtr(-25.0) / 2), rel=1e-6)
    assert found["right"][middle] == pytest.approx(np.log10(ndtr(-20.0) / 2), rel=1e-6)
    assert found["total"][middle] == pytest.approx(np.log10((ndtr(-25.0) + ndtr(-20.0)) / 2), rel=1e-6)
    # early offsets fail on the opening edge, late ones on the closing edge
    assert found["left"][0] > found["right"][0] and found["right"][-1] > found["left"][-1]


def test_curves_swap_with_the_edges():
    one = bathtub.curves(edges(left=(-50e-12,), right=(40e-12,)), 2e-12, 0.0)
    other = bathtub.curves(edges(left=(-40e-12,), right=(50e-12,)), 2e-12, 0.0)
    assert one["left"] == pytest.approx(other["right"][::-1])
    assert one["total"] == pytest.approx(other["total"][::-1])


def test_noise_widens_a_slow_edge_only():
    fast = bathtub.curves(edges(slope=1e12), 2e-12, 3e-3)
    # 3 mV on 1.5 mV/ps is 2 ps more, in quadrature with the jitter
    slow = bathtub.curves(edges(slope=1.5e9), 2e-12, 3e-3, points=5)
    quiet = bathtub.curves(edges(slope=1.5e9), 2e-12, 0.0, points=5)
    assert fast["total"] == pytest.approx(bathtub.curves(edges(slope=1e12), 2e-12, 0.0)["total"], abs=0.05)
    sigma = np.hypot(2e-12, 2e-12)
    assert slow["right"][2] == pytest.approx(np.log10(ndtr(-40e-12 / sigma) / 2), rel=1e-6)
    assert slow["total"][2] > quiet["total"][2] + 20


def test_curves_refuse_no_jitter():
    with pytest.raises(eye.MarginError):
        bathtub.curves(edges(), 0.0, 3e-3)


def test_plot_marks_the_margin(tmp_path):
    found = edges(left=(-50e-12, -45e-12), right=(40e-12, 44e-12), bits=4)
    margin = eye.timing_margin(found, 2e-12, 3e-3, 1e-12)
    path = bathtub.plot(found, margin, tmp_path / "plots" / "bathtub_ss.png", "ss")
    from PIL import Image
    with Image.open(path) as image:
        assert image.info["Software"] == "benches/bathtub.py"
        assert image.size[0] < 600
    # 85 ps less about 14 sigma
    assert 0.40 < margin["margin_ui"] < 0.50


# the margin from the model's write

@pytest.fixture(scope="module")
def base():
    return load_params(ROOT / "tests" / "cases" / "model_ss.json")


def margin_of(params):
    bits = lane_common.burst()
    columns = model_stage.model_write(params, CODES, bits, channel=model_double)
    _, found = model_stage.write_edges(columns, bits)
    return eye.timing_margin(found, model_stage.JITTER_RMS, model_stage.NOISE_RMS, model_stage.TARGET_BER)


def test_margin_takes_the_dll_phase_error_and_the_driver_edges(base):
    plain = margin_of(base)["margin_ui"]
    # ck3 20 ps late moves DQ and the strobe together, so bit 2 loses 20 ps on its closing side
    errors = list(base["dll_phase_error_ps"])
    errors[3] += 20.0
    skewed = margin_of({**base, "dll_phase_error_ps": errors})["margin_ui"]
    assert plain - skewed == pytest.approx(20e-12 / UI, abs=0.04)
    slow = margin_of({**base, "driver_rise_ps": 3 * base["driver_rise_ps"],
                      "driver_fall_ps": 3 * base["driver_fall_ps"]})["margin_ui"]
    assert slow < plain - 0.02


def test_from_folder_rebuilds_the_stage_margin(tmp_path, monkeypatch, base):
    monkeypatch.setattr(model_stage, "model_write", functools.partial(model_stage.model_write, channel=model_double))
    folder = tmp_path / "lane" / "model"
    folder.mkdir(parents=True)
    save_params(base, folder / "params.json")
    (folder / "codes.json").write_text(json.dumps(CODES))
    corner, _, margin = bathtub_bench.from_folder(tmp_path / "lane")
    assert corner == "ss"
    assert margin["margin_ui"] == pytest.approx(margin_of(base)["margin_ui"])


def test_from_folder_refuses_missing_or_garbled_files(tmp_path, base):
    with pytest.raises(bathtub_bench.BathtubError, match="no params.json"):
        bathtub_bench.from_folder(tmp_path)
    save_params(base, tmp_path / "params.json")
    (tmp_path / "codes.json").write_text("{not json")
    with pytest.raises(bathtub_bench.BathtubError):
        bathtub_bench.from_folder(tmp_path)
    (tmp_path / "codes.json").write_text(json.dumps({"zq_pu": 56}))
    with pytest.raises(bathtub_bench.BathtubError, match="zq_pd"):
        bathtub_bench.from_folder(tmp_path)
    (tmp_path / "codes.json").write_text(json.dumps(CODES))
    (tmp_path / "params.json").write_text("{}")
    with pytest.raises(bathtub_bench.BathtubError, match="missing"):
        bathtub_bench.from_folder(tmp_path)
