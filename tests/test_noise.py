import math

import numpy as np
import pytest

from measure.noise import measure
from measure.spicedata import MeasureError

GRID = np.linspace(2.5e6, 3.5e6, 101)
BOLTZMANN = 1.380649e-23

# referred power a + b f is linear in f, so the trapezoid sum is exact
OFFSET = 9e-24
SLOPE = 2e-30


def expected_na(scale):
    power = OFFSET * 1e6 + SLOPE * (3.5e6**2 - 2.5e6**2) / 2
    return math.sqrt(scale * power) * 1e9


def gain(frequency, size):
    return size * np.exp(-1j * 2 * math.pi * (frequency - 2.5e6) / 4e6)


def write_case(spice, directory, scales, grid=GRID, gain_grid=GRID):
    gains = {"i": gain(gain_grid, 900.0), "q": gain(gain_grid, 1700.0)}
    spice.ac(directory / "gain.txt", gain_grid, gains["i"], gains["q"])
    for (kind, output), scale in scales.items():
        magnitude = np.abs(gain(grid, 900.0 if output == "i" else 1700.0))
        density = np.sqrt(scale * (OFFSET + SLOPE * grid)) * magnitude
        spice.noise(directory / f"noise_{kind}_{output}.txt", grid, density)


def scales(ip_i=1.0, ip_q=1.0, all_i=2.0, all_q=2.0):
    return {("ip", "i"): ip_i, ("ip", "q"): ip_q, ("all", "i"): all_i, ("all", "q"): all_q}


def test_known_integral(spice, tmp_path):
    write_case(spice, tmp_path, scales(ip_i=1.0, ip_q=0.5, all_i=1.5, all_q=3.0))
    result = dict(measure(tmp_path))
    assert list(result) == ["irn_na", "irn_with_bench_na"]
    assert result["irn_na"] == pytest.approx(expected_na(1.0), rel=1e-5)
    assert result["irn_with_bench_na"] == pytest.approx(expected_na(3.0), rel=1e-5)


def test_worse_output_in_the_other_order(spice, tmp_path):
    write_case(spice, tmp_path, scales(ip_i=0.5, ip_q=1.0, all_i=3.0, all_q=1.5))
    result = dict(measure(tmp_path))
    assert result["irn_na"] == pytest.approx(expected_na(1.0), rel=1e-5)
    assert result["irn_with_bench_na"] == pytest.approx(expected_na(3.0), rel=1e-5)


def test_wider_grid_is_cut_to_the_band(spice, tmp_path):
    wide = np.linspace(2.0e6, 4.0e6, 201)
    write_case(spice, tmp_path, scales(), grid=wide, gain_grid=wide)
    assert dict(measure(tmp_path))["irn_na"] == pytest.approx(expected_na(1.0), rel=1e-5)


def test_passive_network_from_ngspice(cases):
    # a resistor R loaded by its own current source refers 4kT/R to the input at every frequency
    four_kt = 4 * BOLTZMANN * 300.15
    result = dict(measure(cases / "passive"))
    assert result["irn_na"] == pytest.approx(math.sqrt(four_kt / 2e3 * 1e6) * 1e9, rel=1e-3)
    assert result["irn_with_bench_na"] == pytest.approx(math.sqrt(four_kt / 1e3 * 1e6) * 1e9, rel=1e-3)


def test_grids_that_differ_fail(spice, tmp_path):
    write_case(spice, tmp_path, scales())
    other = np.linspace(2.5e6, 3.5e6, 51)
    spice.noise(tmp_path / "noise_all_q.txt", other, np.full(other.shape, 1e-9))
    with pytest.raises(MeasureError, match="gain.txt and noise_all_q.txt: frequency grids differ"):
        measure(tmp_path)


@pytest.mark.parametrize("start, stop", [(2.6e6, 3.5e6), (2.5e6, 3.4e6)])
def test_short_grid_fails(spice, tmp_path, start, stop):
    short = np.linspace(start, stop, 91)
    write_case(spice, tmp_path, scales(), grid=short, gain_grid=short)
    with pytest.raises(MeasureError, match="does not span"):
        measure(tmp_path)


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing file"),
    ("empty", "empty file"),
    ("text", "not a number"),
    ("nan", "NaN"),
    ("columns", "columns, expected 2"),
    ("name", "expected onoise_spectrum"),
    ("short", "too few"),
])
def test_damaged_input_fails(spice, tmp_path, damage, message):
    write_case(spice, tmp_path, scales())
    path = tmp_path / "noise_ip_q.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
        lines = None
    elif damage == "empty":
        lines = []
    elif damage == "text":
        lines[30] = " 2.8e6 error"
    elif damage == "nan":
        lines[30] = lines[30].split()[0] + " nan"
    elif damage == "columns":
        lines[30] += " 1.0"
    elif damage == "name":
        lines[0] = lines[0].replace("onoise_spectrum", "inoise_spectrum")
    elif damage == "short":
        lines = lines[:2]
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_command_line(cases, tmp_path, module, parse):
    result = module("noise", directory=cases / "passive")
    assert result.returncode == 0, result.stderr
    assert set(parse(result.stdout)) == {"irn_na", "irn_with_bench_na"}

    result = module("noise", tmp_path)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "gain.txt: missing file" in result.stderr
