import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

TONE = 3e6
SAMPLES_PER_PERIOD = 512
MINIMUM_SAMPLES_PER_PERIOD = 20

# linear resampling scales harmonic k by sinc^2(k h / T), so a step h of T/100 keeps the ninth within 3%
HARMONIC_SAMPLES_PER_PERIOD = 100
OUTPUTS = ["v(out_i)", "v(out_q)"]
OUTPUTS_AC = ["v(out_i)", "v(out_i)", "v(out_q)", "v(out_q)"]


class MeasureError(Exception):
    pass


def read_table(path, scale, columns, vectors=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error

    # generated test inputs open with comment lines, which ngspice never writes
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0][1].split()
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: header starts with {names[0]!r}, expected {scale!r}")
    if len(names) != columns:
        raise MeasureError(f"{path}: header has {len(names)} columns, expected {columns}")
    if vectors is not None and [name.lower() for name in names[1:]] != list(vectors):
        raise MeasureError(f"{path}: header names {' '.join(names[1:])}, expected {' '.join(vectors)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: not a number ({line.strip()!r})") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data lines, too few to measure")

    data = np.array(rows)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise MeasureError(f"{path} line {lines[1 + int(np.argmax(bad))][0]}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} is not strictly increasing")
    return data


def complex_column(data, index):
    return data[:, index] + 1j * data[:, index + 1]


def read_ac(path):
    data = read_table(path, "frequency", 5, OUTPUTS_AC)
    return data[:, 0], complex_column(data, 1), complex_column(data, 3)


def read_noise(path):
    data = read_table(path, "frequency", 2, ["onoise_spectrum"])
    if np.any(data[:, 1] < 0):
        raise MeasureError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1]


def read_transient(path):
    data = read_table(path, "time", 3, OUTPUTS)
    return data[:, 0], data[:, 1], data[:, 2]


def same_grid(reference, other, description):
    if len(reference) != len(other) or not np.allclose(reference, other, rtol=1e-9, atol=0):
        raise MeasureError(f"{description}: frequency grids differ")


def value_at(abscissa, ordinate, at, description):
    if not abscissa[0] <= at <= abscissa[-1]:
        raise MeasureError(
            f"{description}: {at:g} lies outside the grid {abscissa[0]:g} to {abscissa[-1]:g}"
        )
    return float(np.interp(at, abscissa, ordinate))


def whole_periods(time, signals, periods, description, samples=MINIMUM_SAMPLES_PER_PERIOD):
    period = 1 / TONE
    start = time[-1] - periods * period
    if start < time[0]:
        raise MeasureError(f"{description}: the run is shorter than {periods} periods of 3 MHz")
    used = time >= start - period
    if np.max(np.diff(time[used])) > period / samples:
        raise MeasureError(f"{description}: time step too coarse, above 1/{samples} of a 3 MHz period")

    # resample onto a grid locked to 3 MHz, so the window holds whole periods whatever the step
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) * (period / SAMPLES_PER_PERIOD)
    return grid, [np.interp(grid, time, signal) for signal in signals]


def periods_in(time, fraction):
    return int(math.floor(fraction * (time[-1] - time[0]) * TONE + 1e-6))


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")
    return f"{name} = {value:.4f}"


def main(name, measure, arguments=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{name}")
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    directory = parser.parse_args(arguments).directory
    try:
        if not directory:
            raise MeasureError("no directory given and SIGNOFF_DIR is not set")
        if not Path(directory).is_dir():
            raise MeasureError(f"{directory}: not a directory")
        lines = [format_figure(figure, value) for figure, value in measure(Path(directory))]
    except MeasureError as error:
        print(f"measure.{name}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
