import cmath
import math

import numpy as np
import pytest

from measure.separation import measure
from measure.spicedata import MeasureError

TONE = 3e6
PERIOD = 1 / TONE


def write_sep(spice, directory, tone, image, periods=24.3, growth=0.0, swap=False, step=PERIOD / 200):
    time = np.arange(0, periods * PERIOD, step)
    rotation = np.exp(2j * math.pi * TONE * time)
    output = tone * rotation * cmath.exp(0.7j) + image * np.conj(rotation) * cmath.exp(-1.9j)

    # an image burst at start-up that the last half must not see
    output += 20 * image * np.conj(rotation) * np.exp(-time / (0.5 * PERIOD))
    output *= np.exp(growth * time / (periods * PERIOD))
    out_i, out_q = 0.9 + output.real, 0.85 + output.imag
    if swap:
        out_i, out_q = out_q, out_i
    spice.transient(directory / "sep.txt", time, out_i, out_q)


def suppression(directory):
    result = dict(measure(directory))
    assert list(result) == ["suppression_db"]
    return result["suppression_db"]


def test_known_suppression(spice, tmp_path):
    write_sep(spice, tmp_path, 0.1, 0.001)
    assert suppression(tmp_path) == pytest.approx(40.0, abs=0.01)


def test_swapped_outputs_give_the_negative_figure(spice, tmp_path):
    write_sep(spice, tmp_path, 0.1, 0.001, swap=True)
    assert suppression(tmp_path) == pytest.approx(-40.0, abs=0.01)


def test_image_larger_than_tone(spice, tmp_path):
    write_sep(spice, tmp_path, 0.01, 0.02)
    assert suppression(tmp_path) == pytest.approx(-20 * math.log10(2), abs=0.01)


def test_passive_network_from_ngspice(cases):
    # tones of 1 and 0.9 uA on unequal RC loads, worked out from the phasors
    omega = 2 * math.pi * TONE
    load_i = 1 / (1 / 1e3 + 1j * omega * 1e-12)
    load_q = 1 / (1 / 2e3 + 1j * omega * 1e-12)
    phasor_i = 1e-6 * load_i
    phasor_q = -1j * 0.9e-6 * load_q
    expected = 20 * math.log10(abs(phasor_i + 1j * phasor_q) / abs(phasor_i - 1j * phasor_q))
    assert suppression(cases / "passive") == pytest.approx(expected, abs=0.02)


def test_step_of_a_fortieth_period_is_accepted(spice, tmp_path):
    write_sep(spice, tmp_path, 0.1, 0.001, step=PERIOD / 40)
    assert suppression(tmp_path) == pytest.approx(40.0, abs=0.05)


def test_slow_decay_is_accepted(spice, tmp_path):
    write_sep(spice, tmp_path, 0.1, 0.001, growth=-0.2)
    assert suppression(tmp_path) == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("growth", [0.4, 2.0])
def test_growing_envelope_fails(spice, tmp_path, growth):
    write_sep(spice, tmp_path, 0.1, 0.001, growth=growth)
    with pytest.raises(MeasureError, match="unstable"):
        measure(tmp_path)


@pytest.mark.parametrize("options, message", [
    ({"periods": 7.5}, "fewer than 4 periods"),
    ({"step": PERIOD / 18}, "too coarse"),
])
def test_unusable_run_fails(spice, tmp_path, options, message):
    write_sep(spice, tmp_path, 0.1, 0.001, **options)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing file"),
    ("empty", "empty file"),
    ("text", "not a number"),
    ("nan", "NaN"),
    ("columns", "columns, expected 3"),
    ("backwards", "not strictly increasing"),
])
def test_damaged_input_fails(spice, tmp_path, damage, message):
    write_sep(spice, tmp_path, 0.1, 0.001)
    path = tmp_path / "sep.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "empty":
            lines = []
        elif damage == "text":
            lines[900] = " 1.0e-6 timestep short"
        elif damage == "nan":
            lines[900] = " ".join(lines[900].split()[:2] + ["nan"])
        elif damage == "columns":
            lines[900] += " 0.9"
        elif damage == "backwards":
            lines[900], lines[901] = lines[901], lines[900]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_command_line(spice, cases, tmp_path, module, parse):
    result = module("separation", cases / "passive")
    assert result.returncode == 0, result.stderr
    assert list(parse(result.stdout)) == ["suppression_db"]

    write_sep(spice, tmp_path, 0.1, 0.001, growth=2.0)
    result = module("separation", tmp_path)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "unstable" in result.stderr
