# ----------------------------------------------------------------------------
# test_bias_hold.py  Bias operating point held in the loop decks
# ----------------------------------------------------------------------------
import pytest

import loop


def test_lines_refuse_without_an_operating_point(monkeypatch):
    monkeypatch.setattr(loop, "_bias_hold", None)
    with pytest.raises(loop.BenchError, match="hold_bias"):
        loop.bias_lines("xbias")


def test_lines_hold_every_bandgap_node(monkeypatch):
    values = {"vg": 0.551, "vno": 0.484, "na": 0.557, "nb": 0.558, "vref": 0.697}
    monkeypatch.setattr(loop, "_bias_hold", values)
    (line,) = loop.bias_lines("xpll.xbias")
    assert line.startswith(".ic ")
    for node, value in values.items():
        assert f"v(xpll.xbias.{node})={value:.4f}" in line


def test_behavioural_bias_holds_nothing(tmp_path):
    assert loop.hold_bias(tmp_path, behavioural=True) == {}
    assert loop.bias_lines("xbias") == []


def test_operating_point_deck_prints_every_node():
    text = loop.bias_op_deck()
    assert "\nop\n" in text
    for node in loop.BIAS_NODES:
        assert f"v(xbias.{node})" in text
