import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.netlist import (  # noqa: E402
    CORE,
    Netlist,
    check_defined,
    full_netlist,
    only_instance,
    positional,
    prepare,
    probe_margin,
    search,
)
from measure.spicedata import MeasureError, format_figure  # noqa: E402

SCHEMATICS = ["complex_biquad", "current_amp", "bias_gen", "midrail_ref", "trim_bank"]

# x node and gate lines of each amplifier in the core, by their schematic names
AMPLIFIERS = {
    "ca1_i": ("x1i", "gp1i", "gn1i"),
    "ca1_q": ("x1q", "gp1q", "gn1q"),
}


def core_netlist():
    netlist = full_netlist()
    if CORE not in netlist.subckts():
        raise MeasureError(f"$SIGNOFF_NETLIST defines no {CORE}")

    # the rest of the filter stays schematic
    for name in SCHEMATICS:
        other = Netlist((ROOT / "cells" / f"{name}.spice").read_text())
        defined = netlist.subckts()
        for subckt, (start, end) in other.subckts().items():
            if subckt not in defined:
                netlist.lines += [""] + other.lines[start : end + 1]
    check_defined(netlist)
    return netlist


def core_path(netlist):
    return "xdut." + only_instance(netlist, CORE)


# the class-ab stage is every transistor gated by its gate line with a channel end on x
def x_stage(netlist, x_node, p_line, n_line):
    start, end = netlist.subckts()[CORE]
    found = {"pfet": [], "nfet": []}
    for index in range(start + 1, end):
        words = netlist.lines[index].split()
        if not words or words[0][0].lower() not in "xm":
            continue
        nodes = [node.lower() for node in positional(words[1:])]
        model = nodes[-1]
        kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
        if kind is None or len(nodes) < 5:
            continue
        drain, gate, source = nodes[:3]
        if gate == (p_line if kind == "pfet" else n_line) and x_node in (drain, source) and drain != source:
            found[kind].append((index, 1 if drain == x_node else 3))
    for kind, lines in found.items():
        if not lines:
            raise MeasureError(f"no {kind} of {CORE} is gated by its line and has a channel end on {x_node}")
    return found["pfet"] + found["nfet"]


# tian's probe between the x node and the drains of the class-ab stage, inside the core
def with_probe(netlist, x_node, driver):
    probed = netlist.copy()
    drive = f"{x_node}_drive"
    if drive in netlist.nodes(CORE):
        raise MeasureError(f"{CORE} already has a node {drive}")
    for index, position in driver:
        words = probed.lines[index].split()
        words[position] = drive
        probed.lines[index] = " ".join(words)
    _, end = probed.subckts()[CORE]
    probed.lines[end:end] = [f"vtian {x_node} {drive} dc 0 ac {{tian_v}}", f"itian 0 {x_node} dc 0 ac {{tian_i}}"]
    return probed


def loop_margin(folder, netlist, path, code, name):
    x_node, p_line, n_line = AMPLIFIERS[name]
    probed = with_probe(netlist, x_node, x_stage(netlist, x_node, p_line, n_line))
    cells = folder / f"core_{name}.spice"
    cells.write_text(probed.text())
    return probe_margin(folder, cells, code, name, f"v({path}.{x_node})", f"i(v.{path}.vtian)", "core bench")


def main():
    try:
        netlist = core_netlist()
        path = core_path(netlist)
        folder = prepare(Path(os.environ["SIGNOFF_DIR"]))

        cells = folder / "core_cells.spice"
        cells.write_text(netlist.text())
        code, centre = search(folder, cells)
        margins = {name: loop_margin(folder, netlist, path, code, name) for name in AMPLIFIERS}

        lines = [format_figure("code", code), format_figure("fc_mhz", centre / 1e6)]
        lines += [format_figure("pm_deg", margins[name]) for name in AMPLIFIERS]
        lines += [format_figure(f"pm_deg_{name}", margins[name]) for name in AMPLIFIERS]
    except (MeasureError, OSError) as error:
        print(f"core: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
