import numpy as np
import pytest
from scipy import signal

from espgmc import measure


def second_order(q, f0=50e6, dc=0.9):
    freq = np.logspace(5, 9, 801)
    w0 = 2 * np.pi * f0
    _, response = signal.freqs([dc * w0 ** 2], [1, w0 / q, w0 ** 2], worN=2 * np.pi * freq)
    return freq, np.abs(response)


def analytic_peaking_db(q):
    return 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))


@pytest.mark.parametrize("q", [1.307, 2.6, 0.9])
def test_peaking_of_known_section(q):
    freq, gain = second_order(q)
    peak = measure.peaking_db(freq, gain)
    assert peak == pytest.approx(analytic_peaking_db(q), abs=0.01)
    assert measure.peaking_q(peak) == pytest.approx(q, rel=0.002)


def test_butterworth_q_peaks_three_db():
    assert analytic_peaking_db(1.307) == pytest.approx(3.01, abs=0.01)


def test_no_peaking_below_q_of_one_over_root_two():
    freq, gain = second_order(0.541)
    assert measure.peaking_db(freq, gain) == pytest.approx(0.0, abs=0.01)


def test_peak_past_the_sweep_fails():
    freq, gain = second_order(1.307, f0=2e9)
    with pytest.raises(ValueError, match="still rises"):
        measure.peaking_db(freq, gain)


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    ([1e5, 1e6, 1e7], [1.0, np.nan, 0.5]),
    ([1e5, 1e6, 1e7], [1.0, 1.2]),
    ([2e6, 1e7, 1e8], [1.0, 1.2, 0.5]),
])
def test_garbled_sweep_fails(freq, gain):
    with pytest.raises(ValueError):
        measure.peaking_db(freq, gain)


@pytest.mark.parametrize("peak", [-0.5, float("nan")])
def test_q_of_bad_peaking_fails(peak):
    with pytest.raises(ValueError):
        measure.peaking_q(peak)
