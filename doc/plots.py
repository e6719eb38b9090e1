import argparse
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.results import ResultsError, read_values  # noqa: E402
from measure.linearity import LIMIT, distortions, gains, read_sweep  # noqa: E402
from measure.response import CODES, image_rejection, read_code, read_pair  # noqa: E402
from measure.spicedata import MeasureError, read_ac  # noqa: E402

SPECIFICATION = ROOT / "signoff" / "cadbiquad.limits.toml"
SPAN = (1e6, 7e6)
NETLIST = "integrator core extracted"


class PlotError(Exception):
    pass


def read_specification():
    with open(SPECIFICATION, "rb") as stream:
        table = tomllib.load(stream)
    corners = [corner["name"] for corner in table["corner"]]
    rows = {row["name"]: row for row in table["spec"]}
    return corners, rows


def in_span(frequency, description):
    tolerance = 1e-9 * SPAN[1]
    if frequency[0] > SPAN[0] + tolerance or frequency[-1] < SPAN[1] - tolerance:
        raise PlotError(f"{description}: grid {frequency[0]:g} to {frequency[-1]:g} Hz does not span 1 to 7 MHz")
    return (frequency >= SPAN[0] - tolerance) & (frequency <= SPAN[1] + tolerance)


def read_corner(folder):
    chosen = read_code(folder / "code.txt")
    codes = {}
    # the bench sweeps the image at the chosen code only
    for code in CODES:
        if code == chosen:
            frequency, wanted, image = read_pair(folder, code)
        else:
            frequency, *wanted = read_ac(folder / f"resp_p{code}.txt")
            image = None
        inside = in_span(frequency, str(folder / f"resp_p{code}.txt"))
        codes[code] = (
            frequency[inside],
            [response[inside] for response in wanted],
            None if image is None else [response[inside] for response in image],
        )
    _, wanted, image = codes[chosen]
    rejection = image_rejection(wanted, image, f"{folder} code {chosen}")
    return chosen, codes, rejection


def read_mismatch(path, name):
    try:
        samples = np.array(read_values(path).get(name, []))
    except ResultsError as error:
        raise PlotError(str(error)) from error
    if len(samples) == 0:
        raise PlotError(f"{path}: no {name} rows")
    if not np.all(np.isfinite(samples)):
        raise PlotError(f"{path}: a {name} value is not a finite number")
    return samples


def read_run(run):
    corners, rows = read_specification()
    spec = run / "spec"
    if not spec.is_dir():
        raise PlotError(f"{run}: no spec folder")

    # linearity folders are named by corner and the row's conditions
    conditions = "".join(f"_{name}_{value}" for name, value in rows["linearity"].get("at", {}).items())
    return {
        "corners": corners,
        "rows": rows,
        "response": {corner: read_corner(spec / "response" / corner) for corner in corners},
        "linearity": {corner: read_sweep(spec / "linearity" / f"{corner}{conditions}") for corner in corners},
        "mismatch": read_mismatch(spec / "values.csv", "image_rejection_mismatch"),
    }


def decibels(values, reference):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-300) / reference)


def new_axes(title):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.set_title(f"{title}, {NETLIST}", fontsize=9)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def tt_peak(run):
    chosen, codes, _ = run["response"]["tt"]
    return float(np.max(np.abs(codes[chosen][1][0])))


def response_corners(run, target):
    reference = tt_peak(run)
    figure, axes = new_axes("response of out_i at the chosen code")
    for corner in run["corners"]:
        chosen, codes, _ = run["response"][corner]
        frequency, wanted, image = codes[chosen]
        line, = axes.plot(frequency / 1e6, decibels(wanted[0], reference), label=f"{corner}, code {chosen}")
        axes.plot(frequency / 1e6, decibels(image[0], reference), "--", color=line.get_color())
    axes.plot([], [], "k--", label="-f input (image)")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("out_i (dB to the tt peak)")
    axes.set_xlim(SPAN[0] / 1e6, SPAN[1] / 1e6)
    axes.set_ylim(-80, 15)
    axes.legend(fontsize=7, ncol=2)
    save(figure, target)


def trim_codes(run, target):
    reference = tt_peak(run)
    chosen, codes, _ = run["response"]["tt"]
    figure, axes = new_axes("the eight trim codes at tt, +f input, out_i")
    for code in CODES:
        frequency, wanted, _ = codes[code]
        label = f"code {code}" + (", chosen" if code == chosen else "")
        axes.plot(frequency / 1e6, decibels(wanted[0], reference), label=label, linewidth=2.5 if code == chosen else 1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("out_i (dB to the tt peak)")
    axes.set_xlim(SPAN[0] / 1e6, SPAN[1] / 1e6)
    axes.set_ylim(-40, 15)
    axes.legend(fontsize=7, ncol=2)
    save(figure, target)


def irr_frequency(run, target):
    limit = run["rows"]["image_rejection"]["min"]
    figure, axes = new_axes("image rejection at the chosen code")
    for corner in run["corners"]:
        chosen, codes, rejection = run["response"][corner]
        axes.plot(codes[chosen][0] / 1e6, rejection, label=f"{corner}, code {chosen}")
    axes.plot(3, limit, "kx", markersize=8, label=f"limit at 3 MHz, {limit:g} dB")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|H+| / |H-|, worse output (dB)")
    axes.set_xlim(SPAN[0] / 1e6, SPAN[1] / 1e6)
    axes.legend(fontsize=7)
    save(figure, target)


def thd_input(run, target):
    conditions = ", ".join(f"{name} {value:g} V" for name, value in run["rows"]["linearity"].get("at", {}).items())
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 5.6), dpi=100)
    upper.set_title(f"output THD and gain of a +3 MHz quadrature tone, {conditions},\n{NETLIST}", fontsize=9)
    for corner in run["corners"]:
        amplitudes, runs = run["linearity"][corner]
        gain = np.array(gains(amplitudes, runs))
        line, = upper.plot(amplitudes, 100 * np.array(distortions(runs)), "o-", markersize=3, label=corner)
        lower.plot(amplitudes, decibels(gain, gain[0]), "o-", markersize=3, color=line.get_color(), label=corner)
    upper.axhline(100 * LIMIT, color="k", linestyle=":", label=f"{100 * LIMIT:g}%")
    upper.set_yscale("log")
    lower.set_xscale("log")
    for axis in (lower.xaxis, upper.yaxis):
        axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    upper.set_ylabel("THD (%)")
    upper.legend(fontsize=7)
    lower.set_xlabel("input (uA peak)")
    lower.set_ylabel("gain to the smallest input (dB)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, target)


def mismatch_histogram(run, target):
    row = run["rows"]["image_rejection_mismatch"]
    samples = run["mismatch"]
    where = " ".join(row.get("corners", []) + [f"{value:g} V" for value in row.get("at", {}).values()])
    figure, axes = new_axes(f"image rejection at 3 MHz, {len(samples)} mismatch samples at {where}")
    edges = np.arange(math.floor(min(samples.min(), row["min"])), math.ceil(samples.max()) + 1)
    axes.hist(samples, bins=edges, edgecolor="white")
    axes.axvline(row["min"], color="k", linestyle=":", label=f"limit {row['min']:g} dB")
    axes.set_xlabel("image rejection (dB)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    save(figure, target)


PLOTS = {
    "response_corners.png": response_corners,
    "trim_codes.png": trim_codes,
    "irr_frequency.png": irr_frequency,
    "thd_input.png": thd_input,
    "mismatch_histogram.png": mismatch_histogram,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("run", type=Path, help="the sign-off run's folder, the one holding spec/")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)

    # every input is read before the first plot is drawn
    try:
        run = read_run(options.run)
        options.output.mkdir(parents=True, exist_ok=True)
        for name, draw in PLOTS.items():
            draw(run, options.output / name)
    except (MeasureError, PlotError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    for name in PLOTS:
        print(options.output / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
