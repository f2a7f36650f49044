import numpy as np
import pytest

from espgmc import measure

F0 = 10e6


def record(hd3_dbc, hd2_dbc=None, stop=2.4e-6, largest_step=0.1e-9, seed=1):
    # uneven steps as a simulator takes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * largest_step, largest_step, int(2 * stop / largest_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= stop]

    w = 2 * np.pi * F0
    amplitude = 0.2
    v = 0.05 + amplitude * np.sin(w * t + 0.3)
    v += amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * w * t + 1.1)
    if hd2_dbc is not None:
        v += amplitude * 10 ** (hd2_dbc / 20) * np.sin(2 * w * t + 0.7)

    # start-up disturbance before the window
    v += np.where(t < 290e-9, 0.1 * np.sin(3 * w * t), 0.0)
    return t, v


def test_known_third_harmonic():
    t, v = record(-45.0)
    assert measure.hd3_dbc(t, v, F0) == pytest.approx(-45.0, abs=0.05)


def test_second_harmonic_does_not_count():
    t, v = record(-45.0, hd2_dbc=-30.0)
    assert measure.hd3_dbc(t, v, F0) == pytest.approx(-45.0, abs=0.05)
    t, v = record(-200.0, hd2_dbc=-30.0)
    assert measure.hd3_dbc(t, v, F0) < -90


def test_window_starts_at_t_start():
    t, v = record(-60.0)
    assert measure.hd3_dbc(t, v, F0) == pytest.approx(-60.0, abs=0.1)
    assert measure.hd3_dbc(t, v, F0, periods=2, t_start=0.0) > -40


def test_short_record_raises():
    t, v = record(-45.0, stop=2.2e-6)
    with pytest.raises(ValueError, match="needs"):
        measure.hd3_dbc(t, v, F0)


def test_coarse_step_raises():
    t, v = record(-45.0, largest_step=2e-9)
    with pytest.raises(ValueError, match="time step"):
        measure.hd3_dbc(t, v, F0)


def test_flat_record_raises():
    t = np.linspace(0, 2.4e-6, 30001)
    with pytest.raises(ValueError, match="no fundamental"):
        measure.hd3_dbc(t, np.full_like(t, 0.9), F0)


def test_nan_raises():
    t, v = record(-45.0)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.hd3_dbc(t, v, F0)


def test_tone_amplitude():
    # amplitude 0.2 V, so 0.4 Vpp, with a harmonic and an offset that must not count
    t, v = record(-20.0, hd2_dbc=-25.0)
    assert measure.tone_vpp(t, v, F0) == pytest.approx(0.4, rel=1e-3)
    assert measure.tone_vpp(t, 0.5 * v, F0) == pytest.approx(0.2, rel=1e-3)


def test_tone_amplitude_flat_raises():
    t = np.linspace(0, 2.4e-6, 30001)
    with pytest.raises(ValueError, match="no fundamental"):
        measure.tone_vpp(t, np.full_like(t, 0.9), F0)


def test_tone_amplitude_short_record_raises():
    t, v = record(-45.0, stop=2.2e-6)
    with pytest.raises(ValueError, match="needs"):
        measure.tone_vpp(t, v, F0)
