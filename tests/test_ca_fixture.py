import pytest

from benches.ca import fixture, fixture_deck, flat_elements, lead_branch, lead_deck
from benches.netlist import Netlist
from measure.spicedata import MeasureError

CELLS = """
.subckt current_amp in ref ibias vdd vss gp gn vcp vcn
xp0 in gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
xn0 in gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends
.subckt ca_out out gp gn vcp vcn vdd vss nf=2
.ends
.subckt trim_bank top vss t0 t1 t2
.ends
.subckt bias_gen vdd vss ib0 ib1 ib2 ib3
.ends
.subckt midrail_ref vdd vss ibias vcm
.ends
.subckt core vdd vss vcm ib n1i n1q gp gn vp vn trim0 trim1 trim2
{resistor}
xrs1 n1i c1 vss sky130_fd_pr__res_high_po w=2.85 l=2.5
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xt1 c1 vss trim0 trim1 trim2 trim_bank
xca1 x1 vcm ib vdd vss gp gn vp vn current_amp
xca1_d n1i gp gn vp vn vdd vss ca_out nf=1
xca1_6 n1q gp gn vp vn vdd vss ca_out nf=12
xcc gp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw x1 vss 10f
{core}
.ends
.subckt complex_biquad vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2
xbias vdd vss ib0 ib1 ib2 ib3 bias_gen
xmid vdd vss ib3 vcm midrail_ref
xcore vdd vss vcm ib1 n1i n1q glp gln glcp glcn trim0 trim1 trim2 core
xrs1_q n1q c1q vss sky130_fd_pr__res_high_po w=2.85 l=2.5
c1q c1q vss 10p
xin in_i vcm ib0 vdd vss gpi gni gpci gnci current_amp
xin4 n1i gpi gni gpci gnci vdd vss ca_out nf=8
xo out_i glp gln glcp glcn vdd vss ca_out nf=1
{top}
.ends
"""


RESISTOR = "xr1 n1i x1 vss sky130_fd_pr__res_high_po w=2.85 l=211"
SEGMENTS = """xr1a n1i r1 vss sky130_fd_pr__res_high_po w=2.85 l=105
xr1 r1 x1 vss sky130_fd_pr__res_high_po w=2.85 l=105"""


def netlist(core="", top="", resistor=RESISTOR):
    return Netlist(CELLS.format(core=core, top=top, resistor=resistor))


def test_copies_found_through_the_hierarchy():
    setup = fixture(netlist(), "xca1")
    lines = setup["lines"]
    assert setup["copies"] == ["n1i", "n1q", "out_i"]
    assert setup["instances"] == {"n1i": "xca1_d", "n1q": "xca1_6", "out_i": "xo"}
    assert setup["phases"] == {"n1i": 0, "n1q": -90}
    assert setup["drains"] == {"n1i": "n1i", "n1q": "n1q"}
    assert setup["x"] == "xcore_x1" and setup["driver"] == "vdrive" and setup["resistors"] == ["xr1"]
    assert setup["reference"] == "v(drive)"
    assert "xca1_6 pin_n1q glp gln glcp glcn supply_amplifier vss ca_out nf=12" in lines
    assert "xo pin_out_i glp gln glcp glcn supply_amplifier vss ca_out nf=1" in lines
    assert "rlout_i drain_out_i mid 2k noisy=0" in lines
    assert "xr1 drive source vss sky130_fd_pr__res_high_po w=2.85 l=211" in lines
    assert "xcc glp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines
    assert "cw xcore_x1 vss 10f" in lines
    assert "xca1 xcore_x1 vcm ib1 supply_amplifier vss glp gln glcp glcn current_amp_probe" in lines
    assert "vsupply vdd supply_amplifier dc 0" in lines
    assert {"chold0 glcn 0 {hold}", "chold1 glcp 0 {hold}", "chold2 gln 0 {hold}", "chold3 glp 0 {hold}"} <= set(lines)
    assert not any("xrs1" in line or "xc1 " in line for line in lines)
    assert "xmid vdd vss ib3 vcm midrail_ref" in lines
    assert "xbias vdd vss vdd ib1 vdd ib3 bias_gen" in lines
    assert not any(line.startswith(("xin4", "xin ")) for line in lines)


def test_input_amplifier_takes_the_bench_source():
    setup = fixture(netlist(), "xin")
    assert setup["copies"] == ["n1i"] and setup["driver"] == "iin" and setup["resistors"] == []
    assert setup["phases"] == {"n1i": 0}
    assert setup["reference"] == "i(vinject)"
    assert "rsource source mid 20k noisy=0" in setup["lines"]
    assert "vinject inject source dc 0" in setup["lines"]
    assert any(line.startswith("iin mid inject dc 0 ac {drive_ac}") for line in setup["lines"])


def test_input_amplifier_behind_a_resistor_takes_the_source_at_the_pin():
    text = CELLS.format(core="", top="", resistor=RESISTOR).replace(
        "xin in_i vcm ib0", "xri in_i xi vss sky130_fd_pr__res_high_po w=2.85 l=33.5\nxin xi vcm ib0")
    setup = fixture(Netlist(text), "xin")
    assert setup["driver"] == "iin" and setup["reference"] == "i(vinject)" and setup["resistors"] == ["xri"]
    assert "xri pin source vss sky130_fd_pr__res_high_po w=2.85 l=33.5" in setup["lines"]
    assert {"vinject inject pin dc 0", "rsource pin mid 20k noisy=0", "csource pin mid 1p"} <= set(setup["lines"])
    assert "vsense source xi dc 0" in setup["lines"]


def test_resistor_in_segments():
    setup = fixture(netlist(resistor=SEGMENTS), "xca1")
    assert setup["resistors"] == ["xr1", "xr1a"]
    assert setup["phases"] == {"n1i": 0, "n1q": -90}
    assert "xr1a drive xcore_r1 vss sky130_fd_pr__res_high_po w=2.85 l=105" in setup["lines"]
    assert "xr1 xcore_r1 source vss sky130_fd_pr__res_high_po w=2.85 l=105" in setup["lines"]


def test_tapped_resistor_fails():
    with pytest.raises(MeasureError, match="comes from xcore_r1, a node with no phase"):
        fixture(netlist(core="cw2 r1 vss 10f", resistor=SEGMENTS), "xca1")


@pytest.mark.parametrize("core, top, instance, message", [
    ("x2 n1q n3 gp gn vp vn vdd vss ca_out", "", "xca1", "drives n1q, xcore_n3"),
    ("x3 n3 gp gn vp vn vdd vss ca_out", "", "xca1", "no phase in the filter"),
    ("x4 n1q gp gn vdd vdd vss ca_out", "", "xca1", "x4 misses the gate lines glcn, glcp"),
    ("xm x1 gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1", "", "xca1", "not a resistor or a capacitor"),
    ("xr2 n1q x1 vss sky130_fd_pr__res_high_po w=2.85 l=211", "", "xca1", "2 resistors on x"),
    ("", "xr9 in_q in_i vss sky130_fd_pr__res_high_po w=2.85 l=211", "xin", "has a resistor"),
    ("", "xbias2 vdd vss a b c d bias_gen", "xca1", "2 instances of bias_gen"),
    ("", "xc5 in_i vcm ib0 vdd vss current_amp", "xc5", "no gate lines"),
    ("", "xc6 in_q vcm ib0 vdd vss g1 g2 g3 vss current_amp", "xc6", "tied to a supply"),
])
def test_unexpected_wiring_fails(core, top, instance, message):
    with pytest.raises(MeasureError, match=message):
        fixture(netlist(core, top), instance)


def test_every_source_of_the_deck_has_a_dc_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    setup = fixture(netlist(), "xca1")
    text = fixture_deck("title", "cells.spice", setup, "", setup["lines"], ["op"])
    found = [line.split() for line in text.split(".control")[0].splitlines() if line[:1] in ("v", "i")]
    assert {"vdd vdd 0 dc {supply}", "vss vss 0 dc 0", "vmid mid 0 dc {supply/2}"} <= {" ".join(words) for words in found}
    for words in found:
        assert words[3] == "dc", " ".join(words)


def test_lead_branches_at_two_levels():
    elements = flat_elements(netlist(resistor=SEGMENTS))
    resistor, far, behind = lead_branch(elements, "n1i", {"vdd", "vss", "0"})
    assert resistor.name == "xrs1" and far == "xcore_c1"
    assert [element.name for element in behind] == ["xc1", "xt1"]
    assert behind[1].nodes == ["xcore_c1", "vss", "trim0", "trim1", "trim2"]
    resistor, far, behind = lead_branch(elements, "n1q", {"vdd", "vss", "0"})
    assert resistor.name == "xrs1_q" and far == "c1q" and [element.name for element in behind] == ["c1q"]


@pytest.mark.parametrize("core, top, node, message", [
    ("", "", "xcore_x1", "0 lead resistors"),
    ("xrs2 n1i c2 vss sky130_fd_pr__res_high_po w=2.85 l=2.5\nc2 c2 vss 1p", "", "n1i", "2 lead resistors"),
    ("xt9 c1 vss trim0 trim1 ib trim_bank", "", "n1i", "xt9 behind the lead resistor also touches ib1"),
    ("", "xm c1q vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1", "n1q", "0 lead resistors"),
])
def test_unexpected_branch_fails(core, top, node, message):
    elements = flat_elements(netlist(core, top))
    with pytest.raises(MeasureError, match=message):
        lead_branch(elements, node, {"vdd", "vss", "0"})


def test_lead_deck_applies_the_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/kit/header.spice")
    text = lead_deck(netlist(), "cells.spice", ["n1i", "n1q"], 5, "vdd", "vss").splitlines()
    assert ["vtrim0 trim0 0 dc {1*vdd}", "vtrim1 trim1 0 dc {0*vdd}", "vtrim2 trim2 0 dc {1*vdd}"] == [line for line in text if line.startswith("vtrim")]
    assert "xrs1 n1i xcore_c1 vss sky130_fd_pr__res_high_po w=2.85 l=2.5" in text
    assert "xt1 xcore_c1 vss trim0 trim1 trim2 trim_bank" in text
    assert "vlead_n1q n1q mid dc 0 ac 1" in text
    assert "wrdata lead.txt i(vlead_n1i) i(vlead_n1q)" in text
