import math

import numpy as np
import pytest

from espgmc import loops, netlist

FREQ = np.logspace(2, 10, 321)


def two_pole(freq, dc_gain, first_hz, second_hz, sign=1):
    s = 2j * np.pi * freq
    return sign * dc_gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def two_pole_answer(dc_gain, first_hz, second_hz):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))
    return crossover, margin


@pytest.mark.parametrize("second_hz", [20e6, 100e6, 400e6])
def test_two_pole_margin(second_hz):
    crossover, margin = two_pole_answer(1000, 1e4, second_hz)
    result = loops.stability(FREQ, two_pole(FREQ, 1000, 1e4, second_hz))
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert result["margin_deg"] == pytest.approx(margin, abs=0.3)


def test_least_margin_of_several_crossings():
    # a resonance above the first crossing lifts the gain through unity twice more
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * 100e6
    peak = w0 ** 2 / (s ** 2 + s * w0 / 30 + w0 ** 2)
    loop = two_pole(FREQ, 1000, 1e4, 1e9) * peak
    result = loops.stability(FREQ, loop)
    first = loops.stability(FREQ, two_pole(FREQ, 1000, 1e4, 1e9))
    assert result["crossover_hz"] > 50e6
    assert result["margin_deg"] < first["margin_deg"] - 45


def test_never_crossing_fails():
    # the sweep stops well below the crossing near 10 MHz
    with pytest.raises(ValueError, match="never crosses"):
        loops.stability(FREQ[:150], two_pole(FREQ[:150], 1000, 1e4, 1e9))


def test_loop_below_unity_fails():
    with pytest.raises(ValueError, match="below unity"):
        loops.stability(FREQ, two_pole(FREQ, 0.5, 1e4, 1e9))


def test_right_half_plane_pole_is_measured():
    # -A / (1 - s/p1) / (1 + s/p2): the nulled circuit is unstable, the closed loop is not
    s = 2j * np.pi * FREQ
    loop = -1000 / ((1 - s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e9)))
    crossover, _ = two_pole_answer(1000, 1e4, 1e9)
    margin = math.degrees(math.atan(crossover / 1e4) - math.atan(crossover / 1e9))
    result = loops.stability(FREQ, loop)
    assert result["rhp_poles"] == 1
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert result["margin_deg"] == pytest.approx(margin, abs=0.3)
    assert loops.stability(FREQ, two_pole(FREQ, 1000, 1e4, 1e9))["rhp_poles"] == 0


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="not negative feedback"):
        loops.stability(FREQ, two_pole(FREQ, 1000, 1e4, 1e8, sign=-1))


@pytest.mark.parametrize("freq, loop, message", [
    (FREQ[:2], np.ones(2), "three points"),
    (FREQ, np.ones(FREQ.size - 1), "equal length"),
    (FREQ, np.where(FREQ > 1e6, np.nan, 10), "NaN"),
    (FREQ[::-1], two_pole(FREQ, 1000, 1e4, 1e8), "increasing"),
])
def test_bad_input_fails(freq, loop, message):
    with pytest.raises(ValueError, match=message):
        loops.stability(freq, loop)


def test_tian_recovers_a_loaded_loop():
    # amplifier -A with output impedance zo driving load zl, broken between the two
    s = 2j * np.pi * FREQ
    gain = 100 / (1 + s / (2 * np.pi * 1e6))
    zo = 2e3 + 0 * s
    zl = 1 / (1e-5 + s * 1e-12)
    tv = gain + zo / zl
    ti = (gain + 1) * zl / zo
    expected = gain * zl / (zl + zo)
    assert np.allclose(loops.tian(tv, ti), expected, rtol=1e-9)
    # neither injection alone gives the loop gain
    assert not np.allclose(tv, expected, rtol=0.05)


BIQUAD = """.subckt espgmc_biquad1 INP INN OUTP OUTN VCM VSS
xcmx XP XN VCM CMCX VBN PD VDD VSS espgmc_cmfb   ; node x
xcmy OUTP OUTN VCM CMCY VBN PD VDD VSS espgmc_cmfb
xgin INP INN XP XN CMCX VBN VBC VBP VDD VSS espgmc_gm
.ends espgmc_biquad1
"""


def test_cut_renames_only_the_selected_output():
    def senses_y(instance):
        return instance.cell == "espgmc_cmfb" and instance.nodes[:2] == ["OUTP", "OUTN"]

    text, old = netlist.replace_node(BIQUAD, "espgmc_biquad1", senses_y, 3, "cut_y1")
    assert old == "CMCY"
    assert "xcmy OUTP OUTN VCM cut_y1 VBN PD VDD VSS espgmc_cmfb" in text
    assert "xcmx XP XN VCM CMCX" in text
    assert text.count("CMCX") == 2


def test_cut_without_a_match_fails():
    with pytest.raises(ValueError, match="0 matching"):
        netlist.replace_node(BIQUAD, "espgmc_biquad1", lambda instance: instance.name == "xcmz", 3, "cut")
    with pytest.raises(ValueError, match="0 matching"):
        netlist.replace_node(BIQUAD, "espgmc_biquad2", lambda instance: True, 3, "cut")


def test_cut_with_two_matches_fails():
    with pytest.raises(ValueError, match="2 matching"):
        netlist.replace_node(BIQUAD, "espgmc_biquad1", lambda instance: instance.cell == "espgmc_cmfb", 3, "cut")


def test_ports_map_to_the_parent():
    cells = netlist.parse(BIQUAD)
    cell = cells["espgmc_biquad1"]
    binding = ["inp", "inn", "xdut.y1p", "xdut.y1n", "xdut.vcm", "0"]
    assert netlist.hierarchical("xdut.xsection1", cell, "OUTP", binding) == "xdut.y1p"
    assert netlist.hierarchical("xdut.xsection1", cell, "XP", binding) == "xdut.xsection1.xp"
    assert netlist.hierarchical("xdut.xsection1", cell, "0", binding) == "0"


TOP = """.subckt espgmc INP INN OUTP OUTN VDD VSS
xbias EN VBN VCM VDD VSS espgmc_bias
xcmref VCM VBN CML VDD VSS espgmc_cmref
xsection1 INP INN Y1P Y1N VCM VSS espgmc_biquad1
xsection2 Y1P Y1N Y2P Y2N VCM VSS espgmc_biquad2
.ends espgmc
"""
BIAS = """.subckt espgmc_bias EN VBN VCM VDD VSS
xpr xr VCM tail VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 $ pf
.ends espgmc_bias
"""


CMREF = """.subckt espgmc_cmref VCM VBN CML VDD VSS
xcm rep CMR cm VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=1.5
xafollow VDD agate CMR VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15
.ends espgmc_cmref
"""


def texts(bias=BIAS, cmref=CMREF, top=TOP):
    return {
        "netlist": bias + cmref,
        "biquad1": BIQUAD,
        "biquad2": BIQUAD.replace("biquad1", "biquad2"),
        "top": top,
    }


def test_every_loop_is_cut_and_injected():
    cut, injection, found = loops.cut_circuit(texts())
    assert "xcmx XP XN VCM cut_x1" in cut["biquad1"]
    assert "xcmy OUTP OUTN VCM cut_y2" in cut["biquad2"]
    assert "xpr xr cut_vcm tail VSS" in cut["netlist"]
    assert found["y1"] == {"driver": "xdut.xsection1.cut_y1", "load": "xdut.xsection1.cmcy",
                           "pair": ["xdut.y1p", "xdut.y1n"]}
    assert found["vcm"]["driver"] == "xdut.vcm"
    assert found["vcm"]["load"] == "xdut.xbias.cut_vcm"
    assert "vinj_x2 xdut.xsection2.cut_x2 xdut.xsection2.cmcx dc 0 ac 0" in injection
    assert "iinj_x2 0 xdut.xsection2.cmcx dc 0 ac 0" in injection
    assert len(injection) == 12


def test_master_loop_is_cut_at_the_replica_cmc_load():
    cut, injection, found = loops.cut_circuit(texts())
    assert "xcm rep cut_cm_master cm VDD" in cut["netlist"]
    assert "xafollow VDD agate CMR VSS" in cut["netlist"]
    assert found["cm_master"] == {"driver": "xdut.xcmref.cmr", "load": "xdut.xcmref.cut_cm_master", "pair": None}
    assert "vinj_cm_master xdut.xcmref.cmr xdut.xcmref.cut_cm_master dc 0 ac 0" in injection


def test_master_load_off_the_copy_amplifier_fails():
    with pytest.raises(ValueError, match="not on the source of xafollow"):
        loops.cut_circuit(texts(cmref=CMREF.replace("xcm rep CMR", "xcm rep VBN")))
    with pytest.raises(ValueError, match="not on the source of xafollow"):
        loops.cut_circuit(texts(cmref=CMREF.replace("xafollow ", "xbfollow ")))


def test_missing_master_replica_fails():
    with pytest.raises(ValueError, match="0 instances of espgmc_cmref"):
        loops.cut_circuit(texts(top=TOP.replace("xcmref VCM VBN CML VDD VSS espgmc_cmref\n", "")))


def test_replica_gate_off_vcm_fails():
    with pytest.raises(ValueError, match="not on VCM"):
        loops.cut_circuit(texts(BIAS.replace("xr VCM tail", "xr VBN tail")))


def test_missing_replica_fails():
    with pytest.raises(ValueError, match="0 matching"):
        loops.cut_circuit(texts(BIAS.replace("xpr ", "xpq ")))


FLAT = """.subckt section INP INN OUTP OUTN VSS VDD
X0 cmcx gate VDD VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5
X1 VSS vbn cmcx VSS sky130_fd_pr__nfet_01v8 w=16 l=2
X2 OUTP cmcx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2
C0 cmcx VSS 1.5f
.ends section
"""


def test_flat_cut_moves_drivers_and_keeps_gates():
    text = netlist.replace_channel_terminals(FLAT, "section", "CMCX", "cut")
    devices = {instance.name: instance.nodes for instance in netlist.parse(text)["section"].instances}
    assert devices["X0"][0] == "cut"
    assert devices["X1"][2] == "cut"
    assert devices["X2"][1] == "cmcx"
    assert "C0 cmcx VSS 1.5f" in text


def test_flat_cut_without_a_driver_fails():
    with pytest.raises(ValueError, match="drives"):
        netlist.replace_channel_terminals(FLAT, "section", "outn", "cut")


class FakeLoopBench:
    """Stands in for the simulator: each loop's gain and common-mode offset per code."""

    def __init__(self, offsets, flipped):
        self.offsets = offsets
        self.flipped = flipped
        self.code = None

    def set_code(self, code):
        self.code = code

    def check_common_mode(self):
        return 0.95, {name: 1e-3 * self.offsets[name][self.code] for name in loops.LOOPS}

    def loop_gain(self, name):
        loop = two_pole(FREQ, 1000, 1e4, 1e9)
        if (name, self.code) in self.flipped:
            # a first pole in the right half plane, as the stability test builds it
            s = 2j * np.pi * FREQ
            loop = -1000 / ((1 - s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e9)))
        return 27.0, FREQ, loop


@pytest.mark.parametrize("order", [(4.0, -12.5), (-12.5, 4.0)])
def test_cmfb_prints_each_loop_once_with_its_largest_offset(order):
    offsets = {name: dict(zip(loops.CODES, order)) for name in loops.LOOPS}
    offsets["y2"] = dict(zip(loops.CODES, (1.0, -2.0)))
    figures, repeated = loops.run_cmfb(FakeLoopBench(offsets, flipped={("x2", loops.CODES[1])}))
    printed = {}
    for name, value in repeated:
        printed.setdefault(name, []).append(value)
    assert sorted(printed) == ["cm_offset_mv", "phase_margin_deg", "rhp_poles"]
    assert all(len(values) == len(loops.LOOPS) for values in printed.values())
    assert printed["cm_offset_mv"] == pytest.approx([-12.5, -12.5, -12.5, -2.0])
    assert printed["rhp_poles"] == [0, 0, 1, 0]
    assert figures["x2_rhp_poles"] == 1


def test_parse_accepts_an_identical_second_copy():
    cell = ".subckt a p n\nx1 p n b\n.ends a\n"
    assert list(netlist.parse(cell + cell)) == ["a"]


def test_parse_rejects_a_differing_second_copy():
    first = ".subckt a p n\nx1 p n b\n.ends a\n"
    second = ".subckt a p n\nx1 n p b\n.ends a\n"
    with pytest.raises(ValueError, match="two different subcircuits a"):
        netlist.parse(first + second)
