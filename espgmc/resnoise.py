"""Thermal noise of every kit resistor in a .noise run.

ngspice counts a resistor's noise only if its model leaves it noisy, which depends on the
kit release. Every kit resistor of the loaded circuit is checked in the simulator. A silent
one gets an injector: a current-controlled current source across it that copies the noise
current of a plain resistor of the same value shorted by its own 0 V source, so that no
conductance is added. Its value is read at the corner from a twin of the kit resistor
driven at 1 V in the same circuit.
"""

import re
from collections import defaultdict

from . import netlist
from .session import SpiceError

KIT_RESISTOR = "sky130_fd_pr__res_high_po"
WIDTH_VARIANTS = {"_0p35": "0.35", "_0p69": "0.69", "_1p41": "1.41", "_2p85": "2.85", "_5p73": "5.73"}
BOLTZMANN = 1.380649e-23
TWIN_VOLTS = 1.0

_ELEMENT = re.compile(r"^\s*\d+\s*:\s*(r\.\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def kit_instances(deck, library):
    """Every kit resistor below the deck's top level, as (path, nodes, params)."""
    cells = {}
    for text in library:
        for name, cell in netlist.parse(text).items():
            if name in cells:
                raise ValueError(f"subcircuit {name} is defined twice")
            cells[name] = cell
    found = netlist.flatten(cells, netlist.top_level(deck), "", [], KIT_RESISTOR)
    # extraction names a resistor of a standard width by the kit's wrapper, whose element is x0
    for suffix, width in WIDTH_VARIANTS.items():
        for path, nodes, params in netlist.flatten(cells, netlist.top_level(deck), "", [], KIT_RESISTOR + suffix):
            found.append((f"{path}.x0", nodes, {**params, "w": width}))
    return found


def geometry(params):
    return " ".join(f"{key}={value}" for key, value in sorted(params.items()))


def twin_lines(instances):
    """One twin per geometry, isolated from the circuit."""
    lines = []
    for index, shape in enumerate(sorted({geometry(params) for _, _, params in instances})):
        lines.append(f"xtwin{index} twin{index} 0 0 {KIT_RESISTOR} {shape}")
        lines.append(f"vtwin{index} twin{index} 0 dc {TWIN_VOLTS:g}")
    return lines


def simulated_elements(spice):
    """Resistor elements of the expanded circuit, grouped by their subcircuit instance."""
    elements = defaultdict(list)
    for line in spice.command("listing e"):
        match = _ELEMENT.match(line)
        if match and "." in match.group(1)[2:]:
            name = match.group(1).lower()
            elements[name[2:].rsplit(".", 1)[0]].append((name, match.group(2).lower(), match.group(3).lower()))
    return elements


def _insert(deck, lines):
    rows = deck.rstrip().splitlines()
    if rows[-1].strip().lower() != ".end":
        raise ValueError("deck does not end with .end")
    return "\n".join(rows[:-1] + lines + [".end"])


def prepare(spice, deck, library, temp):
    """Load the deck so that .noise counts every kit resistor once; returns a summary.

    The summary lists the kit elements that ngspice counts itself and the injector
    resistors that stand in for silent ones.
    """
    instances = kit_instances(deck, library)
    if not instances:
        raise ValueError("no kit resistor found in the circuit")
    twins = twin_lines(instances)
    spice.load(_insert(deck, twins))
    spice.temperature(temp)
    spice.analysis("op")

    shapes = sorted({geometry(params) for _, _, params in instances})
    resistance = {}
    for index, shape in enumerate(shapes):
        current = abs(spice.vector(f"vtwin{index}#branch").real[0])
        if current <= 0:
            raise SpiceError(f"twin {shape} carries no current")
        resistance[shape] = TWIN_VOLTS / current

    # every resistor instance in the circuit's cells must be a kit resistor found in the text
    scope = {path.split(".")[0] for path, _, _ in instances}
    elements = simulated_elements(spice)
    simulated = {path for path in elements if path.split(".")[0] in scope}
    expected = {path for path, _, _ in instances}
    if simulated != expected:
        missing = sorted(expected - simulated)[:3]
        extra = sorted(simulated - expected)[:3]
        raise ValueError(f"{len(expected)} kit resistors in the netlist but {len(simulated)} in the simulator "
                         f"(missing {missing}, unexpected {extra})")

    counted = []
    silent = []
    for path, _, params in instances:
        noisy = [spice.vector(f"@{name}[noisy]").real[0] != 0 for name, _, _ in elements[path]]
        if all(noisy):
            counted += [name for name, _, _ in elements[path]]
            continue
        if any(noisy):
            raise ValueError(f"{path} is partly noisy in the simulator")
        nets = {net for _, *pair in elements[path] for net in pair if not net.startswith(path + ".")}
        if len(nets) != 2:
            raise ValueError(f"{path} has terminals {sorted(nets)}, two needed")
        silent.append((path, sorted(nets), resistance[geometry(params)]))

    injectors = []
    for index, (path, (first, second), value) in enumerate(silent):
        injectors += [
            f"rnoise{index} noise{index} 0 {value:.6g}",
            f"vnoise{index} noise{index} 0 dc 0",
            f"fnoise{index} {first} {second} vnoise{index} 1",
        ]
    if injectors:
        spice.load(_insert(deck, twins + injectors))
    return {
        "instances": len(instances),
        "counted": counted,
        "injected": [f"rnoise{index}" for index in range(len(silent))],
        "resistance": resistance,
    }


def resistor_noise(spice, plot, summary):
    """Integrated output noise of every kit resistor, from the .noise summary of `plot`."""
    total = 0.0
    for name in summary["counted"] + summary["injected"]:
        total += spice.vector(f"{plot}.onoise_total_{name}").real[0] ** 2
    return total ** 0.5
