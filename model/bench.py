import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ca import (  # noqa: E402
    AMPLITUDES_UA,
    DRIFT_LIMIT,
    PERIODS,
    amplitude_settings,
    fixture,
    fixture_deck,
    harmonic_runs,
    schematic_core,
)
from benches.netlist import (  # noqa: E402
    AMPLIFIER,
    CODES,
    CORE,
    TOP,
    Netlist,
    add_ammeter,
    add_probe_cell,
    check_defined,
    code_lines,
    control_block,
    core_is_flat,
    filter_deck,
    full_netlist,
    instance_line,
    only_instance,
    positional,
    prepare,
    simulate,
    vector_node,
)
from measure.amplifier import at_tone, largest, ratio, read_ac  # noqa: E402
from measure.harmonics import drift  # noqa: E402
from measure.model import (  # noqa: E402
    check_monotonic,
    class_ab_terms,
    error_percent,
    harmonic_lines,
    input_impedance,
    one_pole,
    output_parameters,
    small_signal,
    spice_number,
)
from measure.response import band_edges, read_code  # noqa: E402
from measure.spicedata import TONE, MeasureError, format_figure, periods_in, read_table  # noqa: E402
from measure.spicedata import read_ac as read_outputs  # noqa: E402

SOURCE = ROOT / "model" / "current_amp.va"
MODEL = ROOT / "model" / "complex_biquad_model.spice"
SEARCH = ROOT / "benches" / "trim_search.ctl"
MODEL_TOP = "complex_biquad_model"
AMPLIFIERS = ["xin_i", "xin_q", "xca1_i", "xca1_q", "xca2_i", "xca2_q"]
WIRES = ["n1i", "n1q", "n2i", "n2q", "out_i", "out_q"]
SWEEP = "ac lin 301 1meg 7meg"
MODEL_SETTLE = 6e-6
TONE_SWEEP = "ac lin 3 2.9meg 3.1meg"
RANGE = max(AMPLITUDES_UA) * 1e-6
# both filters from code 0, driven in quadrature with ac 1
PARAMETERS = "b0=0 b1=0 b2=0 drive=1 tian_v=0 tian_i=0"
PASSIVES = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_mim", "trim_bank")

# x node and the four gate lines of each amplifier of the core (gp, gn and the cascode biases), by
# their schematic names; an extracted core names the nets inside an amplifier or its copies after
# the instance (xca1_i_c5, xca1_i_6_a)
CORE_AMPLIFIERS = {
    "ca1_i": ("x1i", ("gp1i", "gn1i", "vcp1i", "vcn1i")),
    "ca1_q": ("x1q", ("gp1q", "gn1q", "vcp1q", "vcn1q")),
}


def note(text):
    print(f"model: {text}", file=sys.stderr)


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise MeasureError("openvaf is not on PATH")
    target = folder / "current_amp.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name}: {(done.stderr or done.stdout).strip()[-400:]}")
    return target


def wire_loads(netlist):
    """Capacitors on each integrator and output node, at the top level and in the core as the run holds it.

    An extracted core brings its own wiring here. A coupling capacitor between two of these nodes
    counts on both, as if grounded.
    """
    loads = {node: 0.0 for node in WIRES}

    def add(lines, rename):
        for line in lines:
            words = line.split()
            if not words or words[0][0].lower() != "c":
                continue
            nodes = positional(words[1:])
            if len(nodes) < 3:
                raise MeasureError(f"capacitor line {line!r} has no value")
            value = spice_number(nodes[2], words[0])
            for node in nodes[:2]:
                node = rename.get(node.lower(), node.lower())
                if node in loads:
                    loads[node] += value

    subckts = netlist.subckts()
    start, end = subckts[TOP]
    add(netlist.lines[start + 1 : end], {})
    _, nodes, _ = instance_line(netlist, TOP, only_instance(netlist, CORE))
    start, end = subckts[CORE]
    add(netlist.lines[start + 1 : end], dict(zip((port.lower() for port in netlist.ports(CORE)), nodes)))
    return loads


def passives(netlist, subckt, rename=None, skip=()):
    """Kit resistors, MIM capacitors and trim banks of one subckt, by nodes, model and size.

    A passive on an amplifier's gate lines (the input amplifiers' compensation) belongs to that
    amplifier, and the fitted model carries it, so it is left out.
    """
    rename = rename or {}
    found = Counter()
    start, end = netlist.subckts()[subckt]
    lines = set()
    for _, _, nodes, child in netlist.instances(subckt):
        if child == AMPLIFIER:
            lines.update(nodes[5:])
    for line in netlist.lines[start + 1 : end]:
        words = line.split()
        if not words or words[0][0].lower() != "x" or words[0].lower() in skip:
            continue
        nodes = [node.lower() for node in positional(words[1:])]
        model = nodes[-1]
        if model.startswith(PASSIVES) and not lines & set(nodes[:-1]):
            sizes = tuple(sorted(word.lower() for word in words[1:] if "=" in word))
            found[(tuple(rename.get(node, node) for node in nodes[:-1]), model, sizes)] += 1
    return found


def check_passives(netlist):
    """The model filter must hold the transistor filter's resistors, capacitors and trim banks, node for node.

    A lead resistor or a capacitor unit in one filter and not in the other moves the model's centre
    by itself, whatever the fit of the amplifiers.
    """
    core = only_instance(netlist, CORE)
    _, nodes, _ = instance_line(netlist, TOP, core)
    ports = dict(zip((port.lower() for port in netlist.ports(CORE)), nodes))
    transistor = passives(netlist, TOP, skip={core}) + passives(netlist, CORE, ports)
    view = Netlist(MODEL.read_text())
    model = passives(view, MODEL_TOP)
    missing, extra = transistor - model, model - transistor
    if missing or extra:
        raise MeasureError(f"{MODEL.name} differs from the transistor filter: lacks {listed(missing)}; adds {listed(extra)}")


def listed(devices):
    items = [f"{kind} on {' '.join(ends)} ({' '.join(sizes)}) x{count}" for (ends, kind, sizes), count in devices.items()]
    return "; ".join(items) or "nothing"


def resistive_model(model):
    return model.startswith("sky130_fd_pr__res_")


def probe_core(netlist):
    """Ammeters at the x node and in every output of the core's amplifiers, which stay in the filter.

    The schematic core gets them on the resistor and on each copy instance. An extracted core is one
    subckt of devices, so there the devices of each copy are found by the net that gates them and the
    node that they drive, and those drains are moved behind an ammeter.
    """
    probed = netlist.copy()
    path = ["xdut", only_instance(netlist, CORE)]
    flat = core_is_flat(netlist)
    targets = [node.lower() for node in probed.ports(CORE) if node.lower() in WIRES]
    start, end = probed.subckts()[CORE]
    used = probed.nodes(CORE)
    probes = {name: {"copies": {}} for name in CORE_AMPLIFIERS}

    def owner(gate):
        for name, (_, lines) in CORE_AMPLIFIERS.items():
            if gate in lines or gate.startswith(f"x{name}_"):
                return name
        return None

    def ammeter(kind, name, node):
        inner = f"{node}_{kind}_{name}"
        if inner in used:
            raise MeasureError(f"{CORE} already has a node {inner}")
        return inner, f"vsense_{name}" if kind == "sense" else f"vcopy_{name}_{node}"

    added = []
    if flat:
        senses = {name: 0 for name in CORE_AMPLIFIERS}
        for index in range(start + 1, end):
            words = probed.lines[index].split()
            if not words or words[0][0].lower() not in "xm":
                continue
            nodes = [node.lower() for node in positional(words[1:])]
            model = nodes[-1]
            for name, (x_node, _) in CORE_AMPLIFIERS.items():
                if resistive_model(model) and x_node in nodes[:2]:
                    inner, source = ammeter("sense", name, x_node)
                    words[1 + nodes.index(x_node)] = inner
                    senses[name] += 1
                    if senses[name] == 1:
                        added.append(f"{source} {inner} {x_node} dc 0")
            if "fet" in model and len(nodes) >= 5:
                for position in (0, 2):
                    if nodes[position] not in targets:
                        continue
                    name = owner(nodes[1])
                    if name is None:
                        raise MeasureError(f"{words[0]} of {CORE} drives {nodes[position]} from {nodes[1]}, a net of no amplifier")
                    inner, source = ammeter("copy", name, nodes[position])
                    words[1 + position] = inner
                    if nodes[position] not in probes[name]["copies"]:
                        probes[name]["copies"][nodes[position]] = source
                        added.append(f"{source} {inner} {nodes[position]} dc 0")
            probed.lines[index] = " ".join(words)
        for name, count in senses.items():
            if count != 1:
                raise MeasureError(f"{count} resistors of {CORE} end on {CORE_AMPLIFIERS[name][0]}, expected one")
        probed.lines[end:end] = added
        for name in CORE_AMPLIFIERS:
            probes[name]["sense"] = f"v.{'.'.join(path)}.vsense_{name}"
            for node, source in probes[name]["copies"].items():
                probes[name]["copies"][node] = f"v.{'.'.join(path)}.{source}"
    else:
        for name, (x_node, lines) in CORE_AMPLIFIERS.items():
            resistors = [instance for _, instance, nodes, child in probed.instances(CORE)
                         if resistive_model(child) and nodes[1:2] == [x_node]]
            if len(resistors) != 1:
                raise MeasureError(f"{len(resistors)} resistors of {CORE} end on {x_node}, expected one")
            probes[name]["sense"], _, _ = add_ammeter(probed, resistors[0], 1, f"vsense_{name}")
            copies = []
            for _, instance, nodes, child in probed.instances(CORE):
                if not child.startswith("ca_out_"):
                    continue
                # a copy takes all four lines on its ports after the output; one with only some is miswired
                shared = set(lines) & set(nodes)
                if shared and (shared != set(lines) or nodes[1:5] != list(lines)):
                    raise MeasureError(f"{instance} of {CORE} sits on {', '.join(nodes[1:5])}, not on {name}'s lines {', '.join(lines)}")
                if shared:
                    copies.append((instance, nodes[0]))
            for instance, node in copies:
                if node not in targets:
                    raise MeasureError(f"{instance} of {CORE} drives {node}, not an integrator node")
                probes[name]["copies"][node], _, _ = add_ammeter(probed, instance, 0, f"vcopy_{name}_{node}")

    for name, (x_node, _) in CORE_AMPLIFIERS.items():
        if not probes[name]["copies"]:
            raise MeasureError(f"no output of {name} found in {CORE}")
        probes[name]["x"] = f"v({vector_node(probed, path, CORE, x_node)})"
        probes[name]["nodes"] = {node: f"v({vector_node(probed, path, CORE, node)})" for node in probes[name]["copies"]}
    return probed, probes


def in_place_vectors(probes):
    vectors = ["v(vcm)"]
    for probe in probes.values():
        vectors += [probe["x"], f"i({probe['sense']})"]
        for node, source in probe["copies"].items():
            vectors += [probe["nodes"][node], f"i({source})"]
    return list(dict.fromkeys(vectors))


def fit_in_place(path, probes, parameters):
    """Gains, lags and x impedance of the core's amplifiers from their currents in the running filter.

    Each copy's current is its gain times the sensed current less its output admittance times its
    drain voltage, with that admittance taken from the amplifier alone.
    """
    vectors = in_place_vectors(probes)
    frequency, values = read_ac(path, vectors)
    at = {vector: at_tone(frequency, values[vector], str(path)) for vector in vectors}
    fitted = {}
    for name, probe in probes.items():
        sensed = at[f"i({probe['sense']})"]
        impedance = ratio(at[probe["x"]] - at["v(vcm)"], sensed, f"{name} in place")
        fitted[f"{name}_rin"], fitted[f"{name}_lin"] = input_impedance(impedance, TONE, f"{name} x node in place")
        for node, source in probe["copies"].items():
            admittance = parameters[f"{name}_{node}_go"] + 2j * np.pi * TONE * parameters[f"{name}_{node}_co"]
            current = at[f"i({source})"] + admittance * (at[probe["nodes"][node]] - at["v(vcm)"])
            gain = ratio(current, sensed, f"{name} in place")
            fitted[f"{name}_{node}_gain"], fitted[f"{name}_{node}_fu"] = one_pole(gain, TONE, f"{name} copy into {node} in place")
    missing = [name for name in fitted if name not in parameters]
    if missing:
        raise MeasureError(f"the amplifier alone gave no {', '.join(missing)}")
    return fitted


def characterisation_deck(name, cells, setup, corner_vdd):
    copies = setup["copies"]
    x_vector = f"v({setup['x']})"
    currents = ["i(vsense)"] + [f"i(vcopy_{copy})" for copy in copies]

    # an ac source in series with each copy's ammeter drives its drain alone
    lines = []
    for line in setup["lines"]:
        words = line.split()
        if words and words[0].startswith("vcopy_") and words[0][len("vcopy_") :] in copies:
            line += f" ac {{probe_{words[0][len('vcopy_'):]}}}"
        lines.append(line)
    if sum("ac {probe_" in line for line in lines) != len(copies):
        raise MeasureError(f"{name}: not every copy has its own ammeter")

    phases = " ".join(f"phase_{copy}={setup['phases'].get(copy, 0):g}" for copy in copies)
    probes = " ".join(f"probe_{copy}=0" for copy in copies)
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {x_vector} {' '.join(currents)}",
        TONE_SWEEP,
        f"wrdata {name}_drive.txt {x_vector} {' '.join(currents)}",
        "let sensed = mag(i(vsense)[1])",
    ]
    control += amplitude_settings()

    # output admittance of each copy, with the input at rest
    control.append("alterparam drive_ac = 0")
    for copy in copies:
        control += [
            "destroy all",
            *(f"alterparam probe_{other} = {int(other == copy)}" for other in copies),
            "reset",
            TONE_SWEEP,
            f"wrdata {name}_output_{copy}.txt i(vcopy_{copy})",
        ]

    # harmonics at the linearity supply, drains swinging as in the filter
    control += [*(f"alterparam probe_{copy} = 0" for copy in copies)]
    # 6 us of settling, as the model bench had before the ca bench went to 30 us: at tt the fits'
    # runs pass the drift check with it, and the longer runs doubled the time of the sign-off
    control += harmonic_runs(name, currents, corner_vdd, settle=MODEL_SETTLE)

    text = fixture_deck(f"model bench, characterisation of {name}", cells, setup, f"{phases} {probes}", lines, control)
    outputs = [f"{name}_drive.txt"] + [f"{name}_output_{copy}.txt" for copy in copies]
    outputs += [f"{name}_large_{amplitude}.txt" for amplitude in AMPLITUDES_UA]
    return text, outputs


def fit(folder, name, setup):
    copies = setup["copies"]
    x_vector = f"v({setup['x']})"
    currents = ["i(vsense)"] + [f"i(vcopy_{copy})" for copy in copies]

    # gains, lags and input impedance
    fitted = small_signal(folder / f"{name}_drive.txt", x_vector, copies, name)
    parameters = {f"{name}_{key}": value for key, value in fitted.items()}
    gains = {copy: fitted[f"{copy}_gain"] for copy in copies}
    for copy in copies:
        go, co = output_parameters(folder / f"{name}_output_{copy}.txt", copy, name)
        parameters[f"{name}_{copy}_go"], parameters[f"{name}_{copy}_co"] = go, co

    # class-ab terms from the largest copy
    main_copy = largest(gains, name)
    column = 2 + copies.index(main_copy)
    runs = []
    for amplitude in AMPLITUDES_UA:
        path = folder / f"{name}_large_{amplitude}.txt"
        data = read_table(path, "time", 1 + len(currents), currents)
        time = data[:, 0]
        if periods_in(time, 1.0) < PERIODS:
            raise MeasureError(f"{path}: fewer than {PERIODS} periods of 3 MHz")
        for index in (1, column):
            change = drift(time, data[:, index], PERIODS, f"{path} {currents[index - 1]}")
            if change > DRIFT_LIMIT:
                raise MeasureError(f"{path}: {currents[index - 1]} changes by {100 * change:.2f}% over the window, not settled")
        sensed_line, _, _ = harmonic_lines(time, data[:, 1], PERIODS, str(path))
        runs.append((abs(sensed_line), *harmonic_lines(time, data[:, column], PERIODS, str(path))))
    a2, a3 = class_ab_terms(runs, gains[main_copy], f"{name} copy into {main_copy}")
    check_monotonic(a2, a3, RANGE, f"{name} copy into {main_copy}")
    parameters[f"{name}_a2"], parameters[f"{name}_a3"] = a2, a3
    return parameters


def transistor_response(folder, cells, probes):
    vectors = in_place_vectors(probes)
    control = [
        f".include {SEARCH}",
        ".control",
        "destroy all",
        "op",
        "let level = v(vcm)",
        "echo $&level > vcm.txt",
        "echo $&best > code.txt",
        "destroy all",
        f"save {' '.join(vectors)}",
        TONE_SWEEP,
        f"wrdata in_place.txt {' '.join(vectors)}",
        ".endc",
    ]
    outputs = [f"resp_p{code}.txt" for code in CODES] + ["vcm.txt", "code.txt", "in_place.txt"]
    text = filter_deck("model bench, transistor filter", [os.environ["SIGNOFF_HEADER"], cells], PARAMETERS, control)
    simulate(folder, "transistor", text, outputs)

    centres = centres_of(folder, "resp_p")
    chosen = min(CODES, key=lambda code: abs(centres[code] - TONE))
    recorded = read_code(folder / "code.txt")
    if recorded != chosen:
        raise MeasureError(f"the trim search chose code {recorded}, the centres give {chosen}")
    fields = (folder / "vcm.txt").read_text().split()
    if len(fields) != 1:
        raise MeasureError(f"vcm.txt: expected one number, found {len(fields)} fields")
    vcm = spice_number(fields[0], "vcm.txt")
    if not 0 < vcm < float(os.environ["SIGNOFF_VDD"]):
        raise MeasureError(f"vcm.txt: {vcm:g} V lies outside the supply")
    return chosen, centres, vcm


def write_view(folder, parameters):
    """The model filter with this run's kit, cells and fitted parameters, for this bench and the long records."""
    view = folder / "model_view.spice"
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", f".include {MODEL}"]
    lines += [f".param {name}={value:.10g}" for name, value in parameters.items()]
    view.write_text("\n".join(lines) + "\n")
    return view


def model_response(folder, osdi, view):
    control = ["save out_i out_q"]
    for code in CODES:
        control += ["destroy all", *code_lines(code), "reset", SWEEP, f"wrdata model_p{code}.txt v(out_i) v(out_q)"]
    body = control_block(control, [f"pre_osdi {osdi}"])
    outputs = [f"model_p{code}.txt" for code in CODES]
    simulate(folder, "model", filter_deck("model bench, model filter", [view], PARAMETERS, body, MODEL_TOP), outputs)
    return centres_of(folder, "model_p")


def centres_of(folder, stem):
    centres = {}
    for code in CODES:
        path = folder / f"{stem}{code}.txt"
        frequency, out_i, _ = read_outputs(path)
        low, high = band_edges(frequency, out_i, f"{path.name} v(out_i)")
        centres[code] = (low + high) / 2
    return centres


def check_parameters(parameters):
    wanted = set(re.findall(r"\{(\w+)\}", MODEL.read_text()))
    missing, spare = sorted(wanted - set(parameters)), sorted(set(parameters) - wanted)
    if missing:
        raise MeasureError(f"no fitted value for {', '.join(missing)} of {MODEL.name}")
    if spare:
        raise MeasureError(f"{MODEL.name} has no place for {', '.join(spare)}")
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")


def parameter_figures(parameters):
    scales = [("_rin", "_kohm", 1e-3), ("_lin", "_uh", 1e6), ("_fu", "_mhz", 1e-6), ("_go", "_us", 1e6),
              ("_co", "_ff", 1e15), ("_a2", "_per_ma", 1e-3), ("_a3", "_per_ma2", 1e-6), ("_gain", "", 1)]
    lines = []
    for name, value in parameters.items():
        if name.startswith("wire_"):
            lines.append(format_figure(f"{name}_ff", value * 1e15))
        elif name == "model_vcm":
            lines.append(format_figure("model_vcm_v", value))
        elif name == "model_urange":
            lines.append(format_figure("model_urange_ua", value * 1e6))
        else:
            suffix, unit, scale = next(item for item in scales if name.endswith(item[0]))
            lines.append(format_figure(name + unit, value * scale))
    return lines


def main():
    try:
        for key in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise MeasureError(f"{key} is not set")
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        folder = prepare(Path(os.environ["SIGNOFF_DIR"]))
        osdi = compile_model(folder)

        netlist = full_netlist()
        check_defined(netlist)
        probed, probes = probe_core(netlist)
        cells = folder / "transistor_cells.spice"
        cells.write_text(probed.text())
        parameters = {f"wire_{node}": value for node, value in wire_loads(netlist).items()}
        parameters["model_urange"] = RANGE

        # each amplifier alone, a drawn core's on its schematic
        if core_is_flat(netlist):
            note(f"{CORE} is extracted: its amplifiers are probed in place for gain, lag and x impedance")
        amplifiers = schematic_core(netlist.copy())
        check_defined(amplifiers)
        check_passives(amplifiers)
        add_probe_cell(amplifiers)
        amplifier_cells = folder / "amplifier_cells.spice"
        amplifier_cells.write_text(amplifiers.text())
        for instance in AMPLIFIERS:
            name = instance[1:]
            setup = fixture(amplifiers, instance)
            text, outputs = characterisation_deck(name, amplifier_cells, setup, corner_vdd)
            simulate(folder, f"fit_{name}", text, outputs)
            parameters.update(fit(folder, name, setup))

        # the core's amplifiers in the running transistor filter, at the code that it chose
        code, transistor, parameters["model_vcm"] = transistor_response(folder, cells, probes)
        parameters.update(fit_in_place(folder / "in_place.txt", probes, parameters))
        check_parameters(parameters)
        model = model_response(folder, osdi, write_view(folder, parameters))

        lines = [
            format_figure("code", code),
            format_figure("fc_mhz", transistor[code] / 1e6),
            format_figure("fc_model_mhz", model[code] / 1e6),
        ]

        # the row bounds the size of the error, so its sign goes in a figure of its own
        error = error_percent(model[code], transistor[code], f"code {code}")
        lines += [format_figure("fc_error_pct", abs(error)), format_figure("fc_error_signed_pct", error)]
        lines += [format_figure(f"fc_model_code{index}_mhz", model[index] / 1e6) for index in CODES]
        lines += [format_figure(f"fc_transistor_code{index}_mhz", transistor[index] / 1e6) for index in CODES]
        lines += parameter_figures(parameters)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
