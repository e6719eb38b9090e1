import pytest

from benches import stability
from benches.netlist import PROBE, Netlist, add_probe_cell
from measure.spicedata import MeasureError

FILTER = """.subckt midrail_ref vdd vss ibias vcm
xa1 m vdiv tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xa2 g vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4
xro vo vcm vss sky130_fd_pr__res_high_po w=1 l=12.3
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends
.subckt complex_biquad vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2
xmid vdd vss ib6 vcm midrail_ref
.ends
"""


def test_probe_splits_vcm_at_the_sense_gate():
    netlist = Netlist(FILTER)
    probed, sense, probe = stability.with_midrail_probe(netlist)
    lines = probed.lines
    assert "xa2 g vcm_sense tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4" in lines
    assert lines[3].startswith("xro vo vcm vss")
    assert lines[4].startswith("xcv vcm vss")

    # the same orientation as the probe of tests/cases/ca/tian.sp, the sensing gate on its x side
    end = lines.index(".ends")
    assert lines[end - 2] == "vtian vcm_sense vcm dc 0 ac {tian_v}"
    assert lines[end - 1] == "itian 0 vcm_sense dc 0 ac {tian_i}"
    assert (sense, probe) == ("v(xdut.xmid.vcm_sense)", "i(v.xdut.xmid.vtian)")
    assert "vcm_sense" not in netlist.text()


def test_sense_gate_off_vcm_fails():
    with pytest.raises(MeasureError, match="no gate on vcm"):
        stability.with_midrail_probe(Netlist(FILTER.replace("xa2 g vcm tail", "xa2 g vdiv tail")))


def test_missing_reference_fails():
    with pytest.raises(MeasureError, match="instances of midrail_ref"):
        stability.with_midrail_probe(Netlist(FILTER.replace("ib6 vcm midrail_ref", "ib6 vcm other_ref")))


def test_probe_cell_takes_every_finger_of_the_x_stage(filter_cells):
    netlist = filter_cells()
    add_probe_cell(netlist)
    start, end = netlist.subckts()[PROBE]
    body = [line.split() for line in netlist.lines[start + 1 : end]]
    on_drive = sorted(words[0] for words in body if words and words[1:2] == ["drv"])
    assert on_drive == ["xn0", "xn0_2", "xp0", "xp0_2"]
    assert ["vtian", "in", "drv", "dc", "0", "ac", "{tian_v}"] in body


def test_ammeters_sit_on_the_cross_couplings_and_the_resistors_of_ca1(filter_cells):
    netlist = filter_cells()
    currents = stability.add_ammeters(netlist)
    assert currents == {
        "vsense_plus6": "v.xdut.xcore.vsense_plus6",
        "vsense_minus6": "v.xdut.xcore.vsense_minus6",
        "vsense_r1_i": "v.xdut.xcore.vsense_r1_i",
        "vsense_r1_q": "v.xdut.xcore.vsense_r1_q",
    }
    assert "vsense_r1_i vsense_r1_i_pin x1i dc 0" in netlist.lines


def test_midrail_of_the_cells_is_probed_at_its_sense_gate(filter_cells):
    probed, sense, _ = stability.with_midrail_probe(filter_cells())
    start, end = probed.subckts()["midrail_ref"]
    gates = {}
    for line in probed.lines[start + 1 : end]:
        words = line.split()
        if len(words) > 5 and "fet" in words[5]:
            gates.setdefault(words[2], []).append(words[0])
    assert sense == "v(xdut.xmid.vcm_sense)"
    assert gates["vcm_sense"] == ["xa2"]
    assert gates["vcm"] == ["xcvm", "xcvn"]
