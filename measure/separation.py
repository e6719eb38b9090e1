import math
import sys

import numpy as np

from measure.spicedata import TONE, MeasureError, main, periods_in, read_transient, whole_periods

QUARTERS = 4
GROWTH_LIMIT = 1.05


def measure(directory):
    path = directory / "sep.txt"
    time, out_i, out_q = read_transient(path)
    periods = periods_in(time, 0.5) // QUARTERS * QUARTERS
    if periods < QUARTERS:
        raise MeasureError(f"{path}: the last half of the run holds fewer than {QUARTERS} periods of 3 MHz")
    grid, (out_i, out_q) = whole_periods(time, [out_i, out_q], periods, str(path))
    output = (out_i - np.mean(out_i)) + 1j * (out_q - np.mean(out_q))

    quarters = [np.sqrt(np.mean(np.abs(part) ** 2)) for part in np.split(output, QUARTERS)]
    if quarters[-1] > GROWTH_LIMIT * quarters[0]:
        raise MeasureError(
            f"{path}: the output envelope grows by {100 * (quarters[-1] / quarters[0] - 1):.1f}% "
            "over the last half, the filter is unstable"
        )

    rotation = np.exp(1j * 2 * math.pi * TONE * grid)
    tone = abs(np.mean(output / rotation))
    image = abs(np.mean(output * rotation))
    if tone == 0 or image == 0:
        raise MeasureError(f"{path}: no tone or no image at the output, no ratio")
    return [("suppression_db", 20 * math.log10(tone / image))]


if __name__ == "__main__":
    sys.exit(main("separation", measure))
