import pytest

from espgmc import benches, twotone
from espgmc.session import SpiceError


def test_both_tones_on_each_side():
    deck = twotone.two_tone(benches.harness("header.spice", "tests/cases/empty.txt", 1.8), amplitude=0.01)
    rows = deck.splitlines()
    assert "vip sp1 0 dc 1.0 ac 0.5 sin(1.0 0.01 1e+07)" in rows
    assert "vip2 sp sp1 dc 0 sin(0 0.01 5e+07)" in rows
    assert "vin sn1 0 dc 1.0 ac -0.5 sin(1.0 -0.01 1e+07)" in rows
    assert "vin2 sn sn1 dc 0 sin(0 -0.01 5e+07)" in rows
    assert "rsp sp inp 200" in rows


def test_deck_without_sources_raises():
    with pytest.raises(SpiceError, match="0 sources vip"):
        twotone.two_tone("title\nrsp sp inp 200\n.end")
