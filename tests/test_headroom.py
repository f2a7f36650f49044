from pathlib import Path

import numpy as np
import pytest

from espgmc import headroom

CASES = Path(__file__).parent / "cases"
DECK = "\n".join([
    "headroom test",
    "vdd vdd 0 1.8",
    "ven en 0 1.8",
    "vip sp 0 dc 1.0 ac 0.5 sin(1.0 0.075 10e6)",
    "vin sn 0 dc 1.0 ac -0.5 sin(1.0 -0.075 10e6)",
    "xdut inp inn outp outn en vdd vss espgmc",
    ".end",
])


def grouped(text=None):
    return {device["path"]: device for device in headroom.devices([text or (CASES / "headroom_filter.sp").read_text()], DECK)}


def test_devices_are_named_and_grouped_from_the_netlist():
    found = grouped()
    cell = ["xcasp", "xfixp", "xinp", "xtailp"]
    assert sorted(found) == ["xdut.xcm.xtaila"] + [f"xdut.{g}.{d}" for g in ("xg", "xg2") for d in cell]
    assert found["xdut.xg.xinp"]["device"] == "m.xdut.xg.xinp.msky130_fd_pr__nfet_01v8"
    assert found["xdut.xg.xfixp"]["device"] == "m.xdut.xg.xfixp.msky130_fd_pr__pfet_01v8_lvt"
    assert found["xdut.xg2.xfixp"]["group"] == "gm_load"
    assert found["xdut.xcm.xtaila"]["group"] == "cmfb_tail"


def test_the_cell_on_the_input_pins_has_its_own_groups():
    found = grouped()
    assert found["xdut.xg.xinp"]["group"] == "input_pair"
    assert found["xdut.xg.xtailp"]["group"] == "input_tail"
    assert found["xdut.xg2.xinp"]["group"] == "gm_pair"


def test_devices_on_the_transconductor_output_are_on_a_signal_node():
    found = grouped()
    assert found["xdut.xg.xcasp"]["signal"] and found["xdut.xg.xfixp"]["signal"]
    assert not found["xdut.xg.xinp"]["signal"] and not found["xdut.xg.xtailp"]["signal"]
    assert found["xdut.xg.xcasp"]["nodes"] == ["xdut.xp", "xdut.vbc", "xdut.xg.drp"]


def test_repeated_subcircuits_must_agree():
    text = (CASES / "headroom_filter.sp").read_text()
    assert len(grouped(text + text)) == 9
    changed = text.replace("xtaila tail VBN", "xtaila tail VBC", 1)
    with pytest.raises(ValueError, match="two different subcircuits espgmc_cmfb"):
        grouped(text + changed)


def test_device_without_a_group_fails():
    text = (CASES / "headroom_filter.sp").read_text().replace("xtailp sp", "xspare sp")
    with pytest.raises(ValueError, match="xspare, which has no group"):
        grouped(text)


def test_a_missing_group_of_the_filter_fails():
    with pytest.raises(ValueError, match="no cmc_load of espgmc_gm in the filter"):
        headroom.check_complete(list(grouped().values()))


def rows(*values):
    return [{"path": f"m{index}", "group": group, "signal": signal, "vds": vds, "vdsat": vdsat}
            for index, (group, signal, vds, vdsat) in enumerate(values)]


def test_margins_take_the_least_of_each_group_in_either_order():
    values = [("gm_load", True, 0.60, 0.34), ("gm_load", True, 0.50, 0.34), ("gm_tail", False, 0.27, 0.18)]
    for order in (values, values[::-1]):
        rest, peak = headroom.margins(rows(*order))
        assert rest == pytest.approx({"gm_load": 160.0, "gm_tail": 90.0})
        assert peak == pytest.approx({"gm_load": 85.0})


def test_pmos_margin_uses_magnitudes():
    rest, _ = headroom.margins(rows(("gm_load", False, -0.60, -0.34)))
    assert rest["gm_load"] == pytest.approx(260.0)


def test_short_devices_count_the_swing_on_signal_nodes():
    assert headroom.short_devices(rows(("a", True, 0.30, 0.18), ("b", False, 0.24, 0.18),
                                       ("c", True, 0.31, 0.18), ("d", False, 0.22, 0.18))) == 2


@pytest.mark.parametrize("vds, vdsat", [(np.nan, 0.2), (0.3, np.inf)])
def test_garbled_parameters_fail(vds, vdsat):
    with pytest.raises(ValueError):
        headroom.margins(rows(("gm_tail", False, vds, vdsat)))


def test_no_device_fails():
    with pytest.raises(ValueError, match="no device"):
        headroom.margins([])


def test_rest_deck_has_no_tone_and_a_rising_enable():
    still, rising = headroom.at_rest(DECK, 1.62)
    assert "vip sp 0 dc 1" in still.splitlines() and "sin" not in still
    assert "vin sn 0 dc 1.1" in headroom.at_rest(DECK, 1.62, vicm=1.1)[0].splitlines()
    assert "ven en 0 1.8" in still.splitlines()
    assert "ven en 0 pwl(0 0 20n 0 20.1n 1.62)" in rising.splitlines()


def test_rest_deck_without_its_sources_fails():
    with pytest.raises(ValueError, match="sources vin"):
        headroom.at_rest(DECK.replace("vin sn", "vinx sn"), 1.8)
