import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.amplifier import read_tian  # noqa: E402
from measure.response import band_edges  # noqa: E402
from measure.spicedata import TONE, MeasureError, complex_column, format_figure, read_table  # noqa: E402

TOP = "complex_biquad"
AMPLIFIER = "current_amp"
PROBE = "current_amp_probe"
AMPLIFIERS = ["xin_i", "xin_q", "xca1_i", "xca1_q", "xca2_i", "xca2_q"]
CORE = "integrator_core"
CORE_AMPLIFIERS = {"xca1_i": "ca1_i", "xca1_q": "ca1_q"}
MIDRAIL = "midrail_ref"
MIDRAIL_SENSE = "xa2"
MIDRAIL_OUTPUT = "vcm"
# the x stage, one device a finger
DRIVERS = re.compile(r"^x[pn]0(_\d+)?$")
CODES = range(8)
GROUNDS = {"0", "gnd"}

SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

# the specification's source and load around the filter, trim pins through 1 kohm
FIXTURE = """xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 {subckt}
vdd vdd 0 {{vdd}}
vss vss 0 0
vmid mid 0 {{vdd/2}}
{sources}
rs_i in_i mid 20k
cs_i in_i mid 1p
rs_q in_q mid 20k
cs_q in_q mid 1p
rl_i out_i mid 2k
cl_i out_i mid 0.5p
rl_q out_q mid 2k
cl_q out_q mid 0.5p
vb0 d0 0 dc {{b0*vdd}} pwl(0 0 20n 0 21n {{b0*vdd}})
rb0 d0 trim0 1k
vb1 d1 0 dc {{b1*vdd}} pwl(0 0 20n 0 21n {{b1*vdd}})
rb1 d1 trim1 1k
vb2 d2 0 dc {{b2*vdd}} pwl(0 0 20n 0 21n {{b2*vdd}})
rb2 d2 trim2 1k
"""
FIXTURE_NODES = "vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2".split()


def filter_fixture(sources, subckt=TOP):
    return FIXTURE.format(sources=sources, subckt=subckt)


# quadrature ac drive, q lags i
def ac_sources(drive):
    return f"iin_i mid in_i dc 0 ac {drive}\niin_q mid in_q dc 0 ac {drive} -90"

LOG_FAILURES = re.compile(
    r"(?im)^.*(\berror\b|aborted|singular matrix|timestep too small|no such vector|"
    r"unknown subckt|could not find|not found|cannot).*$"
)


class Netlist:
    def __init__(self, text):
        self.lines = []
        for line in text.splitlines():
            if line.startswith("+") and self.lines:
                self.lines[-1] += " " + line[1:].strip()
            else:
                self.lines.append(line.rstrip())

    # ngspice keeps the first definition of a subckt and ignores the others, so drop them here too
    def drop_repeats(self):
        kept, seen, skipping = [], set(), False
        for line in self.lines:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt" and len(words) > 1:
                skipping = words[1].lower() in seen
                seen.add(words[1].lower())
            if not skipping:
                kept.append(line)
            if keyword == ".ends":
                skipping = False
        self.lines = kept

    def copy(self):
        twin = Netlist("")
        twin.lines = list(self.lines)
        return twin

    def text(self):
        return "\n".join(self.lines) + "\n"

    def subckts(self):
        found = {}
        name = None
        for index, line in enumerate(self.lines):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if name is not None:
                    raise MeasureError(f"subckt {name} is not closed before {words[1]}")
                name, start = words[1].lower(), index
            elif keyword == ".ends":
                if name is None:
                    raise MeasureError(f"netlist line {index + 1}: .ends without .subckt")
                if name in found:
                    raise MeasureError(f"subckt {name} is defined twice")
                found[name] = (start, index)
                name = None
        if name is not None:
            raise MeasureError(f"subckt {name} has no .ends")
        return found

    def ports(self, subckt):
        start, _ = self.subckts()[subckt]
        return positional(self.lines[start].split()[2:])

    def instances(self, subckt):
        start, end = self.subckts()[subckt]
        for index in range(start + 1, end):
            words = self.lines[index].split()
            if words and words[0][0].lower() == "x":
                nodes = positional(words[1:])
                yield index, words[0].lower(), [node.lower() for node in nodes[:-1]], nodes[-1].lower()

    def nodes(self, subckt):
        start, end = self.subckts()[subckt]
        used = set(self.ports(subckt))
        for index in range(start + 1, end):
            words = self.lines[index].split()
            if words and words[0][0].isalpha():
                used.update(node.lower() for node in positional(words[1:]))
        return used


def positional(words):
    kept = []
    for word in words:
        if "=" in word:
            if word == "=" and kept:
                kept.pop()
            break
        kept.append(word)
    return kept


def core_is_flat(netlist):
    """True when integrator_core holds no amplifier instance, as its extracted netlist does."""
    if CORE not in netlist.subckts():
        raise MeasureError(f"the netlist defines no {CORE}")
    return not any(child == AMPLIFIER for _, _, _, child in netlist.instances(CORE))


def full_netlist():
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise MeasureError(f"{key} is not set")
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    if not cells.is_file():
        raise MeasureError(f"{cells}: missing netlist")
    netlist = Netlist(cells.read_text())
    netlist.drop_repeats()

    # the top level is never a listed cell, so it comes from the project as in every deck
    if TOP not in netlist.subckts():
        top = Netlist((ROOT / "cells" / f"{TOP}.spice").read_text())
        start, end = top.subckts()[TOP]
        netlist.lines += [""] + top.lines[start : end + 1]
    return netlist


def locate(netlist, instance):
    defined = netlist.subckts()
    found = []

    def walk(subckt, path):
        for _, name, _, child in netlist.instances(subckt):
            if name == instance:
                found.append((path, subckt))
            if child in defined:
                walk(child, path + [name])

    walk(TOP, ["xdut"])
    if len(found) != 1:
        raise MeasureError(f"instance {instance} found {len(found)} times under {TOP}, expected once")
    return found[0]


def instance_line(netlist, subckt, instance):
    for index, name, nodes, child in netlist.instances(subckt):
        if name == instance:
            return index, nodes, child
    raise MeasureError(f"instance {instance} is not in subckt {subckt}")


def vector_node(netlist, path, subckt, node):
    node = node.lower()
    while path:
        if node in GROUNDS:
            return "0"
        ports = netlist.ports(subckt)
        if node not in ports:
            return ".".join(path + [node])
        parent_path = path[:-1]
        if parent_path:
            parent = locate_subckt(netlist, parent_path)
            _, connections, _ = instance_line(netlist, parent, path[-1])
        else:
            parent, connections = None, FIXTURE_NODES
        node = connections[ports.index(node)]
        path, subckt = parent_path, parent
    return node


def locate_subckt(netlist, path):
    subckt = TOP
    for name in path[1:]:
        _, _, subckt = instance_line(netlist, subckt, name)
    return subckt


def check_defined(netlist):
    defined = netlist.subckts()
    missing = set()

    def walk(subckt):
        for _, _, _, child in netlist.instances(subckt):
            if child in defined:
                walk(child)
            elif not child.startswith("sky130_fd_pr__"):
                missing.add(child)

    walk(TOP)
    if missing:
        raise MeasureError(f"no subckt {', '.join(sorted(missing))} in $SIGNOFF_NETLIST (list it in the bench's cells)")


def add_probe_cell(netlist):
    start, end = netlist.subckts()[AMPLIFIER]
    header = netlist.lines[start].split()
    x_node = header[2].lower()
    if "drv" in netlist.nodes(AMPLIFIER):
        raise MeasureError(f"subckt {AMPLIFIER} already has a node drv")

    body = []
    moved = set()
    for line in netlist.lines[start + 1 : end]:
        words = line.split()
        if words and DRIVERS.match(words[0].lower()):
            if words[1].lower() != x_node:
                raise MeasureError(f"{words[0]} of {AMPLIFIER} has its drain on {words[1]}, not on {x_node}")
            words[1] = "drv"
            moved.add(words[0].lower())
            line = " ".join(words)
        body.append(line)
    if not {"xp0", "xn0"} <= moved:
        raise MeasureError(f"{AMPLIFIER} lacks {', '.join(sorted({'xp0', 'xn0'} - moved))}")

    # tian's probe between the x node and the drains of the class-ab driver
    probe = [" ".join([header[0], PROBE] + header[2:])] + body
    probe += [f"vtian {x_node} drv dc 0 ac {{tian_v}}", f"itian 0 {x_node} dc 0 ac {{tian_i}}", ".ends"]
    netlist.lines[end + 1 : end + 1] = [""] + probe


def add_ammeter(netlist, instance, port, name):
    path, subckt = locate(netlist, instance)
    index, nodes, child = instance_line(netlist, subckt, instance)
    inner = f"{name}_pin"
    if inner in netlist.nodes(subckt):
        raise MeasureError(f"subckt {subckt} already has a node {inner}")
    words = netlist.lines[index].split()
    words[1 + port] = inner
    netlist.lines[index] = " ".join(words)
    netlist.lines.insert(index + 1, f"{name} {inner} {nodes[port]} dc 0")
    return ".".join(["v"] + path + [name]), nodes, child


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


def switch_to_probe(netlist, instance):
    path, subckt = locate(netlist, instance)
    index, _, child = instance_line(netlist, subckt, instance)
    if child != AMPLIFIER:
        raise MeasureError(f"{instance} is a {child}, expected {AMPLIFIER}")
    words = netlist.lines[index].split()
    words[len(positional(words[1:]))] = PROBE
    probed = netlist.copy()
    probed.lines[index] = " ".join(words)
    return probed, ".".join(["v"] + path + [instance, "vtian"])


def with_midrail_probe(netlist):
    """Splits vcm at the gate of the error amplifier's sense device with Tian's probe, the gate on the x side."""
    found = [name for _, name, _, child in netlist.instances(TOP) if child == MIDRAIL]
    if len(found) != 1:
        raise MeasureError(f"{TOP} holds {len(found)} instances of {MIDRAIL}, expected one")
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
    path = f"xdut.{found[0]}"
    return probed, f"v({path}.{sense})", f"i(v.{path}.vtian)"


def midrail_gain(folder, netlist, code):
    probed, sense_vector, probe_vector = with_midrail_probe(netlist)
    cells = folder / f"stability_{MIDRAIL}.spice"
    cells.write_text(probed.text())
    return probe_margin(folder, cells, code, MIDRAIL, sense_vector, probe_vector, "stability bench")


def deck(title, cells, code, drive, control):
    bits = " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(3))
    return "\n".join(
        [
            title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {cells}",
            f".param {bits} tian_v=0 tian_i=0",
            filter_fixture(ac_sources(drive)),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )


def simulate(folder, name, text, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}.sp, see {log}")
    failure = LOG_FAILURES.search(report)
    if failure:
        raise MeasureError(f"{name}.sp: {failure.group(0).strip()}")
    if "Transient op finished" in report:
        print(f"stability: note: {name}.sp reached its operating point only by the transient fallback", file=sys.stderr)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasureError(f"{name}.sp wrote no {', '.join(missing)}")


def ac_columns(path, vectors):
    data = read_table(path, "frequency", 1 + 2 * len(vectors), [vector for vector in vectors for _ in (0, 1)])
    return data[:, 0], [complex_column(data, 1 + 2 * index) for index in range(len(vectors))]


def search(folder, cells):
    control = []
    for code in CODES:
        # a failed analysis would leave the last plot in place, and wrdata would write it again
        control += [
            "destroy all",
            *(f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(3)),
            "reset",
            "ac lin 601 1meg 7meg",
            f"wrdata search_{code}.txt v(out_i)",
        ]
    outputs = [f"search_{code}.txt" for code in CODES]
    simulate(folder, "search", deck("stability bench, trim search", cells, 0, 1, ["save out_i"] + control), outputs)

    centre = {}
    for code in CODES:
        frequency, (out_i,) = ac_columns(folder / f"search_{code}.txt", ["v(out_i)"])
        low, high = band_edges(frequency, out_i, f"search_{code}.txt v(out_i)")
        centre[code] = (low + high) / 2
        print(f"stability: code {code} centre {centre[code] / 1e6:.4f} MHz", file=sys.stderr)
    chosen = min(CODES, key=lambda code: abs(centre[code] - TONE))
    return chosen, centre[chosen]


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


def phase_margin(frequency, loop, description):
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError(f"{description}: loop gain is exactly zero somewhere")
    level = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if level[-1] >= 0:
        raise MeasureError(f"{description}: |T| is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    crossings = np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0))
    if crossings.size == 0:
        raise MeasureError(f"{description}: |T| never crosses 1")

    found = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        at = 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))
        lag = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((at, lag - 360 * math.ceil(lag / 360)))
    for at, lag in found:
        print(f"stability: {description} |T| = 1 at {at / 1e6:.3f} MHz, phase {lag:.1f} deg", file=sys.stderr)

    # inside the filter the integrators hold the x node of ca1 and ca2 below a few mhz, so their |T|
    # starts under 1 and crosses it near the filter's own poles. The margin of the amplifier's loop is
    # read where |T| last falls through 1, with the phase taken as a lag of 0 to 360 degrees.
    return 180 + found[-1][1]


def loop_gain(folder, netlist, code, instance):
    x_vector, _ = amplifier_node(netlist, instance)
    probed, source = switch_to_probe(netlist, instance)
    cells = folder / f"stability_{instance}.spice"
    cells.write_text(probed.text())
    return probe_margin(folder, cells, code, instance, f"v({x_vector})", f"i({source})", "stability bench")


def probe_margin(folder, cells, code, name, x_vector, probe_vector, title):
    """Runs Tian's probe twice, voltage then current, and reads the margin of the loop it breaks."""
    vectors = [x_vector, probe_vector]
    runs = []
    for run, (voltage, current) in enumerate(((1, 0), (0, 1)), start=1):
        runs += [
            "destroy all",
            f"alterparam tian_v = {voltage}",
            f"alterparam tian_i = {current}",
            "reset",
            "ac dec 40 10k 2g",
            f"wrdata tian_{name}_{run}.txt {' '.join(vectors)}",
        ]

    # the inputs carry no ac here, so the probe is the only excitation
    outputs = [f"tian_{name}_{run}.txt" for run in (1, 2)]
    simulate(folder, f"tian_{name}", deck(f"{title}, loop of {name}", cells, code, 0, runs), outputs)
    return margin_from_runs(folder / outputs[0], folder / outputs[1], x_vector, probe_vector, name)


def margin_from_runs(voltage_run, current_run, x_vector, probe_vector, name):
    frequency, loop = read_tian(voltage_run, current_run, x_vector, probe_vector)
    return phase_margin(frequency, loop, name)


def main():
    try:
        netlist = full_netlist()
        check_defined(netlist)
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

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
                from core import core_path, loop_margin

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
