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


def _noise_power(white, corner, freq):
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0):
        raise ValueError("noise needs positive frequencies")
    return white * (1 + corner / freq)


@dataclass(frozen=True)
class Transconductance:
    gm: float              # S, at low frequency
    delay_s: float = 0.0   # excess phase as a delay
    rise_s2: float = 0.0   # relative magnitude change per omega squared
    noise_psd: float = 0.0   # A^2/Hz of the differential output current, white part
    flicker_hz: float = 0.0  # corner of the 1/f part

    def __post_init__(self):
        for item in fields(self):
            object.__setattr__(self, item.name, _number(getattr(self, item.name), item.name))
        if self.gm <= 0:
            raise ValueError(f"transconductance {self.gm} S is not positive")
        if self.noise_psd < 0 or self.flicker_hz < 0:
            raise ValueError("noise density and flicker corner must not be negative")

    def at(self, freq):
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        return self.gm * (1 + self.rise_s2 * omega ** 2) * np.exp(-1j * omega * self.delay_s)

    def noise(self, freq):
        """Power density of the differential output current, A^2/Hz."""
        return _noise_power(self.noise_psd, self.flicker_hz, freq)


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
    # The damping cell's admittance is already in the X node, so the response never
    # uses it. Only its noise and offset are injected from it.
    gm_damping: Transconductance = None

    def response(self, freq, code):
        gm1 = self.gm_in.at(freq)
        gm2 = self.gm_forward.at(freq)
        gm3 = self.gm_feedback.at(freq)
        yx = self.x.admittance(freq, code)
        yy = self.y.admittance(freq, code)
        return gm1 * gm2 / (yx * yy + gm2 * gm3)

    def node_transfers(self, freq, code):
        """Section output per unit of differential current into X and into Y."""
        gm2 = self.gm_forward.at(freq)
        yx = self.x.admittance(freq, code)
        denominator = yx * self.y.admittance(freq, code) + gm2 * self.gm_feedback.at(freq)
        return gm2 / denominator, yx / denominator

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
    noise_psd: float = 0.0   # V^2/Hz at the differential output, white part
    flicker_hz: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            object.__setattr__(self, item.name, _number(getattr(self, item.name), item.name))
        if self.gain <= 0 or self.pole_s < 0:
            raise ValueError(f"buffer gain {self.gain} with pole {self.pole_s} s is not physical")
        if self.noise_psd < 0 or self.flicker_hz < 0:
            raise ValueError("noise density and flicker corner must not be negative")

    def at(self, freq):
        jw = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.gain / (1 + jw * self.pole_s)

    def noise(self, freq):
        return _noise_power(self.noise_psd, self.flicker_hz, freq)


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


# noise

NOISE_HZ = np.logspace(6, 8, 101)
# cells whose noise current enters each node of a section
X_CELLS = ("gm_in", "gm_feedback", "gm_damping")
Y_CELLS = ("gm_forward",)


def _cell(section, name, index):
    cell = getattr(section, name)
    if cell is None:
        raise ValueError(f"section{index} has no {name} parameters")
    return cell


def noise_contributions(model, freq, code):
    """Output noise power density of every cell and the buffer, V^2/Hz, by name."""
    _check_code(code)
    freq = np.asarray(freq, dtype=float)
    downstream = model.buffer.at(freq)
    parts = {"buffer": model.buffer.noise(freq)}
    for index in range(len(model.sections), 0, -1):
        section = model.sections[index - 1]
        to_x, to_y = section.node_transfers(freq, code)
        for names, transfer in ((X_CELLS, to_x), (Y_CELLS, to_y)):
            for name in names:
                power = _cell(section, name, index).noise(freq)
                parts[f"section{index}.{name}"] = power * np.abs(transfer * downstream) ** 2
        downstream = downstream * section.response(freq, code)
    for name, power in parts.items():
        if not np.all(np.isfinite(power)):
            raise ValueError(f"noise of {name} is not finite")
    return parts


def noise_density(model, freq, code):
    """Differential output noise density, V/sqrt(Hz)."""
    return np.sqrt(sum(noise_contributions(model, freq, code).values()))


def integrated_noise_uv(model, code, fmin=1e6, fmax=100e6):
    freq = np.logspace(math.log10(fmin), math.log10(fmax), 201)
    return measure.integrated_noise_uv(freq, noise_density(model, freq, code), fmin, fmax)


# offset

def offset_gains(model, code=0):
    """DC gain from the input offset of every cell to the differential output, by name.

    An input offset Vos of a cell drives Gm Vos into its output node.
    """
    _check_code(code)
    gains = {"buffer": model.buffer.gain}
    downstream = model.buffer.gain
    for index in range(len(model.sections), 0, -1):
        section = model.sections[index - 1]
        to_x, to_y = (float(np.real(value)) for value in section.node_transfers(0.0, code))
        for names, transfer in ((X_CELLS, to_x), (Y_CELLS, to_y)):
            for name in names:
                gains[f"section{index}.{name}"] = _cell(section, name, index).gm * transfer * downstream
        downstream *= float(np.real(section.response(0.0, code)))
    return gains


def offset_cell_type(name):
    """Cell type of an offset source: the unit cell, a damping cell of its section, or the buffer."""
    if name == "buffer":
        return "buffer"
    section, cell = name.split(".")
    return f"gmq{section[len('section'):]}" if cell == "gm_damping" else "gm"


def output_offset_sigma(model, sigmas, code=0):
    """Output offset sigma from the input offset sigma of each cell type.

    `sigmas` maps gm, gmq1, gmq2 and buffer to an input-referred sigma; offsets of
    different cells are independent.
    """
    total = 0.0
    for name, gain in offset_gains(model, code).items():
        kind = offset_cell_type(name)
        if kind not in sigmas:
            raise ValueError(f"no offset sigma for {kind}")
        sigma = _number(sigmas[kind], f"sigma of {kind}")
        if sigma < 0:
            raise ValueError(f"offset sigma of {kind} is negative")
        total += (gain * sigma) ** 2
    return math.sqrt(total)


# parameters as plain data

def _transconductance(data, where):
    # noise keys came later, so a file without them loads as noiseless
    return Transconductance(*[_field(data, name, where) for name in ("gm", "delay_s", "rise_s2")],
                            *[data.get(name, 0.0) for name in ("noise_psd", "flicker_hz")])


def _node(data, where):
    return Node(*[_field(data, name, where) for name in ("c_fixed", "g_fixed", "c_bits", "g_bits")])


def from_dict(data):
    sections = []
    for index, section in enumerate(_field(data, "sections", "model"), start=1):
        where = f"section{index}"
        damping = section.get("gm_damping") if isinstance(section, dict) else None
        sections.append(Section(
            *[_transconductance(_field(section, name, where), f"{where}.{name}")
              for name in ("gm_in", "gm_forward", "gm_feedback")],
            *[_node(_field(section, name, where), f"{where}.{name}") for name in ("x", "y")],
            None if damping is None else _transconductance(damping, f"{where}.gm_damping"),
        ))
    if not sections:
        raise ValueError("model has no section")
    buffer = _field(data, "buffer", "model")
    return Filter(tuple(sections), Buffer(_field(buffer, "gain", "buffer"), _field(buffer, "pole_s", "buffer"),
                                          *[buffer.get(name, 0.0) for name in ("noise_psd", "flicker_hz")]))


def to_dict(model):
    def plain(item):
        return {field.name: (list(value) if isinstance(value := getattr(item, field.name), tuple) else value)
                for field in fields(item)}

    return {
        "sections": [{name: plain(getattr(section, name))
                      for name in ("gm_in", "gm_forward", "gm_feedback", "x", "y", "gm_damping")
                      if getattr(section, name) is not None}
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
