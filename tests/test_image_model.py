import math

import numpy as np
import pytest

from model import image


def test_no_error_is_the_ideal_biquad():
    # the same 43.17 dB as the ideal biquad of tests/test_response.py: 1 MHz band, Q of 0.707
    assert image.rejection_db({}) == pytest.approx(43.17, abs=0.02)


def test_centre_at_3mhz():
    # midpoint of the -3 dB edges, as measure.response takes it
    frequencies = np.linspace(1e6, 5e6, 4001)
    response = np.array([abs(image.outputs(f, {}, +1)[0]) for f in frequencies])
    inside = frequencies[response >= response.max() / math.sqrt(2)]
    assert (inside[0] + inside[-1]) / 2 == pytest.approx(3e6, abs=5e3)


@pytest.mark.parametrize("name", ["in_i", "in_q"])
def test_input_gain_error_gives_half_of_it_as_image(name):
    # an input gain error e on one path puts e / 2 of the tone into the image
    assert image.sensitivity(name, 0.02) == pytest.approx(0.01, rel=0.05)
    assert image.sensitivity(name, image.lag(2)) == pytest.approx(math.radians(2) / 2, rel=0.05)


def test_worse_output_in_either_order():
    one = image.rejection_db({"ca1_i_6": 0.03, "ca1_q_6": -0.01})
    other = image.rejection_db({"ca1_i_6": -0.01, "ca1_q_6": 0.03})
    assert one == pytest.approx(other, abs=0.05)
    assert one < image.rejection_db({"ca1_i_6": 0.01, "ca1_q_6": -0.01})


def test_unknown_copy_fails():
    with pytest.raises(image.ModelError, match="no copy named ca3_i_6"):
        image.image({"ca3_i_6": 0.01})


def sigma_file(tmp_path, gains, lags):
    lines = ["samples = 20"]
    for name in image.SIGMA_NAMES:
        lines.append(f"{name}_gain_sigma_pct = {gains.get(name, 0)}")
        lines.append(f"{name}_lag_sigma_deg = {lags.get(name, 0)}")
    path = tmp_path / "sigmas.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rms_image_of_the_input_gain(tmp_path):
    # 1% on in_i and on in_q apart: sqrt(2) times 0.005
    total, parts = image.rms_image(*image.read_sigmas(sigma_file(tmp_path, {"in_i_n1i": 1}, {})))
    assert total == pytest.approx(math.sqrt(2) * 0.005, rel=0.05)
    assert parts["in_i"] == pytest.approx(parts["in_q"])


@pytest.mark.parametrize("damage, message", [
    ("missing", "No such file"),
    ("garbled", "no gain or lag sigma for ca1_i_n1q"),
    ("absent", "no gain or lag sigma for in_i_n1i"),
])
def test_damaged_sigmas_fail(tmp_path, damage, message):
    path = sigma_file(tmp_path, {}, {})
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("ca1_i_n1q_gain_sigma_pct = 0", "ca1_i_n1q_gain_sigma_pct = 0x1"))
    else:
        path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("in_i_n1i_lag")))
    with pytest.raises(image.ModelError, match=message):
        image.read_sigmas(path)
