import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from espgmc import measure, model

CASES = Path(__file__).parent / "cases"
GM = 400e-6
FC = 50e6
Q1 = 1.3066
Q2 = 0.5412


def ideal_section(q, c_scale=1.0, delay=0.0):
    c = GM / (2 * math.pi * FC) * c_scale
    unit = model.Transconductance(GM, delay)
    return model.Section(unit, unit, unit, model.Node(c, GM / q), model.Node(c, 0.0))


def ideal_filter(c_scale=1.0, delay=0.0, c_bits=(0.0,) * 5):
    sections = []
    for q in (Q1, Q2):
        section = ideal_section(q, c_scale, delay)
        x = model.Node(section.x.c_fixed, section.x.g_fixed, c_bits)
        y = model.Node(section.y.c_fixed, section.y.g_fixed, c_bits)
        sections.append(model.Section(section.gm_in, section.gm_forward, section.gm_feedback, x, y))
    return model.Filter(tuple(sections), model.Buffer(1.0))


def test_ideal_filter_is_a_50_mhz_butterworth():
    butterworth = ideal_filter()
    assert model.corner_frequency(butterworth, 0) == pytest.approx(FC, rel=0.005)
    freq = np.logspace(6, 8, 41)
    gain_db = 20 * np.log10(np.abs(model.response(butterworth, freq, 0)))
    assert gain_db == pytest.approx(measure.butterworth_db(freq, FC), abs=0.01)


def test_section_q_and_omega0():
    section = ideal_section(Q1)
    assert section.q(0) == pytest.approx(Q1)
    assert section.omega0(0) == pytest.approx(2 * math.pi * FC)


def test_double_capacitance_halves_omega0():
    single = ideal_section(Q2)
    double = ideal_section(Q2, c_scale=2.0)
    assert double.omega0(0) == pytest.approx(single.omega0(0) / 2)
    ratio = model.corner_frequency(ideal_filter(2.0), 0) / model.corner_frequency(ideal_filter(), 0)
    assert ratio == pytest.approx(0.5, rel=0.005)


def test_q_rises_with_excess_phase():
    freq = np.logspace(6, 9, 2001)
    peaks = []
    for delay in (0.0, 0.1e-9, 0.2e-9):
        section = ideal_section(Q1, delay=delay)
        peaks.append(measure.peaking_q(measure.peaking_db(freq, np.abs(section.response(freq, 0)))))
    assert peaks[0] == pytest.approx(Q1, rel=0.01)
    assert peaks[0] < peaks[1] < peaks[2]
    # about 2 Q w0 tau per section at this Q
    assert peaks[1] / peaks[0] - 1 == pytest.approx(2 * Q1 * 2 * math.pi * FC * 0.1e-9, rel=0.4)


def test_bits_add_capacitance_and_codes_fall_in_frequency():
    c = GM / (2 * math.pi * FC)
    bits = tuple(0.02 * c * (1 << bit) for bit in range(5))
    trimmed = ideal_filter(c_scale=0.8, c_bits=bits)
    node = trimmed.sections[0].x
    assert node.capacitance(0b10101) == pytest.approx(node.c_fixed + bits[0] + bits[2] + bits[4])
    fc = model.fc_by_code(trimmed)
    assert all(high > low for high, low in zip(fc[:-1], fc[1:]))
    # 0.8 + 0.02 k = 1 at k = 10
    assert model.nearest_code(trimmed) == 10
    figures = model.trim_figures(trimmed)
    assert figures["fc_code0_mhz"] == pytest.approx(FC / 0.8 / 1e6, rel=0.005)
    assert figures["fc_code31_mhz"] == pytest.approx(FC / (0.8 + 0.62) / 1e6, rel=0.005)
    assert figures["step_max_pct"] == pytest.approx(100 * (0.82 / 0.8 - 1), rel=0.01)


def test_code_outside_the_bank_raises():
    with pytest.raises(ValueError, match="outside"):
        model.corner_frequency(ideal_filter(), 32)


def test_parameters_survive_plain_data():
    original = ideal_filter(delay=0.1e-9)
    again = model.from_dict(model.to_dict(original))
    freq = np.logspace(6, 8, 11)
    assert np.allclose(again.response(freq, 5), original.response(freq, 5))


@pytest.mark.parametrize("path", [
    ("buffer", "gain"),
    ("sections", 0, "gm_forward", "delay_s"),
    ("sections", 1, "y", "c_fixed"),
])
def test_missing_parameter_raises(path):
    data = model.to_dict(ideal_filter())
    holder = data
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(ValueError, match="missing"):
        model.from_dict(data)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "garbled", None])
def test_bad_parameter_raises(value):
    data = model.to_dict(ideal_filter())
    broken = copy.deepcopy(data)
    broken["sections"][0]["x"]["g_fixed"] = value
    with pytest.raises(ValueError):
        model.from_dict(broken)
    broken = copy.deepcopy(data)
    broken["sections"][1]["x"]["c_bits"][3] = value
    with pytest.raises(ValueError):
        model.from_dict(broken)


def test_short_bit_list_raises():
    data = model.to_dict(ideal_filter())
    data["sections"][0]["y"]["c_bits"] = [0.0] * 4
    with pytest.raises(ValueError, match="5 values"):
        model.from_dict(data)


def test_saved_parameters_load_by_temperature(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"temperatures": {"27": model.to_dict(ideal_filter()),
                                                 "85": model.to_dict(ideal_filter(1.1))}}))
    models = model.load(path)
    assert sorted(models) == [27.0, 85.0]
    assert model.corner_frequency(models[85.0], 0) == pytest.approx(FC / 1.1, rel=0.005)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "absent.json"])
def test_unreadable_parameters_raise(name):
    with pytest.raises(ValueError):
        model.load(CASES / name)
