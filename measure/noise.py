import math
import sys

import numpy as np

from measure.spicedata import MeasureError, main, read_ac, read_noise, same_grid

BAND = (2.5e6, 3.5e6)


def integrated(frequency, density, gain, description):
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError(f"{description}: zero gain in the band")
    referred = (density / magnitude) ** 2
    inside = (frequency > BAND[0]) & (frequency < BAND[1])
    grid = np.concatenate(([BAND[0]], frequency[inside], [BAND[1]]))
    power = np.interp(grid, frequency, referred)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))) * 1e9


def measure(directory):
    frequency, gain_i, gain_q = read_ac(directory / "gain.txt")
    tolerance = 1e-9 * BAND[1]
    if frequency[0] > BAND[0] + tolerance or frequency[-1] < BAND[1] - tolerance:
        raise MeasureError(
            f"gain.txt: grid {frequency[0]:g} to {frequency[-1]:g} Hz does not span 2.5 to 3.5 MHz"
        )

    worst = {}
    for kind in ("ip", "all"):
        results = []
        for output, gain in (("i", gain_i), ("q", gain_q)):
            name = f"noise_{kind}_{output}.txt"
            noise_frequency, density = read_noise(directory / name)
            same_grid(frequency, noise_frequency, f"gain.txt and {name}")
            results.append(integrated(frequency, density, gain, name))
        worst[kind] = max(results)

    return [("irn_na", worst["ip"]), ("irn_with_bench_na", worst["all"])]


if __name__ == "__main__":
    sys.exit(main("noise", measure))
