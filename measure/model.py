import math
import re

import numpy as np

from measure.amplifier import at_tone, ratio, read_ac
from measure.harmonics import resampled, spectrum
from measure.spicedata import TONE, MeasureError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def spice_number(text, description):
    """A SPICE value such as 40f, 1.2meg or 3.6e-16, with any unit letters after the scale."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"{description}: {text!r} is not a SPICE number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def one_pole(value, frequency, description):
    """Gain and pole frequency of a copy a/(1 + j f/fu) from its complex gain at one frequency."""
    if value.real == 0:
        raise MeasureError(f"{description}: no in-phase part, neither inverting nor non-inverting")
    sign = 1.0 if value.real > 0 else -1.0
    lag = -math.atan2((sign * value).imag, (sign * value).real)
    if lag <= 0:
        raise MeasureError(f"{description}: leads by {math.degrees(-lag):.3f} deg, which no pole gives")
    return sign * abs(value) / math.cos(lag), frequency / math.tan(lag)


def input_impedance(impedance, frequency, description):
    """Input resistance and inductance of a series R-L with this impedance at one frequency."""
    if impedance.real <= 0:
        raise MeasureError(f"{description}: input resistance {impedance.real:.4g} Ohm is not positive")
    if impedance.imag < 0:
        raise MeasureError(f"{description}: the input is capacitive ({impedance.imag:.4g} Ohm), not a series R-L")
    return impedance.real, impedance.imag / (2 * math.pi * frequency)


def output_admittance(current, voltage, frequency, description):
    """Output conductance and capacitance from the current that leaves a copy when its drain is driven."""
    if voltage == 0:
        raise MeasureError(f"{description}: no drive on the drain")
    admittance = -current / voltage
    if admittance.real < 0 or admittance.imag < 0:
        raise MeasureError(f"{description}: output admittance {admittance:.4g} S is not a conductance and a capacitance")
    return admittance.real, admittance.imag / (2 * math.pi * frequency)


def small_signal(path, x_vector, copies, description):
    """Input resistance and inductance, and each copy's gain and pole, from the drive run at 3 MHz."""
    currents = ["i(vsense)"] + [f"i(vcopy_{copy})" for copy in copies]
    frequency, small = read_ac(path, [x_vector, *currents])
    at = {vector: at_tone(frequency, values, str(path)) for vector, values in small.items()}
    sensed = at["i(vsense)"]
    fitted = {}
    impedance = ratio(at[x_vector], sensed, description)
    fitted["rin"], fitted["lin"] = input_impedance(impedance, TONE, f"{description} x node")
    for copy in copies:
        gain = ratio(at[f"i(vcopy_{copy})"], sensed, description)
        fitted[f"{copy}_gain"], fitted[f"{copy}_fu"] = one_pole(gain, TONE, f"{description} copy into {copy}")
    return fitted


def output_parameters(path, copy, description):
    """Output conductance and capacitance of one copy from the run that drives its drain with 1 V."""
    frequency, output = read_ac(path, [f"i(vcopy_{copy})"])
    current = at_tone(frequency, output[f"i(vcopy_{copy})"], str(path))
    return output_admittance(current, 1.0, TONE, f"{description} copy into {copy}")


def harmonic_lines(time, signal, periods, description):
    """The fundamental, second and third harmonic as complex amplitudes."""
    lines = spectrum(resampled(time, signal, periods, description))
    fundamental, second, third = (lines[order * periods] for order in (1, 2, 3))
    if abs(fundamental) == 0:
        raise MeasureError(f"{description}: no {TONE / 1e6:g} MHz component")
    return fundamental, second, third


def class_ab_terms(runs, gain, description):
    """The terms a2 and a3 of y = gain (u + a2 u^2 + a3 u^3), fitted to copy harmonics at several amplitudes.

    Each run is the sensed amplitude u and the copy's fundamental, second and third harmonic. The second
    harmonic is gain a2 u^2 / 2 and the third gain a3 u^3 / 4, each taken in phase with the fundamental,
    and both are fitted by least squares through the origin.
    """
    if len(runs) < 2:
        raise MeasureError(f"{description}: {len(runs)} amplitudes, a fit needs 2 or more")
    if gain == 0:
        raise MeasureError(f"{description}: zero gain")
    second, third, square, cube = [], [], [], []
    for sensed, fundamental, harmonic_2, harmonic_3 in runs:
        if sensed <= 0:
            raise MeasureError(f"{description}: sensed amplitude {sensed:g} is not positive")
        rotation = np.conj(fundamental) / abs(fundamental)
        second.append((harmonic_2 * rotation**2).real / gain)
        third.append((harmonic_3 * rotation**3).real / abs(gain))
        square.append(sensed**2 / 2)
        cube.append(sensed**3 / 4)
    square, cube = np.array(square), np.array(cube)
    a2 = float(np.dot(second, square) / np.dot(square, square))
    a3 = float(np.dot(third, cube) / np.dot(cube, cube))
    return a2, a3


def check_monotonic(a2, a3, bound, description):
    """The law u + a2 w^2 + a3 w^3, with w bounded at the fitted range, must rise everywhere."""
    slope = 2 * abs(a2) * bound + 3 * abs(a3) * bound**2
    if slope >= 1:
        raise MeasureError(f"{description}: the fitted terms reach a slope of {slope:.3g} of the linear one, so the law folds back")


def error_percent(model, reference, description):
    if reference <= 0 or model <= 0:
        raise MeasureError(f"{description}: centre frequencies must be positive ({model:g}, {reference:g})")
    return 100 * (model - reference) / reference
