import numpy as np

from measure.spicedata import HARMONIC_SAMPLES_PER_PERIOD, MeasureError, whole_periods


def resampled(time, signal, periods, description):
    _, (signal,) = whole_periods(time, [signal], periods, description, HARMONIC_SAMPLES_PER_PERIOD)
    return signal


def spectrum(samples):
    return 2 * np.fft.rfft(samples) / len(samples)


def distortion(time, signal, periods, description):
    """The fundamental as a complex amplitude, and the second and third harmonic as fractions of it."""
    lines = spectrum(resampled(time, signal, periods, description))
    fundamental, second, third = (lines[order * periods] for order in (1, 2, 3))
    if abs(fundamental) == 0:
        raise MeasureError(f"{description}: no 3 MHz component")
    return fundamental, abs(second) / abs(fundamental), abs(third) / abs(fundamental)


def drift(time, signal, periods, description):
    """Change of the fundamental from the first to the second half of the window, against the second."""
    if periods < 2 or periods % 2:
        raise MeasureError(f"{description}: {periods} periods do not split into two halves")
    first, second = (spectrum(half)[periods // 2] for half in np.split(resampled(time, signal, periods, description), 2))
    if abs(second) == 0:
        raise MeasureError(f"{description}: no 3 MHz component")
    return abs(first - second) / abs(second)
