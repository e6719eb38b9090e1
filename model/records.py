import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.netlist import CODES, code_bits, control_block, filter_deck, prepare, simulate  # noqa: E402
from measure.amplifier import read_figures  # noqa: E402
from model.bench import MODEL_TOP  # noqa: E402
from measure.linearity import LIMIT, read_amplitudes, run_distortion  # noqa: E402
from measure.linearity import measure as linearity  # noqa: E402
from measure.response import ratio_db  # noqa: E402
from measure.spicedata import MeasureError, read_ac, value_at  # noqa: E402

AMPLITUDES_UA = [0.5, 1, 2, 4, 5, 6, 8, 10, 13, 16]
SPECTRUM_MHZ = [1 + 0.5 * step for step in range(13)]


def fitted_run(run):
    """The view, the compiled model and the trim code of one model bench run."""
    figures = read_figures(run / "command.log")
    for name in ("code", "fc_error_signed_pct"):
        if name not in figures:
            raise MeasureError(f"{run / 'command.log'}: no {name}, the model bench did not finish")
    code = figures["code"]
    if not code.is_integer() or int(code) not in CODES:
        raise MeasureError(f"{run / 'command.log'}: code {code:g} is not a trim code")
    for name in ("model_view.spice", "current_amp.osdi", "header.spice"):
        if not (run / name).is_file():
            raise MeasureError(f"{run / name}: missing file")
    return run / "model_view.spice", run / "current_amp.osdi", int(code)


def deck(title, view, osdi, code, parameters, control):
    """The model filter at one trim code in the fixture's quadrature source, its amp, drive or sense given in parameters."""
    body = control_block(control, [f"pre_osdi {osdi}"])
    return filter_deck(title, [view], f"{code_bits(code)} {parameters}", body, MODEL_TOP)


def trim(records, corners):
    """Centre frequency of every code at every corner, model against transistors, each fitted at its own corner."""
    rows, failed = {}, []
    for corner in corners:
        log = records / f"model.{corner}" / "spec" / "model" / corner / "command.log"
        try:
            rows[corner] = read_figures(log)
            missing = [f"fc_model_code{code}_mhz" for code in CODES if f"fc_model_code{code}_mhz" not in rows[corner]]
            if missing:
                raise MeasureError(f"{log}: no {', '.join(missing)}")
        except MeasureError as error:
            rows.pop(corner, None)
            failed.append(f"{corner}: {error}")

    print("| corner | code | transistor fc (MHz) | model fc (MHz) | error (%) |")
    print("|---|---|---|---|---|")
    for corner in corners:
        if corner in rows:
            figures = rows[corner]
            print(f"| {corner} | {figures['code']:.0f} | {figures['fc_mhz']:.4f} | {figures['fc_model_mhz']:.4f} | {figures['fc_error_signed_pct']:+.2f} |")
        else:
            print(f"| {corner} | failed | | | |")
    print()
    print("| code | " + " | ".join(f"{corner} model / transistor (MHz)" for corner in corners) + " |")
    print("|---|" + "---|" * len(corners))
    for code in CODES:
        cells = []
        for corner in corners:
            figures = rows.get(corner)
            cells.append(
                f"{figures[f'fc_model_code{code}_mhz']:.4f} / {figures[f'fc_transistor_code{code}_mhz']:.4f}" if figures else "failed"
            )
        print(f"| {code} | " + " | ".join(cells) + " |")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0


def thd(run, folder):
    """THD of a +3 MHz quadrature tone through the model, at the code that the transistor filter chose."""
    view, osdi, code = fitted_run(run)
    prepare(folder)
    control = ["save out_i out_q"]
    for number, amplitude in enumerate(AMPLITUDES_UA, start=1):
        control += [
            "destroy all",
            f"alterparam amp = {amplitude * 1e-6:g}",
            "reset",
            "tran 1n 8u 0 2n",
            f"wrdata lin_{number}.txt v(out_i) v(out_q)",
        ]
    (folder / "amplitudes.txt").write_text(
        "n amplitude_ua\n" + "".join(f"{number} {amplitude:g}\n" for number, amplitude in enumerate(AMPLITUDES_UA, start=1))
    )
    text = deck("model thd sweep", view, osdi, code, "amp=1u", control)
    simulate(folder, "thd", text, [f"lin_{number}.txt" for number in range(1, len(AMPLITUDES_UA) + 1)])

    amplitudes = read_amplitudes(folder / "amplitudes.txt")
    values = [run_distortion(folder / f"lin_{number}.txt") for number in range(1, len(amplitudes) + 1)]
    print(f"code {code}, parameters of {run}")
    print("| input (uA peak) | THD (%) |")
    print("|---|---|")
    for amplitude, value in zip(amplitudes, values):
        print(f"| {amplitude:g} | {100 * value:.3f} |")
    if values[0] >= LIMIT:
        print(f"in_1pct_ua: none, THD is {100 * values[0]:.3f}% already at {amplitudes[0]:g} uA")
    else:
        figures = dict(linearity(folder))
        print(f"in_1pct_ua = {figures['in_1pct_ua']:.4f}")
    return 0


def spectrum(run, folder):
    """Response to a quadrature input of either sense from 1 to 7 MHz through the model, and their ratio."""
    view, osdi, code = fitted_run(run)
    prepare(folder)
    control = ["save out_i out_q"]
    for name, sense in (("positive", -90), ("negative", 90)):
        control += [
            "destroy all",
            f"alterparam sense = {sense}",
            "reset",
            "ac lin 601 1meg 7meg",
            f"wrdata {name}.txt v(out_i) v(out_q)",
        ]
    text = deck("model image spectrum", view, osdi, code, "sense=-90", control)
    simulate(folder, "spectrum", text, ["positive.txt", "negative.txt"])

    frequency, wanted_i, wanted_q = read_ac(folder / "positive.txt")
    image_frequency, image_i, image_q = read_ac(folder / "negative.txt")
    if len(frequency) != len(image_frequency) or not np.allclose(frequency, image_frequency, rtol=1e-9, atol=0):
        raise MeasureError("positive.txt and negative.txt: frequency grids differ")
    print(f"code {code}, parameters of {run}")
    print("| frequency (MHz) | +f response (dB re 1 V/A) | -f response (dB re 1 V/A) | IRR (dB) |")
    print("|---|---|---|---|")
    for megahertz in SPECTRUM_MHZ:
        at = megahertz * 1e6
        levels = {}
        for name, values in (("wanted_i", wanted_i), ("wanted_q", wanted_q), ("image_i", image_i), ("image_q", image_q)):
            levels[name] = value_at(frequency, np.abs(values), at, f"{name} at {megahertz:g} MHz")
        rejection = min(
            ratio_db(levels["wanted_i"], levels["image_i"], f"I at {megahertz:g} MHz"),
            ratio_db(levels["wanted_q"], levels["image_q"], f"Q at {megahertz:g} MHz"),
        )
        wanted = 20 * math.log10(levels["wanted_i"])
        image = 20 * math.log10(levels["image_i"])
        print(f"| {megahertz:.1f} | {wanted:.2f} | {image:.2f} | {rejection:.2f} |")
    return 0


def main():
    parser = argparse.ArgumentParser(prog="python3 model/records.py")
    commands = parser.add_subparsers(dest="record", required=True)
    sweep = commands.add_parser("trim")
    sweep.add_argument("records", type=Path)
    sweep.add_argument("corners", nargs="+")
    for name in ("thd", "spectrum"):
        command = commands.add_parser(name)
        command.add_argument("run", type=Path, help="folder of a model bench run")
        command.add_argument("folder", type=Path)
    arguments = parser.parse_args()

    # ngspice runs in the record's folder, so every path is made absolute
    for name in ("records", "run", "folder"):
        if hasattr(arguments, name):
            setattr(arguments, name, getattr(arguments, name).resolve())
    try:
        if arguments.record == "trim":
            return trim(arguments.records, arguments.corners)
        if arguments.record == "thd":
            return thd(arguments.run, arguments.folder)
        return spectrum(arguments.run, arguments.folder)
    except (MeasureError, OSError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
