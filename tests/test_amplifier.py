import math
import shutil

import numpy as np
import pytest

from measure.amplifier import (
    at_tone,
    lag_change,
    lag_deg,
    largest,
    lead,
    noise_share,
    pair_mismatch,
    pole_frequency,
    ratio,
    read_ac,
    read_figures,
    read_named,
    read_point,
    read_tian,
    sigma_degrees,
    sigma_percent,
    unity_crossing,
)
from measure.spicedata import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


# a damaged input file: the text given, or no file at all for None
def written(path, text):
    if text is not None:
        path.write_text(text)
    return path


def expected_loop(frequency):
    # the two-stage loop of tests/cases/ca/tian.sp
    s = 2j * math.pi * frequency
    return 1e-3 * 10e3 / (1 + s * 10e3 * 0.8e-12) * 100e-6 * 100e3 / (1 + s * 100e3 * 15.9e-12)


def tian_files(cases):
    return cases / "ca" / "tian_1.txt", cases / "ca" / "tian_2.txt"


def test_loop_of_known_circuit(cases):
    frequency, loop = read_tian(*tian_files(cases), "v(x)", "i(vtian)")
    assert len(frequency) == 51
    assert loop == pytest.approx(expected_loop(frequency), rel=1e-4)
    assert loop[0].real == pytest.approx(99.0, rel=1e-3)


def test_swapped_probe_runs_give_another_loop(cases):
    voltage_run, current_run = tian_files(cases)
    frequency, loop = read_tian(current_run, voltage_run, "v(x)", "i(vtian)")
    assert np.max(np.abs(loop / expected_loop(frequency) - 1)) > 0.5


def test_loop_files_on_different_grids_fail(cases, tmp_path):
    voltage_run, current_run = tian_files(cases)
    lines = current_run.read_text().splitlines()
    (tmp_path / "tian_2.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="different frequency grids"):
        read_tian(voltage_run, tmp_path / "tian_2.txt", "v(x)", "i(vtian)")


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing file"),
    ("truncated", "columns, expected 5"),
    ("garbled", "not a number"),
    ("renamed", "header names"),
])
def test_damaged_loop_file_fails(cases, tmp_path, damage, message):
    voltage_run, current_run = tian_files(cases)
    path = tmp_path / "tian_1.txt"
    shutil.copy(voltage_run, path)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "truncated":
            lines[-1] = lines[-1][:40]
        elif damage == "garbled":
            lines[10] = lines[10].replace("e", "x", 2)
        elif damage == "renamed":
            lines[0] = lines[0].replace("v(x)", "v(y)")
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_tian(path, current_run, "v(x)", "i(vtian)")


def test_impedance_and_gain_at_3mhz(spice, tmp_path):
    frequency = np.array([2.9e6, 3e6, 3.1e6])
    sensed = np.array([1e-5, 2e-5 - 1e-6j, 3e-5])
    x_node = 1200 * sensed * np.exp(0.1j)
    copy = -6 * sensed * np.exp(-0.02j)
    names = ["frequency", "v(x)", "v(x)", "i(vsense)", "i(vsense)", "i(vcopy_n2q)", "i(vcopy_n2q)"]
    columns = [frequency]
    for vector in (x_node, sensed, copy):
        columns += [vector.real, vector.imag]
    spice.write(tmp_path / "small.txt", names, columns)

    frequency, small = read_ac(tmp_path / "small.txt", ["v(x)", "i(vsense)", "i(vcopy_n2q)"])
    at = {vector: at_tone(frequency, values, "small.txt") for vector, values in small.items()}
    assert ratio(at["v(x)"], at["i(vsense)"], "x") == pytest.approx(1200 * np.exp(0.1j), rel=1e-7)
    assert ratio(at["i(vcopy_n2q)"], at["i(vsense)"], "copy") == pytest.approx(-6 * np.exp(-0.02j), rel=1e-7)


def test_no_point_at_3mhz_fails():
    with pytest.raises(MeasureError, match="no point at 3 MHz"):
        at_tone(np.array([2.9e6, 3.01e6]), np.array([1.0, 2.0]), "small.txt")


def test_zero_current_fails():
    with pytest.raises(MeasureError, match="zero current"):
        ratio(1.0, 0j, "x")


@pytest.mark.parametrize("gains", [
    {"n2i": 1.02, "n1i": -0.97, "n2q": 5.84, "out_i": 0.29},
    {"n2q": -5.84, "out_i": 0.29, "n1i": -0.97, "n2i": 1.02},
])
def test_largest_gain_in_either_order(gains):
    assert largest(gains, "ca2_i") == "n2q"


def test_largest_gain_tie_or_nothing_fails():
    with pytest.raises(MeasureError, match="tie"):
        largest({"n1q": 6.0, "n1i": -6.0}, "ca1_i")
    with pytest.raises(MeasureError, match="no gains"):
        largest({}, "ca1_i")


def noise_case(cases):
    frequency, columns = read_named(cases / "ca" / "noise.txt", "frequency")
    return {name: at_tone(frequency, values, "noise.txt") for name, values in columns.items()}


@pytest.mark.parametrize("removed, kept", [("xa", 40e3), ("xb", 10e3)])
def test_noise_without_one_resistor(cases, removed, kept):
    spectrum = noise_case(cases)
    parallel = 1 / (1 / 10e3 + 1 / 40e3)
    gone = math.sqrt(4 * BOLTZMANN * KELVIN / (50e3 - kept)) * parallel
    share, names = noise_share(spectrum, [removed], "noise.txt")
    assert names == [f"onoise_r.{removed}.r1"]
    assert share == pytest.approx(math.sqrt(spectrum["onoise_spectrum"] ** 2 - gone**2), rel=1e-4)
    assert share > math.sqrt(4 * BOLTZMANN * KELVIN / kept) * parallel


def test_noise_with_nothing_removed(cases):
    spectrum = noise_case(cases)
    assert noise_share(spectrum, [], "noise.txt") == (spectrum["onoise_spectrum"], [])


def test_dotted_generator_names():
    # bsim devices name their generators after a dot
    spectrum = {
        "onoise_spectrum": 5.0,
        "onoise.m.xca.xp0.msky130_fd_pr__pfet_01v8_lvt": 3.0,
        "onoise.m.xca.xp0.msky130_fd_pr__pfet_01v8_lvt.id": 2.9,
        "onoise.m.xca.xp0.msky130_fd_pr__pfet_01v8_lvt.1overf": 0.77,
        "onoise_r.xr2_i.rbody": 4.0,
        "onoise_r.xr2_i.rbody_thermal": 4.0,
        "inoise_spectrum": 1.0,
    }
    share, names = noise_share(spectrum, ["xr2_i"], "noise")
    assert share == pytest.approx(3.0)
    assert names == ["onoise_r.xr2_i.rbody"]


@pytest.mark.parametrize("change, excluded, message", [
    (lambda spectrum: spectrum.pop("onoise_spectrum"), "xa", "no onoise_spectrum"),
    (lambda spectrum: spectrum.update({"onoise_spectrum": 2 * spectrum["onoise_spectrum"]}), "xa", "add up to"),
    (lambda spectrum: [spectrum.pop(name) for name in list(spectrum) if name.startswith("onoise_m1")], "xa", "add up to"),
    (lambda spectrum: None, "xr1_i", "no noise from xr1_i"),
    (lambda spectrum: [spectrum.pop(name) for name in list(spectrum) if name != "onoise_spectrum"], "xa", "no device contributions"),
])
def test_broken_noise_fails(cases, change, excluded, message):
    spectrum = noise_case(cases)
    change(spectrum)
    with pytest.raises(MeasureError, match=message):
        noise_share(spectrum, [excluded], "noise.txt")


def test_named_columns_drop_the_repeated_scale(cases, tmp_path):
    frequency, columns = read_named(cases / "ca" / "noise.txt", "frequency")
    assert list(frequency) == [2.9e6, 3e6, 3.1e6]
    assert "frequency" not in columns and "onoise_spectrum" in columns

    lines = (cases / "ca" / "noise.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "3.05e6"
    lines[2] = " ".join(fields)
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="differs from the scale"):
        read_named(tmp_path / "noise.txt", "frequency")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" frequency onoise_spectrum\n 3e6 1e-12\n", "1 data lines"),
    (" frequency onoise_spectrum onoise_spectrum\n 3e6 1 1\n 4e6 1 1\n", "appears twice"),
])
def test_garbled_named_file_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_named(written(tmp_path / "noise.txt", text), "frequency")


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(
        "stability: ca2_i |T| = 1 at 66.089 MHz, phase -93.6 deg\n"
        "ca2_i_zx_ohm = 1288.7406\n"
        "ca: ca2_i: noise of onoise_r.xr2_i.rbody taken out\n"
        "ca2_i_n2q_gain = 5.8368\n"
    )
    assert read_figures(log) == {"ca2_i_zx_ohm": 1288.7406, "ca2_i_n2q_gain": 5.8368}


@pytest.mark.parametrize("text, message", [
    (None, "missing file"),
    ("", "no figures"),
    ("ca2_i_zx_ohm = 12x4\n", "not a number"),
    ("ca2_i_zx_ohm = nan\n", "is nan"),
    ("ca2_i_zx_ohm = 1\nca2_i_zx_ohm = 2\n", "printed twice"),
])
def test_broken_log_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_figures(written(tmp_path / "command.log", text))


def test_sigma_in_percent():
    assert sigma_percent([0.95, 1.05], "gain") == pytest.approx(100 * math.sqrt(0.005))
    assert sigma_percent([-5.7, -6.3, -6.0], "gain") == pytest.approx(5.0)
    with pytest.raises(MeasureError, match="1 samples"):
        sigma_percent([6.0], "gain")
    with pytest.raises(MeasureError, match="mean is zero"):
        sigma_percent([-1.0, 1.0], "gain")


def rotated(gain, lag):
    return gain * np.exp(-1j * math.radians(lag))


@pytest.mark.parametrize("gain, lag", [(6.0, 2.5), (-6.0, 2.5), (0.414, -1.2), (-1.0, -0.3)])
def test_lag_from_either_real_axis(gain, lag):
    assert lag_deg(rotated(gain, lag), "copy") == pytest.approx(lag, abs=1e-9)


def test_lag_of_a_gain_with_no_sign_fails():
    with pytest.raises(MeasureError, match="no real axis"):
        lag_deg(3j, "copy")
    with pytest.raises(MeasureError, match="no real axis"):
        lag_deg(complex("nan"), "copy")


def test_plus_six_against_minus_six_in_both_orders():
    plus, minus = rotated(6.03, 1.5), rotated(-6.0, 1.0)
    gain, phase = pair_mismatch(plus, minus, "ca1")
    assert gain == pytest.approx(0.5, abs=1e-9)
    assert phase == pytest.approx(0.5, abs=1e-9)
    gain, phase = pair_mismatch(minus, plus, "ca1")
    assert gain == pytest.approx(100 * (6.0 / 6.03 - 1), abs=1e-9)
    assert phase == pytest.approx(-0.5, abs=1e-9)


def test_copies_of_one_sign_fail():
    with pytest.raises(MeasureError, match="same sign"):
        pair_mismatch(rotated(6.0, 1.0), rotated(6.0, 1.5), "ca1")


def test_lead_of_known_branch(cases):
    # tests/cases/ca/lead.sp: 300 ohm in series with 10 pf, driven by vlead_n1i
    frequency, currents = read_ac(cases / "ca" / "lead.txt", ["i(vlead_n1i)"])
    impedance = 1 / -at_tone(frequency, currents["i(vlead_n1i)"], "lead.txt")
    resistance, capacitance, angle = lead(impedance, 3e6, "n1i")
    assert resistance == pytest.approx(300, rel=1e-5)
    assert capacitance == pytest.approx(10e-12, rel=1e-5)
    assert angle == pytest.approx(math.degrees(math.atan(2 * math.pi * 3e6 * 300 * 10e-12)), abs=1e-4)
    assert angle == pytest.approx(3.2366, abs=1e-4)


@pytest.mark.parametrize("impedance, message", [
    (300 + 5000j, "not capacitive"),
    (-300 - 5000j, "negative real part"),
    (complex("nan"), "not capacitive"),
])
def test_branch_that_is_no_lead_fails(impedance, message):
    with pytest.raises(MeasureError, match=message):
        lead(impedance, 3e6, "n1i")


def test_unity_crossing_of_known_loop(cases):
    frequency, loop = read_tian(*tian_files(cases), "v(x)", "i(vtian)")
    dense = np.logspace(4, 9, 5001)
    exact = dense[np.argmin(np.abs(np.abs(expected_loop(dense)) - 1))]
    assert unity_crossing(frequency, loop, "loop") == pytest.approx(exact, rel=0.02)


def test_unity_crossing_takes_the_last_fall():
    frequency = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
    loop = np.array([0.5, 10.0, 0.1, 10.0, 0.1])
    assert unity_crossing(frequency, loop, "loop") == pytest.approx(10**8.5, rel=1e-9)
    assert unity_crossing(frequency[:3], loop[:3], "loop") == pytest.approx(10**6.5, rel=1e-9)


@pytest.mark.parametrize("loop, message", [
    ([10.0, 5.0, 2.0], "still 2"),
    ([0.5, 0.2, 0.1], "never falls"),
    ([10.0, 0.0, 0.1], "zero or not finite"),
])
def test_loop_with_no_crossing_fails(loop, message):
    with pytest.raises(MeasureError, match=message):
        unity_crossing(np.array([1e6, 1e7, 1e8]), np.array(loop), "loop")


def test_pole_of_known_node(cases):
    # tests/cases/ca/lead.sp: 20 kohm in parallel with 1 pf
    frequency, columns = read_ac(cases / "ca" / "open.txt", ["v(x)"])
    pole = pole_frequency(frequency, columns["v(x)"], "open.txt")
    assert pole == pytest.approx(1 / (2 * math.pi * 20e3 * 1e-12), rel=2e-3)


def test_pole_is_the_first_of_two():
    frequency = np.logspace(4, 10, 601)
    s = 2j * math.pi * frequency
    impedance = 1e4 / ((1 + s / (2 * math.pi * 2e7)) * (1 + s / (2 * math.pi * 2e9)))
    assert pole_frequency(frequency, impedance, "x") == pytest.approx(2e7, rel=0.02)


@pytest.mark.parametrize("impedance, message", [
    (lambda s: 1e4 * (1 + s / 1e8), "never falls"),
    (lambda s: 1 / (s * 1e-12), "not resistive"),
    (lambda s: 0 * s, "zero or not finite"),
])
def test_node_with_no_pole_fails(impedance, message):
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(MeasureError, match=message):
        pole_frequency(frequency, impedance(2j * math.pi * frequency), "x")


def test_supply_current_of_known_point(cases):
    assert read_point(cases / "ca" / "op.txt", ["i(vsupply)"]) == {"i(vsupply)": pytest.approx(300e-6, rel=1e-9)}


@pytest.mark.parametrize("text, message", [
    (None, "missing file"),
    (" vdd i(vsupply)\n", "0 data lines"),
    (" vdd i(vsupply)\n 1.8 3e-4\n 1.8 3e-4\n", "2 data lines"),
    (" vdd i(vsupply)\n 1.8\n", "1 values under 2 names"),
    (" vdd i(vsupply)\n 1.8 3x-4\n", "not a number"),
    (" vdd i(vdd)\n 1.8 3e-4\n", "appears 0 times"),
    (" vdd i(vsupply)\n 1.8 nan\n", "is nan"),
])
def test_damaged_point_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_point(written(tmp_path / "op.txt", text), ["i(vsupply)"])


def test_lag_change_and_its_missing_ends():
    lags = {0.5: 1.25, 2: 1.3, 20: 0.95}
    assert lag_change(lags, 0.5, 20, "copy") == pytest.approx(-0.3)
    with pytest.raises(MeasureError, match="no lag at 14 uA"):
        lag_change(lags, 0.5, 14, "copy")


def test_sigma_in_degrees():
    assert sigma_degrees([1.9, 2.1], "lag") == pytest.approx(math.sqrt(0.02))
    with pytest.raises(MeasureError, match="1 samples"):
        sigma_degrees([2.0], "lag")
