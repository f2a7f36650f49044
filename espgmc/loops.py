"""Loop gain of the common-mode loops, the VCM replica loop and the master replica loop, by Tian's injection."""

import os
import sys
from pathlib import Path

import numpy as np

from . import benches, netlist
from .session import Session, SpiceError

# sections by cell, the X and Y node pairs of each
LOOPS = {
    "x1": ("espgmc_biquad1", ("XP", "XN")),
    "y1": ("espgmc_biquad1", ("OUTP", "OUTN")),
    "x2": ("espgmc_biquad2", ("XP", "XN")),
    "y2": ("espgmc_biquad2", ("OUTP", "OUTN")),
}
CMFB_CELL = "espgmc_cmfb"
CMC_PORT = 3
TOP_CELL = "espgmc"
BIAS_CELL = "espgmc_bias"
REPLICA_DEVICE = "xpr"
CMREF_CELL = "espgmc_cmref"
MASTER_DEVICE = "xcm"
COPY_FOLLOWER = "xafollow"
CODES = (0, 31)
SWEEP = "ac dec 40 1 3e9"
CM_TOLERANCE_V = 0.25


# measurement

def tian(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def stability(freq, loop):
    """DC gain, unity crossing and phase margin of a negative-feedback loop gain.

    The margin is the least over every unity crossing. A loop that starts below unity,
    never falls through it, or is not negative feedback at the lowest frequency raises.

    A loop gain that starts near -180 deg and whose phase rises towards -90 deg through its
    first pole has that pole in the right half plane: the circuit with the loop's amplifier
    nulled is unstable, and the loop, closed, is stable when its gain stays above unity up to
    a crossing with phase margin (one counter-clockwise encirclement of -1). Such a loop is
    measured like any other and reported with rhp_poles = 1. A loop that starts near -180 deg
    with its phase falling is positive feedback and raises.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.size != loop.size:
        raise ValueError("frequency and loop gain must be vectors of equal length, three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("loop gain holds NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    gain = np.abs(loop)
    if np.any(gain == 0):
        raise ValueError("loop gain is zero")
    if gain[0] <= 1:
        raise ValueError(f"loop gain at {freq[0]:.3g} Hz is {gain[0]:.3g}, below unity")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    rhp_poles = 0
    if abs(phase[0]) > 45:
        phase -= 360 * np.round((phase[0] + 180) / 360)
        first_pole = np.flatnonzero(gain < gain[0] / np.sqrt(2))
        if abs(phase[0] + 180) > 45 or first_pole.size == 0 or phase[first_pole[0]] < phase[0] + 20:
            raise ValueError(f"loop phase at {freq[0]:.3g} Hz is {phase[0]:.1f} deg, not negative feedback")
        rhp_poles = 1

    log_gain = np.log10(gain)
    log_freq = np.log10(freq)
    crossings = np.flatnonzero(np.sign(log_gain[:-1]) != np.sign(log_gain[1:]))
    if crossings.size == 0:
        raise ValueError(f"loop gain never crosses unity up to {freq[-1]:.3g} Hz")
    margins = []
    for k in crossings:
        share = log_gain[k] / (log_gain[k] - log_gain[k + 1])
        crossover = 10 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), crossover))
    margin, crossover = min(margins)
    return {
        "dc_gain_db": 20 * log_gain[0],
        "crossover_hz": crossover,
        "margin_deg": margin,
        "rhp_poles": rhp_poles,
    }


# cut circuit

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as failure:
        raise SpiceError(f"cannot read {path}: {failure}") from None


def _holder(texts, cell):
    found = [key for key, text in texts.items() if f".subckt {cell} " in text.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} netlists hold .subckt {cell}, one needed")
    return found[0]


def cut_circuit(texts):
    """Texts by path with every loop cut, and the top-level injection lines.

    A cell is cut in whichever text holds it, the sign-off netlist or a level file.
    Returns (texts, injection lines, loops). Each loop holds the nets of its driver and
    load side and, for the node loops, the sensed pair.
    """
    texts = dict(texts)
    top = netlist.parse(texts[_holder(texts, TOP_CELL)])[TOP_CELL]
    # the harness instantiates the top cell as xdut
    binding = [f"xdut.{port}".lower() for port in top.ports]
    loops = {}

    for name, (cell, pair) in LOOPS.items():
        sections = [inst for inst in top.instances if inst.cell.lower() == cell.lower()]
        if len(sections) != 1:
            raise ValueError(f"{len(sections)} instances of {cell} in {TOP_CELL}, one needed")
        section = sections[0]
        path = f"xdut.{section.name}".lower()
        section_nodes = [netlist.hierarchical("xdut", top, net, binding) for net in section.nodes]
        source = _holder(texts, cell)
        cells = netlist.parse(texts[source])
        driver = f"cut_{name}"

        def senses(instance, pair=pair):
            return (instance.cell.lower() == CMFB_CELL
                    and [node.lower() for node in instance.nodes[:2]] == [node.lower() for node in pair])

        if any(senses(instance) for instance in cells[cell.lower()].instances):
            texts[source], load = netlist.replace_node(texts[source], cell, senses, CMC_PORT, driver)
        else:
            # a drawn section is flat, so its amplifier is found by the schematic's net name
            schematic = netlist.parse(_read(benches.ROOT / "circuits" / f"{cell}.spice"))[cell.lower()]
            amplifiers = [instance for instance in schematic.instances if senses(instance)]
            if len(amplifiers) != 1:
                raise ValueError(f"{len(amplifiers)} common-mode amplifiers on {pair} in {cell}, one needed")
            load = amplifiers[0].nodes[CMC_PORT]
            texts[source] = netlist.replace_channel_terminals(texts[source], cell, load, driver)
        loops[name] = {
            "driver": f"{path}.{driver}",
            "load": netlist.hierarchical(path, cells[cell], load, section_nodes),
            "pair": [netlist.hierarchical(path, cells[cell], net, section_nodes) for net in pair],
        }

    # vcm replica in the bias
    loop, gate, _ = _cut_gate(texts, top, binding, BIAS_CELL, REPLICA_DEVICE, "cut_vcm")
    if gate.lower() != "vcm":
        raise ValueError(f"{REPLICA_DEVICE} has its gate on {gate}, not on VCM")
    loops["vcm"] = loop

    # master replica, cut at the gate of its cmc load
    loop, gate, cmref = _cut_gate(texts, top, binding, CMREF_CELL, MASTER_DEVICE, "cut_cm_master")
    followers = [instance for instance in cmref.instances if instance.name.lower() == COPY_FOLLOWER]
    if len(followers) != 1 or followers[0].nodes[2].lower() != gate.lower():
        raise ValueError(f"{MASTER_DEVICE} has its gate on {gate}, not on the source of {COPY_FOLLOWER}")
    loops["cm_master"] = loop

    injection = []
    for name, loop in loops.items():
        injection.append(f"vinj_{name} {loop['driver']} {loop['load']} dc 0 ac 0")
        injection.append(f"iinj_{name} 0 {loop['load']} dc 0 ac 0")
    return texts, injection, loops


def _cut_gate(texts, top, binding, cell, device, cut):
    """Cuts the gate of one device of the single instance of `cell` in the top cell.

    Returns the loop (driver and load nets, no pair), the old gate net and the parsed cell.
    """
    instances = [inst for inst in top.instances if inst.cell.lower() == cell]
    if len(instances) != 1:
        raise ValueError(f"{len(instances)} instances of {cell} in {TOP_CELL}, one needed")
    path = f"xdut.{instances[0].name}".lower()
    nodes = [netlist.hierarchical("xdut", top, net, binding) for net in instances[0].nodes]
    source = _holder(texts, cell)
    parsed = netlist.parse(texts[source])[cell]
    texts[source], gate = netlist.replace_node(
        texts[source], cell, lambda instance: instance.name.lower() == device, 1, cut)
    loop = {"driver": netlist.hierarchical(path, parsed, gate, nodes), "load": f"{path}.{cut}", "pair": None}
    return loop, gate, parsed


def harness(header, netlist_path, vdd):
    """The trimmed-bench harness with the netlist and levels inlined and cut."""
    lines = benches.harness(header, netlist_path, vdd).splitlines()
    paths = [str(netlist_path)] + [str(level) for level in benches.levels(netlist_path)]
    texts, injection, loops = cut_circuit({path: _read(path) for path in paths})
    body = []
    inlined = set()
    for line in lines:
        path = line[len(".include "):] if line.startswith(".include ") else None
        if path in texts:
            body.append(texts[path])
            inlined.add(path)
        elif line.strip().lower() == ".end":
            body += injection
            body.append(line)
        else:
            body.append(line)
    if inlined != set(texts):
        raise ValueError("the bench harness no longer includes the netlist and every level")
    return "\n".join(body), loops


# bench

class LoopBench:
    def __init__(self):
        header, netlist_path, self.vdd = benches.environment()
        self.text, self.loops = harness(header, netlist_path, self.vdd)
        self.spice = Session()
        self.power_up()

    def power_up(self):
        """Load the cut filter at the end of a power-up transient, as nodesets.

        A plain operating point of the cut filter can land in a state that the filter never
        reaches from an enable (626 mV off VCM at ff, 0 C, 1.62 V), so the loops are measured
        where the enable edge leads them.
        """
        enable = f"ven en 0 {self.vdd}"
        if enable not in self.text:
            raise ValueError("the bench harness no longer holds its enable source")
        self.spice.load(self.text.replace(enable, f"ven en 0 pwl(0 0 20n 0 20.1n {self.vdd})"))
        self.spice.analysis("tran 1n 2u")
        self.spice.seed(point=-1, netlist=self.text)

    def set_code(self, code):
        for bit in range(5):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.spice.command(f"alter vt{bit} dc={level:g}")

    def voltage(self, node):
        return self.spice.vector(f"v({node})")

    def check_common_mode(self):
        self.spice.analysis("op")
        vcm = self.voltage("xdut.vcm").real[0]
        if not 0.5 < vcm < self.vdd - 0.3:
            raise SpiceError(f"VCM is {vcm:.3f} V")
        offsets = {}
        for name, loop in self.loops.items():
            if loop["pair"]:
                common = np.mean([self.voltage(node).real[0] for node in loop["pair"]])
                offsets[name] = common - vcm
                if abs(offsets[name]) > CM_TOLERANCE_V:
                    raise SpiceError(f"common mode of {name} is {1e3 * offsets[name]:.1f} mV from VCM")
        return vcm, offsets

    def loop_gain(self, name):
        loop = self.loops[name]
        source = f"vinj_{name}"
        self.spice.command(f"alter {source} acmag=1")
        temp = self.spice.analysis(SWEEP)
        tv = -self.voltage(loop["driver"]) / self.voltage(loop["load"])
        self.spice.command(f"alter {source} acmag=0")
        self.spice.command(f"alter i{source[1:]} acmag=1")
        self.spice.analysis(SWEEP)
        current = self.spice.vector(f"{source}#branch")
        ti = -current / (current + 1)
        freq = self.spice.vector("frequency").real
        self.spice.command(f"alter i{source[1:]} acmag=0")
        return temp, freq, tian(tv, ti)


def named_stability(name, freq, loop):
    try:
        return stability(freq, loop)
    except ValueError as failure:
        raise ValueError(f"loop {name}: {failure}") from None


def run_cmfb(bench):
    """Figures of every loop at codes 0 and 31.

    Each loop keeps its least margin, its common-mode offset of largest size and its
    largest count of open-loop right-half-plane poles over the codes, each printed once
    a loop under one name, so that one row judges all four.
    """
    figures = {}
    worst = {}
    offsets_by_loop = {name: [] for name in LOOPS}
    poles_by_loop = {name: [] for name in LOOPS}
    for code in CODES:
        bench.set_code(code)
        vcm, offsets = bench.check_common_mode()
        for name in LOOPS:
            temp, freq, loop = bench.loop_gain(name)
            result = named_stability(name, freq, loop)
            result["code"] = code
            offsets_by_loop[name].append(1e3 * offsets[name])
            poles_by_loop[name].append(result["rhp_poles"])
            if name not in worst or result["margin_deg"] < worst[name]["margin_deg"]:
                worst[name] = result
    figures["measure_temp_c"] = temp
    figures["vcm_v"] = vcm
    for name, result in worst.items():
        figures[f"{name}_cm_offset_mv"] = max(offsets_by_loop[name], key=abs)
        figures[f"{name}_dc_loop_gain_db"] = result["dc_gain_db"]
        figures[f"{name}_crossover_mhz"] = result["crossover_hz"] / 1e6
        figures[f"{name}_worst_code"] = result["code"]
        figures[f"{name}_phase_margin_deg"] = result["margin_deg"]
        figures[f"{name}_rhp_poles"] = max(poles_by_loop[name])

    # the replica loop sees no node capacitance, so one code will do
    temp, freq, loop = bench.loop_gain("vcm")
    result = named_stability("vcm", freq, loop)
    figures["vcm_dc_loop_gain_db"] = result["dc_gain_db"]
    figures["vcm_crossover_mhz"] = result["crossover_hz"] / 1e6
    figures["vcm_phase_margin_deg"] = result["margin_deg"]

    # the master loop closes around its own replica, so one code will do as well
    temp, freq, loop = bench.loop_gain("cm_master")
    result = named_stability("cm_master", freq, loop)
    figures["cm_master_dc_loop_gain_db"] = result["dc_gain_db"]
    figures["cm_master_crossover_mhz"] = result["crossover_hz"] / 1e6
    figures["cm_master_phase_margin_deg"] = result["margin_deg"]
    figures["cm_master_rhp_poles"] = result["rhp_poles"]
    repeated = []
    for name in LOOPS:
        repeated.append(("phase_margin_deg", worst[name]["margin_deg"]))
        repeated.append(("cm_offset_mv", figures[f"{name}_cm_offset_mv"]))
        repeated.append(("rhp_poles", figures[f"{name}_rhp_poles"]))
    return figures, repeated


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["cmfb"]:
        raise SystemExit("usage: python3 -m espgmc.loops cmfb")
    try:
        figures, repeated = run_cmfb(LoopBench())
    except (SpiceError, ValueError) as failure:
        print(f"cmfb failed: {failure}", file=sys.stderr)
        return 1
    benches.report(figures)
    benches.report(repeated)
    return 0


if __name__ == "__main__":
    sys.exit(main())
