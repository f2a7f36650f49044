import copy
import math
from pathlib import Path

import numpy as np
import pytest

from espgmc import model

CASES = Path(__file__).parent / "cases"
GM = 400e-6
FC = 50e6
Q1 = 1.3066
Q2 = 0.5412
C = GM / (2 * math.pi * FC)
NOISE = 1e-22  # A^2/Hz


def section(q, noisy=(), psd=NOISE, damping_gm=None):
    def cell(name, gm=GM):
        return model.Transconductance(gm, noise_psd=psd if name in noisy else 0.0)

    return model.Section(cell("gm_in"), cell("gm_forward"), cell("gm_feedback"),
                         model.Node(C, GM / q), model.Node(C, 0.0),
                         cell("gm_damping", damping_gm or GM / q))


def single(noisy=(), buffer_gain=1.0, buffer_psd=0.0, psd=NOISE):
    return model.Filter((section(Q1, noisy, psd),), model.Buffer(buffer_gain, 0.0, buffer_psd))


# noise

@pytest.mark.parametrize("name", ["gm_in", "gm_feedback", "gm_damping"])
def test_x_node_source_is_one_over_gm_at_dc_and_q_over_gm_at_omega0(name):
    filt = single([name])
    assert model.noise_density(filt, 1e3, 0) == pytest.approx(math.sqrt(NOISE) / GM, rel=1e-4)
    assert model.noise_density(filt, FC, 0) == pytest.approx(math.sqrt(NOISE) * Q1 / GM, rel=1e-4)


def test_y_node_source_is_one_over_q_gm_at_dc():
    filt = single(["gm_forward"])
    assert model.noise_density(filt, 1e3, 0) == pytest.approx(math.sqrt(NOISE) / (Q1 * GM), rel=1e-4)


def test_buffer_gain_scales_the_section_noise():
    assert (model.noise_density(single(["gm_in"], buffer_gain=0.5), 1e3, 0)
            == pytest.approx(0.5 * math.sqrt(NOISE) / GM, rel=1e-4))


def test_white_buffer_noise_integrates_over_99_mhz():
    filt = single(buffer_psd=1e-16)
    assert model.integrated_noise_uv(filt, 0) == pytest.approx(1e6 * math.sqrt(1e-16 * 99e6), rel=1e-3)


def test_flicker_corner_doubles_the_power():
    cell = model.Transconductance(GM, noise_psd=NOISE, flicker_hz=2e6)
    assert cell.noise([2e6, 1e9]) == pytest.approx([2 * NOISE, NOISE * 1.002])


def test_first_section_noise_passes_through_the_second():
    filt = model.Filter((section(Q1, ["gm_in"]), section(Q2)), model.Buffer(1.0))
    freq = np.array([1e6, 30e6, 70e6])
    expected = math.sqrt(NOISE) * np.abs(filt.sections[0].node_transfers(freq, 0)[0]
                                         * filt.sections[1].response(freq, 0))
    assert model.noise_density(filt, freq, 0) == pytest.approx(expected, rel=1e-6)
    # the second section's own Y source reaches the output through the buffer alone
    later = model.Filter((section(Q1), section(Q2, ["gm_forward"])), model.Buffer(1.0))
    assert model.noise_density(later, 1e3, 0) == pytest.approx(math.sqrt(NOISE) / (Q2 * GM), rel=1e-4)


def test_four_times_the_power_doubles_the_noise():
    low = model.integrated_noise_uv(single(["gm_in", "gm_forward"]), 0)
    high = model.integrated_noise_uv(single(["gm_in", "gm_forward"], psd=4 * NOISE), 0)
    assert high == pytest.approx(2 * low, rel=1e-9)
    assert low > 0


def test_contributions_add_up():
    filt = single(["gm_in", "gm_forward"], buffer_psd=1e-17)
    freq = np.logspace(6, 8, 5)
    parts = model.noise_contributions(filt, freq, 3)
    assert parts["section1.gm_feedback"] == pytest.approx(np.zeros(5))
    assert np.sqrt(sum(parts.values())) == pytest.approx(model.noise_density(filt, freq, 3))


def test_noise_needs_the_damping_cell():
    bare = model.Section(*[model.Transconductance(GM)] * 3, model.Node(C, GM / Q1), model.Node(C, 0.0))
    with pytest.raises(ValueError, match="gm_damping"):
        model.noise_density(model.Filter((bare,), model.Buffer(1.0)), 1e6, 0)
    with pytest.raises(ValueError, match="gm_damping"):
        model.offset_gains(model.Filter((bare,), model.Buffer(1.0)))


@pytest.mark.parametrize("value", [float("nan"), -1e-22, "garbled"])
def test_bad_noise_parameter_raises(value):
    with pytest.raises(ValueError):
        model.Transconductance(GM, noise_psd=value)
    with pytest.raises(ValueError):
        model.Buffer(1.0, 0.0, value)


# offset

def test_offset_gains_of_one_section():
    gains = model.offset_gains(single(buffer_gain=0.9))
    assert gains["section1.gm_in"] == pytest.approx(0.9)
    assert gains["section1.gm_feedback"] == pytest.approx(0.9)
    assert gains["section1.gm_damping"] == pytest.approx(0.9 / Q1)
    assert gains["section1.gm_forward"] == pytest.approx(0.9 / Q1)
    assert gains["buffer"] == pytest.approx(0.9)


def test_offset_gain_follows_the_cell_gm():
    # a damping cell of twice the node conductance gives twice the current per volt
    filt = model.Filter((section(Q1, damping_gm=2 * GM / Q1),), model.Buffer(1.0))
    assert model.offset_gains(filt)["section1.gm_damping"] == pytest.approx(2 / Q1)


def test_first_section_offset_sees_the_second_section_gain():
    second = section(Q2)
    # input cell at half the feedback gm halves the second section's DC gain
    halved = model.Section(model.Transconductance(GM / 2), *[getattr(second, name) for name in
                                                            ("gm_forward", "gm_feedback", "x", "y", "gm_damping")])
    gains = model.offset_gains(model.Filter((section(Q1), halved), model.Buffer(1.0)))
    assert gains["section1.gm_forward"] == pytest.approx(0.5 / Q1)
    assert gains["section2.gm_in"] == pytest.approx(0.5)
    assert gains["section2.gm_feedback"] == pytest.approx(1.0)


SIGMAS = {"gm": 1e-3, "gmq1": 1.5e-3, "gmq2": 0.7e-3, "buffer": 2e-3}


def test_output_sigma_from_cell_sigmas():
    filt = model.Filter((section(Q1), section(Q2)), model.Buffer(1.0))
    expected = math.sqrt(4 * 1e-6 + (1 / Q1) ** 2 * 1e-6 + (1.5e-3 / Q1) ** 2
                         + (1 / Q2) ** 2 * 1e-6 + (0.7e-3 / Q2) ** 2 + 4e-6)
    assert model.output_offset_sigma(filt, SIGMAS) == pytest.approx(expected, rel=1e-6)


def test_doubled_sigmas_double_the_output_sigma():
    filt = model.Filter((section(Q1), section(Q2)), model.Buffer(0.95))
    single_sigma = model.output_offset_sigma(filt, SIGMAS)
    assert model.output_offset_sigma(filt, {k: 2 * v for k, v in SIGMAS.items()}) == pytest.approx(2 * single_sigma)
    # the buffer alone, in both orders of the two largest sigmas
    only_buffer = {"gm": 0.0, "gmq1": 0.0, "gmq2": 0.0, "buffer": 3e-3}
    assert model.output_offset_sigma(filt, only_buffer) == pytest.approx(0.95 * 3e-3)
    only_damping = {"gm": 0.0, "gmq1": 0.0, "gmq2": 3e-3, "buffer": 0.0}
    assert model.output_offset_sigma(filt, only_damping) == pytest.approx(0.95 * 3e-3 / Q2)


@pytest.mark.parametrize("change", [{"gmq2": None}, {"buffer": float("nan")}, {"gm": -1e-3}, {"gmq1": "garbled"}])
def test_bad_or_missing_sigma_raises(change):
    sigmas = dict(SIGMAS)
    for key, value in change.items():
        if value is None:
            del sigmas[key]
        else:
            sigmas[key] = value
    filt = model.Filter((section(Q1), section(Q2)), model.Buffer(1.0))
    with pytest.raises(ValueError):
        model.output_offset_sigma(filt, sigmas)


# plain data

def test_noise_and_damping_survive_plain_data():
    filt = model.Filter((section(Q1, ["gm_in"]), section(Q2)), model.Buffer(0.9, 1e-10, 1e-17, 1e6))
    again = model.from_dict(model.to_dict(filt))
    freq = np.logspace(6, 8, 7)
    assert model.noise_density(again, freq, 7) == pytest.approx(model.noise_density(filt, freq, 7))
    assert again.sections[1].gm_damping == filt.sections[1].gm_damping


def test_first_cut_file_loads_without_noise():
    models = model.load(CASES / "model_without_noise.json")
    filt = models[27.0]
    assert filt.sections[0].gm_damping is None
    assert filt.buffer.noise_psd == 0.0
    assert 40e6 < model.corner_frequency(filt, 12) < 60e6


def test_garbled_damping_entry_raises():
    data = model.to_dict(model.Filter((section(Q1),), model.Buffer(1.0)))
    broken = copy.deepcopy(data)
    del broken["sections"][0]["gm_damping"]["gm"]
    with pytest.raises(ValueError, match="missing"):
        model.from_dict(broken)
