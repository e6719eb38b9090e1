import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import core  # noqa: E402
import stability  # noqa: E402
from measure.amplifier import tian_loop  # noqa: E402
from measure.spicedata import MeasureError  # noqa: E402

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
    margin = stability.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "known")
    assert margin == pytest.approx(expected_margin(), abs=0.3)


def test_margin_follows_the_gain(spice, tmp_path):
    # four times the gain moves the crossing up and costs about 23 degrees here
    voltage_run, current_run, _ = probe_runs(4 * GAIN)
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    write_run(spice, tmp_path / "tian_2.txt", current_run)
    margin = stability.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "higher")
    assert margin == pytest.approx(expected_margin(4 * GAIN), abs=0.3)
    assert expected_margin() - margin > 20


def test_swapped_runs_are_not_a_margin(spice, tmp_path):
    voltage_run, current_run, _ = probe_runs()
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    write_run(spice, tmp_path / "tian_2.txt", current_run)
    try:
        margin = stability.margin_from_runs(tmp_path / "tian_2.txt", tmp_path / "tian_1.txt", *VECTORS, "swapped")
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
        stability.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "truncated")


def test_runs_on_other_grids_fail(spice, tmp_path):
    voltage_run, current_run, _ = probe_runs()
    write_run(spice, tmp_path / "tian_1.txt", voltage_run)
    shorter = [part[:-5] for part in current_run]
    spice.write(tmp_path / "tian_2.txt", ["frequency", "v(x)", "v(x)", "i(vtian)", "i(vtian)"],
                [FREQUENCY[:-5], shorter[0].real, shorter[0].imag, shorter[1].real, shorter[1].imag])
    with pytest.raises(MeasureError):
        stability.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "grids")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        stability.margin_from_runs(tmp_path / "tian_1.txt", tmp_path / "tian_2.txt", *VECTORS, "missing")


FLAT = """* integrator_core, extracted by Magic
.subckt integrator_core vdd vss n1i x1i gp1i gn1i
X0 vdd gp1i x1i vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=3 as=0.2 ps=1.5 w=1.2 l=0.5
X1 x1i gp1i vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.5 as=0.3 ps=3 w=1.2 l=0.5
X2 n1i gp1i vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.5 as=0.3 ps=3 w=1 l=0.5
X3 x1i gn1i vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X4 x1i n1i vss sky130_fd_pr__res_high_po_2p85 l=25
Cw0 x1i vss 1e-15
.ends integrator_core
"""


def flat(text=FLAT):
    return core.Netlist(text)


def test_x_stage_is_found_by_its_terminals():
    found = core.x_stage(flat(), "x1i", "gp1i", "gn1i")
    assert sorted(found) == [(2, 3), (3, 1), (5, 1)]


def test_probe_cuts_the_x_stage_from_x():
    netlist = flat()
    probed = core.with_probe(netlist, "x1i", core.x_stage(netlist, "x1i", "gp1i", "gn1i"))
    text = probed.text()
    assert "X0 vdd gp1i x1i_drive vdd" in text
    assert "X1 x1i_drive gp1i vdd vdd" in text
    assert "X3 x1i_drive gn1i vss vss" in text
    assert "X2 n1i gp1i vdd vdd" in text
    lines = probed.lines
    end = lines.index(".ends integrator_core")
    assert lines[end - 2].startswith("vtian x1i x1i_drive")
    assert lines[end - 1].startswith("itian 0 x1i")
    assert "x1i_drive" not in netlist.text()


def test_missing_half_of_the_x_stage_fails():
    with pytest.raises(MeasureError):
        core.x_stage(flat(FLAT.replace("X3 x1i gn1i", "X3 n1i gn1i")), "x1i", "gp1i", "gn1i")


def test_netlist_without_the_core_fails(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT.replace("integrator_core", "other_block"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        core.core_netlist()


def test_unset_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        core.core_netlist()
