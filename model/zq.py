"""ZQ replica node and comparator."""

# the resistor under which the replica tables are taken
TABLE_OHM = 240.0


def pull_up_ohm(params, code):
    """Replica pull-up at code, from the zq pin's voltage over the 240 ohm resistor."""
    node = params["zq_pu_node_v"][code]
    return TABLE_OHM * (params["vddq_v"] - node) / node


def node_voltage(params, step, pull_up, pull_down):
    """The node the comparator sees: the zq pin (step 0) or the replica pair's middle (step 1).

    The pull-up replica's table is taken with 240 ohm on the zq pin, so another resistor on the
    bench is met through the replica's impedance that the table gives.
    """
    for code in (pull_up, pull_down):
        if not 0 <= code < len(params["zq_pu_node_v"]):
            raise ValueError(f"replica code {code} is out of range")
    if step == 1:
        return params["zq_pd_node_v"][pull_up][pull_down]
    if step != 0:
        raise ValueError(f"ZQ step {step} is neither 0 nor 1")
    resistor = params["zq_resistor_ohm"]
    return params["vddq_v"] * resistor / (pull_up_ohm(params, pull_up) + resistor)


def compare(params, node, swap):
    """The comparator's decision: its positive input is the node, or vhalf when swapped."""
    positive, negative = (params["vhalf_v"], node) if swap else (node, params["vhalf_v"])
    return int(positive - negative > params["zq_comparator_offset_mv"] * 1e-3)
