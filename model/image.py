"""Image of the complex biquad from its copies' gain and phase errors: a linear model by hand.

Each current amplifier holds its X node at ref and senses u = V/R from its node through R.
A copy puts g u into its node, with g = gain (1 + error). The four node equations are

    Y1 V1i + V1i/R = 5 in_i - d u1i - 6 u1q - u2i
    Y1 V1q + V1q/R = 5 in_q - d u1q + 6 u1i - u2q
    Y2 V2i + V2i/R = u1i + u2i - 6 u2q
    Y2 V2q + V2q/R = u1q + u2q + 6 u2i

with Y = sC, and the output is half of u2. The leads and the copies' common lag cancel at 3 MHz,
so neither is in the model; each copy's own error is.
A +f input has in_q = -j in_i, a -f input in_q = +j in_i. The image rejection of one output
is its response to +f over its response to -f at 3 MHz.

    python3 model/image.py [SIGMAS]

prints the image that a 1% gain error and a 1 degree lag of each copy give alone, and with
SIGMAS (a ca_sigma.py output) the rms image of independent errors of those sizes.
"""

import argparse
import cmath
import math
import re
import sys

import numpy as np

TONE = 3e6
R = 24.83e3
# the capacitor that puts the centre at 3 MHz: 6 u over C V = j w V at w = 6 / (R C)
C = 6 / (2 * math.pi * TONE * R)
INPUT_GAIN = 5
DAMPING = 0.414
OUTPUT_GAIN = 0.5

# copy: (amplifier it senses, node it drives, gain with its sign)
COPIES = {
    "in_i": ("in_i", "n1i", INPUT_GAIN),
    "in_q": ("in_q", "n1q", INPUT_GAIN),
    "ca1_i_d": ("n1i", "n1i", -DAMPING),
    "ca1_q_d": ("n1q", "n1q", -DAMPING),
    "ca1_i_6": ("n1i", "n1q", 6),
    "ca1_q_6": ("n1q", "n1i", -6),
    "ca1_i_1": ("n1i", "n2i", 1),
    "ca1_q_1": ("n1q", "n2q", 1),
    "ca2_i_m": ("n2i", "n1i", -1),
    "ca2_q_m": ("n2q", "n1q", -1),
    "ca2_i_1": ("n2i", "n2i", 1),
    "ca2_q_1": ("n2q", "n2q", 1),
    "ca2_i_6": ("n2i", "n2q", 6),
    "ca2_q_6": ("n2q", "n2i", -6),
}
NODES = ["n1i", "n1q", "n2i", "n2q"]

# the copy names of benches/ca_sigma.py: amplifier and the node that its copy drives
SIGMA_NAMES = {
    "in_i_n1i": ["in_i", "in_q"],
    "ca1_i_n1i": ["ca1_i_d"], "ca1_q_n1q": ["ca1_q_d"],
    "ca1_i_n1q": ["ca1_i_6"], "ca1_q_n1i": ["ca1_q_6"],
    "ca1_i_n2i": ["ca1_i_1"], "ca1_q_n2q": ["ca1_q_1"],
    "ca2_i_n1i": ["ca2_i_m"], "ca2_q_n1q": ["ca2_q_m"],
    "ca2_i_n2i": ["ca2_i_1"], "ca2_q_n2q": ["ca2_q_1"],
    "ca2_i_n2q": ["ca2_i_6"], "ca2_q_n2i": ["ca2_q_6"],
}


class ModelError(Exception):
    pass


def outputs(frequency, errors, sense):
    """out_i and out_q for a unit input of sense +1 (+f) or -1 (-f); errors are complex, per copy."""
    unknown = set(errors) - set(COPIES)
    if unknown:
        raise ModelError(f"no copy named {', '.join(sorted(unknown))}")
    s = 2j * math.pi * frequency
    matrix = np.zeros((4, 4), complex)
    drive = np.zeros(4, complex)
    for index in range(len(NODES)):
        matrix[index, index] += s * C + 1 / R
    inputs = {"in_i": 1.0, "in_q": -1j * sense}
    for name, (source, node, gain) in COPIES.items():
        g = gain * (1 + errors.get(name, 0))
        row = NODES.index(node)
        if source in inputs:
            drive[row] += g * inputs[source]
        else:
            matrix[row, NODES.index(source)] -= g / R
    voltages = np.linalg.solve(matrix, drive)
    return OUTPUT_GAIN * voltages[2] / R, OUTPUT_GAIN * voltages[3] / R


def image(errors, frequency=TONE):
    """Response to -f over response to +f, complex, on out_i and out_q."""
    wanted = outputs(frequency, errors, +1)
    unwanted = outputs(frequency, errors, -1)
    return np.array([unwanted[k] / wanted[k] for k in range(2)])


def rejection_db(errors, frequency=TONE):
    """Image rejection of the worse output, in dB."""
    return float(-20 * np.log10(np.max(np.abs(image(errors, frequency)))))


def lag(degrees):
    """The error that a lag of this many degrees makes of a copy's gain."""
    return cmath.exp(-1j * math.radians(degrees)) - 1


def sensitivity(name, error):
    """Change of the image on the worse output for one copy's error alone."""
    return float(np.max(np.abs(image({name: error}) - image({}))))


def read_sigmas(path):
    """Gain sigma in % and lag sigma in degrees per copy of the ca_sigma.py output."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    gains, lags = {}, {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+?)_(gain_sigma_pct|lag_sigma_deg) = ([-+0-9.eE]+)", line.strip())
        if match:
            target = gains if match.group(2) == "gain_sigma_pct" else lags
            target[match.group(1)] = float(match.group(3))
    missing = [name for name in SIGMA_NAMES if name not in gains or name not in lags]
    if missing:
        raise ModelError(f"{path}: no gain or lag sigma for {', '.join(missing)}")
    return gains, lags


def rms_image(gains, lags):
    """Rms image of independent errors: each copy's gain and lag sigma, I and Q drawn apart."""
    parts = {}
    for sigma_name, copies in SIGMA_NAMES.items():
        for copy in copies:
            gain = sensitivity(copy, gains[sigma_name] / 100)
            phase = sensitivity(copy, lag(lags[sigma_name]))
            parts[copy] = gain**2 + phase**2
    return math.sqrt(sum(parts.values())), parts


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 model/image.py")
    parser.add_argument("sigmas", nargs="?")
    options = parser.parse_args(arguments)
    try:
        print(f"image rejection with no error: {rejection_db({}):.2f} dB")
        for name in COPIES:
            print(f"{name}: 1% alone {-20 * math.log10(sensitivity(name, 0.01)):.1f} dB, "
                  f"1 deg alone {-20 * math.log10(sensitivity(name, lag(1))):.1f} dB")
        if options.sigmas:
            total, parts = rms_image(*read_sigmas(options.sigmas))
            for name, power in sorted(parts.items(), key=lambda item: -item[1]):
                print(f"{name}: {100 * power / total**2:.1f}% of the image power")
            print(f"rms image {-20 * math.log10(total):.2f} dB below the tone")
    except ModelError as error:
        print(f"image: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
