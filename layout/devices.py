"""Writes the amplifier table of layout/integrator_core.tcl from the schematics.

Run by `make layout` as `python3 layout/devices.py build/layout/devices.tcl`. The output is a
build product and is not kept in the repository.
"""

import math
import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"
CORE = "integrator_core"
AMPLIFIER = "current_amp"
COPY = re.compile(r"ca_out_(n?inv)\d+$")
PREFIX = "sky130_fd_pr__"
FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs}

# rows from the core bus up
ROWS = [
    ("n_mirror", "centre"),
    ("n_cascode", "aligned"),
    ("n_matched", "centre"),
    ("p_matched", "centre"),
    ("p_cascode", "aligned"),
    ("p_mirror", "centre"),
    ("n_bias", "sides"),
    ("p_bias", "sides"),
    ("resistor", "sides"),
    ("capacitor", "sides"),
]

# space that a sides row leaves on the axis
CHANNEL = 2.0


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(*paths):
    subckts = {}
    for path in paths:
        name = None
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                subckts[name] = {"ports": ports, "defaults": defaults, "body": []}
            elif head == ".ends":
                name = None
            elif name:
                subckts[name]["body"].append(words)
    return subckts


def evaluate(text, parameters):
    expression = text.strip("{}'")
    return float(eval(expression, {"__builtins__": {}}, {**FUNCTIONS, **parameters}))


def split_instance(words):
    nodes = [w for w in words[1:] if "=" not in w]
    values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return nodes[:-1], nodes[-1], values


def expand(subckts, cell, path, nets, overrides):
    """Leaf devices of one instance: (path, name, model, values, nodes)."""
    definition = subckts[cell]
    parameters = {k: evaluate(v, {}) for k, v in definition["defaults"].items()}
    parameters.update({k: evaluate(v, parameters) for k, v in overrides.items()})
    mapping = dict(zip(definition["ports"], nets))
    devices = []
    for words in definition["body"]:
        nodes, model, values = split_instance(words)
        named = [mapping.get(node, f"{path}_{node}") for node in nodes]
        sizes = {k: evaluate(v, parameters) for k, v in values.items() if k in ("w", "l", "nf")}
        devices.append({"name": words[0].lower(), "model": model.removeprefix(PREFIX), "nodes": named, **sizes})
    return devices


def core_devices(subckts):
    """The amplifiers of the core and their copies, by side and by tag (x for the amplifier)."""
    amplifiers = {}
    for words in subckts[CORE]["body"]:
        nodes, cell, values = split_instance(words)
        if cell != AMPLIFIER and not COPY.match(cell):
            continue
        match = re.match(r"xca1_([iq])(?:_(\w+))?$", words[0].lower())
        side, tag = match.group(1), match.group(2) or "x"
        path = words[0].lower()[1:]
        entry = {"cell": cell, "nodes": nodes, "devices": expand(subckts, cell, path, nodes, values)}
        amplifiers.setdefault(side, {})[tag] = entry
    return amplifiers


def lines_of(amplifier):
    ports = dict(zip(["in", "ref", "ibias", "vdd", "vss", "gp", "gn", "vcp", "vcn"], amplifier["x"]["nodes"]))
    return ports


def is_mos(device):
    return "fet" in device["model"]


def entry(name, device, row, place, drains=None):
    drain, gate, source, body = device["nodes"] if is_mos(device) else (None,) * 4
    if is_mos(device):
        nets = [drains or [drain], gate, source, body]
    else:
        nets = device["nodes"]
    return {
        "name": name,
        "model": device["model"],
        "w": device["w"] * device.get("nf_total", 1),
        "l": device["l"],
        "nf": device.get("nf_total", 1),
        "nets": nets,
        "row": row,
        "place": place,
    }


def merge_parallel(devices):
    """Parallel MOS fingers of one group become one multi-finger device."""
    merged = []
    for device in devices:
        if not is_mos(device):
            merged.append(dict(device))
            continue
        drain, gate, source, body = device["nodes"]
        for other in merged:
            if not is_mos(other) or (other["model"], other["w"], other["l"]) != (device["model"], device["w"], device["l"]):
                continue
            d, g, s, b = other["nodes"]
            if g == gate and b == body and {d, s} == {drain, source}:
                other["nf_total"] = other.get("nf_total", 1) + 1
                break
        else:
            merged.append(dict(device))
    return merged


def abba(count):
    """Owner of each of count positions, 0 and 1 in the order ABBA ABBA ..."""
    return [0 if k % 4 in (0, 3) else 1 for k in range(count)]


def matched_row(fingers):
    """Left-to-right order of the gate-line fingers of both sides.

    fingers: {tag: ([i fingers], [q fingers])}. Each tag's I and Q fingers share one centroid on
    the axis: they take pairs of places mirrored about it, I and Q pairs alternating ABBA, and
    a tag with an odd count puts its last fingers beside the axis.
    """
    singles_i, singles_q, pairs, extra_i, extra_q = [], [], [], [], []
    for tag, (left, right) in fingers.items():
        count = min(len(left), len(right))
        paired = count - count % 2
        for k in range(0, paired, 2):
            pairs.append((tag, left[k : k + 2], right[k : k + 2]))
        if count % 2:
            singles_i.append(left[paired])
            singles_q.append(right[paired])
        extra_i += left[count:]
        extra_q += right[count:]
    outward = []
    for index, (tag, left, right) in enumerate(pairs):
        outward += [left, right] if index % 2 == 0 else [right, left]
    order_left = [pair[0] for pair in outward]
    order_right = [pair[1] for pair in outward]
    return extra_i + order_left[::-1] + singles_i + singles_q + order_right + extra_q[::-1]


def organ(entries):
    """Largest device in the middle, the others alternately left and right."""
    order = []
    for index, item in enumerate(sorted(entries, key=lambda e: -e["nf"])):
        if index % 2:
            order.insert(0, item)
        else:
            order.append(item)
    return order


def plan(amplifiers):
    table = []
    matched = {"p": {}, "n": {}}
    sensitive = set()
    for side in ("i", "q"):
        ports = lines_of(amplifiers[side])
        lines = {"p": ports["gp"], "n": ports["gn"]}
        sensitive |= {ports["in"], ports["gp"], ports["gn"]}
        for tag, amplifier in amplifiers[side].items():
            prefix = f"ca1_{side}" + ("" if tag == "x" else f"_{tag}")
            if tag != "x":
                sensitive.add(amplifier["nodes"][0])
            devices = amplifier["devices"]
            drains = {}
            cascodes, mirrors, rest = [], {}, []
            for device in devices:
                kind = device["model"][0]
                name = f"{prefix}.{device['name']}"
                if is_mos(device) and device["nodes"][1] == lines.get(kind):
                    fingers = matched[kind].setdefault(tag, ([], []))
                    fingers[0 if side == "i" else 1].append(entry(name, device, f"{kind}_matched", None))
                    drains[device["nodes"][0]] = name
                elif tag != "x" and is_mos(device) and device["nodes"][1] in (ports["vcp"], ports["vcn"]):
                    cascodes.append((name, device))
                elif tag != "x" and is_mos(device):
                    mirrors.setdefault(kind, []).append(device)
                else:
                    rest.append((name, device))
            for name, device in cascodes:
                kind = device["model"][0]
                table.append(entry(name, device, f"{kind}_cascode", drains[device["nodes"][2]]))
            for kind, group in mirrors.items():
                sensitive |= {d["nodes"][1] for d in group}
                table.append(mirror(f"{prefix}.x{kind}m", group, f"{kind}_mirror"))
            table += bias(prefix, side, rest, {ports["in"], ports["gp"], ports["gn"]})
    for kind in ("p", "n"):
        for place, item in enumerate(matched_row(matched[kind])):
            item["place"] = place
            table.append(item)
    for row in ("p_mirror", "n_mirror"):
        for place, item in enumerate(organ([e for e in table if e["row"] == row])):
            item["place"] = place
    return table, sensitive


def mirror(name, group, row):
    """A mirror's diode and output fingers as one device, drains interleaved ABBA."""
    gate = group[0]["nodes"][1]
    outputs = sorted({d["nodes"][0] for d in group}, key=lambda net: net != gate)
    if len(outputs) != 2 or len(group) % 2:
        raise SystemExit(f"{name}: a mirror needs a diode and one output with as many fingers")
    strips = len(group) // 2
    drains = [outputs[owner] for owner in abba(strips)]
    first = dict(group[0], nf_total=len(group))
    return entry(name, first, row, None, drains)


def bias(prefix, side, devices, lines):
    """The amplifier's other devices, each side's in the same order from the axis outward.

    Those on the x node or a gate line come first, nearest the axis, so that these nets stay
    short. The capacitors and the long gp resistor share the top row, where no trunk has to
    pass them.
    """
    merged = merge_parallel([device for _, device in devices])
    ranked = sorted(merged, key=lambda d: not (set(d["nodes"]) & lines))
    table = []
    for place, device in enumerate(ranked):
        if "cap_mim" in device["model"] or (is_mos(device) and device["nodes"][0] == device["nodes"][2]):
            row = "capacitor"
        elif device["model"].startswith("res"):
            row = "capacitor" if device["l"] > 300 else "resistor"
        else:
            row = f"{device['model'][0]}_bias"
        item = entry(f"{prefix}.{device['name']}", device, row, None)
        item["place"] = [side, place]
        table.append(item)
    return table


def lead_length(subckts):
    """Length of the lead resistors of the core, which must agree on both sides."""
    lengths = set()
    for words in subckts[CORE]["body"]:
        if words[0].lower() in ("xrs1_i", "xrs1_q"):
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            lengths.add(float(sizes["l"]))
    if len(lengths) != 1:
        raise SystemExit(f"devices.py: lead resistors xrs1_i and xrs1_q give lengths {sorted(lengths)}")
    return lengths.pop()


def tcl_value(value):
    if isinstance(value, list):
        return "{" + " ".join(tcl_value(v) for v in value) + "}"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def main():
    if len(sys.argv) != 2:
        print("usage: devices.py OUTPUT.tcl", file=sys.stderr)
        return 2
    subckts = read_subckts(CELLS / f"{CORE}.spice", CELLS / f"{AMPLIFIER}.spice")
    table, sensitive = plan(core_devices(subckts))
    lines = ["# written by layout/devices.py from cells/current_amp.spice and cells/integrator_core.spice", ""]
    rows = [(row + (CHANNEL,))[:3] for row in ROWS]
    lines.append("set rows {" + " ".join(tcl_value(list(row)) for row in rows) + "}")
    lines.append("set sensitive {" + " ".join(sorted(sensitive)) + "}")
    lines.append("set amplifier {")
    for item in table:
        fields = [item["name"], item["model"], item["w"], item["l"], item["nf"], item["nets"], item["row"], item["place"]]
        lines.append("    " + tcl_value(fields))
    lines.append("}")
    lines.append(f"set lead_length {tcl_value(lead_length(subckts))}")
    Path(sys.argv[1]).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
