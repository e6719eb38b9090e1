import math
import sys

import numpy as np

from measure.spicedata import (
    HARMONIC_SAMPLES_PER_PERIOD,
    MeasureError,
    main,
    periods_in,
    read_transient,
    whole_periods,
)

HARMONICS = range(2, 10)
MINIMUM_PERIODS = 4
LIMIT = 0.01
MARKED_AMPLITUDE_UA = 5.0
SMALL_AMPLITUDE_UA = 0.5


def read_amplitudes(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields == ["n", "amplitude_ua"]:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected 2")
        try:
            index, amplitude = int(fields[0]), float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: not a run number and amplitude ({line.strip()!r})") from error
        if index != len(rows) + 1:
            raise MeasureError(f"{path} line {number}: run {index}, expected {len(rows) + 1}")
        if not math.isfinite(amplitude) or amplitude <= 0:
            raise MeasureError(f"{path} line {number}: amplitude {fields[1]} is not a positive number")
        if rows and amplitude <= rows[-1]:
            raise MeasureError(f"{path} line {number}: amplitudes do not increase")
        rows.append(amplitude)
    if not rows:
        raise MeasureError(f"{path}: no amplitudes")
    return rows


def spectrum(signal, periods):
    lines = np.abs(np.fft.rfft(signal - np.mean(signal)))
    fundamental = lines[periods]
    if fundamental == 0:
        raise MeasureError("no 3 MHz component in the output")
    harmonics = [lines[order * periods] ** 2 for order in HARMONICS]
    return 2 * fundamental / len(signal), math.sqrt(sum(harmonics)) / fundamental


def run_outputs(path):
    """Fundamental amplitude and THD of out_i and of out_q in one run."""
    time, out_i, out_q = read_transient(path)
    periods = periods_in(time, 0.5)
    if periods < MINIMUM_PERIODS:
        raise MeasureError(
            f"{path}: the last half of the run holds {periods} periods of 3 MHz, expected {MINIMUM_PERIODS}"
        )
    _, (out_i, out_q) = whole_periods(time, [out_i, out_q], periods, str(path), HARMONIC_SAMPLES_PER_PERIOD)
    return [spectrum(out_i, periods), spectrum(out_q, periods)]


def run_distortion(path):
    return distortions([run_outputs(path)])[0]


def read_sweep(directory):
    amplitudes = read_amplitudes(directory / "amplitudes.txt")
    runs = [run_outputs(directory / f"lin_{index}.txt") for index in range(1, len(amplitudes) + 1)]
    return amplitudes, runs


def distortions(runs):
    return [max(thd for _, thd in outputs) for outputs in runs]


# the smaller output at each amplitude, so that both ends of a ratio take the same rule
def gains(amplitudes, runs):
    return [min(size for size, _ in outputs) / amplitude for amplitude, outputs in zip(amplitudes, runs)]


def position(amplitudes, wanted):
    for index, amplitude in enumerate(amplitudes):
        if math.isclose(amplitude, wanted, rel_tol=1e-6):
            return index
    raise MeasureError(f"the sweep has no run at {wanted:g} uA")


def measure(directory):
    amplitudes, runs = read_sweep(directory)
    thd = distortions(runs)

    over = [index for index, value in enumerate(thd) if value >= LIMIT]
    if over and over[0] == 0:
        raise MeasureError(
            f"THD is {100 * thd[0]:.3f}% already at the smallest amplitude {amplitudes[0]:g} uA"
        )
    if over:
        upper = over[0]
        lower = upper - 1
        if thd[lower] <= 0:
            raise MeasureError(f"lin_{lower + 1}.txt: THD is zero, no log-log interpolation")
        slope = math.log(amplitudes[upper] / amplitudes[lower]) / math.log(thd[upper] / thd[lower])
        point = amplitudes[lower] * math.exp(slope * math.log(LIMIT / thd[lower]))
    else:
        point = amplitudes[-1]
        print(
            f"measure.linearity: note: THD stays below 1% up to {point:g} uA, "
            "so in_1pct_ua is a lower bound",
            file=sys.stderr,
        )

    small = position(amplitudes, SMALL_AMPLITUDE_UA)
    marked = position(amplitudes, MARKED_AMPLITUDE_UA)
    gain = gains(amplitudes, runs)
    return [
        ("in_1pct_ua", point),
        ("thd_pct_at_5ua", 100 * thd[marked]),
        ("gain_change_db_5ua", 20 * math.log10(gain[marked] / gain[small])),
    ]


if __name__ == "__main__":
    sys.exit(main("linearity", measure))
