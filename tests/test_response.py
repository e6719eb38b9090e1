import math

import numpy as np
import pytest

from measure.response import image_rejection, measure, read_pair
from measure.spicedata import MeasureError

GRID = np.linspace(1e6, 7e6, 601)
BANDWIDTH_HALF = 0.5e6
QUALITY = 0.707
GAIN = 800.0

# codes add capacitance, so the centre falls as the code rises
CENTRES = [3.60e6, 3.40e6, 3.20e6, 3.00e6, 2.85e6, 2.70e6, 2.55e6, 2.45e6]


def biquad(frequency, centre, half=BANDWIDTH_HALF):
    shifted = 2j * math.pi * (frequency - centre)
    natural = 2 * math.pi * half
    return natural**2 / (shifted**2 + shifted * natural / QUALITY + natural**2)


def chebyshev(frequency, centre, ripple):
    order_two = 2 * ((frequency - centre) / BANDWIDTH_HALF) ** 2 - 1
    return 1 / np.sqrt(1 + ripple * order_two**2)


def write_codes(spice, directory, centres, code, shape=None, image_i=1.0, image_q=1.0,
                half_i=BANDWIDTH_HALF, half_q=BANDWIDTH_HALF):
    for k, centre in enumerate(centres):
        if shape is None:
            wanted_i = GAIN * biquad(GRID, centre, half_i)
            wanted_q = -1j * GAIN * biquad(GRID, centre, half_q)
            image = GAIN * np.conj(biquad(-GRID, centre))
        else:
            wanted_i = GAIN * shape(GRID, centre)
            wanted_q = -1j * wanted_i
            image = wanted_i / 1000
        spice.ac(directory / f"resp_p{k}.txt", GRID, wanted_i, wanted_q)
        # the bench sweeps the image at the chosen code only
        if k == code:
            spice.ac(directory / f"resp_n{k}.txt", GRID, image_i * image, 1j * image_q * image)
    (directory / "code.txt").write_text(f"{code}\n")


def figures(directory):
    return dict(measure(directory))


def half_power_bandwidth(half):
    term = 1 / QUALITY**2 - 2
    ratio = (-term + math.sqrt(term**2 + 4)) / 2
    return 2 * half * math.sqrt(ratio)


def test_ideal_biquad(spice, tmp_path):
    write_codes(spice, tmp_path, CENTRES, 3)
    result = figures(tmp_path)
    assert list(result) == [
        "fc_mhz", "irr_db", "atten5_db", "atten6_db",
        "trim_step_pct", "trim_cover_pct", "bandwidth_mhz", "gain_db",
    ]
    assert result["fc_mhz"] == pytest.approx(3.0, abs=1e-4)
    assert result["irr_db"] == pytest.approx(43.17, abs=0.02)
    assert result["atten5_db"] == pytest.approx(24.10, abs=0.02)
    assert result["atten6_db"] == pytest.approx(31.13, abs=0.02)
    assert result["trim_step_pct"] == pytest.approx(100 * (3.2 / 3.0 - 1), abs=0.01)
    assert result["trim_cover_pct"] == pytest.approx(100 * 0.55 / 3, abs=0.01)
    assert result["bandwidth_mhz"] == pytest.approx(half_power_bandwidth(0.5), abs=1e-3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(GAIN / 2000), abs=1e-3)


@pytest.mark.parametrize("image_i, image_q", [(2.0, 1.0), (1.0, 2.0)])
def test_image_rejection_takes_the_worse_output(spice, tmp_path, image_i, image_q):
    write_codes(spice, tmp_path, CENTRES, 3, image_i=image_i, image_q=image_q)
    assert figures(tmp_path)["irr_db"] == pytest.approx(43.17 - 20 * math.log10(2), abs=0.02)



@pytest.mark.parametrize("image_i, image_q", [(2.0, 1.0), (1.0, 2.0)])
def test_rejection_against_frequency(spice, tmp_path, image_i, image_q):
    write_codes(spice, tmp_path, CENTRES, 3, image_i=image_i, image_q=image_q)
    frequency, wanted, image = read_pair(tmp_path, 3)
    rejection = image_rejection(wanted, image, "code 3")
    expected = 20 * np.log10(np.abs(biquad(GRID, 3e6)) / np.abs(biquad(-GRID, 3e6)) / 2)
    assert frequency == pytest.approx(GRID)
    assert rejection == pytest.approx(expected, abs=1e-3)
    assert rejection[np.argmin(np.abs(GRID - 3e6))] == pytest.approx(figures(tmp_path)["irr_db"], abs=1e-6)


def test_rejection_of_a_zero_response_fails():
    with pytest.raises(MeasureError, match="code 3: zero response"):
        image_rejection([np.ones(3), np.array([1.0, 0.0, 1.0])], [np.ones(3), np.ones(3)], "code 3")


@pytest.mark.parametrize("damage, message", [("missing", "resp_n3.txt: missing file"), ("text", "not a number")])
def test_damaged_pair_fails(spice, tmp_path, damage, message):
    write_codes(spice, tmp_path, CENTRES, 3)
    path = tmp_path / "resp_n3.txt"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("e+", "x+", 1))
    with pytest.raises(MeasureError, match=message):
        read_pair(tmp_path, 3)

@pytest.mark.parametrize("half_i, half_q", [(0.6e6, 0.5e6), (0.5e6, 0.6e6)])
def test_attenuation_takes_the_worse_output(spice, tmp_path, half_i, half_q):
    write_codes(spice, tmp_path, CENTRES, 3, half_i=half_i, half_q=half_q)
    result = figures(tmp_path)
    wider = np.abs(biquad(np.array([3e6, 5e6, 6e6]), 3e6, 0.6e6))
    assert result["atten5_db"] == pytest.approx(20 * math.log10(wider[0] / wider[1]), abs=0.02)
    assert result["atten6_db"] == pytest.approx(20 * math.log10(wider[0] / wider[2]), abs=0.02)
    assert result["bandwidth_mhz"] == pytest.approx(half_power_bandwidth(half_i / 1e6), abs=1e-3)


@pytest.mark.parametrize("centres, code, expected", [
    ([3.6e6, 3.4e6, 3.2e6, 3.05e6, 2.96e6, 2.8e6, 2.6e6, 2.5e6], 4, 2.96),
    ([3.6e6, 3.4e6, 3.2e6, 3.03e6, 2.94e6, 2.8e6, 2.6e6, 2.5e6], 3, 3.03),
])
def test_code_nearest_on_either_side(spice, tmp_path, centres, code, expected):
    write_codes(spice, tmp_path, centres, code)
    assert figures(tmp_path)["fc_mhz"] == pytest.approx(expected, abs=1e-4)


def test_double_hump_uses_outer_half_power_points(spice, tmp_path):
    # the dip at the centre is deeper than 3 dB, so only the outer crossings give the true band
    ripple = 1.5
    write_codes(spice, tmp_path, CENTRES, 3, shape=lambda frequency, centre: chebyshev(frequency, centre, ripple))
    result = figures(tmp_path)
    edge = math.sqrt((1 + math.sqrt(1 / ripple)) / 2)
    assert result["fc_mhz"] == pytest.approx(3.0, abs=1e-3)
    assert result["bandwidth_mhz"] == pytest.approx(2 * 0.5 * edge, abs=2e-3)


def test_trim_figures_with_3mhz_outside_the_span(spice, tmp_path):
    centres = [3.9e6, 3.8e6, 3.7e6, 3.6e6, 3.5e6, 3.4e6, 3.3e6, 3.2e6]
    write_codes(spice, tmp_path, centres, 7)
    result = figures(tmp_path)
    assert result["trim_cover_pct"] == pytest.approx(-100 * 0.2 / 3, abs=0.01)
    assert result["trim_step_pct"] == pytest.approx(100 * (3.3 / 3.2 - 1), abs=0.01)


def test_code_mismatch_fails(spice, tmp_path):
    write_codes(spice, tmp_path, CENTRES, 4)
    with pytest.raises(MeasureError, match="code.txt holds 4"):
        measure(tmp_path)


def test_code_written_as_a_real_number(spice, tmp_path):
    write_codes(spice, tmp_path, CENTRES, 3)
    (tmp_path / "code.txt").write_text("3.000000e+00\n")
    assert figures(tmp_path)["fc_mhz"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("text", ["", "three\n", "3 4\n", "9\n", "2.5\n"])
def test_garbled_code_fails(spice, tmp_path, text):
    write_codes(spice, tmp_path, CENTRES, 3)
    (tmp_path / "code.txt").write_text(text)
    with pytest.raises(MeasureError, match="code.txt"):
        measure(tmp_path)


def test_crossing_outside_the_grid_fails(spice, tmp_path):
    centres = list(CENTRES)
    centres[0] = 6.8e6
    write_codes(spice, tmp_path, centres, 3)
    with pytest.raises(MeasureError, match="resp_p0.txt v\\(out_i\\): the upper -3 dB crossing"):
        measure(tmp_path)


def test_different_grids_fail(spice, tmp_path):
    write_codes(spice, tmp_path, CENTRES, 3)
    shifted = GRID + 1e3
    spice.ac(tmp_path / "resp_n3.txt", shifted, biquad(shifted, 3e6), biquad(shifted, 3e6))
    with pytest.raises(MeasureError, match="grids differ"):
        measure(tmp_path)


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing file"),
    ("empty", "empty file"),
    ("text", "not a number"),
    ("nan", "NaN"),
    ("columns", "columns, expected 5"),
    ("swapped", "header names"),
])
def test_damaged_input_fails(spice, tmp_path, damage, message):
    write_codes(spice, tmp_path, CENTRES, 3)
    path = tmp_path / "resp_n3.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "text":
        lines[40] = lines[40].replace("e+", "x+", 1)
    elif damage == "nan":
        fields = lines[40].split()
        fields[2] = "nan"
        lines[40] = " ".join(fields)
    elif damage == "columns":
        lines[40] = " ".join(lines[40].split()[:4])
    elif damage == "swapped":
        lines[0] = lines[0].replace("v(out_i)", "v(tmp)").replace("v(out_q)", "v(out_i)").replace("v(tmp)", "v(out_q)")
    if damage in ("text", "nan", "columns", "swapped"):
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_command_line(spice, tmp_path, module, parse):
    write_codes(spice, tmp_path, CENTRES, 3)
    result = module("response", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["irr_db"] == pytest.approx(43.17, abs=0.02)

    (tmp_path / "resp_p2.txt").unlink()
    result = module("response", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and "resp_p2.txt: missing file" in result.stderr
