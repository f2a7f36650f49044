from pathlib import Path

import numpy as np
import pytest

from espgmc import blocks

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(6, np.log10(200e6), 47)


def test_gm_fit_recovers_delay_and_rise():
    omega = 2 * np.pi * FREQ
    measured = 400e-6 * (1 + 2e-20 * omega ** 2) * np.exp(-1j * omega * 95e-12)
    fit = blocks.fit_gm(FREQ, measured)
    assert fit["gm"] == pytest.approx(400e-6, rel=1e-3)
    assert fit["delay_s"] == pytest.approx(95e-12, rel=0.01)
    assert fit["rise_s2"] == pytest.approx(2e-20, rel=0.05)


def test_gm_fit_keeps_a_phase_lead_negative():
    omega = 2 * np.pi * FREQ
    fit = blocks.fit_gm(FREQ, 400e-6 * np.exp(1j * omega * 50e-12))
    assert fit["delay_s"] == pytest.approx(-50e-12, rel=0.01)


def test_gm_fit_refuses_a_reversed_or_short_sweep():
    with pytest.raises(ValueError, match="not positive"):
        blocks.fit_gm(FREQ, -400e-6 * np.ones(FREQ.size))
    with pytest.raises(ValueError, match="spans"):
        blocks.fit_gm(FREQ[:20], 400e-6 * np.ones(20))
    with pytest.raises(ValueError, match="not finite"):
        blocks.fit_gm(FREQ, np.full(FREQ.size, np.nan))


def test_buffer_fit_recovers_its_pole():
    freq = np.logspace(6, 9, 61)
    fit = blocks.fit_buffer(freq, 0.98 / (1 + 1j * freq / 2e9))
    assert fit["gain"] == pytest.approx(0.98, rel=1e-3)
    assert fit["pole_hz"] == pytest.approx(2e9, rel=0.01)
    with pytest.raises(ValueError, match="buffer gain"):
        blocks.fit_buffer(freq, -0.98 / (1 + 1j * freq / 2e9))


def test_node_parameters_split_fixed_part_and_bits():
    fixed = {"c": 1.0e-12, "g": 300e-6}
    per_state = {0: {"x1": fixed}}
    for bit in range(5):
        per_state[1 << bit] = {"x1": {"c": fixed["c"] + 15e-15 * (1 << bit) + 1e-15 * bit,
                                      "g": fixed["g"] + 0.1e-6 * bit}}
    node = blocks.node_parameters(per_state)["x1"]
    assert node["c_fixed"] == pytest.approx(1.0e-12)
    assert node["g_fixed"] == pytest.approx(300e-6)
    assert node["c_bits"] == pytest.approx([15e-15, 31e-15, 62e-15, 123e-15, 244e-15])
    assert node["g_bits"] == pytest.approx([0.0, 0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6])


def test_node_parameters_need_every_bit():
    with pytest.raises(KeyError):
        blocks.node_parameters({0: {"x1": {"c": 1e-12, "g": 0.0}}})


def test_bench_lines_go_into_the_named_cell_only():
    text = (CASES / "two_cells.sp").read_text()
    edited = blocks.insert_lines(text, "espgmc_biquad2", blocks.node_lines(2))
    lines = edited.splitlines()
    ends = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    current = [number for number, line in enumerate(lines) if line.startswith("itestx")]
    assert len(current) == 1
    assert ends[0] < current[0] < ends[1]
    assert "itestx XN XP dc 0 ac 0" in lines


def test_bench_lines_need_the_cell():
    text = (CASES / "two_cells.sp").read_text()
    with pytest.raises(ValueError, match="espgmc_missing"):
        blocks.insert_lines(text, "espgmc_missing", ["r1 a b 1"])


def test_noise_fit_recovers_white_level_and_flicker_corner():
    freq = np.logspace(6, 8, 41)
    fit = blocks.fit_noise(freq, np.sqrt(4e-23 * (1 + 3e6 / freq)))
    assert fit["noise_psd"] == pytest.approx(4e-23, rel=1e-3)
    assert fit["flicker_hz"] == pytest.approx(3e6, rel=1e-3)
    white = blocks.fit_noise(freq, np.full(freq.size, 2e-11))
    assert white["noise_psd"] == pytest.approx(4e-22, rel=1e-6)
    assert white["flicker_hz"] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("density", [np.full(41, np.nan), np.zeros(41), np.ones(40)])
def test_noise_fit_refuses_a_bad_sweep(density):
    with pytest.raises(ValueError):
        blocks.fit_noise(np.logspace(6, 8, 41), density)


def test_extra_temperatures_parse_and_refuse_garbled_lists():
    assert blocks.extra_temperatures("0,27, 85") == [0.0, 27.0, 85.0]
    assert blocks.extra_temperatures("") == []
    assert blocks.extra_temperatures(None) == []
    for text in ["0,,85", "hot", "0;85", "nan", "400"]:
        with pytest.raises(ValueError):
            blocks.extra_temperatures(text)
