"""Small-signal model of the filter from its block parameters.

Every quantity is differential. A transconductance is the current into one output
per volt of differential input, and a node admittance is the differential test
current per volt of differential node voltage, so a section obeys

    Yx Vx = Gm1 Vin - Gm3 Vy
    Yy Vy = Gm2 Vx

and H = Gm1 Gm2 / (Yx Yy + Gm2 Gm3), with omega0 = Gm / sqrt(Cx Cy).
"""

import json
import math
from dataclasses import dataclass, fields

import numpy as np

from . import measure

BITS = 5
CODES = range(1 << BITS)
TARGET_HZ = 50e6
SWEEP_HZ = np.logspace(5, 9, 401)


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"parameter {name} is {number}")
    return number


def _numbers(values, name, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ValueError(f"parameter {name} needs {count} values")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _field(data, name, where):
    if not isinstance(data, dict) or name not in data:
        raise ValueError(f"parameter {where}.{name} is missing")
    return data[name]


@dataclass(frozen=True)
class Transconductance:
    gm: float              # S, at low frequency
    delay_s: float = 0.0   # excess phase as a delay
    rise_s2: float = 0.0   # relative magnitude change per omega squared

    def __post_init__(self):
        for item in fields(self):
            object.__setattr__(self, item.name, _number(getattr(self, item.name), item.name))
        if self.gm <= 0:
            raise ValueError(f"transconductance {self.gm} S is not positive")

    def at(self, freq):
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        return self.gm * (1 + self.rise_s2 * omega ** 2) * np.exp(-1j * omega * self.delay_s)


@dataclass(frozen=True)
class Node:
    c_fixed: float            # F, code 0
    g_fixed: float            # S, code 0, damping cell and output conductances
    c_bits: tuple = (0.0,) * BITS  # F added by each bit when on
    g_bits: tuple = (0.0,) * BITS

    def __post_init__(self):
        object.__setattr__(self, "c_fixed", _number(self.c_fixed, "c_fixed"))
        object.__setattr__(self, "g_fixed", _number(self.g_fixed, "g_fixed"))
        object.__setattr__(self, "c_bits", tuple(_numbers(list(self.c_bits), "c_bits", BITS)))
        object.__setattr__(self, "g_bits", tuple(_numbers(list(self.g_bits), "g_bits", BITS)))
        if self.c_fixed <= 0:
            raise ValueError(f"node capacitance {self.c_fixed} F is not positive")

    def capacitance(self, code):
        return self.c_fixed + sum(c for bit, c in enumerate(self.c_bits) if (code >> bit) & 1)

    def conductance(self, code):
        return self.g_fixed + sum(g for bit, g in enumerate(self.g_bits) if (code >> bit) & 1)

    def admittance(self, freq, code):
        jw = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.conductance(code) + jw * self.capacitance(code)


@dataclass(frozen=True)
class Section:
    gm_in: Transconductance
    gm_forward: Transconductance
    gm_feedback: Transconductance
    x: Node
    y: Node

    def response(self, freq, code):
        gm1 = self.gm_in.at(freq)
        gm2 = self.gm_forward.at(freq)
        gm3 = self.gm_feedback.at(freq)
        yx = self.x.admittance(freq, code)
        yy = self.y.admittance(freq, code)
        return gm1 * gm2 / (yx * yy + gm2 * gm3)

    def omega0(self, code):
        gm = math.sqrt(self.gm_forward.gm * self.gm_feedback.gm)
        return gm / math.sqrt(self.x.capacitance(code) * self.y.capacitance(code))

    def q(self, code):
        """First-order Q, without the excess phase."""
        cx, cy = self.x.capacitance(code), self.y.capacitance(code)
        gx, gy = self.x.conductance(code), self.y.conductance(code)
        return self.omega0(code) / (gx / cx + gy / cy)


@dataclass(frozen=True)
class Buffer:
    gain: float
    pole_s: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "gain", _number(self.gain, "gain"))
        object.__setattr__(self, "pole_s", _number(self.pole_s, "pole_s"))
        if self.gain <= 0 or self.pole_s < 0:
            raise ValueError(f"buffer gain {self.gain} with pole {self.pole_s} s is not physical")

    def at(self, freq):
        jw = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.gain / (1 + jw * self.pole_s)


@dataclass(frozen=True)
class Filter:
    sections: tuple
    buffer: Buffer

    def response(self, freq, code):
        result = self.buffer.at(freq)
        for section in self.sections:
            result = result * section.response(freq, code)
        return result


# figures

def _check_code(code):
    if code not in CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES[-1]}")


def response(model, freq, code):
    _check_code(code)
    return model.response(freq, code)


def corner_frequency(model, code):
    """-3 dB frequency against the gain at 1 MHz."""
    return measure.corner_frequency(SWEEP_HZ, np.abs(response(model, SWEEP_HZ, code)))


def fc_by_code(model):
    return [corner_frequency(model, code) for code in CODES]


def nearest_code(model, target=TARGET_HZ):
    return measure.nearest_code(fc_by_code(model), target)


def trim_figures(model):
    fc = fc_by_code(model)
    code0_mhz, code31_mhz = measure.trim_reach_mhz(fc)
    return {
        "code": measure.nearest_code(fc, TARGET_HZ),
        "step_max_pct": measure.step_max_pct(fc),
        "fc_code0_mhz": code0_mhz,
        "fc_code31_mhz": code31_mhz,
    }


# parameters as plain data

def _transconductance(data, where):
    return Transconductance(*[_field(data, name, where) for name in ("gm", "delay_s", "rise_s2")])


def _node(data, where):
    return Node(*[_field(data, name, where) for name in ("c_fixed", "g_fixed", "c_bits", "g_bits")])


def from_dict(data):
    sections = []
    for index, section in enumerate(_field(data, "sections", "model"), start=1):
        where = f"section{index}"
        sections.append(Section(
            *[_transconductance(_field(section, name, where), f"{where}.{name}")
              for name in ("gm_in", "gm_forward", "gm_feedback")],
            *[_node(_field(section, name, where), f"{where}.{name}") for name in ("x", "y")],
        ))
    if not sections:
        raise ValueError("model has no section")
    buffer = _field(data, "buffer", "model")
    return Filter(tuple(sections), Buffer(_field(buffer, "gain", "buffer"), _field(buffer, "pole_s", "buffer")))


def to_dict(model):
    def plain(item):
        return {field.name: (list(value) if isinstance(value := getattr(item, field.name), tuple) else value)
                for field in fields(item)}

    return {
        "sections": [{name: plain(getattr(section, name))
                      for name in ("gm_in", "gm_forward", "gm_feedback", "x", "y")}
                     for section in model.sections],
        "buffer": plain(model.buffer),
    }


def load(path):
    """Models by temperature from the JSON that the model bench writes."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as failure:
        raise ValueError(f"cannot read {path}: {failure}") from None
    except json.JSONDecodeError as failure:
        raise ValueError(f"{path} is not JSON: {failure}") from None
    temperatures = _field(data, "temperatures", str(path))
    if not isinstance(temperatures, dict) or not temperatures:
        raise ValueError(f"{path} holds no temperature")
    return {_number(temp, "temperature"): from_dict(item) for temp, item in temperatures.items()}
