import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.amplifier import read_tian
from measure.response import band_edges
from measure.spicedata import TONE, MeasureError, complex_column, read_table

ROOT = Path(__file__).resolve().parents[1]

TOP = "complex_biquad"
AMPLIFIER = "current_amp"
PROBE = "current_amp_probe"
CORE = "integrator_core"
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

# the specification's source, loads, mid-rail and trim pins around the filter, shared with the plain decks
FIXTURE = ROOT / "benches" / "fixture.sp"
FIXTURE_NODES = "vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2".split()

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


def only_instance(netlist, child):
    """The one instance of child at the top level."""
    found = [name for _, name, _, model in netlist.instances(TOP) if model == child]
    if len(found) != 1:
        raise MeasureError(f"{TOP} holds {len(found)} instances of {child}, expected one")
    return found[0]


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


def prepare(folder):
    """The run folder, with the .spiceinit of every deck run in it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


def code_bits(code):
    return " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(3))


def code_lines(code):
    return [f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(3)]


def control_block(control, setup=()):
    return [".control", *setup, "set wr_singlescale", "set wr_vecnames", *control, ".endc"]


def filter_deck(title, includes, parameters, body, subckt=TOP):
    """The filter, or the model filter, in benches/fixture.sp; the deck's parameters follow the fixture's, so they hold."""
    return "\n".join(
        [
            title,
            *(f".include {path}" for path in includes),
            f"xdut {' '.join(FIXTURE_NODES)} {subckt}",
            "vdd vdd 0 dc {vdd}",
            f".include {FIXTURE}",
            f".param {parameters}",
            *body,
            ".end",
            "",
        ]
    )


def deck(title, cells, code, drive, control):
    """The transistor filter of this run at one trim code, driven in quadrature with ac {drive}."""
    parameters = f"{code_bits(code)} drive={drive} tian_v=0 tian_i=0"
    return filter_deck(title, [os.environ["SIGNOFF_HEADER"], cells], parameters, control_block(control))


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
    """The trim code whose centre lies nearest 3 MHz, and that centre."""
    control = []
    for code in CODES:
        # a failed analysis would leave the last plot in place, and wrdata would write it again
        control += [
            "destroy all",
            *code_lines(code),
            "reset",
            "ac lin 301 1meg 7meg",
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


def tian_runs(stem, vectors):
    """Tian's probe, voltage then current, into {stem}1.txt and {stem}2.txt."""
    runs = []
    for run, (voltage, current) in enumerate(((1, 0), (0, 1)), start=1):
        runs += [
            "destroy all",
            f"alterparam tian_v = {voltage}",
            f"alterparam tian_i = {current}",
            "reset",
            # 20 points a decade: against 40 the stability bench at ff_hot moved no margin by more
            # than 0.02 degrees (60.92 against 60.91 for in_i), in half the time
            "ac dec 20 10k 2g",
            f"wrdata {stem}{run}.txt {' '.join(vectors)}",
        ]
    return runs


def probe_margin(folder, cells, code, name, x_vector, probe_vector, title):
    """Runs Tian's probe twice, voltage then current, and reads the margin of the loop it breaks."""
    runs = tian_runs(f"tian_{name}_", [x_vector, probe_vector])

    # the inputs carry no ac here, so the probe is the only excitation
    outputs = [f"tian_{name}_{run}.txt" for run in (1, 2)]
    simulate(folder, f"tian_{name}", deck(f"{title}, loop of {name}", cells, code, 0, runs), outputs)
    return margin_from_runs(folder / outputs[0], folder / outputs[1], x_vector, probe_vector, name)


def margin_from_runs(voltage_run, current_run, x_vector, probe_vector, name):
    frequency, loop = read_tian(voltage_run, current_run, x_vector, probe_vector)
    return phase_margin(frequency, loop, name)
