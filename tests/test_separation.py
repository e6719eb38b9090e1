import cmath
import math

import numpy as np
import pytest

from measure.separation import measure
from measure.spicedata import MeasureError

TONE = 3e6
PERIOD = 1 / TONE
LENGTH = 16e-6


def phasors(positive, negative):
    """out_i and out_q phasors at 3 MHz of the complex output positive e^jwt + negative e^-jwt."""
    mirrored = np.conj(negative)
    return positive + mirrored, -1j * (positive - mirrored)


def write_run(spice, path, positive, negative, length=LENGTH, step=PERIOD / 200, growth=0.0, burst=0.0):
    time = np.arange(0, length + step / 2, step)
    rotation = np.exp(2j * math.pi * TONE * time)
    output = positive * rotation + negative * np.conj(rotation)

    # a start-up ring near the pole that the settling time must hide
    output += burst * np.exp(2j * math.pi * 3.2e6 * time - time / 0.3e-6)
    output *= np.exp(growth * time / length)
    out_i = 0.9 + 2e3 * time + output.real
    out_q = 0.85 - 1e3 * time + output.imag
    spice.transient(path, time, out_i, out_q)


def write_runs(spice, directory, tone=(0.1, 0), image=(0, 0.001), **options):
    write_run(spice, directory / "sep_tone.txt", *tone, **options)
    write_run(spice, directory / "sep_image.txt", *image, **options)


def expected(tone, image):
    ratios = [abs(wanted) / abs(unwanted) for wanted, unwanted in zip(phasors(*tone), phasors(*image))]
    return 20 * math.log10(min(ratios))


def suppression(directory):
    result = dict(measure(directory))
    assert list(result) == ["suppression_db"]
    return result["suppression_db"]


def test_known_suppression(spice, tmp_path):
    write_runs(spice, tmp_path, burst=2.0)
    assert suppression(tmp_path) == pytest.approx(40.0, abs=0.01)


def test_swapped_runs_give_the_negative_figure(spice, tmp_path):
    write_runs(spice, tmp_path, tone=(0, 0.001), image=(0.1, 0))
    assert suppression(tmp_path) == pytest.approx(-40.0, abs=0.01)


def test_image_turned_into_the_tone_lowers_the_figure(spice, tmp_path):
    # a tenth of the image lands on +3 mhz and adds to its direct part on out_i
    image = (1e-4 * cmath.exp(0.4j), 1e-3 * cmath.exp(-0.4j))
    write_runs(spice, tmp_path, image=image)
    figure = suppression(tmp_path)
    assert figure == pytest.approx(expected((0.1, 0), image), abs=0.01)
    assert figure == pytest.approx(40 - 20 * math.log10(1.1), abs=0.01)


def test_tone_mirror_is_not_counted_as_image(spice, tmp_path):
    # the tone's own -3 mhz part takes a tenth from out_q
    tone = (0.1, 0.01)
    write_runs(spice, tmp_path, tone=tone)
    assert suppression(tmp_path) == pytest.approx(expected(tone, (0, 0.001)), abs=0.01)
    assert suppression(tmp_path) == pytest.approx(40 + 20 * math.log10(0.9), abs=0.01)


@pytest.mark.parametrize("phase", [0, 1.0, 2.5, -2.0])
def test_figure_does_not_change_with_the_phase_between_tone_and_image(spice, tmp_path, phase):
    # a later start of the image source turns its direct part one way and its turned part the other
    direct, turned = 1e-3 * cmath.exp(-0.7j), 3e-4 * cmath.exp(0.2j)
    image = (turned * cmath.exp(1j * phase), direct * cmath.exp(-1j * phase))
    write_runs(spice, tmp_path, tone=(0.1 * cmath.exp(0.3j), 0), image=image)
    assert suppression(tmp_path) == pytest.approx(expected((0.1, 0), (turned, direct)), abs=0.01)


@pytest.mark.parametrize("image_i, image_q", [(0.003, 0.001j), (0.001, 0.003j)])
def test_worse_output_is_counted(spice, tmp_path, image_i, image_q):
    positive = (image_i + 1j * image_q) / 2
    negative = np.conj((image_i - 1j * image_q) / 2)
    assert phasors(positive, negative) == pytest.approx((image_i, image_q))
    write_runs(spice, tmp_path, image=(positive, negative))
    assert suppression(tmp_path) == pytest.approx(20 * math.log10(0.1 / 0.003), abs=0.01)


def test_step_of_a_fortieth_period_is_accepted(spice, tmp_path):
    write_runs(spice, tmp_path, step=PERIOD / 40)
    assert suppression(tmp_path) == pytest.approx(40.0, abs=0.05)


def test_slow_decay_is_accepted(spice, tmp_path):
    write_runs(spice, tmp_path, growth=-0.2)
    assert suppression(tmp_path) == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("run", ["sep_tone.txt", "sep_image.txt"])
def test_growing_output_fails(spice, tmp_path, run):
    write_runs(spice, tmp_path)
    write_run(spice, tmp_path / run, 0.1, 0.001, growth=0.4)
    with pytest.raises(MeasureError, match=f"{run}: out_i grows .* unstable"):
        measure(tmp_path)


def test_missing_image_line_fails(spice, tmp_path):
    write_runs(spice, tmp_path, image=(0, 0))
    with pytest.raises(MeasureError, match="sep_image.txt: no 3 MHz line on out_i"):
        measure(tmp_path)


@pytest.mark.parametrize("options, message", [
    ({"length": 15.5e-6}, "shorter than 6 us of settling"),
    ({"step": PERIOD / 18}, "too coarse"),
])
def test_unusable_run_fails(spice, tmp_path, options, message):
    write_runs(spice, tmp_path, **options)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


@pytest.mark.parametrize("run", ["sep_tone.txt", "sep_image.txt"])
@pytest.mark.parametrize("damage, message", [
    ("missing", "missing file"),
    ("empty", "empty file"),
    ("text", "not a number"),
    ("nan", "NaN"),
    ("columns", "columns, expected 3"),
    ("backwards", "not strictly increasing"),
])
def test_damaged_input_fails(spice, tmp_path, run, damage, message):
    write_runs(spice, tmp_path)
    path = tmp_path / run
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
    with pytest.raises(MeasureError, match=f"{run}.*{message}"):
        measure(tmp_path)


def test_uncoupled_network_from_ngspice(cases):
    # each output sees only its own source, so the tone and the image are equal there
    assert suppression(cases / "passive") == pytest.approx(0.0, abs=0.01)


def test_coupled_network_from_ngspice(cases):
    # worked out from the phasors of the deck's two node equations
    omega = 2 * math.pi * TONE
    admittance = 1 / 50e3 + 1j * omega * 10e-12
    network = np.array([[admittance, 200e-6], [-178e-6, admittance]])
    tone = np.linalg.solve(network, [1e-6, -0.9e-6j])
    image = np.linalg.solve(network, [1e-6, 0.9e-6j])
    figure = 20 * math.log10(min(np.abs(tone) / np.abs(image)))
    assert figure == pytest.approx(24.600, abs=0.001)
    assert suppression(cases / "coupled") == pytest.approx(figure, abs=0.02)


def test_command_line(spice, cases, tmp_path, module, parse):
    result = module("separation", cases / "coupled")
    assert result.returncode == 0, result.stderr
    assert list(parse(result.stdout)) == ["suppression_db"]

    write_runs(spice, tmp_path, growth=2.0)
    result = module("separation", tmp_path)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "unstable" in result.stderr
