import cmath
import math
import shutil

import numpy as np
import pytest

from benches.netlist import FIXTURE, Netlist
from measure.model import (
    check_monotonic,
    class_ab_terms,
    error_percent,
    harmonic_lines,
    input_impedance,
    one_pole,
    output_admittance,
    output_parameters,
    small_signal,
    spice_number,
)
from measure.spicedata import MeasureError
from model import bench, records

TONE = 3e6
PERIOD = 1 / TONE


def copy_gain(gain, pole):
    return gain / (1 + 1j * TONE / pole)


@pytest.mark.parametrize("gain, pole", [(-6.0, 66e6), (6.0, 44e6), (0.414, 84e6), (-0.25, 12e6)])
def test_one_pole_copy(gain, pole):
    fitted_gain, fitted_pole = one_pole(copy_gain(gain, pole), TONE, "copy")
    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert fitted_pole == pytest.approx(pole, rel=1e-9)


def test_leading_copy_fails():
    with pytest.raises(MeasureError, match="leads"):
        one_pole(6 * cmath.exp(0.02j), TONE, "copy")
    with pytest.raises(MeasureError, match="leads"):
        one_pole(-6 * cmath.exp(0.02j), TONE, "copy")
    with pytest.raises(MeasureError, match="no in-phase part"):
        one_pole(6j, TONE, "copy")


def test_x_node_of_known_resistance_and_inductance():
    rin, lin = input_impedance(complex(1059, 2 * math.pi * TONE * 23.7e-6), TONE, "x")
    assert rin == pytest.approx(1059, rel=1e-12)
    assert lin == pytest.approx(23.7e-6, rel=1e-12)


@pytest.mark.parametrize("impedance, message", [(complex(1059, -400), "capacitive"), (complex(-10, 400), "not positive")])
def test_x_node_that_is_no_series_r_l_fails(impedance, message):
    with pytest.raises(MeasureError, match=message):
        input_impedance(impedance, TONE, "x")


def test_output_conductance_and_capacitance():
    admittance = complex(5.8e-6, 2 * math.pi * TONE * 11e-15)
    go, co = output_admittance(-admittance * 0.5, 0.5, TONE, "copy")
    assert go == pytest.approx(5.8e-6, rel=1e-12)
    assert co == pytest.approx(11e-15, rel=1e-12)


def test_output_current_of_the_wrong_sign_fails():
    admittance = complex(5.8e-6, 2 * math.pi * TONE * 11e-15)
    with pytest.raises(MeasureError, match="not a conductance"):
        output_admittance(admittance, 1.0, TONE, "copy")
    with pytest.raises(MeasureError, match="no drive"):
        output_admittance(admittance, 0.0, TONE, "copy")


def test_drive_run_of_known_circuit(cases):
    fitted = small_signal(cases / "model" / "drive.txt", "v(x)", ["n1q", "n2i"], "case")
    assert fitted["rin"] == pytest.approx(1060, rel=1e-6)
    assert fitted["lin"] == pytest.approx(23.7e-6, rel=1e-6)
    assert fitted["n1q_gain"] == pytest.approx(-6, rel=1e-6)
    assert fitted["n1q_fu"] == pytest.approx(66e6, rel=1e-6)
    assert fitted["n2i_gain"] == pytest.approx(1, rel=1e-6)
    assert fitted["n2i_fu"] == pytest.approx(44e6, rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing file"),
    ("garbled", "not a number"),
    ("renamed", "header names"),
    ("off tone", "no point at 3 MHz"),
])
def test_damaged_drive_run_fails(cases, tmp_path, damage, message):
    path = tmp_path / "drive.txt"
    shutil.copy(cases / "model" / "drive.txt", path)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    else:
        if damage == "garbled":
            lines[2] = lines[2].replace("e-0", "x-0", 1)
        elif damage == "renamed":
            lines[0] = lines[0].replace("i(vcopy_n2i)", "i(vcopy_n2q)")
        elif damage == "off tone":
            lines[2] = lines[2].replace("3.00000000e+06", "3.05000000e+06", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        small_signal(path, "v(x)", ["n1q", "n2i"], "case")


def test_output_run_reads_its_copy(spice, tmp_path):
    frequency = np.array([2.9e6, 3e6, 3.1e6])
    current = -(5.8e-6 + 2j * math.pi * frequency * 11e-15)
    spice.write(tmp_path / "output.txt", ["frequency", "i(vcopy_n1q)", "i(vcopy_n1q)"], [frequency, current.real, current.imag])
    go, co = output_parameters(tmp_path / "output.txt", "n1q", "case")
    assert go == pytest.approx(5.8e-6, rel=1e-9)
    assert co == pytest.approx(11e-15, rel=1e-9)
    with pytest.raises(MeasureError, match="header names"):
        output_parameters(tmp_path / "output.txt", "n2i", "case")


def class_ab_runs(gain, a2, a3, amplitudes, phase=0.4):
    time = np.arange(0, 14 * PERIOD, PERIOD / 200)
    runs = []
    for amplitude in amplitudes:
        sensed = amplitude * np.cos(2 * math.pi * TONE * time + phase)
        copy = gain * (sensed + a2 * sensed**2 + a3 * sensed**3)
        sensed_line, _, _ = harmonic_lines(time, sensed, 12, "sensed")
        runs.append((abs(sensed_line), *harmonic_lines(time, copy, 12, "copy")))
    return runs


@pytest.mark.parametrize("gain, a2, a3", [(-6.0, 2e3, -1e8), (4.0, -2e3, 1e8), (6.0, 500.0, 2e7)])
def test_class_ab_terms_of_known_polynomial(gain, a2, a3):
    runs = class_ab_runs(gain, a2, a3, [2e-6, 5e-6, 20e-6])
    fitted_a2, fitted_a3 = class_ab_terms(runs, gain, "copy")
    assert fitted_a2 == pytest.approx(a2, rel=1e-3)
    assert fitted_a3 == pytest.approx(a3, rel=1e-3)


def test_class_ab_terms_need_two_amplitudes_and_a_gain():
    runs = class_ab_runs(-6.0, 2e3, -1e8, [5e-6])
    with pytest.raises(MeasureError, match="a fit needs 2"):
        class_ab_terms(runs, -6.0, "copy")
    with pytest.raises(MeasureError, match="zero gain"):
        class_ab_terms(class_ab_runs(-6.0, 2e3, -1e8, [2e-6, 5e-6]), 0.0, "copy")


@pytest.mark.parametrize("a2, a3", [(-4.1e3, -2.0e8), (4.1e3, 2.0e8), (-1.3e3, 9.3e7)])
def test_fitted_law_that_keeps_rising(a2, a3):
    check_monotonic(a2, a3, 20e-6, "copy")


@pytest.mark.parametrize("a2, a3", [(-2.6e4, 0.0), (0.0, 9e8), (1.5e4, -5e8)])
def test_fitted_law_that_folds_back_fails(a2, a3):
    with pytest.raises(MeasureError, match="folds back"):
        check_monotonic(a2, a3, 20e-6, "copy")


def test_short_run_fails():
    time = np.arange(0, 5 * PERIOD, PERIOD / 200)
    with pytest.raises(MeasureError, match="shorter than 12 periods"):
        harmonic_lines(time, np.cos(2 * math.pi * TONE * time), 12, "copy")


@pytest.mark.parametrize("model, reference, error", [(3.03, 3.0, 1.0), (2.97, 3.0, -1.0), (3.0, 2.97, 1.0101010101)])
def test_error_keeps_its_sign(model, reference, error):
    assert error_percent(model, reference, "fc") == pytest.approx(error, rel=1e-9)


def test_error_without_a_centre_fails():
    with pytest.raises(MeasureError, match="must be positive"):
        error_percent(3.0, 0.0, "fc")


@pytest.mark.parametrize("text, value", [("40f", 40e-15), ("3.6721e-16", 3.6721e-16), ("1.2meg", 1.2e6), ("10fF", 10e-15), ("2m", 2e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text, "case") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f40", "1.2.3p", "{wire}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasureError, match="not a SPICE number"):
        spice_number(text, "case")


def test_record_deck_gives_its_values_after_the_fixture():
    lines = records.deck("title", "/run/model_view.spice", "/run/current_amp.osdi", 5, "amp=1u", ["op"]).splitlines()
    include = lines.index(f".include {FIXTURE}")
    assert lines[1] == ".include /run/model_view.spice"
    assert "xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad_model" in lines[:include]
    assert "vdd vdd 0 dc {vdd}" in lines[:include]
    assert lines[include + 1] == ".param b0=1 b1=0 b2=1 amp=1u"
    assert lines[include + 2 : include + 4] == [".control", "pre_osdi /run/current_amp.osdi"]


def test_model_filter_holds_the_passives_of_the_cells(filter_cells):
    bench.check_passives(filter_cells())


@pytest.mark.parametrize("edit, message", [
    (("xrs1_q n1q c1q", "xrs1_q n1q n1q"), "lacks sky130_fd_pr__res_high_po on n1q c1q vss"),
    (("xt2_i c2i vss", "xt2_i n2i vss"), "adds trim_bank on n2i vss"),
    (("xc1_i18 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26", "xc1_i18 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.5"), "w=16.5"),
])
def test_model_filter_that_differs_from_the_cells_fails(tmp_path, monkeypatch, edit, message, filter_cells):
    text = bench.MODEL.read_text()
    assert edit[0] in text
    changed = tmp_path / "model.spice"
    changed.write_text(text.replace(edit[0], edit[1]))
    monkeypatch.setattr(bench, "MODEL", changed)
    with pytest.raises(MeasureError, match=message):
        bench.check_passives(filter_cells())


def test_core_probe_finds_each_copy_on_its_four_lines(filter_cells):
    probed, probes = bench.probe_core(filter_cells())
    assert sorted(probes["ca1_i"]["copies"]) == ["n1i", "n1q", "n2i"]
    assert sorted(probes["ca1_q"]["copies"]) == ["n1i", "n1q", "n2q"]
    assert probes["ca1_i"]["sense"] == "v.xdut.xcore.vsense_ca1_i"
    assert "vcopy_ca1_q_n1i vcopy_ca1_q_n1i_pin n1i dc 0" in probed.lines


def test_core_copy_on_another_amplifier_s_cascode_line_fails(filter_cells):
    netlist = filter_cells()
    index = next(i for i, line in enumerate(netlist.lines) if line.startswith("xca1_q_6 "))
    netlist.lines[index] = netlist.lines[index].replace("vcp1q", "vcp1i")
    with pytest.raises(MeasureError, match="xca1_q_6 of integrator_core sits on gp1q, gn1q, vcp1i, vcn1q"):
        bench.probe_core(netlist)


def test_passives_on_gate_lines_belong_to_the_amplifier():
    netlist = Netlist(
        ".subckt top a b\n"
        "xamp a ref ib vdd vss gp gn vcp vcn current_amp\n"
        "xcomp gn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4\n"
        "xc a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
        ".ends\n"
    )
    found = bench.passives(netlist, "top")
    assert list(found) == [(("a", "vss"), "sky130_fd_pr__cap_mim_m3_1", ("l=10", "w=10"))]
