import math

import numpy as np
import pytest
from scipy import signal

from espgmc import measure, trim


def falling_corners(first=60e6, slope=0.0102, codes=32):
    # fc follows 1/(C0 + k U), so 1/fc is linear in code
    return [first / (1 + slope * code) for code in range(codes)]


def butterworth_gains(corners):
    def gains_at(code):
        b, a = signal.butter(4, 2 * np.pi * corners[code], analog=True)
        response = signal.freqs(b, a, worN=2 * np.pi * np.array([trim.HIGH_TONE_HZ, trim.LOW_TONE_HZ]))[1]
        return response[0], response[1]
    return gains_at


# ratio of the two tones

def test_ratio_in_both_orders():
    assert trim.ratio_db((0.5, 1.0)) == pytest.approx(-6.0206, abs=1e-4)
    assert trim.ratio_db((1.0, 0.5)) == pytest.approx(6.0206, abs=1e-4)


def test_ratio_of_complex_gains():
    assert trim.ratio_db((0.3 + 0.4j, -1.0)) == pytest.approx(20 * math.log10(0.5))


@pytest.mark.parametrize("gains", [None, 0.5, (0.5,), (0.5, 1.0, 2.0), ("x", 1.0), (None, 1.0),
                                   (math.nan, 1.0), (0.5, math.inf), (0.0, 1.0), (0.5, 0.0)])
def test_garbled_gains_raise(gains):
    with pytest.raises(ValueError):
        trim.ratio_db(gains)


# successive approximation

def test_procedure_steps_on_butterworth():
    # code 19 is the last at or above 50 MHz (50.26 MHz), code 20 the nearest (49.83 MHz)
    corners = falling_corners()
    code, steps = trim.successive_approximation(butterworth_gains(corners))
    assert code == 19
    assert [step.code for step in steps] == [16, 24, 20, 18, 19]
    assert [step.kept for step in steps] == [True, False, False, True, True]
    assert steps[0].ratio_db == pytest.approx(measure.butterworth_db(50e6, corners[16])
                                              - measure.butterworth_db(10e6, corners[16]))
    assert abs(code - measure.nearest_code(corners)) == 1


def test_procedure_within_one_code_of_nearest():
    rng = np.random.default_rng(7)
    for _ in range(100):
        steps = rng.uniform(0.5, 2.0, 31)
        corners = rng.uniform(55e6, 66e6) / np.cumprod(np.concatenate(([1.0], 1 + steps / 100)))
        code, _ = trim.successive_approximation(butterworth_gains(corners))
        assert abs(code - measure.nearest_code(corners)) <= 1
        # the procedure keeps the last code at or above 50 MHz
        assert code == max([0] + [k for k, fc in enumerate(corners) if fc >= 50e6])


@pytest.mark.parametrize("first, code", [(75e6, 31), (45e6, 0)])
def test_procedure_at_both_edges(first, code):
    found, steps = trim.successive_approximation(butterworth_gains(falling_corners(first)))
    assert found == code
    assert all(step.kept == (code == 31) for step in steps)


def test_missing_measurement_raises():
    gains = butterworth_gains(falling_corners())

    def missing_at_24(code):
        return None if code == 24 else gains(code)

    with pytest.raises(ValueError, match="two tones"):
        trim.successive_approximation(missing_at_24)


def test_failed_measurement_raises():
    with pytest.raises(ValueError, match="not a positive"):
        trim.successive_approximation(lambda code: (math.nan, 1.0))


# search of the nearest code

def test_search_finds_nearest_in_few_visits():
    corners = falling_corners()
    code, visited = trim.nearest_code_search(lambda k: corners[k])
    assert code == 20
    assert len(visited) <= 5
    assert visited == {k: corners[k] for k in visited}
    assert list(visited) == sorted(visited)


def test_search_matches_full_sweep_on_falling_tables():
    rng = np.random.default_rng(11)
    for _ in range(300):
        steps = rng.uniform(0.1, 2.5, 31)
        corners = rng.uniform(45e6, 80e6) / np.cumprod(np.concatenate(([1.0], 1 + steps / 100)))
        code, visited = trim.nearest_code_search(lambda k: corners[k])
        assert code == measure.nearest_code(corners)
        assert len(visited) <= 12


@pytest.mark.parametrize("first, code", [(75e6, 31), (45e6, 0)])
def test_search_at_both_edges(first, code):
    corners = falling_corners(first)
    found, visited = trim.nearest_code_search(lambda k: corners[k])
    assert found == code
    assert set(visited) == {0, 31}


def test_rising_table_falls_back_to_full_sweep():
    corners = falling_corners()[::-1]
    code, visited = trim.nearest_code_search(lambda k: corners[k])
    assert code == measure.nearest_code(corners) == 11
    assert list(visited) == list(range(32))


def test_bump_seen_by_search_falls_back_to_full_sweep():
    corners = falling_corners()
    corners[19] = 49.7e6
    code, visited = trim.nearest_code_search(lambda k: corners[k])
    assert len(visited) == 32
    assert code == measure.nearest_code(corners) == 20


@pytest.mark.parametrize("bad", [math.nan, None, "50e6", -50e6, 0.0])
def test_search_with_failed_corner_raises(bad):
    corners = falling_corners()
    with pytest.raises(ValueError, match="code 31"):
        trim.nearest_code_search(lambda k: bad if k == 31 else corners[k])


# two tones from a transient

def test_tone_amplitudes_of_two_tones():
    t = np.linspace(0, 700e-9, 14001)
    v = 0.1 + 0.3 * np.sin(2 * np.pi * 10e6 * t) + 0.7 * np.sin(2 * np.pi * 50e6 * t + 0.4)
    low, high = np.abs(measure.tone_amplitudes(t, v, [10e6, 50e6], 200e-9, 500e-9))
    assert low == pytest.approx(0.3, rel=1e-3)
    assert high == pytest.approx(0.7, rel=1e-3)
    high, low = np.abs(measure.tone_amplitudes(t, v, [50e6, 10e6], 200e-9, 500e-9))
    assert (high, low) == pytest.approx((0.7, 0.3), rel=1e-3)


def test_tone_amplitudes_refuse_bad_windows():
    t = np.linspace(0, 700e-9, 14001)
    v = np.sin(2 * np.pi * 10e6 * t)
    with pytest.raises(ValueError, match="not coherent"):
        measure.tone_amplitudes(t, v, [10e6, 50e6], 200e-9, 505e-9)
    with pytest.raises(ValueError, match="record spans"):
        measure.tone_amplitudes(t, v, [10e6, 50e6], 300e-9, 500e-9)
    with pytest.raises(ValueError, match="time step"):
        measure.tone_amplitudes(t[::10], v[::10], [10e6, 50e6], 100e-9, 500e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitudes(t, np.where(t > 1e-7, np.nan, v), [10e6, 50e6], 100e-9, 500e-9)
