import numpy as np
import pytest

from espgmc import benches


def test_shift_is_absolute_and_in_percent():
    shifts = benches.shift_pct([48.1e6, 50.8e6], 50e6)
    assert shifts == pytest.approx([3.8, 1.6])


def test_shift_keeps_the_order_of_the_values():
    low, high = 48.1e6, 50.8e6
    assert benches.shift_pct([high, low], 50e6) == pytest.approx([1.6, 3.8])
    assert benches.shift_pct([low, high], 50e6) == pytest.approx([3.8, 1.6])


def test_shift_of_the_reference_is_zero():
    assert benches.shift_pct([50e6], 50e6) == pytest.approx([0.0])


@pytest.mark.parametrize("values, reference", [
    ([], 50e6),
    ([np.nan, 50e6], 50e6),
    ([-48e6], 50e6),
    ([48e6], 0.0),
    ([48e6], np.inf),
    ([[48e6, 49e6]], 50e6),
])
def test_garbled_input_fails(values, reference):
    with pytest.raises(ValueError):
        benches.shift_pct(values, reference)


def test_text_input_fails():
    with pytest.raises(ValueError):
        benches.shift_pct(["fast"], 50e6)


def test_combination_tags_name_temperature_and_supply():
    assert benches._tag(0.0, 1.62) == "0c_1v62"
    assert benches._tag(85.0, 1.98) == "85c_1v98"
    assert benches._tag(27.0, 1.8) == "27c_1v80"


class FakeSpice:
    def __init__(self, op_lines=(), supply=None, vbn=0.74):
        self.commands = []
        self.op_lines = list(op_lines)
        self.supply = supply
        self.vbn = vbn
        self.level = None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter vdd dc="):
            self.level = float(text.split("=")[1])
        return self.op_lines if text == "op" else []

    def vector(self, name):
        values = {"v(vdd)": self.supply if self.supply is not None else self.level, "v(xdut.vbn)": self.vbn}
        return np.array([values[name]])


def filter_on(spice, code=5):
    filt = object.__new__(benches.Filter)
    filt.spice = spice
    filt.vdd = 1.8
    filt.code = code
    return filt


def test_supply_moves_enable_and_trim_pins():
    spice = FakeSpice()
    assert filter_on(spice).set_supply(1.62) == pytest.approx(1.62)
    assert "alter ven dc=1.62" in spice.commands
    # code 5 holds bits 0 and 2 high
    assert "alter vt0 dc=1.62" in spice.commands
    assert "alter vt1 dc=0" in spice.commands
    assert "alter vt2 dc=1.62" in spice.commands


def test_transient_operating_point_fails():
    spice = FakeSpice(op_lines=["Warning: source stepping failed", "Transient op started"])
    with pytest.raises(benches.SpiceError, match="did not converge"):
        filter_on(spice).set_supply(1.62)


def test_supply_that_did_not_take_effect_fails():
    with pytest.raises(benches.SpiceError, match="supply reads 1.8000 V"):
        filter_on(FakeSpice(supply=1.8)).set_supply(1.98)


def test_dead_bias_at_a_new_supply_fails():
    with pytest.raises(benches.SpiceError, match="bias is not running"):
        filter_on(FakeSpice(vbn=0.0)).set_supply(1.62)
