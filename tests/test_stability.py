import pytest

from benches import stability
from benches.netlist import Netlist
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
