import cmath
import math

import numpy as np
import pytest

from measure.amplifier import lag_deg
from measure.harmonics import distortion, drift
from measure.spicedata import MeasureError, read_table

TONE = 3e6
PERIOD = 1 / TONE


def tone(amplitude, second, third, periods=18.3, step=PERIOD / 200, delay=0.0, growth=0.0):
    time = np.arange(0, periods * PERIOD, step)
    phase = 2 * math.pi * TONE * (time - delay)
    signal = np.cos(phase) + second * np.cos(2 * phase + 0.7) + third * np.cos(3 * phase - 1.1)
    signal *= 1 + growth * time / time[-1]

    # a start-up transient that must stay out of the window
    signal += 0.3 * np.exp(-time / (0.3 * PERIOD)) * np.cos(2 * phase)
    return time, 1e-6 + amplitude * signal


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01)])
def test_known_harmonics(second, third):
    time, signal = tone(20e-6, second, third)
    fundamental, hd2, hd3 = distortion(time, signal, 12, "tone")
    assert abs(fundamental) == pytest.approx(20e-6, rel=1e-4)
    assert 100 * hd2 == pytest.approx(100 * second, abs=1e-3)
    assert 100 * hd3 == pytest.approx(100 * third, abs=1e-3)


def test_ratio_of_two_fundamentals_keeps_sign_and_lag():
    time, sensed = tone(5e-6, 0.0, 0.0)
    lag = math.radians(2.0)
    _, copy = tone(-6 * 5e-6, 0.0, 0.0, delay=lag / (2 * math.pi * TONE))
    sensed_line, _, _ = distortion(time, sensed, 12, "sensed")
    copy_line, _, _ = distortion(time, copy, 12, "copy")
    assert copy_line / sensed_line == pytest.approx(6 * cmath.exp(1j * (math.pi - lag)), rel=1e-5)


@pytest.mark.parametrize("gain, lag", [(-6, 1.5), (6, -0.4)])
def test_lag_of_a_copy_against_its_drive(gain, lag):
    time = np.arange(0, 18.3 * PERIOD, PERIOD / 256)
    drive = 0.1 * np.sin(2 * math.pi * TONE * time)
    copy = gain * 1e-6 * np.sin(2 * math.pi * TONE * time - math.radians(lag)) + 2e-7
    drive_line, _, _ = distortion(time, drive, 12, "drive")
    copy_line, _, _ = distortion(time, copy, 12, "copy")
    assert lag_deg(copy_line / drive_line, "copy") == pytest.approx(lag, abs=1e-3)


def test_uneven_time_step():
    generator = np.random.default_rng(11)
    time = np.concatenate(([0], np.cumsum(generator.uniform(0.3, 1.0, 6000) * PERIOD / 256)))
    time = time[time < 14.2 * PERIOD]
    phase = 2 * math.pi * TONE * time
    signal = np.cos(phase) + 0.003 * np.cos(2 * phase)
    _, hd2, hd3 = distortion(time, signal, 12, "uneven")
    assert hd2 == pytest.approx(0.003, rel=1e-2)
    assert hd3 < 2e-5


def test_steady_tone_has_no_drift():
    time, signal = tone(5e-6, 0.01, 0.005)
    assert drift(time, signal, 12, "tone") < 1e-6


@pytest.mark.parametrize("growth", [0.02, -0.02])
def test_envelope_drift(growth):
    # the envelope moves by growth over the whole run, and the halves are 6 periods apart
    time, signal = tone(5e-6, 0.0, 0.0, growth=growth)
    expected = abs(growth) * 6 * PERIOD / time[-1]
    assert drift(time, signal, 12, "tone") == pytest.approx(expected, rel=0.05)


def test_odd_window_fails():
    time, signal = tone(5e-6, 0.0, 0.0)
    with pytest.raises(MeasureError, match="two halves"):
        drift(time, signal, 11, "tone")


@pytest.mark.parametrize("options, message", [
    ({"periods": 10.5}, "shorter than 12 periods"),
    ({"step": PERIOD / 90}, "too coarse"),
])
def test_unusable_run_fails(options, message):
    time, signal = tone(5e-6, 0.01, 0.0, **options)
    with pytest.raises(MeasureError, match=message):
        distortion(time, signal, 12, "tone")


def test_no_tone_fails():
    time = np.arange(0, 13 * PERIOD, PERIOD / 200)
    with pytest.raises(MeasureError, match="no 3 MHz component"):
        distortion(time, np.full_like(time, 1e-6), 12, "flat")


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing file"),
    ("truncated", "columns, expected 3"),
    ("garbled", "not a number"),
    ("header", "header names"),
])
def test_damaged_transient_file_fails(spice, tmp_path, damage, message):
    time, sensed = tone(5e-6, 0.01, 0.0)
    path = tmp_path / "large.txt"
    spice.write(path, ["time", "i(vsense)", "i(vcopy_n2q)"], [time, sensed, -6 * sensed])
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "truncated":
            lines[-1] = lines[-1][:30]
        elif damage == "garbled":
            lines[900] = lines[900].replace("e-0", "e*0", 1)
        elif damage == "header":
            lines[0] = " time i(vcopy_n2q) i(vsense)"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_table(path, "time", 3, ["i(vsense)", "i(vcopy_n2q)"])
