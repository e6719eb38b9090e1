import re
import sys

import pytest

from benches import make_headroom

sys.path.insert(0, str(make_headroom.ROOT / "doc"))
import headroom  # noqa: E402


def test_deck_is_written_from_the_cells():
    assert (make_headroom.ROOT / "benches" / "headroom.sp").read_text() == make_headroom.deck()


def test_every_device_of_the_deck_is_a_transistor_of_its_cell():
    deck = make_headroom.deck()
    for label, path, model in make_headroom.devices():
        assert f"let {label}_id = abs(@m.{path}.msky130_fd_pr__{model}[id])" in deck
    assert "xdut.xin_i.xp0.msky130_fd_pr__pfet_01v8_lvt" in deck
    assert "xdut.xca2_i_6.xnb1.msky130_fd_pr__nfet_01v8[" in deck


def test_follower_sums_every_finger():
    deck = make_headroom.deck()
    line = next(line for line in deck.splitlines() if line.startswith("let mid_follower_n_ua"))
    cell = (make_headroom.ROOT / "cells" / "midrail_ref.spice").read_text()
    assert line.count("[id]") == len(re.findall(r"^xno(_\d+)? ", cell, re.M)) > 1


def test_unknown_device_fails():
    with pytest.raises(SystemExit, match="no transistor xgone"):
        make_headroom.model_of("current_amp", "xgone")
    with pytest.raises(SystemExit, match="no subckt"):
        make_headroom.subckt_devices("ca_out_ninv99")


def test_table_has_a_role_for_every_row():
    labels = [label for label, _, _ in headroom.rows()]
    assert labels == [label for label, _, _ in make_headroom.devices()]


def test_table_refuses_a_device_without_a_role(monkeypatch):
    monkeypatch.setattr(headroom, "CA_DEVICES", make_headroom.CA_DEVICES + ["xnew"])
    with pytest.raises(SystemExit, match="no role for xnew"):
        list(headroom.rows())
