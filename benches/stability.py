import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.core import core_path, loop_margin  # noqa: E402
from benches.netlist import (  # noqa: E402
    AMPLIFIER,
    ac_columns,
    add_ammeter,
    add_probe_cell,
    check_defined,
    core_is_flat,
    deck,
    full_netlist,
    instance_line,
    locate,
    only_instance,
    prepare,
    probe_margin,
    search,
    simulate,
    switch_to_probe,
    vector_node,
)
from measure.spicedata import TONE, MeasureError, format_figure  # noqa: E402

AMPLIFIERS = ["xin_i", "xin_q", "xca1_i", "xca1_q", "xca2_i", "xca2_q"]
CORE_AMPLIFIERS = {"xca1_i": "ca1_i", "xca1_q": "ca1_q"}
MIDRAIL = "midrail_ref"
MIDRAIL_SENSE = "xa2"
MIDRAIL_OUTPUT = "vcm"


def add_ammeters(netlist):
    x_nodes = {}
    for side in "iq":
        _, x_nodes[side] = amplifier_node(netlist, f"xca1_{side}")
        if locate(netlist, f"xca1_{side}") != locate(netlist, f"xr1_{side}"):
            raise MeasureError(f"xr1_{side} and xca1_{side} sit in different subckts")
    currents = {}
    for instance, kind, name in (("xca1_i_6", "ca_out_ninv", "vsense_plus6"), ("xca1_q_6", "ca_out_inv", "vsense_minus6")):
        currents[name], _, child = add_ammeter(netlist, instance, 0, name)
        if not child.startswith(kind):
            raise MeasureError(f"{instance} is a {child}, expected {kind}")
    for side in "iq":
        name = f"vsense_r1_{side}"
        currents[name], nodes, _ = add_ammeter(netlist, f"xr1_{side}", 1, name)
        if nodes[1] != x_nodes[side]:
            raise MeasureError(f"xr1_{side} ends on {nodes[1]}, not on the x node {x_nodes[side]}")
    return currents


def amplifier_node(netlist, instance):
    path, subckt = locate(netlist, instance)
    _, nodes, child = instance_line(netlist, subckt, instance)
    if child != AMPLIFIER:
        raise MeasureError(f"{instance} is a {child}, expected {AMPLIFIER}")
    return vector_node(netlist, path, subckt, nodes[0]), nodes[0]


def with_midrail_probe(netlist):
    """Splits vcm at the gate of the error amplifier's sense device with Tian's probe, the gate on the x side."""
    reference = only_instance(netlist, MIDRAIL)
    index, nodes, _ = instance_line(netlist, MIDRAIL, MIDRAIL_SENSE)
    if len(nodes) < 2 or nodes[1] != MIDRAIL_OUTPUT:
        raise MeasureError(f"{MIDRAIL_SENSE} of {MIDRAIL} has no gate on {MIDRAIL_OUTPUT}")
    sense = f"{MIDRAIL_OUTPUT}_sense"
    if sense in netlist.nodes(MIDRAIL):
        raise MeasureError(f"subckt {MIDRAIL} already has a node {sense}")

    probed = netlist.copy()
    words = probed.lines[index].split()
    words[2] = sense
    probed.lines[index] = " ".join(words)
    _, end = probed.subckts()[MIDRAIL]
    probed.lines[end:end] = [
        f"vtian {sense} {MIDRAIL_OUTPUT} dc 0 ac {{tian_v}}",
        f"itian 0 {sense} dc 0 ac {{tian_i}}",
    ]
    path = f"xdut.{reference}"
    return probed, f"v({path}.{sense})", f"i(v.{path}.vtian)"


def midrail_gain(folder, netlist, code):
    probed, sense_vector, probe_vector = with_midrail_probe(netlist)
    cells = folder / f"stability_{MIDRAIL}.spice"
    cells.write_text(probed.text())
    return probe_margin(folder, cells, code, MIDRAIL, sense_vector, probe_vector, "stability bench")


def lags(folder, cells, code, currents):
    vectors = [f"i({name})" for name in currents.values()]
    control = ["ac lin 3 2.9meg 3.1meg", f"wrdata lag.txt {' '.join(vectors)}"]
    simulate(folder, "lag", deck("stability bench, cross-coupling lag", cells, code, 1, control), ["lag.txt"])
    frequency, columns = ac_columns(folder / "lag.txt", vectors)
    at = np.flatnonzero(np.isclose(frequency, TONE, rtol=1e-6, atol=0))
    if at.size != 1:
        raise MeasureError("lag.txt has no point at 3 MHz")
    value = {key: columns[index][at[0]] for index, key in enumerate(currents)}
    for key in ("vsense_r1_i", "vsense_r1_q"):
        if value[key] == 0:
            raise MeasureError(f"no current through {currents[key]} at 3 MHz")

    plus = np.angle(value["vsense_plus6"] / value["vsense_r1_i"], deg=True)
    minus = np.angle(value["vsense_minus6"] / value["vsense_r1_q"], deg=True)
    lag_plus = -plus
    lag_minus = -((minus % 360) - 180)
    return lag_plus, lag_minus


def loop_gain(folder, netlist, code, instance):
    x_vector, _ = amplifier_node(netlist, instance)
    probed, source = switch_to_probe(netlist, instance)
    cells = folder / f"stability_{instance}.spice"
    cells.write_text(probed.text())
    return probe_margin(folder, cells, code, instance, f"v({x_vector})", f"i({source})", "stability bench")


def main():
    try:
        netlist = full_netlist()
        check_defined(netlist)
        folder = prepare(Path(os.environ["SIGNOFF_DIR"]))

        # a drawn core arrives flat: its amplifiers are probed through their terminals, and the
        # lag of its cross-couplings, which needs an ammeter in each copy, is left to the schematic
        flat = core_is_flat(netlist)
        currents = None if flat else add_ammeters(netlist)
        add_probe_cell(netlist)
        cells = folder / "stability_cells.spice"
        cells.write_text(netlist.text())

        code, centre = search(folder, cells)
        margins = {}
        for instance in AMPLIFIERS:
            if flat and instance in CORE_AMPLIFIERS:
                margins[instance] = loop_margin(folder, netlist, core_path(netlist), code, CORE_AMPLIFIERS[instance])
            else:
                margins[instance] = loop_gain(folder, netlist, code, instance)
        midrail_margin = midrail_gain(folder, netlist, code)

        lines = [format_figure("code", code), format_figure("fc_mhz", centre / 1e6)]
        lines += [format_figure("pm_deg", margins[instance]) for instance in AMPLIFIERS]
        lines += [format_figure(f"pm_deg_{instance}", margins[instance]) for instance in AMPLIFIERS]
        lines.append(format_figure("midrail_pm_deg", midrail_margin))
        if flat:
            print("stability: note: the core is extracted, so the lag of ca1's cross-couplings is not measured", file=sys.stderr)
        else:
            lag_plus, lag_minus = lags(folder, cells, code, currents)
            lines += [
                format_figure("lag_p6_deg", lag_plus),
                format_figure("lag_m6_deg", lag_minus),
                format_figure("lag_diff_deg", lag_minus - lag_plus),
            ]
    except (MeasureError, OSError) as error:
        print(f"stability: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
