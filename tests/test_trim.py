import numpy as np
import pytest

from espgmc import measure


def test_step_is_referred_to_the_next_code():
    assert measure.trim_steps([102e6, 100e6]) == pytest.approx([2.0])


def test_steps_of_unequal_sequence():
    steps = measure.trim_steps([60e6, 57e6, 55e6, 54e6])
    assert steps == pytest.approx([100 * (60 / 57 - 1), 100 * (57 / 55 - 1), 100 * (55 / 54 - 1)])


@pytest.mark.parametrize("fc, expected", [
    ([60e6, 57e6, 55e6, 54e6], 100 * (60 / 57 - 1)),
    ([60e6, 59e6, 57e6, 54e6], 100 * (57 / 54 - 1)),
])
def test_largest_step_in_either_position(fc, expected):
    assert measure.step_max_pct(fc) == pytest.approx(expected)


def test_rising_step_raises():
    with pytest.raises(ValueError, match="code 1 to code 2"):
        measure.step_max_pct([60e6, 57e6, 58e6, 54e6])
    with pytest.raises(ValueError, match="does not fall"):
        measure.step_max_pct([54e6, 55e6, 57e6, 60e6])


def test_reach():
    fc = np.linspace(53e6, 47e6, 32)
    assert measure.trim_reach_mhz(fc) == pytest.approx((53.0, 47.0))
    with pytest.raises(ValueError, match="expected 32"):
        measure.trim_reach_mhz(fc[:31])


@pytest.mark.parametrize("fc, code", [
    ([52e6, 50.6e6, 49.7e6, 48e6], 2),
    ([48e6, 49.7e6, 50.6e6, 52e6], 1),
])
def test_nearest_code_in_both_orders(fc, code):
    assert measure.nearest_code(fc) == code


def test_nearest_code_to_other_target():
    assert measure.nearest_code([52e6, 50.6e6, 49.7e6, 48e6], target=48.5e6) == 3


@pytest.mark.parametrize("fc", [[], [50e6, np.nan], [50e6, -1.0]])
def test_bad_codes_raise(fc):
    with pytest.raises(ValueError):
        measure.trim_steps(fc)
