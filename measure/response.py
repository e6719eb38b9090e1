import math
import sys

import numpy as np

from measure.spicedata import TONE, MeasureError, main, read_ac, same_grid, value_at

CODES = range(8)
LOAD = 2000.0
HALF_POWER_DB = 10 * math.log10(2)


def decibels(magnitude):
    return 20 * np.log10(np.maximum(magnitude, 1e-300))


def crossing(frequency, level, threshold, below, above):
    return frequency[below] + (threshold - level[below]) / (level[above] - level[below]) * (
        frequency[above] - frequency[below]
    )


def band_edges(frequency, response, description):
    magnitude = np.abs(response)
    peak = float(np.max(magnitude))
    if peak <= 0:
        raise MeasureError(f"{description}: no response at any frequency")

    # the outer crossings, so a dip inside the passband cannot split the band
    level = decibels(magnitude)
    threshold = decibels(peak) - HALF_POWER_DB
    inside = np.flatnonzero(magnitude >= peak / math.sqrt(2))
    first, last = inside[0], inside[-1]
    if first == 0:
        raise MeasureError(f"{description}: the lower -3 dB crossing lies below {frequency[0]:g} Hz")
    if last == len(frequency) - 1:
        raise MeasureError(f"{description}: the upper -3 dB crossing lies above {frequency[-1]:g} Hz")
    low = crossing(frequency, level, threshold, first - 1, first)
    high = crossing(frequency, level, threshold, last + 1, last)
    return low, high


def read_code(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    fields = path.read_text().split()
    if len(fields) != 1:
        raise MeasureError(f"{path}: expected one integer, found {len(fields)} fields")
    try:
        value = float(fields[0])
    except ValueError as error:
        raise MeasureError(f"{path}: not a number ({fields[0]!r})") from error
    if not value.is_integer() or int(value) not in CODES:
        raise MeasureError(f"{path}: {fields[0]} is not a trim code 0 to 7")
    return int(value)


def ratio_db(numerator, denominator, description):
    if denominator <= 0 or numerator <= 0:
        raise MeasureError(f"{description}: zero response, no ratio")
    return 20 * math.log10(numerator / denominator)


# the image sweep is run at the chosen code only
def read_pair(directory, code):
    frequency, out_i, out_q = read_ac(directory / f"resp_p{code}.txt")
    image_frequency, image_i, image_q = read_ac(directory / f"resp_n{code}.txt")
    same_grid(frequency, image_frequency, f"resp_p{code}.txt and resp_n{code}.txt")
    return frequency, (out_i, out_q), (image_i, image_q)


# the worse of out_i and out_q at each point
def image_rejection(wanted, image, description):
    wanted = np.abs(np.asarray(wanted))
    image = np.abs(np.asarray(image))
    if np.any(wanted <= 0) or np.any(image <= 0):
        raise MeasureError(f"{description}: zero response, no ratio")
    return np.min(20 * np.log10(wanted / image), axis=0)


def measure(directory):
    edges = {}
    for code in CODES:
        frequency, out_i, _ = read_ac(directory / f"resp_p{code}.txt")
        edges[code] = band_edges(frequency, out_i, f"resp_p{code}.txt v(out_i)")

    centre = {code: (low + high) / 2 for code, (low, high) in edges.items()}
    chosen = min(CODES, key=lambda code: abs(centre[code] - TONE))
    recorded = read_code(directory / "code.txt")
    if recorded != chosen:
        raise MeasureError(
            f"code.txt holds {recorded} but the code with fc nearest 3 MHz is {chosen} "
            f"({centre[chosen] / 1e6:.4f} MHz against {centre[recorded] / 1e6:.4f} MHz)"
        )

    frequency, (wanted_i, wanted_q), (image_i, image_q) = read_pair(directory, chosen)

    def magnitude(response, at, name):
        return value_at(frequency, np.abs(response), at, f"resp_{name}{chosen}.txt")

    rejection = image_rejection(
        [magnitude(wanted_i, TONE, "p"), magnitude(wanted_q, TONE, "p")],
        [magnitude(image_i, TONE, "n"), magnitude(image_q, TONE, "n")],
        f"code {chosen} image",
    )
    attenuation = {5e6: [], 6e6: []}
    for name, response in (("I", wanted_i), ("Q", wanted_q)):
        centre_gain = magnitude(response, TONE, "p")
        for at in attenuation:
            far = magnitude(response, at, "p")
            attenuation[at].append(ratio_db(centre_gain, far, f"code {chosen} {name} at {at / 1e6:g} MHz"))

    ordered = [centre[code] for code in CODES]
    steps = [100 * (max(a, b) / min(a, b) - 1) for a, b in zip(ordered, ordered[1:])]
    cover = 100 * min(max(ordered) - TONE, TONE - min(ordered)) / TONE
    low, high = edges[chosen]
    gain = ratio_db(magnitude(wanted_i, TONE, "p"), LOAD, f"code {chosen} gain")

    return [
        ("fc_mhz", centre[chosen] / 1e6),
        ("irr_db", float(rejection)),
        ("atten5_db", min(attenuation[5e6])),
        ("atten6_db", min(attenuation[6e6])),
        ("trim_step_pct", max(steps)),
        ("trim_cover_pct", cover),
        ("bandwidth_mhz", (high - low) / 1e6),
        ("gain_db", gain),
    ]


if __name__ == "__main__":
    sys.exit(main("response", measure))
