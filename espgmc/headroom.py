"""Least Vds - Vdsat of each device group of the whole filter at rest.

The devices are read from the netlist and their parameters from ngspice, which
reaches them only on the schematic (`signoff sim ... --schematic`), so this
runs from its own configuration outside sign-off. The operating point is taken
at the end of a power-up transient, because a plain one can land in a state
that the filter never reaches from an enable.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import benches, netlist
from .session import Session, SpiceError

# a device on an integrating node or an output sees the +-75 mV swing on top of
# the 50 mV that the rule leaves it
SWING_MV = 75.0
RULE_MV = 50.0
POWER_UP = "tran 1n 2u"
SETTLED_MV = 5.0

TRANSCONDUCTOR = {
    "xinp": "pair", "xinn": "pair",
    "xtailp": "tail", "xtailn": "tail",
    "xcasp": "cascode", "xcasn": "cascode",
    "xfixp": "load", "xfixn": "load",
    "xcmp": "cmc_load", "xcmn": "cmc_load",
}
ROLES = {
    "espgmc_gm": ("gm", TRANSCONDUCTOR),
    "espgmc_gmin": ("gmin", TRANSCONDUCTOR),
    "espgmc_gmq1": ("gmq1", TRANSCONDUCTOR),
    "espgmc_gmq2": ("gmq2", TRANSCONDUCTOR),
    "espgmc_cmfb": ("cmfb", {
        "xsenp": "sense", "xsenn": "sense",
        "xrefp": "reference", "xrefn": "reference",
        "xtaila": "tail", "xtailb": "tail",
        "xfollow": "follower",
        "xsink": "sink",
        "xlevel": "level",
    }),
    "espgmc_cmref": ("cmref", {
        "xtail": "tail", "xpair": "pair", "xcas": "cascode", "xfix": "load", "xcm": "cmc_load",
        "xasenp": "copy_sense", "xasenn": "copy_sense", "xarefp": "copy_reference", "xarefn": "copy_reference",
        "xataila": "copy_tail", "xatailb": "copy_tail", "xafollow": "copy_follower", "xasink": "copy_sink",
        "xalevel": "copy_level",
        "xmt": "master_tail", "xma": "master_pair", "xmb": "master_pair",
        "xmd": "master_mirror", "xmm": "master_mirror", "xdl": "master_diode", "xmo": "master_sink",
    }),
    "espgmc_buffer": ("buffer", {
        "xfp": "follower", "xfn": "follower",
        "xsp": "sink", "xsn": "sink",
    }),
}
# power-down clamps and enable inverters carry no current while enabled
IDLE = {
    "espgmc_cmfb": {"xinvp", "xinvn", "xclampc", "xclampp", "xclampn"},
    "espgmc_cmref": {"xainvp", "xainvn", "xaclampc", "xqc", "xqr"},
}
INPUT_TAG = "input"
# cells whose OUTP and OUTN are signal nodes
SIGNAL_CELLS = ("espgmc_gm", "espgmc_gmin", "espgmc_gmq1", "espgmc_gmq2", "espgmc_buffer")


def is_mos(cell):
    cell = cell.lower()
    return cell.startswith("sky130_fd_pr__") and "fet" in cell


def walk(cells, name, path, binding):
    """Every instance below a cell, as (path, instance, parent cell, top-level nodes)."""
    cell = cells[name]
    for instance in cell.instances:
        nodes = [netlist.hierarchical(path, cell, net, binding) for net in instance.nodes]
        where = f"{path}.{instance.name}".lower()
        yield where, instance, name, nodes
        if instance.cell.lower() in cells:
            yield from walk(cells, instance.cell.lower(), where, nodes)


def devices(texts, deck):
    """Grouped MOS of the filter and the set of signal nets, from the netlist texts and the bench deck."""
    # a schematic of a section repeats its children, and the copies must agree
    cells = netlist.parse_all(texts)
    tops = [instance for instance in netlist.top_level(deck).instances if instance.cell.lower() == "espgmc"]
    if len(tops) != 1 or "espgmc" not in cells:
        raise ValueError("the bench deck must hold exactly one instance of espgmc")
    top = tops[0]
    found = list(walk(cells, "espgmc", top.name.lower(), [node.lower() for node in top.nodes]))

    signal = set()
    for _, instance, _, nodes in found:
        cell = instance.cell.lower()
        if cell in SIGNAL_CELLS:
            ports = [port.lower() for port in cells[cell].ports]
            signal.update(nodes[ports.index(port)] for port in ("outp", "outn"))

    # the cell on the filter's input pins sits at the transimpedance stage's common mode
    inputs = top.nodes[0].lower()
    input_cells = [where for where, instance, _, nodes in found
                   if instance.cell.lower() in SIGNAL_CELLS and nodes[0] == inputs]

    grouped = []
    for where, instance, parent, nodes in found:
        if parent not in ROLES or not is_mos(instance.cell):
            continue
        name = instance.name.lower()
        if name in IDLE.get(parent, ()):
            continue
        tag, roles = ROLES[parent]
        if any(where.startswith(f"{cell}.") for cell in input_cells):
            tag = INPUT_TAG
        if name not in roles:
            raise ValueError(f"{parent} holds {instance.name}, which has no group")
        drain, _, source, _ = nodes
        grouped.append({
            "path": where,
            "device": f"m.{where}.m{instance.cell.lower()}",
            "group": f"{tag}_{roles[name]}",
            "signal": drain in signal or source in signal,
            "nodes": nodes[:3],
        })
    return grouped


def check_complete(grouped):
    for parent, (tag, roles) in ROLES.items():
        for role in sorted(set(roles.values())):
            if not any(device["group"] == f"{tag}_{role}" for device in grouped):
                raise ValueError(f"no {role} of {parent} in the filter")


def margins(rows):
    """Least margin of each group at rest, and least at the swing's peak for those on a signal node."""
    if not rows:
        raise ValueError("no device to judge")
    rest = {}
    peak = {}
    for row in rows:
        values = (row["vds"], row["vdsat"])
        if not all(np.isfinite(values)):
            raise ValueError(f"{row['path']}: Vds {row['vds']} V, Vdsat {row['vdsat']} V")
        margin = 1e3 * (abs(row["vds"]) - abs(row["vdsat"]))
        group = row["group"]
        rest[group] = min(rest.get(group, np.inf), margin)
        if row["signal"]:
            peak[group] = min(peak.get(group, np.inf), margin - SWING_MV)
    return rest, peak


def short_devices(rows):
    """Devices that break the rule: 50 mV at rest, or at the swing's peak on a signal node."""
    count = 0
    for row in rows:
        margin = 1e3 * (abs(row["vds"]) - abs(row["vdsat"]))
        count += margin < RULE_MV + (SWING_MV if row["signal"] else 0.0)
    return count


def at_rest(deck, vdd, vicm=1.0):
    """The deck with its tones off at the input common mode and its enable rising from zero."""
    rows = deck.splitlines()
    for side in ("vip", "vin"):
        found = [index for index, row in enumerate(rows) if row.lower().startswith(f"{side} ")]
        if len(found) != 1:
            raise ValueError(f"the bench deck has {len(found)} sources {side}")
        fields = rows[found[0]].split()
        rows[found[0]] = " ".join(fields[:3] + [f"dc {vicm:.6g}"])
    enable = [index for index, row in enumerate(rows) if row.lower().startswith("ven ")]
    if len(enable) != 1:
        raise ValueError("the bench deck has no single enable source")
    still = "\n".join(rows)
    rows[enable[0]] = f"ven en 0 pwl(0 0 20n 0 20.1n {vdd:g})"
    return still, "\n".join(rows)


def run_headroom():
    header, path, vdd = benches.environment()
    vicm = float(os.environ.get("SIGNOFF_VICM", benches.TRIM_VICM))
    still, rising = at_rest(benches.harness(header, path, vdd), vdd, vicm)
    texts = [Path(path).read_text()] + [level.read_text() for level in benches.levels(path)]
    grouped = devices(texts, still)
    check_complete(grouped)

    # power-up, then an operating point started from its end
    spice = Session()
    spice.load(rising)
    temp = spice.analysis(POWER_UP)
    settled = {node: value for node, value in spice.node_voltages(point=-1).items() if node != "time"}
    spice.seed(point=-1, netlist=still)
    output = spice.command("op")
    if any("transient op" in line.lower() for line in output):
        raise SpiceError("the operating point did not converge")
    # only the judged devices' nodes; the off trim switches leave bottom plates floating
    nodes = {node for device in grouped for node in device["nodes"]} - {"0"}
    missing = nodes - set(settled)
    if missing:
        raise SpiceError(f"the power-up holds no node {sorted(missing)[0]}")
    moved = max(abs(spice.vector(node).real[-1] - settled[node]) for node in nodes)
    if 1e3 * moved > SETTLED_MV:
        raise SpiceError(f"the operating point is {1e3 * moved:.1f} mV from the end of the power-up")
    vbn = spice.vector("v(xdut.vbn)").real[-1]
    if not 0.3 < vbn < vdd - 0.3:
        raise SpiceError(f"bias is not running: VBN = {vbn:.3f} V")

    rows = []
    for device in grouped:
        row = dict(device)
        for parameter in ("vds", "vdsat", "id"):
            row[parameter] = spice.vector(f"@{device['device']}[{parameter}]").real[-1]
        rows.append(row)
    rest, peak = margins(rows)

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        with open(Path(folder) / "headroom.txt", "w") as table:
            table.write("# path group signal vds_v vdsat_v id_a margin_mv\n")
            for row in sorted(rows, key=lambda row: (row["group"], row["path"])):
                margin = 1e3 * (abs(row["vds"]) - abs(row["vdsat"]))
                table.write(f"{row['path']} {row['group']} {int(row['signal'])} {row['vds']:.6g} "
                            f"{row['vdsat']:.6g} {row['id']:.6g} {margin:.4g}\n")

    figures = {"measure_temp_c": temp, "vdd_v": spice.vector("v(vdd)").real[-1],
               "input_cm_v": benches.input_common_mode(spice),
               "settled_mv": 1e3 * moved, "devices": len(rows)}
    figures.update({f"headroom_{group}_mv": value for group, value in sorted(rest.items())})
    figures.update({f"swing_margin_{group}_mv": value - RULE_MV for group, value in sorted(peak.items())})
    figures["short_devices"] = short_devices(rows)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m espgmc.headroom")
    try:
        benches.report(run_headroom())
    except (SpiceError, ValueError) as failure:
        print(f"headroom failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
