import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import zq  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from model.params import load_params  # noqa: E402

import model_double  # noqa: E402


@pytest.fixture(scope="module")
def base():
    return load_params(ROOT / "tests" / "cases" / "model_ss.json")


def test_step_0_node_rises_with_the_pull_up_code(base):
    nodes = [zq.node_voltage(base, 0, code, 0) for code in range(128)]
    assert all(later > earlier for earlier, later in zip(nodes, nodes[1:]))
    # the table's own resistor gives the table back
    assert nodes[70] == pytest.approx(base["zq_pu_node_v"][70])


def test_step_1_node_falls_with_the_pull_down_code(base):
    nodes = [zq.node_voltage(base, 1, 70, code) for code in range(128)]
    assert all(later < earlier for earlier, later in zip(nodes, nodes[1:]))
    assert nodes[64] == base["zq_pd_node_v"][70][64]


def test_a_larger_resistor_raises_the_zq_pin(base):
    low = zq.node_voltage(base, 0, 70, 0)
    high = zq.node_voltage({**base, "zq_resistor_ohm": 480.0}, 0, 70, 0)
    # 480 against the replica's 240-odd ohm: about two thirds of vddq instead of a half
    assert high == pytest.approx(base["vddq_v"] * 480 / (zq.pull_up_ohm(base, 70) + 480))
    assert high > low + 0.08


@pytest.mark.parametrize("offset_mv, above, swapped", [
    (0.0, 1, 0),      # node 5 mV above vhalf: plain 1, swapped 0
    (10.0, 0, 0),     # an offset past the difference holds both at 0
    (-10.0, 1, 1),    # and one of the other sign takes both to 1
])
def test_comparator_sense_with_swap_and_offset(base, offset_mv, above, swapped):
    params = {**base, "zq_comparator_offset_mv": offset_mv}
    node = base["vhalf_v"] + 5e-3
    assert zq.compare(params, node, swap=0) == above
    assert zq.compare(params, node, swap=1) == swapped


def outs(**changes):
    values = dict(dll_preset=0, dll_hold=0, dll_arm=0, dll_band=0, clk_en=1, zq_step=0, zq_rep_pu=0, zq_rep_pd=0,
                  zq_swap=0, zq_strobe=0, zq_pu=0, zq_pd=0, vref_code=0, dqs_code=0, rd_phase=0, rd_en=0,
                  drv_oe=0, drv_odt=0, dram_rd=0, tx_byte=0, dqst_byte=0, dqsc_byte=255)
    values.update(changes)
    return values


def test_front_end_comparator_holds_its_last_decision(base):
    front = FrontEnd(base, channel=model_double)
    edge = 0
    # a strong pull-up replica is above vhalf: 1, so the code must fall
    assert front.step(edge, outs(zq_rep_pu=127, zq_strobe=1))["zq_cmp"] == 1
    edge += 1
    assert front.step(edge, outs(zq_rep_pu=0))["zq_cmp"] == 1
    edge += 1
    assert front.step(edge, outs(zq_rep_pu=0, zq_strobe=1))["zq_cmp"] == 0
    edge += 1
    assert front.step(edge, outs(zq_rep_pu=0, zq_strobe=1, zq_swap=1))["zq_cmp"] == 1
    edge += 1
    # pull-down step: a strong pull-down pulls the middle low
    assert front.step(edge, outs(zq_step=1, zq_rep_pu=70, zq_rep_pd=127, zq_strobe=1))["zq_cmp"] == 0
    edge += 1
    assert front.step(edge, outs(zq_step=1, zq_rep_pu=70, zq_rep_pd=1, zq_strobe=1))["zq_cmp"] == 1


def test_search_with_swapped_decisions_cancels_the_offset(base):
    """A plain search from mid code on each sense lands on either side of the true balance; their mean
    lands on it whatever the offset's sign."""
    def search(offset_mv, swap):
        params = {**base, "zq_comparator_offset_mv": offset_mv}
        code = 0
        for bit in range(6, -1, -1):
            trial = code | 1 << bit
            decision = zq.compare(params, zq.node_voltage(params, 0, trial, 0), swap)
            stronger = decision if not swap else 1 - decision
            if not stronger:
                code = trial
        return code

    balance = min(range(128), key=lambda code: abs(zq.node_voltage(base, 0, code, 0) - base["vhalf_v"]))
    for offset in (15.0, -15.0):
        plain, swapped = search(offset, 0), search(offset, 1)
        assert abs(plain - swapped) >= 4
        assert abs((plain + swapped) / 2 - balance) <= 1
