import numpy as np
import pytest
from scipy import signal

from espgmc import measure

FREQ = np.logspace(5, 9, 201)


def butterworth(fc, freq=FREQ):
    b, a = signal.butter(4, 2 * np.pi * fc, analog=True)
    return np.abs(signal.freqs(b, a, worN=2 * np.pi * freq)[1])


def cascade(fc, q_values, freq=FREQ):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * fc
    response = np.ones_like(s)
    for q in q_values:
        response *= w0**2 / (s**2 + s * w0 / q + w0**2)
    return np.abs(response)


def db(x):
    return 20 * np.log10(x)


@pytest.mark.parametrize("fc", [32e6, 45e6, 50e6, 55e6, 68e6])
def test_corner_frequency_recovers_butterworth(fc):
    assert measure.corner_frequency(FREQ, butterworth(fc)) == pytest.approx(fc, rel=0.005)


def test_corner_frequency_takes_complex_gain():
    b, a = signal.butter(4, 2 * np.pi * 50e6, analog=True)
    response = signal.freqs(b, a, worN=2 * np.pi * FREQ)[1]
    assert measure.corner_frequency(FREQ, 3 * response) == pytest.approx(50e6, rel=0.005)


def test_corner_frequency_refers_to_one_megahertz():
    # gain below 1 MHz must not move the reference
    gain = butterworth(50e6) * np.where(FREQ < 0.5e6, 3.0, 1.0)
    assert measure.corner_frequency(FREQ, gain) == pytest.approx(50e6, rel=0.005)


def test_corner_frequency_without_crossing_raises():
    with pytest.raises(ValueError, match="never falls"):
        measure.corner_frequency(FREQ, np.ones_like(FREQ))
    with pytest.raises(ValueError, match="never falls"):
        measure.corner_frequency(FREQ[FREQ < 40e6], butterworth(50e6, FREQ[FREQ < 40e6]))


@pytest.mark.parametrize("freq, gain, message", [
    (FREQ[FREQ > 2e6], butterworth(50e6, FREQ[FREQ > 2e6]), "needed"),
    (FREQ, np.where(FREQ > 1e8, np.nan, 1.0), "NaN"),
    (FREQ, butterworth(50e6)[:-1], "points"),
    (FREQ[::-1], butterworth(50e6), "increasing"),
    (FREQ, np.where(FREQ > 1e8, 0.0, 1.0), "positive magnitude"),
    (FREQ, -butterworth(50e6), "positive magnitude"),
    (FREQ, ["one"] * FREQ.size, "not numeric"),
])
def test_corner_frequency_bad_input_raises(freq, gain, message):
    with pytest.raises(ValueError, match=message):
        measure.corner_frequency(freq, gain)


def test_deviation_of_ideal_is_zero_for_any_flat_gain():
    assert measure.butterworth_deviation_db(FREQ, butterworth(50e6)) < 0.005
    assert measure.butterworth_deviation_db(FREQ, 0.4 * butterworth(50e6)) < 0.005


def test_deviation_refers_both_to_one_megahertz():
    # the ideal is 0.17 dB down at 1 MHz with a 1.5 MHz corner
    assert measure.butterworth_deviation_db(FREQ, 2 * butterworth(1.5e6), fc=1.5e6) < 0.005


def test_deviation_of_shifted_corner():
    band = FREQ[(FREQ >= 1e6) & (FREQ <= 1e8)]
    expected = np.max(np.abs(
        db(butterworth(55e6, band) / butterworth(55e6, 1e6))
        - db(butterworth(50e6, band) / butterworth(50e6, 1e6))))

    deviation = measure.butterworth_deviation_db(FREQ, butterworth(55e6))
    assert deviation == pytest.approx(expected, abs=0.01)
    assert deviation > 1.0


def test_deviation_of_raised_q():
    ideal = cascade(50e6, [1.3066, 0.5412])
    raised = cascade(50e6, [1.3066, 0.5412 * 1.08])
    band = (FREQ >= 1e6) & (FREQ <= 1e8)
    expected = np.max(np.abs(db(raised[band]) - db(ideal[band])))

    assert measure.butterworth_deviation_db(FREQ, ideal) < 0.01
    deviation = measure.butterworth_deviation_db(FREQ, raised)
    assert deviation == pytest.approx(expected, abs=0.01)
    assert deviation > 0.3


def test_deviation_needs_the_whole_band():
    short = FREQ[FREQ < 80e6]
    with pytest.raises(ValueError, match="needed"):
        measure.butterworth_deviation_db(short, butterworth(50e6, short))


def test_stopband_of_ideal():
    b, a = signal.butter(4, 2 * np.pi * 50e6, analog=True)
    low, high = np.abs(signal.freqs(b, a, worN=2 * np.pi * np.array([1e6, 200e6]))[1])
    expected = db(low / high)

    assert measure.stopband_db(FREQ, butterworth(50e6)) == pytest.approx(expected, abs=0.02)
    assert measure.stopband_db(FREQ, 5 * butterworth(50e6)) == pytest.approx(expected, abs=0.02)


def test_stopband_rises_with_lower_corner():
    assert measure.stopband_db(FREQ, butterworth(40e6)) > measure.stopband_db(FREQ, butterworth(50e6)) + 6


def test_stopband_outside_sweep_raises():
    short = FREQ[FREQ < 150e6]
    with pytest.raises(ValueError, match="needed"):
        measure.stopband_db(short, butterworth(50e6, short))
