import numpy as np
import pytest

from espgmc import measure

FIRST = 100e-9
SECOND = 3.2e-6
TIME = np.arange(0, 5.4e-6, 1e-9)


def wake(tau_first, tau_second, level=0.2):
    v = np.zeros_like(TIME)
    for edge, tau, stop in ((FIRST, tau_first, 2.2e-6), (SECOND, tau_second, np.inf)):
        on = (TIME >= edge) & (TIME < stop)
        v[on] = level * (1 - np.exp(-(TIME[on] - edge) / tau))
    return v


def settled(tau):
    return 100 * (np.exp(-200 / tau) - np.exp(-2000 / tau)) / (1 - np.exp(-2000 / tau))


@pytest.mark.parametrize("tau_first, tau_second", [(40.0, 30.0), (30.0, 40.0)])
def test_worse_enable_in_either_position(tau_first, tau_second):
    v = wake(tau_first * 1e-9, tau_second * 1e-9)
    error = measure.settle_error_pct(TIME, v, [FIRST, SECOND])
    assert error == pytest.approx(settled(40.0), rel=1e-3)
    assert settled(40.0) > 3 * settled(30.0)


def test_late_ringing_counts():
    v = wake(10e-9, 10e-9)
    late = TIME - SECOND - 500e-9
    v += np.where(late > 0, 0.01 * np.sin(2 * np.pi * 20e6 * late) * np.exp(-late / 100e-9), 0.0)

    assert abs(np.interp(SECOND + 200e-9, TIME, v) - 0.2) < 1e-6
    error = measure.settle_error_pct(TIME, v, [FIRST, SECOND])
    assert 4.0 < error < 5.0


@pytest.mark.parametrize("level, dead", [(0.0, True), (0.17, True), (-0.2, True), (0.185, False)])
def test_dead_output_reads_100(level, dead):
    error = measure.settle_error_pct(TIME, wake(30e-9, 30e-9, level), [FIRST, SECOND])
    assert (error == 100.0) == dead


def test_one_dead_enable_reads_100():
    v = wake(30e-9, 30e-9)
    v[TIME >= SECOND] = 0.0
    assert measure.settle_error_pct(TIME, v, [FIRST, SECOND]) == 100.0


def test_settle_record_too_short_raises():
    with pytest.raises(ValueError, match="time record"):
        measure.settle_error_pct(TIME, wake(30e-9, 30e-9), [FIRST, 3.5e-6])
    with pytest.raises(ValueError, match="empty"):
        measure.settle_error_pct(TIME, wake(30e-9, 30e-9), [])


def reference(edge, tau=10e-9, final=20e-6):
    t = np.arange(0, 2e-6, 0.1e-9)
    i = np.where(t > edge, final * (1 - np.exp(-(t - edge) / tau)), 0.0)
    return t, i


@pytest.mark.parametrize("edge", [100e-9, 300e-9])
def test_startup_of_exponential(edge):
    t, i = reference(edge)
    assert measure.startup_ns(t, i, edge, 20e-6) == pytest.approx(10 * np.log(100), rel=2e-3)


def test_startup_takes_the_last_entry():
    edge = 100e-9
    t, i = reference(edge, tau=5e-9)
    i[(t > edge + 150e-9) & (t < edge + 160e-9)] *= 0.95
    assert measure.startup_ns(t, i, edge, 20e-6) == pytest.approx(160.0, abs=0.2)


def test_startup_of_falling_current():
    t = np.arange(0, 2e-6, 0.1e-9)
    i = np.where(t > 100e-9, 20e-6 * (1 + np.exp(-(t - 100e-9) / 10e-9)), 40e-6)
    assert measure.startup_ns(t, i, 100e-9, 20e-6) == pytest.approx(10 * np.log(100), rel=2e-3)


@pytest.mark.parametrize("final, dead", [(1e-9, True), (3.9e-6, True), (-20e-6, True), (4.1e-6, False)])
def test_dead_reference_reads_10000(final, dead):
    t, i = reference(100e-9, final=final)
    assert (measure.startup_ns(t, i, 100e-9, 20e-6) == 10000.0) == dead


def test_startup_bad_input_raises():
    t, i = reference(100e-9)
    with pytest.raises(ValueError, match="outside the record"):
        measure.startup_ns(t, i, 3e-6, 20e-6)
    with pytest.raises(ValueError, match="points"):
        measure.startup_ns(t, i[:-1], 100e-9, 20e-6)


def test_power_over_window():
    t = np.linspace(0, 4e-6, 4001)
    current = np.where((t > 1.4e-6) & (t < 2.1e-6), -4.3e-3, -10e-3)
    assert measure.supply_power_mw(t, current, 1.8, 1.5e-6, 2e-6) == pytest.approx(7.74)


def test_window_average_of_ramp():
    t = np.linspace(0, 1e-6, 11)
    assert measure.window_average(t, 2 * t / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="needed"):
        measure.window_average(t, t, 0.5e-6, 1.5e-6)
