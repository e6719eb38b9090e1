import math
import sys

import numpy as np

from measure.spicedata import TONE, MeasureError, main, read_transient, whole_periods

SETTLE = 6e-6
WINDOW_PERIODS = 30
PARTS = 3
GROWTH_LIMIT = 1.05

# ngspice writes 8 to 10 digits, so a line below this share of the output's largest value is rounding
RESOLUTION = 1e-7
RUNS = ("sep_tone.txt", "sep_image.txt")


def tone_amplitude(grid, signal):
    """Amplitude of the 3 MHz line, fitted with an offset and a linear drift."""
    centred = grid - np.mean(grid)
    phase = 2 * math.pi * TONE * grid
    basis = np.column_stack([np.ones_like(grid), centred, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    residual = signal - basis[:, :2] @ coefficients[:2]
    return math.hypot(coefficients[2], coefficients[3]), residual


def output_lines(path):
    """The 3 MHz amplitude on out_i and on out_q over the window after the settling time."""
    time, out_i, out_q = read_transient(path)
    window = WINDOW_PERIODS / TONE
    if time[-1] - window < time[0] + SETTLE - 1e-12:
        raise MeasureError(
            f"{path}: the run is {1e6 * (time[-1] - time[0]):.2f} us long, shorter than "
            f"{1e6 * SETTLE:g} us of settling and {WINDOW_PERIODS} periods of 3 MHz"
        )
    grid, outputs = whole_periods(time, [out_i, out_q], WINDOW_PERIODS, str(path))

    amplitudes = []
    for name, signal in zip(("out_i", "out_q"), outputs):
        amplitude, residual = tone_amplitude(grid, signal)
        if amplitude <= RESOLUTION * np.max(np.abs(signal)):
            raise MeasureError(f"{path}: no 3 MHz line on {name} above the rounding of the file")
        parts = [np.sqrt(np.mean(part ** 2)) for part in np.split(residual, PARTS)]
        if parts[-1] > GROWTH_LIMIT * parts[0]:
            raise MeasureError(
                f"{path}: {name} grows by {100 * (parts[-1] / parts[0] - 1):.1f}% over the window, "
                "the filter is unstable"
            )
        amplitudes.append(amplitude)
    return amplitudes


# on each output the tone over all that the image puts there at 3 mhz, the worse output counted
def measure(directory):
    tone, image = (output_lines(directory / run) for run in RUNS)
    ratios = [20 * math.log10(wanted / unwanted) for wanted, unwanted in zip(tone, image)]
    return [("suppression_db", min(ratios))]


if __name__ == "__main__":
    sys.exit(main("separation", measure))
