import math
import re
from pathlib import Path

import numpy as np

from measure.spicedata import TONE, MeasureError, complex_column, read_table

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def header(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    for line in path.read_text(errors="replace").splitlines():
        if line.strip():
            return [name.lower() for name in line.split()]
    raise MeasureError(f"{path}: empty file")


def read_named(path, scale):
    """Every column of a wrdata file by name. wrdata all repeats the scale as a vector, which is dropped."""
    names = header(path)
    data = read_table(path, scale, len(names))
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        if name == scale:
            if not np.array_equal(data[:, index], data[:, 0]):
                raise MeasureError(f"{path}: column {index + 1} is named {scale} and differs from the scale")
            continue
        if name in columns:
            raise MeasureError(f"{path}: {name} appears twice")
        columns[name] = data[:, index]
    return data[:, 0], columns


def read_ac(path, vectors):
    names = [vector for vector in vectors for _ in (0, 1)]
    data = read_table(path, "frequency", 1 + len(names), names)
    return data[:, 0], {vector: complex_column(data, 1 + 2 * index) for index, vector in enumerate(vectors)}


def at_tone(frequency, values, description):
    at = np.flatnonzero(np.isclose(frequency, TONE, rtol=1e-6, atol=0))
    if at.size != 1:
        raise MeasureError(f"{description}: no point at 3 MHz")
    return values[at[0]]


def tian_loop(v1, i1, v2, i2):
    """Return ratio from the voltage run (1) and the current run (2) of the probe, positive at low frequency for a negative feedback loop."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def read_tian(voltage_run, current_run, node, probe):
    vectors = [node, probe]
    frequency, first = read_ac(voltage_run, vectors)
    frequency_2, second = read_ac(current_run, vectors)
    if len(frequency) != len(frequency_2) or not np.allclose(frequency, frequency_2, rtol=1e-9, atol=0):
        raise MeasureError(f"{voltage_run} and {current_run}: different frequency grids")
    return frequency, tian_loop(first[node], first[probe], second[node], second[probe])


def ratio(numerator, denominator, description):
    if denominator == 0:
        raise MeasureError(f"{description}: divided by a zero current")
    return numerator / denominator


def largest(gains, description):
    """The name of the largest gain in magnitude; a tie has no answer."""
    if not gains:
        raise MeasureError(f"{description}: no gains to compare")
    ordered = sorted(gains, key=lambda name: abs(gains[name]), reverse=True)
    if len(ordered) > 1 and abs(gains[ordered[0]]) == abs(gains[ordered[1]]):
        raise MeasureError(f"{description}: {ordered[0]} and {ordered[1]} tie for the largest gain")
    return ordered[0]


def noise_share(spectrum, excluded, description):
    """Output noise density without the devices whose names hold one of the excluded instances.

    ngspice names a device's total onoise.TYPE.PATH (or onoise_TYPE.PATH) and each of its generators
    with one more field after a dot or an underscore, so only names that extend no other are summed,
    and their sum must give the total.
    """
    if "onoise_spectrum" not in spectrum:
        raise MeasureError(f"{description}: no onoise_spectrum")
    total = spectrum["onoise_spectrum"]
    devices = [name for name in spectrum if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    known = set(devices)
    totals = [name for name in devices if not any(name[:cut] in known for cut in range(len(name)) if name[cut] in "._")]
    if not totals:
        raise MeasureError(f"{description}: no device contributions (the summary interval is missing)")
    power = sum(spectrum[name] ** 2 for name in totals)
    if not math.isclose(power, total**2, rel_tol=1e-3):
        raise MeasureError(
            f"{description}: device contributions add up to {math.sqrt(power):.4g}, the total is {total:.4g}"
        )

    removed = [name for name in totals if any(f".{instance}." in name for instance in excluded)]
    missing = [instance for instance in excluded if not any(f".{instance}." in name for name in removed)]
    if missing:
        raise MeasureError(f"{description}: no noise from {', '.join(missing)}")
    left = total**2 - sum(spectrum[name] ** 2 for name in removed)
    return math.sqrt(max(left, 0.0)), removed


def read_figures(path):
    """The lines 'name = number' of a bench's log; other lines are messages."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {match[1]} is not a number ({match[2]!r})") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {match[1]} is {match[2]}")
        if match[1] in figures:
            raise MeasureError(f"{path} line {number}: {match[1]} is printed twice")
        figures[match[1]] = value
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def sigma_percent(values, description):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError(f"{description}: {values.size} samples, a spread needs 2 or more")
    mean = np.mean(values)
    if mean == 0:
        raise MeasureError(f"{description}: mean is zero")
    return 100 * np.std(values, ddof=1) / abs(mean)
