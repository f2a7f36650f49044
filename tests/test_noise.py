import numpy as np
import pytest

from espgmc import measure


def test_flat_density():
    freq = np.logspace(5, 9, 81)
    density = np.where((freq >= 1e6) & (freq <= 1e8), 10e-9, 1e-6)
    expected = 1e6 * np.sqrt((10e-9) ** 2 * (100e6 - 1e6))
    assert measure.integrated_noise_uv(freq, density) == pytest.approx(expected, rel=1e-6)


def test_flicker_density():
    freq = np.logspace(5, 9, 401)
    density = np.sqrt(1e-10 / freq)
    expected = 1e6 * np.sqrt(1e-10 * np.log(100))
    assert measure.integrated_noise_uv(freq, density) == pytest.approx(expected, rel=1e-3)


def test_narrower_band():
    freq = np.logspace(5, 9, 81)
    density = np.full_like(freq, 10e-9)
    expected = 1e6 * np.sqrt((10e-9) ** 2 * (50e6 - 10e6))
    assert measure.integrated_noise_uv(freq, density, 10e6, 50e6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("freq, density, message", [
    (np.logspace(6.5, 9, 51), np.full(51, 1e-8), "needed"),
    (np.logspace(5, 9, 81), np.full(81, -1e-8), "negative"),
    (np.logspace(5, 9, 81), np.full(80, 1e-8), "points"),
    (np.logspace(5, 9, 81), np.where(np.logspace(5, 9, 81) > 5e7, np.nan, 1e-8), "NaN"),
])
def test_bad_input_raises(freq, density, message):
    with pytest.raises(ValueError, match=message):
        measure.integrated_noise_uv(freq, density)
