import pytest

from benches import core
from benches.netlist import Netlist
from measure.spicedata import MeasureError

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
    return Netlist(text)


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
