import math
import os

import numpy as np
import pytest

from espgmc import measure, resnoise
from espgmc.session import Session

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
KIT_MODELS = f"""
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 mismatch_factor=1 corner_factor=1 process_mc_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
"""

# a noiseless stand-in under the kit's name, 300 ohm a square
SILENT_KIT = """
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rbody r0 r1 {300*l/w} noisy=0
.ends
"""

# the resistor sits on an inner node, so an injector needs a hierarchical node name
CELL = """
.subckt pad a
vlink a inner dc 0
xr1 inner 0 0 sky130_fd_pr__res_high_po w=1 l=20
.ends pad
"""

DECK = """resistor alone
{models}
{cell}
i1 0 a dc {bias} ac 1
xcell a pad
.end
"""

BAND = (1e6, 100e6)


def noise_of(models, temp, bias=0.0):
    session = Session()
    deck = DECK.format(models=models, cell=CELL, bias=bias)
    summary = resnoise.prepare(session, deck, [CELL], temp)
    session.analysis("op")
    level = session.vector("v(a)").real[0]
    session.analysis(f"noise v(a) i1 dec 20 {BAND[0]:g} {BAND[1]:g} 1")
    plot = session.latest_plot("Noise Spectral Density Curves")
    freq = session.vector(f"{plot}.frequency").real
    density = session.vector(f"{plot}.onoise_spectrum").real
    total = measure.integrated_noise_uv(freq, density, *BAND)
    share = resnoise.resistor_noise(session, session.latest_plot("Integrated Noise"), summary)
    return summary, total, 1e6 * share, level


def expected_uv(resistance, temp):
    return 1e6 * math.sqrt(4 * resnoise.BOLTZMANN * (temp + 273.15) * resistance * (BAND[1] - BAND[0]))


@pytest.mark.parametrize("temp", [0.0, 85.0])
def test_kit_resistor_gives_its_thermal_noise(temp):
    summary, total, share, _ = noise_of(KIT_MODELS, temp)
    (resistance,) = summary["resistance"].values()
    # w=1 l=20 is about 6.9 kohm at 27 C
    assert 6e3 < resistance < 8e3
    assert total == pytest.approx(expected_uv(resistance, temp), rel=0.02)
    assert share == pytest.approx(total, rel=0.02)
    assert summary["instances"] == 1


def test_resistance_follows_temperature():
    cold = noise_of(KIT_MODELS, 0.0)[0]["resistance"]
    hot = noise_of(KIT_MODELS, 85.0)[0]["resistance"]
    (shape,) = cold
    assert hot[shape] > 1.02 * cold[shape]


def test_silent_resistor_gets_an_injector_and_no_conductance():
    summary, total, share, level = noise_of(SILENT_KIT, 27.0, bias=100e-6)
    assert summary["injected"] == ["rnoise0"]
    assert summary["counted"] == []
    (resistance,) = summary["resistance"].values()
    assert resistance == pytest.approx(6000, rel=1e-6)
    assert total == pytest.approx(expected_uv(6000, 27.0), rel=0.02)
    assert share == pytest.approx(total, rel=0.02)
    # 100 uA into 6 kohm alone
    assert level == pytest.approx(0.6, rel=1e-6)


def test_resistor_outside_the_kit_fails():
    cell = CELL.replace(".ends pad", "rstray a 0 1meg\n.ends pad")
    deck = DECK.format(models=KIT_MODELS, cell=cell, bias=0)
    with pytest.raises(ValueError, match="1 kit resistors in the netlist but 2"):
        resnoise.prepare(Session(), deck, [cell], 27.0)


def test_no_kit_resistor_fails():
    cell = ".subckt pad a\nrplain a 0 1k\n.ends pad\n"
    deck = DECK.format(models="", cell=cell, bias=0)
    with pytest.raises(ValueError, match="no kit resistor"):
        resnoise.prepare(Session(), deck, [cell], 27.0)


def test_instances_are_found_through_the_hierarchy():
    library = [CELL, ".subckt pair a b\nxp1 a pad\nxp2 b pad\n.ends pair\n"]
    deck = "t\nxtop n1 n2 pair\nxalone n3 0 0 sky130_fd_pr__res_high_po w=2 l=8.5\n.end\n"
    found = resnoise.kit_instances(deck, library)
    assert [path for path, _, _ in found] == ["xtop.xp1.xr1", "xtop.xp2.xr1", "xalone"]
    assert found[1][1] == ["xtop.xp2.inner", "0", "0"]
    assert np.all([params["l"] in ("20", "8.5") for _, _, params in found])


def test_standard_width_wrapper_is_found_at_its_element():
    deck = "t\nxgate n1 0 0 sky130_fd_pr__res_high_po_0p35 l=33\n.end\n"
    found = resnoise.kit_instances(deck, [])
    assert found == [("xgate.x0", ["n1", "0", "0"], {"l": "33", "w": "0.35"})]
