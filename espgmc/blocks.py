"""Block benches that give the model its parameters at one corner.

Each bench loads its circuit once through the sign-off header and netlist and
measures at 27 C and at the corner temperature in the same session.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import benches, measure, model, resnoise
from . import netlist as netlist_text
from .session import Session, SpiceError

# sweeps
GM_SWEEP = "ac dec 20 1e6 200e6"
NODE_HZ = 50e6
NODE_SWEEP = f"ac lin 1 {NODE_HZ:g} {NODE_HZ:g}"
BUFFER_SWEEP = "ac dec 20 1e6 1e9"
SHORT_F = 1e-6
OPEN_F = 1e-18

# node states: code 0, then each bit alone
STATES = [0] + [1 << bit for bit in range(5)]
SECTIONS = {1: "espgmc_biquad1", 2: "espgmc_biquad2"}
TOP_CELL = "espgmc"
NODES = {"x": ("XP", "XN"), "y": ("OUTP", "OUTN")}
CMC_LINES = {"x": "CMCX", "y": "CMCY"}

RESISTOR_CURRENT = 50e-6


def _includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}"]
    return lines + [f".include {level}" for level in benches.levels(netlist)]


def _bias_lines(vdd):
    return [
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"ven en 0 {vdd}",
        "xbias en vbn vbc vbp vcm vbb pd vdd vss espgmc_bias",
        "xinput vbn vbci pd vdd vss espgmc_vbci",
        # line loads of the filter
        "xlbn1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=600 l=2 ad=174 as=174 pd=1200.58 ps=1200.58",
        "xlbn2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=600 l=2 ad=174 as=174 pd=1200.58 ps=1200.58",
        "xlbc1 vss vbc vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.5 ad=203 as=203 pd=1400.58 ps=1400.58",
        "xlbc2 vss vbc vss vss sky130_fd_pr__nfet_01v8 w=700 l=0.5 ad=203 as=203 pd=1400.58 ps=1400.58",
        "xlbp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=525 l=2 ad=152.25 as=152.25 pd=1050.58 ps=1050.58",
        "xlbp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=525 l=2 ad=152.25 as=152.25 pd=1050.58 ps=1050.58",
        "xlbb vss vbb vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58",
        # common mode copy for inputs and held outputs
        "ecm cm 0 vcm 0 1",
    ]


def _check_bias(spice, vdd, prefix=""):
    vbn = spice.vector(f"v({prefix}vbn)").real[-1]
    if not 0.3 < vbn < vdd - 0.3:
        raise SpiceError(f"bias is not running: VBN = {vbn:.3f} V")


def _analysis(spice, text, temp, what):
    reported = spice.analysis(text)
    if abs(reported - temp) > 1e-6:
        raise SpiceError(f"{what} ran at {reported} C, not {temp} C")


def _at(spice, temp):
    spice.temperature(temp)
    _analysis(spice, "op", temp, "operating point")


def _temperatures(spice, deck, netlist, temps):
    """Load the deck so that .noise counts every kit resistor once, then visit each temperature.

    Injectors, where a resistor needs them, are sized at their temperature, so the deck is
    loaded again at each one; otherwise it is loaded once.
    """
    library = _library(netlist)
    resistors = None
    for temp in temps:
        if resistors is None or resistors["injected"]:
            resistors = resnoise.prepare(spice, deck, library, temp)
        yield temp, resistors


# transconductor

# Each cell of the model is held at its own levels in the filter: name, cell, input
# level, output level and cmc level. "source" is the filter input, 200 ohm per side at 1.0 V.
GM_CELLS = [
    ("gin1", "espgmc_gm", "source", "x1", "cmcx1"),
    ("gfwd1", "espgmc_gm", "x1", "y1", "cmcy1"),
    ("gfb1", "espgmc_gm", "y1", "x1", "cmcx1"),
    ("gq1", "espgmc_gmq1", "x1", "x1", "cmcx1"),
    ("gin2", "espgmc_gmin", "y1", "x2", "cmcx2"),
    ("gfwd2", "espgmc_gm", "x2", "y2", "cmcy2"),
    ("gfb2", "espgmc_gm", "y2", "x2", "cmcx2"),
    ("gq2", "espgmc_gmq2", "x2", "x2", "cmcx2"),
]
LEVELS = ["x1", "y1", "x2", "y2", "cmcx1", "cmcy1", "cmcx2", "cmcy2"]
NOISE_SWEEP = "dec 20 1e6 100e6"


def gm_deck(header, netlist, vdd, levels):
    lines = ["espgmc transconductor block bench", *_includes(header, netlist), *_bias_lines(vdd)]
    lines += [f"vlevel_{level} lvl_{level} 0 dc {levels[level]:.6g}" for level in LEVELS]
    for name, cell, source, out, cmc in GM_CELLS:
        if source == "source":
            lines += [f"vsp_{name} sp_{name} 0 dc 1.0 ac 0.5",
                      f"vsn_{name} sn_{name} 0 dc 1.0 ac -0.5",
                      f"rsp_{name} sp_{name} ip_{name} 200",
                      f"rsn_{name} sn_{name} in_{name} 200"]
        else:
            lines += [f"vsp_{name} ip_{name} lvl_{source} dc 0 ac 0.5",
                      f"vsn_{name} in_{name} lvl_{source} dc 0 ac -0.5"]
        # the cell on the filter input has a cascode line of its own
        cascode = "vbci" if source == "source" else "vbc"
        lines += [f"x{name} ip_{name} in_{name} op_{name} on_{name} lvl_{cmc} vbn {cascode} vbp vdd vss {cell}",
                  f"vop_{name} op_{name} lvl_{out} 0",
                  f"von_{name} on_{name} lvl_{out} 0",
                  # half the difference of the held output currents, as a voltage for .noise
                  f"hop_{name} nd_{name} md_{name} vop_{name} 0.5",
                  f"hon_{name} md_{name} 0 von_{name} -0.5"]

    # degeneration resistor copy, sixteen units in four strings of four
    lines.append(f"ir 0 rtop {RESISTOR_CURRENT:g}")
    for string in range(4):
        nets = ["rtop"] + [f"r{string}_{unit}" for unit in range(1, 4)] + ["vss"]
        for unit in range(4):
            lines.append(f"xr{string}_{unit} {nets[unit]} {nets[unit + 1]} vss "
                         "sky130_fd_pr__res_high_po w=4 l=17.7")
    lines.append(".end")
    return "\n".join(lines)


def fit_gm(freq, gm):
    """Low-frequency Gm, excess delay and magnitude rise of a measured transconductance.

    Delay and rise are least-squares fits over 20 to 100 MHz.
    """
    freq = np.asarray(freq, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    if freq.size != gm.size or freq.size < 3 or not np.all(np.isfinite(gm)):
        raise ValueError("transconductance sweep is empty, short or not finite")
    if freq[0] > 1.5e6 or freq[-1] < 100e6:
        raise ValueError(f"transconductance sweep spans {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    low = gm[0]
    if low.real <= 0:
        raise ValueError(f"transconductance at {freq[0]:.3g} Hz is {low:.4g} S, not positive")
    band = (freq >= 20e6) & (freq <= 100e6)
    omega = 2 * np.pi * freq[band]
    phase = np.unwrap(np.angle(gm))[band]
    delay = float(-np.sum(phase * omega) / np.sum(omega ** 2))
    rise = float(np.sum((np.abs(gm[band]) / abs(low) - 1) * omega ** 2) / np.sum(omega ** 4))
    return {"gm": float(abs(low)), "delay_s": delay, "rise_s2": rise}


def fit_noise(freq, density):
    """White power density and flicker corner of a noise density, S (1 + fc/f).

    The density is in units per root hertz; the fit is least squares on the power.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size != density.size or freq.size < 3 or not np.all(np.isfinite(density)):
        raise ValueError("noise sweep is empty, short or not finite")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise ValueError("noise sweep holds a frequency or density that is not positive")
    power = density ** 2
    basis = np.column_stack([np.ones_like(freq), 1 / freq])
    # relative weights, so the white floor is not lost beside the flicker end
    (white, flicker), *_ = np.linalg.lstsq(basis / power[:, None], np.ones_like(freq), rcond=None)
    if white <= 0:
        raise ValueError(f"noise fit gives a white level of {white:.3g}")
    return {"noise_psd": float(white), "flicker_hz": float(max(flicker, 0.0) / white)}


def _noise(spice, output, source, temp):
    _analysis(spice, f"noise {output} {source} {NOISE_SWEEP}", temp, f"noise of {output}")
    plot = spice.latest_plot("Noise Spectral Density Curves")
    return (spice.vector(f"{plot}.frequency").real, spice.vector(f"{plot}.onoise_spectrum").real)


def _library(netlist):
    paths = [Path(netlist)] + benches.levels(netlist)
    try:
        return [path.read_text() for path in paths]
    except OSError as failure:
        raise SpiceError(f"cannot read a netlist: {failure}") from None


def run_gm(spice, header, netlist, vdd, temps, levels):
    """Gm, delay and output noise of every model cell at its own levels, by temperature."""
    deck = gm_deck(header, netlist, vdd, levels[temps[0]])
    results = {}
    for temp, resistors in _temperatures(spice, deck, netlist, temps):
        for level in LEVELS:
            spice.command(f"alter vlevel_{level} dc={levels[temp][level]:.6g}")
        _at(spice, temp)
        _check_bias(spice, vdd)
        resistor = spice.vector("v(rtop)").real[-1] / RESISTOR_CURRENT
        vcm = spice.vector("v(vcm)").real[-1]
        _analysis(spice, GM_SWEEP, temp, "transconductor sweep")
        freq = spice.vector("frequency").real
        cells = {}
        for name, *_ in GM_CELLS:
            drive = spice.vector(f"v(ip_{name})") - spice.vector(f"v(in_{name})")
            current = (spice.vector(f"vop_{name}#branch") - spice.vector(f"von_{name}#branch")) / 2
            cells[name] = fit_gm(freq, current / drive)
        for name, *_ in GM_CELLS:
            cells[name].update(fit_noise(*_noise(spice, f"v(nd_{name})", f"vsp_{name}", temp)))
        results[temp] = {"resistor_ohm": resistor, "vcm_v": vcm, "cells": cells,
                         "gm_r": cells["gfwd1"]["gm"] * resistor,
                         "kit_resistors": resistors["instances"],
                         "injected_resistors": len(resistors["injected"])}
    return results


# node admittance

def node_lines(section):
    """Bench elements of one section: a shorting capacitor and a test current on each node pair."""
    lines = []
    for node, (plus, minus) in NODES.items():
        lines.append(f"cshort{node} {plus} {minus} {OPEN_F:g}")
        # into the positive node, out of the negative one
        lines.append(f"itest{node} {minus} {plus} dc 0 ac 0")
    return lines


def insert_lines(text, cell, lines):
    """Text with `lines` added at the end of the body of `cell`."""
    rows = text.splitlines()
    inside = False
    for number, row in enumerate(rows):
        fields = row.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
        elif inside and fields and fields[0].lower() == ".ends":
            return "\n".join(rows[:number] + lines + rows[number:]) + "\n"
    raise ValueError(f"no .subckt {cell} with an .ends in the text")


def node_deck(header, netlist, vdd):
    """The trimmed-bench harness with both sections carrying their bench elements.

    Returns the deck and, by section, the instance path and the top-level names of
    its node pairs.
    """
    paths = [str(netlist)] + [str(level) for level in benches.levels(netlist)]
    texts = {}
    for path in paths:
        try:
            texts[path] = Path(path).read_text()
        except OSError as failure:
            raise SpiceError(f"cannot read {path}: {failure}") from None
    top = netlist_text.parse(texts[_holder(texts, TOP_CELL)])[TOP_CELL]
    binding = [f"xdut.{port}".lower() for port in top.ports]
    places = {}
    for section, cell in SECTIONS.items():
        holder = _holder(texts, cell)
        instances = [inst for inst in top.instances if inst.cell.lower() == cell]
        if len(instances) != 1:
            raise ValueError(f"{len(instances)} instances of {cell} in {TOP_CELL}, one needed")
        path = f"xdut.{instances[0].name}".lower()
        nodes = [netlist_text.hierarchical("xdut", top, net, binding) for net in instances[0].nodes]
        subckt = netlist_text.parse(texts[holder])[cell]
        places[section] = {
            "path": path,
            "nodes": {node: [netlist_text.hierarchical(path, subckt, net, nodes) for net in pair]
                      for node, pair in NODES.items()},
            "cmc": {node: netlist_text.hierarchical(path, subckt, net, nodes)
                    for node, net in CMC_LINES.items()},
        }
        texts[holder] = insert_lines(texts[holder], cell, node_lines(section))

    body = []
    for line in benches.harness(header, netlist, vdd).splitlines():
        path = line[len(".include "):] if line.startswith(".include ") else None
        body.append(texts[path] if path in texts else line)
    return "\n".join(body), places


def _holder(texts, cell):
    found = [path for path, text in texts.items() if f".subckt {cell} " in text.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} netlists hold .subckt {cell}, one needed")
    return found[0]


def node_admittance(spice, places, node, temp):
    """Differential admittance of every section's `node` with the other node shorted."""
    other = "y" if node == "x" else "x"
    for section in SECTIONS:
        path = places[section]["path"]
        spice.command(f"alter @c.{path}.cshort{other}[capacitance]={SHORT_F:g}")
        spice.command(f"alter @c.{path}.cshort{node}[capacitance]={OPEN_F:g}")
        spice.command(f"alter @i.{path}.itest{node}[acmag]=1")
        spice.command(f"alter @i.{path}.itest{other}[acmag]=0")
    _analysis(spice, NODE_SWEEP, temp, "node sweep")
    freq = spice.vector("frequency").real[0]
    found = {}
    for section in SECTIONS:
        plus, minus = places[section]["nodes"][node]
        volts = spice.vector(f"v({plus})")[0] - spice.vector(f"v({minus})")[0]
        if volts == 0:
            raise SpiceError(f"no response on {node}{section}")
        found[f"{node}{section}"] = 1 / volts
    return freq, found


def operating_levels(spice, places):
    """Common-mode level of every node pair and the cmc line of every node, by level name."""
    levels = {}
    for section, place in places.items():
        for node, (plus, minus) in place["nodes"].items():
            levels[f"{node}{section}"] = (spice.vector(f"v({plus})").real[-1]
                                          + spice.vector(f"v({minus})").real[-1]) / 2
            levels[f"cmc{node}{section}"] = spice.vector(f"v({place['cmc'][node]})").real[-1]
    return levels


def run_nodes(spice, header, netlist, vdd, temps):
    """Node parameters by temperature and code state, and the operating levels by temperature."""
    deck, places = node_deck(header, netlist, vdd)
    spice.load(deck)

    # every later operating point starts from the first one
    spice.temperature(benches.TRIM_TEMP)
    spice.analysis("op")
    _check_bias(spice, vdd, "xdut.")
    spice.seed()
    results = {}
    levels = {}
    for temp in temps:
        spice.temperature(temp)
        per_state = {}
        for state in STATES:
            for bit in range(5):
                level = vdd if (state >> bit) & 1 else 0.0
                spice.command(f"alter vt{bit} dc={level:g}")
            _at(spice, temp)
            _check_bias(spice, vdd, "xdut.")
            if state == 0:
                levels[temp] = operating_levels(spice, places)
            admittance = {}
            for node in NODES:
                freq, found = node_admittance(spice, places, node, temp)
                admittance.update(found)
            omega = 2 * np.pi * freq
            per_state[state] = {name: {"c": value.imag / omega, "g": value.real}
                                for name, value in admittance.items()}
        results[temp] = per_state
    return results, levels


def node_parameters(per_state):
    """Fixed part and the on-state addition of every bit, for C and G of each node."""
    nodes = {}
    for name in per_state[0]:
        base = per_state[0][name]
        nodes[name] = {
            "c_fixed": base["c"],
            "g_fixed": base["g"],
            "c_bits": [per_state[1 << bit][name]["c"] - base["c"] for bit in range(5)],
            "g_bits": [per_state[1 << bit][name]["g"] - base["g"] for bit in range(5)],
        }
    return nodes


# buffer

def buffer_deck(header, netlist, vdd, level):
    return "\n".join([
        "espgmc buffer block bench",
        *_includes(header, netlist),
        *_bias_lines(vdd),
        # driven at the second section's output common mode
        f"vlevel_y2 lvl_y2 0 dc {level:.6g}",
        "vbp_in bin_p lvl_y2 dc 0 ac 0.5",
        "vbn_in bin_n lvl_y2 dc 0 ac -0.5",
        "xbuffer bin_p bin_n outp outn vbb vdd vss espgmc_buffer",
        # limiting amplifier input
        "clp outp vss 150f",
        "cln outn vss 150f",
        ".end",
    ])


def fit_buffer(freq, gain):
    """Low-frequency gain and pole of the follower from its complex gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.size != gain.size or not np.all(np.isfinite(gain)):
        raise ValueError("buffer sweep is empty, short or not finite")
    low = gain[0]
    if not 0.5 < low.real < 1.5:
        raise ValueError(f"buffer gain at {freq[0]:.3g} Hz is {low:.4g}")
    band = (freq >= 20e6) & (freq <= 200e6)
    if not np.any(band):
        raise ValueError("buffer sweep misses 20 to 200 MHz")
    # tan(phase) = -f/fp for one pole
    slope = -np.tan(np.angle(gain[band] / low))
    inverse = float(np.sum(slope * freq[band]) / np.sum(freq[band] ** 2))
    pole = math.inf if inverse <= 0 else 1 / inverse
    return {"gain": float(abs(low)), "pole_hz": pole}


def run_buffer(spice, header, netlist, vdd, temps, levels):
    deck = buffer_deck(header, netlist, vdd, levels[temps[0]]["y2"])
    results = {}
    for temp, _ in _temperatures(spice, deck, netlist, temps):
        spice.command(f"alter vlevel_y2 dc={levels[temp]['y2']:.6g}")
        _at(spice, temp)
        _check_bias(spice, vdd)
        _analysis(spice, BUFFER_SWEEP, temp, "buffer sweep")
        freq = spice.vector("frequency").real
        gain = ((spice.vector("v(outp)") - spice.vector("v(outn)"))
                / (spice.vector("v(bin_p)") - spice.vector("v(bin_n)")))
        results[temp] = fit_buffer(freq, gain)
        results[temp].update(fit_noise(*_noise(spice, "v(outp,outn)", "vbp_in", temp)))
    return results


# model from the block benches

def _transconductance(fit):
    return model.Transconductance(fit["gm"], fit["delay_s"], fit["rise_s2"],
                                  fit["noise_psd"], fit["flicker_hz"])


def build_model(gm, nodes, buffer):
    """Model at one temperature from that temperature's block results."""
    cells = {name: _transconductance(fit) for name, fit in gm["cells"].items()}
    node = node_parameters(nodes)

    def section(index):
        return model.Section(cells[f"gin{index}"], cells[f"gfwd{index}"], cells[f"gfb{index}"],
                             model.Node(**node[f"x{index}"]), model.Node(**node[f"y{index}"]),
                             cells[f"gq{index}"])

    pole = 0.0 if math.isinf(buffer["pole_hz"]) else 1 / (2 * np.pi * buffer["pole_hz"])
    return model.Filter((section(1), section(2)),
                        model.Buffer(buffer["gain"], pole, buffer["noise_psd"], buffer["flicker_hz"]))


def extra_temperatures(text):
    """Temperatures from a comma-separated list such as "0,27,85"."""
    if not text or not text.strip():
        return []
    temps = []
    for item in text.split(","):
        try:
            temp = float(item)
        except ValueError:
            raise ValueError(f"temperature {item.strip()!r} is not a number") from None
        if not math.isfinite(temp) or not -60 <= temp <= 160:
            raise ValueError(f"temperature {temp} C is out of range")
        temps.append(temp)
    return temps


def run_model():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"sign-off variable {missing} is not set")
    temps = sorted({benches.TRIM_TEMP, temp, *extra_temperatures(os.environ.get("ESPGMC_MODEL_TEMPS"))})

    # block benches, the node bench first for the operating levels of every cell
    spice = Session()
    nodes, levels = run_nodes(spice, header, netlist, vdd, temps)
    gm = run_gm(spice, header, netlist, vdd, temps, levels)
    buffer = run_buffer(spice, header, netlist, vdd, temps, levels)
    models = {t: build_model(gm[t], nodes[t], buffer[t]) for t in temps}
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        data = {f"{t:g}": model.to_dict(models[t]) for t in temps}
        Path(folder, "model.json").write_text(json.dumps({"vdd": vdd, "temperatures": data}, indent=1))

    # transistors
    filt = benches.Filter(spice=spice)
    code, _ = benches.trim_search(filt)
    measure_temp, freq, gain = filt.response()
    transistor_fc = measure.corner_frequency(freq, gain)

    # model at the same code and temperature
    if abs(measure_temp - temp) > 1e-6:
        raise SpiceError(f"transistors measured at {measure_temp} C, not {temp} C")
    trimmed = models[benches.TRIM_TEMP]
    model_fc = model.corner_frequency(models[temp], code)
    sweep = model.trim_figures(trimmed)
    figures = {
        "fc_error_pct": abs(model_fc / transistor_fc - 1) * 100,
        "code_difference": sweep["code"] - code,
        "trim_code": code,
        "trim_temp_c": benches.TRIM_TEMP,
        "measure_temp_c": measure_temp,
        "model_fc_mhz": model_fc / 1e6,
        "transistor_fc_mhz": transistor_fc / 1e6,
        "step_max_pct": sweep["step_max_pct"],
        "fc_code0_mhz": sweep["fc_code0_mhz"],
        "fc_code31_mhz": sweep["fc_code31_mhz"],
        "noise_uv": model.integrated_noise_uv(models[temp], code),
    }

    # block figures at the measurement temperature
    cells = gm[temp]["cells"]
    unit = cells["gfwd1"]
    figures["gm_us"] = 1e6 * unit["gm"]
    figures["gm_r"] = gm[temp]["gm_r"]
    figures["gm_delay_ps"] = 1e12 * unit["delay_s"]
    figures["gmq1_ratio"] = cells["gq1"]["gm"] / unit["gm"]
    figures["gmq2_ratio"] = cells["gq2"]["gm"] / unit["gm"]
    figures["buffer_pole_mhz"] = buffer[temp]["pole_hz"] / 1e6
    figures["kit_resistors"] = gm[temp]["kit_resistors"]
    figures["injected_resistors"] = gm[temp]["injected_resistors"]
    for name, fit in cells.items():
        figures[f"{name}_gm_us"] = 1e6 * fit["gm"]
        figures[f"{name}_delay_ps"] = 1e12 * fit["delay_s"]
        figures[f"{name}_noise_pa"] = 1e12 * math.sqrt(fit["noise_psd"])
    figures["buffer_noise_nv"] = 1e9 * math.sqrt(buffer[temp]["noise_psd"])
    figures["vcm_v"] = gm[temp]["vcm_v"]
    for level, value in levels[temp].items():
        figures[f"level_{level}_v"] = value
    for index, section in enumerate(models[temp].sections, start=1):
        figures[f"c_x{index}_code0_ff"] = 2e15 * section.x.capacitance(0)
        figures[f"c_y{index}_code0_ff"] = 2e15 * section.y.capacitance(0)
        figures[f"f0_section{index}_mhz"] = section.omega0(code) / (2e6 * np.pi)
        figures[f"q_section{index}"] = section.q(code)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["model"]:
        raise SystemExit("usage: python3 -m espgmc.blocks model")
    try:
        figures = run_model()
    except (SpiceError, ValueError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        return 1
    benches.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
