import cmath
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


def sigma_degrees(values, description):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError(f"{description}: {values.size} samples, a spread needs 2 or more")
    return np.std(values, ddof=1)


def lag_deg(gain, description):
    """Lag of a complex gain behind the real axis that it lies nearest, positive for a delay."""
    if not np.isfinite(gain) or gain.real == 0:
        raise MeasureError(f"{description}: gain {gain:.4g} lies on no real axis")
    return -math.degrees(cmath.phase(gain * np.sign(gain.real)))


def pair_mismatch(plus, minus, description):
    """Gain of the +6 over the -6 less one, in percent, and the lag of the +6 less that of the -6."""
    if not np.sign(plus.real) * np.sign(minus.real) < 0:
        raise MeasureError(f"{description}: the two copies have the same sign")
    return 100 * (abs(plus) / abs(minus) - 1), lag_deg(plus, description) - lag_deg(minus, description)


def lead(impedance, frequency, description):
    """Series resistance, capacitance and lead angle of an integrating branch Rs + 1/(j w C)."""
    if not np.isfinite(impedance) or impedance.imag >= 0:
        raise MeasureError(f"{description}: branch impedance {impedance:.4g} is not capacitive")
    if impedance.real < 0:
        raise MeasureError(f"{description}: branch impedance {impedance:.4g} has a negative real part")
    omega = 2 * math.pi * frequency
    resistance, capacitance = impedance.real, -1 / (omega * impedance.imag)
    return resistance, capacitance, math.degrees(math.atan(omega * resistance * capacitance))


def unity_crossing(frequency, loop, description):
    """The frequency where |T| last falls through 1, interpolated on log scales."""
    magnitude = np.abs(loop)
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError(f"{description}: loop gain is zero or not finite somewhere")
    level = np.log10(magnitude)
    if level[-1] >= 0:
        raise MeasureError(f"{description}: |T| is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if falls.size == 0:
        raise MeasureError(f"{description}: |T| never falls through 1")
    index = falls[-1]
    share = level[index] / (level[index] - level[index + 1])
    return 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))


def pole_frequency(frequency, impedance, description):
    """The lowest frequency where the phase of a node's impedance falls through -45 degrees."""
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasureError(f"{description}: impedance is zero or not finite somewhere")
    phase = np.degrees(np.unwrap(np.angle(impedance)))
    if not -45 < phase[0] < 45:
        raise MeasureError(f"{description}: phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, not resistive")
    falls = np.flatnonzero((phase[:-1] > -45) & (phase[1:] <= -45))
    if falls.size == 0:
        raise MeasureError(f"{description}: phase never falls through -45 deg")
    index = falls[0]
    share = (phase[index] + 45) / (phase[index] - phase[index + 1])
    return 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))


def read_point(path, vectors):
    """Named values of a one-line wrdata file, as an operating point writes it."""
    names = header(path)
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines) - 1} data lines, expected one")
    fields = lines[1].split()
    if len(fields) != len(names):
        raise MeasureError(f"{path}: {len(fields)} values under {len(names)} names")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{path}: not a number ({lines[1].strip()!r})") from error
    found = {}
    for vector in vectors:
        if names.count(vector) != 1:
            raise MeasureError(f"{path}: {vector} appears {names.count(vector)} times")
        value = values[names.index(vector)]
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {vector} is {value}")
        found[vector] = value
    return found


def lag_change(lags, low, high, description):
    """Lag at the high amplitude less the lag at the low one."""
    missing = [amplitude for amplitude in (low, high) if amplitude not in lags]
    if missing:
        raise MeasureError(f"{description}: no lag at {', '.join(f'{amplitude:g} uA' for amplitude in missing)}")
    return lags[high] - lags[low]
