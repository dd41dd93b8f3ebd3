import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import FIELDS, ParamsError, load_params, save_params, validate  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def base():
    return json.loads((CASES / "model_tt.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_base_files_load(corner):
    params = load_params(CASES / f"model_{corner}.json")
    assert params["corner"] == corner
    assert set(params) == set(FIELDS)
    assert "hand-entered" in " ".join(params["source"]).lower()


def test_round_trip(tmp_path, base):
    path = tmp_path / "again.json"
    save_params(base, path)
    assert load_params(path) == validate(base)


def garble(base, change):
    params = copy.deepcopy(base)
    change(params)
    return params


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("dll_loop_gain"), "missing field"),
    (lambda p: p.update(dll_loop_gains=[0.1, 0.1]), "unknown field"),
    (lambda p: p.update(vref_v=p["vref_v"][:63]), "vref_v"),
    (lambda p: p.update(vddq_v="0.7"), "vddq_v"),
    (lambda p: p.update(vddq_v=True), "vddq_v"),
    (lambda p: p.update(slicer_offset_mv=math.nan), "slicer_offset_mv"),
    (lambda p: p["driver_pu_ohm"].__setitem__(3, -50.0), "driver_pu_ohm"),
    (lambda p: p["dll_loop_gain"].__setitem__(0, 0.0), "dll_loop_gain"),
    (lambda p: p["zq_pd_node_v"].__setitem__(5, p["zq_pd_node_v"][5][:100]), "zq_pd_node_v"),
    (lambda p: p["zq_pu_node_v"].__setitem__(0, 0.9), "zq node"),
    (lambda p: p["vref_v"].__setitem__(10, p["vref_v"][9]), "rise"),
    (lambda p: p.update(dll_delay_min_ps=p["dll_delay_max_ps"]), "dll_delay_min_ps"),
    (lambda p: p["dll_phase_error_ps"].__setitem__(0, 1.0), "ck0"),
    (lambda p: p.update(source=""), "source"),
])
def test_garbled_sets_fail(base, change, message):
    with pytest.raises(ParamsError, match=message):
        validate(garble(base, change))


def test_garbled_files_fail(tmp_path):
    with pytest.raises(ParamsError, match="can't read"):
        load_params(tmp_path / "none.json")
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / "model_tt.json").read_text()[:5000])
    with pytest.raises(ParamsError, match="not JSON"):
        load_params(cut)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ParamsError, match="JSON object"):
        load_params(listed)
