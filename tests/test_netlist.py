import math

import numpy as np
import pytest

from benches import netlist
from measure.amplifier import tian_loop
from measure.spicedata import MeasureError

FREQUENCY = np.logspace(4, math.log10(2e9), 1 + round(40 * math.log10(2e9 / 1e4)))
VECTORS = ["v(x)", "i(vtian)"]

# two-pole loop: t = a0 / ((1 + s/p1) (1 + s/p2))
GAIN = 1000.0
FIRST_POLE = 2 * math.pi * 1e4
SECOND_POLE = 2 * math.pi * 5e7


def expected_margin(gain=GAIN):
    # |t| = 1 is a quadratic in w^2
    a = 1 / (FIRST_POLE**2 * SECOND_POLE**2)
    b = 1 / FIRST_POLE**2 + 1 / SECOND_POLE**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / FIRST_POLE) + math.atan(unity / SECOND_POLE))


def probe_runs(gain=GAIN):
    """Probe responses of a loop whose driver sinks g v(x) from the drive side of the probe."""
    s = 2j * math.pi * FREQUENCY
    conductance = 1e-5
    total = conductance * (1 + s / FIRST_POLE)
    drive_side = 0.3 * conductance
    x_side = total - drive_side
    driver = gain * conductance / (1 + s / SECOND_POLE)
    common = x_side + drive_side + driver
    voltage_run = (drive_side / common, -x_side * drive_side / common)
    current_run = (1 / common, (drive_side + driver) / common)
    return voltage_run, current_run, driver / total


def write_run(spice, path, run):
    voltage, current = run
    spice.write(path, ["frequency", "v(x)", "v(x)", "i(vtian)", "i(vtian)"],
                [FREQUENCY, voltage.real, voltage.imag, current.real, current.imag])


def test_tian_loop_returns_the_return_ratio():
    (v_first, i_first), (v_second, i_second), wanted = probe_runs()
    loop = tian_loop(v_first, i_first, v_second, i_second)
    assert np.allclose(loop, wanted, rtol=1e-9, atol=0)


def test_margin_of_a_known_loop(spice, tmp_path):
    voltage_run, current_run, _ = probe_runs()
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    write_run(spice, tmp_path / "tian_2.txt", current_run)
    margin = netlist.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "known")
    assert margin == pytest.approx(expected_margin(), abs=0.3)


def test_margin_follows_the_gain(spice, tmp_path):
    # four times the gain moves the crossing up and costs about 23 degrees here
    voltage_run, current_run, _ = probe_runs(4 * GAIN)
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    write_run(spice, tmp_path / "tian_2.txt", current_run)
    margin = netlist.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "higher")
    assert margin == pytest.approx(expected_margin(4 * GAIN), abs=0.3)
    assert expected_margin() - margin > 20


def test_swapped_runs_are_not_a_margin(spice, tmp_path):
    voltage_run, current_run, _ = probe_runs()
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    write_run(spice, tmp_path / "tian_2.txt", current_run)
    try:
        margin = netlist.margin_from_runs(tmp_path / "tian_2.txt", tmp_path / "tian_1.txt", *VECTORS, "swapped")
    except MeasureError:
        return
    assert abs(margin - expected_margin()) > 5


def test_truncated_run_fails(spice, tmp_path):
    voltage_run, current_run, _ = probe_runs()
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    write_run(spice, tmp_path / "tian_2.txt", current_run)
    lines = (tmp_path / "tian_2.txt").read_text().splitlines()
    (tmp_path / "tian_2.txt").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(None, 1)[0]]) + "\n")
    with pytest.raises(MeasureError):
        netlist.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "truncated")


def test_runs_on_other_grids_fail(spice, tmp_path):
    voltage_run, current_run, _ = probe_runs()
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    shorter = [part[:-5] for part in current_run]
    spice.write(tmp_path / "tian_2.txt", ["frequency", "v(x)", "v(x)", "i(vtian)", "i(vtian)"],
                [FREQUENCY[:-5], shorter[0].real, shorter[0].imag, shorter[1].real, shorter[1].imag])
    with pytest.raises(MeasureError):
        netlist.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "grids")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        netlist.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "missing")




def sources(text):
    """The independent sources of a deck, up to its control block."""
    lines = text.split(".control")[0].splitlines()
    return [line.split() for line in lines if line[:1].lower() in ("v", "i")]


def test_deck_holds_the_filter_in_the_shared_fixture(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    lines = netlist.deck("title", "/run/cells.spice", 5, 0, ["op"]).splitlines()
    assert lines[:3] == ["title", ".include /kit/header.spice", ".include /run/cells.spice"]
    include = lines.index(f".include {netlist.ROOT / 'benches' / 'fixture.sp'}")
    assert netlist.FIXTURE.is_absolute()
    assert "xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad" in lines[:include]
    assert "vdd vdd 0 dc {vdd}" in lines[:include]

    # the last .param holds in ngspice, so the deck's own values come after the fixture's
    assert lines[include + 1] == ".param b0=1 b1=0 b2=1 drive=0 tian_v=0 tian_i=0"
    assert lines[include + 2 :] == [".control", "set wr_singlescale", "set wr_vecnames", "op", ".endc", ".end"]


def test_deck_takes_the_xdut_line_of_the_plain_decks():
    deck = netlist.filter_deck("title", [], "b0=0", [])
    for plain in ("response.sp", "noise.sp", "linearity.sp"):
        text = (netlist.ROOT / "benches" / plain).read_text()
        dut = next(line for line in text.splitlines() if line.startswith("xdut "))
        assert dut in deck.splitlines()
        assert f".include $ROOT/benches/{netlist.FIXTURE.name}" in text


def test_model_filter_in_the_fixture():
    lines = netlist.filter_deck("title", ["view.spice"], "amp=1u", ["op"], "complex_biquad_model").splitlines()
    assert lines[2] == "xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad_model"


def test_every_source_has_a_dc_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    found = sources(netlist.FIXTURE.read_text()) + sources(netlist.deck("title", "cells.spice", 0, 1, []))
    assert len(found) == 8
    for words in found:
        assert words[3].lower() == "dc", " ".join(words)


def test_fixture_declares_every_parameter_a_deck_gives():
    declared = next(line for line in netlist.FIXTURE.read_text().splitlines() if line.startswith(".param"))
    names = {word.split("=")[0] for word in declared.split()[1:]}
    assert {"b0", "b1", "b2", "drive", "amp", "sense", "idc", "benchnoise"} <= names


def test_code_bits_and_lines():
    assert netlist.code_bits(6) == "b0=0 b1=1 b2=1"
    assert netlist.code_lines(3) == ["alterparam b0 = 1", "alterparam b1 = 1", "alterparam b2 = 0"]


def test_only_instance():
    cells = netlist.Netlist(".subckt complex_biquad vdd vss\nxa vdd vss one\nxb vdd vss two\nxc vdd vss two\n.ends\n")
    assert netlist.only_instance(cells, "one") == "xa"
    with pytest.raises(MeasureError, match="holds 2 instances of two"):
        netlist.only_instance(cells, "two")
    with pytest.raises(MeasureError, match="holds 0 instances of three"):
        netlist.only_instance(cells, "three")
