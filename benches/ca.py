import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.netlist import (  # noqa: E402
    AMPLIFIER,
    CORE,
    GROUNDS,
    PROBE,
    TOP,
    Netlist,
    add_probe_cell,
    check_defined,
    core_is_flat,
    full_netlist,
    instance_line,
    locate,
    locate_subckt,
    phase_margin,
    positional,
    prepare,
    search,
    simulate,
    tian_runs,
)
from measure.amplifier import (  # noqa: E402
    at_tone,
    lag_change,
    lag_deg,
    largest,
    lead,
    noise_share,
    pair_mismatch,
    pole_frequency,
    ratio,
    read_ac,
    read_named,
    read_point,
    read_tian,
    unity_crossing,
)
from measure.harmonics import distortion, drift  # noqa: E402
from measure.spicedata import TONE, MeasureError, format_figure, periods_in, read_table, value_at  # noqa: E402

AMPLIFIERS = ["xin_i", "xca1_i", "xca2_i", "xca1_q", "xca2_q"]
PAIRS = [("ca1", "xca1_i", "xca1_q"), ("ca2", "xca2_i", "xca2_q")]
BIAS = "bias_gen"
MIDRAIL = "midrail_ref"
AMPLIFIER_PORTS = 5

# phase of each integrator node at the upper band edge (3.5 MHz), from the gain table with
# N2I as reference. There all four nodes swing alike, N1 leads N2 by 90 degrees and Q lags I
# by 90 degrees, and N1 is in phase with the input current of its path.
PHASES = {"n2i": 0, "n1i": 90, "n2q": -90, "n1q": 0, "in_i": 90, "in_q": 0}
R_NOMINAL = 24e3
LINEARITY_VDD = 1.7

# the model bench fits its class-ab terms on these three
AMPLITUDES_UA = [2, 5, 20]

# lag change from 0.5 ua to what each kind senses at 5 ua in: ca1 14 ua at the band edges
LAG_BASE_UA = 0.5
LAG_SPAN_UA = {"in": 5, "ca1": 14, "ca2": 20}
SWEEP_UA = sorted({*AMPLITUDES_UA, LAG_BASE_UA, *LAG_SPAN_UA.values()})

SUPPLY = "supply_amplifier"
TRIM_PINS = ["trim0", "trim1", "trim2"]
LEAD_TRIM = "trim_bank"

# bias and gate-line nodes settle for 30 us before 12 periods are read; the drift check catches a
# run that has not. The gp lines settle through the replica's 1.39 MOhm into the coupling capacitor
# (about 5 to 7 us at ss_cold), and the input CA's sensed current still drifted by 0.23% after 6 us,
# by 0.20% after 12 us and by 0.21% after 20 us at ss_cold
SETTLE = 30e-6
PERIODS = 12
DRIFT_LIMIT = 0.002
STEP = 1 / TONE / 256

# the capacitors that hold the gate lines for the pole at x stay in every run, negligible until then
HOLD_OFF = 1e-21

SOURCE = ["rsource {node} mid 20k noisy=0", "csource {node} mid 1p"]


def source_at(node):
    """The bench's signal source, a current into node with the source's 20 kOhm and 1 pF there."""
    drive = "iin mid inject dc 0 ac {drive_ac} sin(0 {drive_amplitude} " + f"{TONE:g})"
    return [drive, f"vinject inject {node} dc 0", *(line.format(node=node) for line in SOURCE)]


LOAD = ["rl{name} {node} mid 2k noisy=0", "cl{name} {node} mid 0.5p"]


def note(text):
    print(f"ca: {text}", file=sys.stderr)


def label(amplitude):
    return f"{amplitude:g}".replace(".", "p")


def kind(name):
    return name.rsplit("_", 1)[0]


class Element:
    def __init__(self, line):
        self.words = line.split()
        self.name = self.words[0].lower()
        if self.name[0] == "x":
            nodes = positional(self.words[1:])
            self.count, self.model = len(nodes) - 1, nodes[-1].lower()
        elif self.name[0] in "rcl":
            self.count, self.model = 2, None
        else:
            self.count, self.model = len(positional(self.words[1:])), None
        self.local = [word.lower() for word in self.words[1 : 1 + self.count]]
        self.nodes = []

    def line(self, renamed=None, model=None):
        renamed = renamed or {}
        words = list(self.words)
        words[1 : 1 + self.count] = [renamed.get(node, node) for node in self.nodes]
        if model:
            words[1 + self.count] = model
        return " ".join(words)


class Scope:
    """The subckts from the one that holds an amplifier up to the top level, to name their nodes flat."""

    def __init__(self, netlist, instance):
        self.netlist = netlist
        path, subckt = locate(netlist, instance)
        self.levels = []
        while True:
            self.levels.append((path, subckt))
            if len(path) == 1:
                break
            path = path[:-1]
            subckt = locate_subckt(netlist, path)
        self.top_ports = netlist.ports(TOP)

    def resolve(self, level, node):
        node = node.lower()
        while True:
            if node in GROUNDS:
                return "0"
            path, subckt = self.levels[level]
            if len(path) == 1:
                return node
            ports = self.netlist.ports(subckt)
            if node not in ports:
                return "_".join(path[1:] + [node])
            _, connections, _ = instance_line(self.netlist, self.levels[level + 1][1], path[-1])
            node = connections[ports.index(node)]
            level += 1

    def elements(self):
        for level, (path, subckt) in enumerate(self.levels):
            start, end = self.netlist.subckts()[subckt]
            inner = self.levels[level - 1][0][-1] if level else None
            for line in self.netlist.lines[start + 1 : end]:
                words = line.split()
                if not words or not words[0][0].isalpha():
                    continue
                element = Element(line)
                if element.name == inner:
                    continue
                element.nodes = [self.resolve(level, node) for node in element.local]
                yield element


def resistive(element):
    return bool(element.model) and element.model.startswith("sky130_fd_pr__res_")


def resistor_chain(elements, first, x_node, instance):
    """The resistor into x, with any segments in series before it, back to the integrator node."""
    chain, node = [first], x_node
    while True:
        ends = [end for end in chain[-1].nodes[:2] if end != node]
        if len(ends) != 1:
            raise MeasureError(f"{instance}: {chain[-1].name} is not in series on the way into x")
        node = ends[0]
        if node in PHASES:
            return chain, node
        touching = [element for element in elements if node in element.nodes]
        following = [element for element in touching if element not in chain and resistive(element) and node in element.nodes[:2]]
        if len(touching) != 2 or len(following) != 1:
            raise MeasureError(f"{instance}: the resistor into x comes from {node}, a node with no phase in the filter")
        chain.append(following[0])


def fixture(netlist, instance):
    """The amplifier as it sits in the filter, with its input, every copy on its gate lines and the real bias."""
    scope = Scope(netlist, instance)
    elements = list(scope.elements())
    amplifier = next(element for element in elements if element.name == instance)
    if amplifier.model != AMPLIFIER:
        raise MeasureError(f"{instance} is a {amplifier.model}, expected {AMPLIFIER}")
    if len(amplifier.nodes) <= AMPLIFIER_PORTS:
        raise MeasureError(f"{instance} has no gate lines after in ref ibias vdd vss")
    x_node, ref, ibias, vdd, vss = amplifier.nodes[:AMPLIFIER_PORTS]
    lines = set(amplifier.nodes[AMPLIFIER_PORTS:])
    supplies = {vdd, vss, "0"}
    if lines & supplies or x_node in lines:
        raise MeasureError(f"{instance}: a gate line is tied to a supply or to x")

    kept, copies, resistors = [], [], []
    for element in elements:
        if element is amplifier:
            continue
        touched = set(element.nodes)
        if x_node in touched:
            if resistive(element):
                resistors.append(element)
            elif element.name[0] == "c" or (element.model or "").startswith("sky130_fd_pr__cap_"):
                kept.append(element)
            else:
                raise MeasureError(f"{instance}: {element.name} ({element.model or 'element'}) on x is not a resistor or a capacitor")
        elif touched & lines:
            others = [node for node in dict.fromkeys(element.nodes) if node not in lines | supplies]
            if not others:
                kept.append(element)
            elif len(others) == 1 and element.name[0] == "x":
                if not lines <= touched:
                    raise MeasureError(f"{instance}: {element.name} misses the gate lines {', '.join(sorted(lines - touched))}")
                copies.append((element, others[0]))
            else:
                raise MeasureError(f"{instance}: {element.name} on the gate lines drives {', '.join(others)}")
    if not copies:
        raise MeasureError(f"{instance}: no output copy on {', '.join(sorted(lines))}")

    bench, drains, names, instances = [], {}, [], {}
    shared = {drain for _, drain in copies if sum(other == drain for _, other in copies) > 1}
    for element, drain in copies:
        name = element.name[1:] if drain in shared else drain
        names.append(name)
        instances[name] = element.name
        pin, held = f"pin_{name}", f"drain_{name}"
        bench.append(element.line({drain: pin, vdd: SUPPLY}))
        bench.append(f"vcopy_{name} {pin} {held} dc 0")
        bench.append(f"hnoise_{name} noise_{name} 0 vcopy_{name} 1")
        if drain in (ref, x_node):
            raise MeasureError(f"{instance}: {element.name} drives {drain}")
        if drain in scope.top_ports:
            bench += [line.format(name=name, node=held) for line in LOAD]
        elif drain in PHASES:
            drains[name] = drain
            bench.append(f"vdrain_{name} {held} mid dc 0 sin(0 {{swing}} {TONE:g} 0 0 {{phase_{name}}})")
        else:
            raise MeasureError(f"{instance}: {element.name} drives {drain}, a node with no phase in the filter")

    if x_node in scope.top_ports:
        if resistors:
            raise MeasureError(f"{instance}: x is the pin {x_node} and has a resistor")
        own, chain, driver, reference = x_node, [], "iin", "i(vinject)"
        bench += source_at("source")
    else:
        if len(resistors) != 1:
            raise MeasureError(f"{instance}: {len(resistors)} resistors on x, expected one")
        chain, own = resistor_chain(elements, resistors[0], x_node, instance)
        if own in scope.top_ports:
            # a resistor between the pin and x: the source drives the pin, as in the filter
            driver, reference = "iin", "i(vinject)"
            bench += [segment.line({own: "pin", x_node: "source"}) for segment in chain]
            bench += source_at("pin")
        else:
            driver, reference = "vdrive", "v(drive)"
            bench += [segment.line({own: "drive", x_node: "source"}) for segment in chain]
            bench.append("vdrive drive mid dc 0 ac {drive_ac} sin(0 {drive_amplitude} " + f"{TONE:g})")
    if own not in PHASES:
        raise MeasureError(f"{instance}: its input {own} has no phase in the filter")

    chosen = [amplifier, *kept, *chain, *(element for element, _ in copies)]
    if len({element.name for element in chosen}) != len(chosen):
        raise MeasureError(f"{instance}: two elements of the fixture share a name")

    bench += [element.line() for element in kept]
    bench += [f"vsense source {x_node} dc 0", amplifier.line({vdd: SUPPLY}, model=PROBE), f"vsupply {vdd} {SUPPLY} dc 0"]

    # large capacitors on the gate lines open the loop in one run, for the pole at x
    bench += [f"chold{index} {line} 0 {{hold}}" for index, line in enumerate(sorted(lines))]

    # the real mid-rail and bias, wired as at the top level, with the spare bias sinks on vdd
    used = {node for line in bench for node in line.split()[1:]}
    for model, feeds in ((MIDRAIL, ref), (BIAS, ibias)):
        found = [element for element in elements if element.model == model]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} instances of {model} at the top level, expected one")
        block = found[0]
        if feeds not in block.nodes:
            raise MeasureError(f"{instance}: {feeds} does not come from {model}")
        spare = {node: vdd for node in block.nodes if node not in used | supplies}
        bench.append(block.line(spare if model == BIAS else None))
        used.update(block.nodes)

    return {
        "lines": bench,
        "x": x_node,
        "vdd": vdd,
        "vss": vss,
        "driver": driver,
        "reference": reference,
        "drains": drains,
        "copies": names,
        "instances": instances,
        "phases": {name: PHASES[drain] - PHASES[own] for name, drain in drains.items()},
        "resistors": [segment.name for segment in chain],
        "amplifier": instance,
    }


# drive for each sensed amplitude, from the small-signal run at 3 mhz
def amplitude_settings(amplitudes=AMPLITUDES_UA):
    control = []
    for amplitude in amplitudes:
        control += [f"let amplitude = {amplitude}e-6 / sensed", f"set amplitude_{label(amplitude)} = $&amplitude"]
    return control


# transients at the linearity supply, drains swinging as in the filter
def harmonic_runs(name, currents, corner_vdd, amplitudes=AMPLITUDES_UA, settle=SETTLE):
    control = [f"alterparam supply = {min(corner_vdd, LINEARITY_VDD):g}"]
    for amplitude in amplitudes:
        control += [
            "destroy all",
            f"alterparam drive_amplitude = $amplitude_{label(amplitude)}",
            f"alterparam swing = {amplitude * 1e-6 * R_NOMINAL:g}",
            "reset",
            f"tran {STEP:.4g} {settle + PERIODS / TONE + 2 * STEP:.6g} {settle - 1 / TONE:.6g} {STEP:.4g}",
            f"wrdata {name}_large_{amplitude}.txt {' '.join(currents)}",
        ]
    return control


def deck(name, cells, setup, corner_vdd):
    copies = setup["copies"]
    x_vector = f"v({setup['x']})"
    probe = f"i(v.{setup['amplifier']}.vtian)"
    currents = ["i(vsense)"] + [f"i(vcopy_{copy})" for copy in copies]
    phases = " ".join(f"phase_{copy}={setup['phases'].get(copy, 0):g}" for copy in copies)

    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {name}_op.txt i(vsupply)",
        "ac lin 3 2.9meg 3.1meg",
        f"wrdata {name}_small.txt {x_vector} {setup['reference']} {' '.join(currents)}",
        "let sensed = mag(i(vsense)[1])",
    ]
    control += amplitude_settings(SWEEP_UA)
    for index, copy in enumerate(copies):
        control += [
            f"noise v(noise_{copy}) {setup['driver']} lin 3 2.9meg 3.1meg 1",
            f"setplot noise{2 * index + 1}",
            f"wrdata {name}_noise_{copy}.txt all",
        ]

    # noise fails under a save list, so the list starts after it
    control += [f"save {x_vector} {probe} {setup['reference']} {' '.join(currents)}", "alterparam drive_ac = 0"]
    control += tian_runs(f"{name}_tian_", [x_vector, probe])

    # x alone: a test current into x with the gate lines held
    control += [
        "destroy all",
        "alterparam tian_v = 0",
        "alterparam tian_i = 1",
        "alterparam hold = 1",
        "reset",
        # to 20 GHz: behind its 4 kOhm from the pin, an input CA's X carries no source capacitance,
        # and its pole lies above the 2 GHz that the first sweep reached
        "ac dec 40 10k 20g",
        f"wrdata {name}_open.txt {x_vector}",
        "alterparam tian_i = 0",
        f"alterparam hold = {HOLD_OFF:g}",
    ]
    control += harmonic_runs(name, [*currents, setup["reference"]], corner_vdd, SWEEP_UA)

    text = fixture_deck(f"current amplifier bench, {name}", cells, setup, phases, setup["lines"], control)
    outputs = [f"{name}_op.txt", f"{name}_small.txt", f"{name}_tian_1.txt", f"{name}_tian_2.txt", f"{name}_open.txt"]
    outputs += [f"{name}_noise_{copy}.txt" for copy in copies]
    outputs += [f"{name}_large_{amplitude}.txt" for amplitude in SWEEP_UA]
    return text, outputs


def fixture_deck(title, cells, setup, parameters, lines, control):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {cells}",
        f".param supply={{vdd}} drive_ac=1 drive_amplitude=0 swing=0 tian_v=0 tian_i=0 hold={HOLD_OFF:g} {parameters}",
        f"vdd {setup['vdd']} 0 dc {{supply}}",
        f"vss {setup['vss']} 0 dc 0",
        "vmid mid 0 dc {supply/2}",
        *lines,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def flat_elements(netlist):
    """Every element of the filter with flat node names, opening only the blocks that hold amplifiers."""
    defined = netlist.subckts()
    holders = {}

    def holds(subckt):
        if subckt not in holders:
            holders[subckt] = any(child == AMPLIFIER or (child in defined and holds(child)) for _, _, _, child in netlist.instances(subckt))
        return holders[subckt]

    def walk(subckt, prefix, mapping):
        start, end = defined[subckt]
        for line in netlist.lines[start + 1 : end]:
            words = line.split()
            if not words or not words[0][0].isalpha():
                continue
            element = Element(line)
            element.nodes = ["0" if node in GROUNDS else mapping.get(node, prefix + node) for node in element.local]
            if element.name[0] == "x" and element.model in defined and element.model != AMPLIFIER and holds(element.model):
                yield from walk(element.model, f"{prefix}{element.name}_", dict(zip(netlist.ports(element.model), element.nodes)))
            else:
                yield element

    return list(walk(TOP, "", {}))


def lead_branch(elements, node, supplies):
    """The lead resistor on an integrator node and everything on its far end: capacitors and a trim bank."""
    found = []
    for resistor in (element for element in elements if resistive(element) and node in element.nodes[:2]):
        far = next(end for end in resistor.nodes[:2] if end != node)
        behind = [element for element in elements if far in element.nodes and element is not resistor]
        capacitive = [element for element in behind if element.name[0] == "c" or (element.model or "").startswith("sky130_fd_pr__cap_")]
        if not capacitive or any(element not in capacitive and element.model != LEAD_TRIM for element in behind):
            continue
        for element in behind:
            stray = set(element.nodes) - {far, *supplies, *TRIM_PINS}
            if stray:
                raise MeasureError(f"{node}: {element.name} behind the lead resistor also touches {', '.join(sorted(stray))}")
        found.append((resistor, far, behind))
    if len(found) != 1:
        raise MeasureError(f"{node}: {len(found)} lead resistors with capacitors behind them, expected one")
    return found[0]


# each integrating branch alone at the applied code, driven at mid-rail. Rs and C are the real part
# and the capacitance of its impedance at 3 mhz, so the lead counts the trim switches and the
# resistor's heads as well as the drawn Rs
def lead_deck(netlist, cells, nodes, code, vdd, vss):
    elements = flat_elements(netlist)
    lines, names = [], set()
    for node in nodes:
        resistor, _, behind = lead_branch(elements, node, {vdd, vss, "0"})
        for element in (resistor, *behind):
            if element.name in names:
                raise MeasureError(f"{element.name} sits in two integrating branches")
            names.add(element.name)
            lines.append(element.line())
        lines.append(f"vlead_{node} {node} mid dc 0 ac 1")
    lines += [f"vtrim{bit} {pin} 0 dc {{{(code >> bit) & 1}*vdd}}" for bit, pin in enumerate(TRIM_PINS)]
    currents = " ".join(f"i(vlead_{node})" for node in nodes)
    return "\n".join([
        f"current amplifier bench, integrating branches at code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {cells}",
        f"vdd {vdd} 0 dc {{vdd}}",
        f"vss {vss} 0 dc 0",
        "vmid mid 0 dc {vdd/2}",
        *lines,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 3 2.9meg 3.1meg",
        f"wrdata lead.txt {currents}",
        ".endc",
        ".end",
        "",
    ])


def measure_leads(folder, nodes):
    vectors = [f"i(vlead_{node})" for node in nodes]
    frequency, currents = read_ac(folder / "lead.txt", vectors)
    leads, figures = {}, []
    for node, vector in zip(nodes, vectors):
        # the source's current leaves the branch, so the branch takes its negative
        impedance = ratio(1, -at_tone(frequency, currents[vector], "lead.txt"), f"lead of {node}")
        resistance, capacitance, angle = lead(impedance, TONE, f"lead of {node}")
        leads[node] = angle
        figures += [
            (f"lead_{node}_rs_ohm", resistance),
            (f"lead_{node}_c_pf", 1e12 * capacitance),
            (f"lead_{node}_deg", angle),
        ]
    return leads, figures


def phase_deg(value):
    phase = math.degrees(math.atan2(value.imag, value.real))
    return phase + 360 if phase <= -90 else phase


def measure(folder, name, setup, leads):
    copies = setup["copies"]
    x_vector = f"v({setup['x']})"
    reference = setup["reference"]
    currents = ["i(vsense)"] + [f"i(vcopy_{copy})" for copy in copies]
    figures = []

    supply = read_point(folder / f"{name}_op.txt", ["i(vsupply)"])["i(vsupply)"]
    figures.append((f"{name}_supply_ua", 1e6 * supply))

    # small signal, drains fixed at mid-rail
    frequency, small = read_ac(folder / f"{name}_small.txt", [x_vector, reference, *currents])
    at = {vector: at_tone(frequency, values, f"{name}_small.txt") for vector, values in small.items()}
    sensed = at["i(vsense)"]
    gains = {copy: ratio(at[f"i(vcopy_{copy})"], sensed, name) for copy in copies}
    transfers = {copy: ratio(at[f"i(vcopy_{copy})"], at[reference], name) for copy in copies}
    impedance = ratio(at[x_vector], sensed, name)
    figures.append((f"{name}_zx_ohm", abs(impedance)))

    frequency, loop = read_tian(folder / f"{name}_tian_1.txt", folder / f"{name}_tian_2.txt", x_vector, f"i(v.{setup['amplifier']}.vtian)")
    level = value_at(np.log10(frequency), np.log10(np.abs(loop)), math.log10(TONE), f"{name}_tian_1.txt")
    figures.append((f"{name}_loop_gain", 10**level))
    figures.append((f"{name}_pm_deg", phase_margin(frequency, loop, name)))
    crossing = unity_crossing(frequency, loop, name)
    frequency, opened = read_ac(folder / f"{name}_open.txt", [x_vector])
    pole = pole_frequency(frequency, opened[x_vector], f"{name}_open.txt")
    figures += [(f"{name}_fu_mhz", crossing / 1e6), (f"{name}_fx_mhz", pole / 1e6), (f"{name}_fx_fu", pole / crossing)]

    # noise read through the largest copy, without the resistor at x and the copy's own devices
    main_copy = largest(gains, name)
    path = folder / f"{name}_noise_{main_copy}.txt"
    frequency, columns = read_named(path, "frequency")
    spectrum = {vector: at_tone(frequency, values, str(path)) for vector, values in columns.items()}
    excluded = [setup["instances"][main_copy], *setup["resistors"]]
    share, _ = noise_share(spectrum, excluded, str(path))
    figures.append((f"{name}_x_noise_pa", 1e12 * share / abs(gains[main_copy])))
    segments = len(setup["resistors"])
    note(f"{name}: x noise read through {main_copy}, without {excluded[0]}" + f" and {segments} resistor segments" * bool(segments))

    for copy in copies:
        figures.append((f"{name}_{copy}_gain", abs(gains[copy])))
        figures.append((f"{name}_{copy}_phase_deg", phase_deg(gains[copy])))
        lag = lag_deg(transfers[copy], f"{name} copy into {copy}")
        figures.append((f"{name}_{copy}_lag_deg", lag))
        drain = setup["drains"].get(copy)
        if drain is not None:
            figures.append((f"{name}_{copy}_net_lag_deg", lag - leads[drain]))

    # large signal at the linearity supply, drains swinging as in the filter
    large, lags = {}, {copy: {} for copy in copies}
    vectors = [*currents, reference]
    for amplitude in SWEEP_UA:
        path = folder / f"{name}_large_{amplitude}.txt"
        data = read_table(path, "time", 1 + len(vectors), vectors)
        time = data[:, 0]
        if periods_in(time, 1.0) < PERIODS:
            raise MeasureError(f"{path}: fewer than {PERIODS} periods of 3 MHz")
        for index, vector in enumerate(vectors, start=1):
            change = drift(time, data[:, index], PERIODS, f"{path} {vector}")
            if change > DRIFT_LIMIT:
                raise MeasureError(f"{path}: {vector} changes by {100 * change:.2f}% over the window, not settled")
        sensed, sensed_hd2, sensed_hd3 = distortion(time, data[:, 1], PERIODS, str(path))
        drive, _, _ = distortion(time, data[:, -1], PERIODS, str(path))
        if not 0.8 < abs(sensed) / (amplitude * 1e-6) < 1.2:
            note(f"{name}: u is {1e6 * abs(sensed):.3g} uA peak in the run for {amplitude:g} uA")
        tag = label(amplitude)
        figures.append((f"{name}_u_hd2_pct_{tag}ua", 100 * sensed_hd2))
        figures.append((f"{name}_u_hd3_pct_{tag}ua", 100 * sensed_hd3))
        for index, copy in enumerate(copies, start=2):
            fundamental, second, third = distortion(time, data[:, index], PERIODS, str(path))
            figures.append((f"{name}_{copy}_hd2_pct_{tag}ua", 100 * second))
            figures.append((f"{name}_{copy}_hd3_pct_{tag}ua", 100 * third))
            large[(copy, amplitude)] = abs(fundamental) / abs(sensed)
            lags[copy][amplitude] = lag_deg(fundamental / drive, f"{path} {copy}")

    span = LAG_SPAN_UA[kind(name)]
    for copy in copies:
        figures.append((f"{name}_{copy}_lag_change_deg", lag_change(lags[copy], LAG_BASE_UA, span, f"{name} copy into {copy}")))
    return figures, large, main_copy, transfers


# a drawn core arrives flat, with no amplifier instance to take apart, so the amplifiers
# of the first integrator pair are measured on the core's schematic
def schematic_core(netlist):
    if not core_is_flat(netlist):
        return netlist
    start, end = netlist.subckts()[CORE]
    drawn = Netlist((ROOT / "cells" / f"{CORE}.spice").read_text())
    first, last = drawn.subckts()[CORE]
    netlist.lines[start : end + 1] = drawn.lines[first : last + 1]
    note(f"{CORE} is extracted in this run; its amplifiers are measured on cells/{CORE}.spice")
    return netlist


def main():
    try:
        if not os.environ.get("SIGNOFF_VDD"):
            raise MeasureError("SIGNOFF_VDD is not set")
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        folder = prepare(Path(os.environ["SIGNOFF_DIR"]))

        # the trim code from the filter as signoff gives it, as every bench finds its own
        netlist = full_netlist()
        check_defined(netlist)
        filter_cells = folder / "filter_cells.spice"
        filter_cells.write_text(netlist.text())
        code, centre = search(folder, filter_cells)
        lines = [format_figure("code", code), format_figure("fc_mhz", centre / 1e6)]

        netlist = schematic_core(netlist)
        add_probe_cell(netlist)
        cells = folder / "ca_cells.spice"
        cells.write_text(netlist.text())
        setups = {instance: fixture(netlist, instance) for instance in AMPLIFIERS}

        # the lead of every integrating capacitor that a copy drives
        nodes = sorted({drain for setup in setups.values() for drain in setup["drains"].values()})
        first = setups[AMPLIFIERS[0]]
        simulate(folder, "ca_lead", lead_deck(netlist, cells, nodes, code, first["vdd"], first["vss"]), ["lead.txt"])
        leads, figures = measure_leads(folder, nodes)
        lines += [format_figure(figure, value) for figure, value in figures]

        results = {}
        for instance in AMPLIFIERS:
            name = instance[1:]
            setup = setups[instance]
            text, outputs = deck(name, cells, setup, corner_vdd)
            simulate(folder, f"ca_{name}", text, outputs)
            figures, large, main_copy, transfers = measure(folder, name, setup, leads)
            results[instance] = (large, main_copy, transfers)
            lines += [format_figure(figure, value) for figure, value in figures]

        # the +6 of each i amplifier against the -6 of its q twin
        for pair, plus, minus in PAIRS:
            (plus_large, plus_copy, plus_transfers), (minus_large, minus_copy, minus_transfers) = results[plus], results[minus]
            gain, phase = pair_mismatch(plus_transfers[plus_copy], minus_transfers[minus_copy], pair)
            lines.append(format_figure(f"{pair}_p6_m6_gain_pct", gain))
            lines.append(format_figure(f"{pair}_p6_m6_phase_deg", phase))
            top = AMPLITUDES_UA[-1]
            share = ratio(plus_large[(plus_copy, top)], minus_large[(minus_copy, top)], pair)
            lines.append(format_figure(f"{pair}_p6_m6_pct", 100 * share))
        lines.append(format_figure("hd_vdd_v", min(corner_vdd, LINEARITY_VDD)))
    except (MeasureError, OSError, ValueError) as error:
        print(f"ca: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
