"""Reading, flattening and cutting the hand-written SPICE of the filter."""

import re
from dataclasses import dataclass, field

_COMMENT = re.compile(r"\s[;$].*$")


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict

    def line(self):
        params = [f"{key}={value}" for key, value in self.params.items()]
        return " ".join([self.name, *self.nodes, self.cell, *params])


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = _COMMENT.sub("", " " + raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    tokens = line.replace(" = ", "=").split()
    if not tokens[0].lower().startswith("x"):
        raise ValueError(f"not a subcircuit instance: {line}")
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise ValueError(f"instance without nodes and cell: {line}")
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return Instance(tokens[0], positional[:-1], positional[-1], params)


def parse(text):
    """Every subcircuit of a text, by lower-case name; other lines are ignored."""
    cells = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            fields = line.split()
            ports = [token for token in fields[2:] if "=" not in token]
            current = Subckt(fields[1].lower(), ports)
            cells.setdefault(current.name, current)
        elif word == ".ends":
            # a schematic run can carry a child cell twice, and the copies must agree
            if current is not None and cells[current.name] != current:
                raise ValueError(f"two different subcircuits {current.name}")
            current = None
        elif current is not None and word.startswith("x"):
            current.instances.append(parse_instance(line))
    return cells


def parse_all(texts):
    """Every subcircuit of several texts; a cell given twice must be the same both times."""
    cells = {}
    for text in texts:
        for name, cell in parse(text).items():
            if name in cells and cells[name] != cell:
                raise ValueError(f"two different subcircuits {name}")
            cells.setdefault(name, cell)
    return cells


def top_level(text):
    """The instances outside every subcircuit, as a subcircuit without ports."""
    cell = Subckt("", [])
    inside = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside and word.startswith("x"):
            cell.instances.append(parse_instance(line))
    return cell


def hierarchical(path, cell, net, binding):
    """Top-level name of a net of `cell` instantiated at `path`."""
    if net == "0" or net.lower() == "gnd":
        return "0"
    ports = [port.lower() for port in cell.ports]
    if net.lower() in ports:
        return binding[ports.index(net.lower())]
    return f"{path}.{net}".lower()


def flatten(cells, top, path, binding, leaf):
    """Every instance of the leaf cell below `top`, as (path, top-level nodes, params).

    `top` is a cell name or a Subckt; an empty path stands for the top level of a deck.
    """
    cell = top if isinstance(top, Subckt) else cells[top.lower()]
    if len(binding) != len(cell.ports):
        raise ValueError(f"{path} gives {len(binding)} nodes to {cell.name} with {len(cell.ports)} ports")
    found = []
    for instance in cell.instances:
        nodes = [hierarchical(path, cell, net, binding) if path else net.lower() for net in instance.nodes]
        where = f"{path}.{instance.name}".lower() if path else instance.name.lower()
        if instance.cell.lower() == leaf.lower():
            found.append((where, nodes, instance.params))
        elif instance.cell.lower() in cells:
            found += flatten(cells, instance.cell, where, nodes, leaf)
    return found


def _lines_in(lines, parent):
    """(line number, instance) for every instance line inside `parent`."""
    inside = False
    for number, raw in enumerate(lines):
        fields = raw.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == parent.lower()
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0].lower().startswith("x"):
            yield number, parse_instance(_COMMENT.sub("", " " + raw).strip())


def _rewrite(lines, number, instance):
    if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
        raise ValueError(f"cannot cut a continued line: {lines[number]}")
    lines[number] = instance.line()


def replace_node(text, parent, select, index, new_net):
    """Text with node `index` of exactly one instance in `parent` renamed.

    `select(instance)` picks the instance. Returns the new text and the old net.
    """
    lines = text.splitlines()
    hits = [(number, instance) for number, instance in _lines_in(lines, parent) if select(instance)]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} matching instances in {parent}, one needed")
    number, instance = hits[0]
    if index >= len(instance.nodes):
        raise ValueError(f"{instance.name} has no node {index}")
    old = instance.nodes[index]
    instance.nodes[index] = new_net
    _rewrite(lines, number, instance)
    return "\n".join(lines) + "\n", old


def replace_channel_terminals(text, parent, net, new_net):
    """Text with every MOS drain or source on `net` inside `parent` moved to `new_net`.

    A drawn cell comes back flat from extraction, so an amplifier output is cut at the
    transistors that drive it; gates on the net stay on the old side.
    """
    lines = text.splitlines()
    moved = 0
    for number, instance in list(_lines_in(lines, parent)):
        if "fet" not in instance.cell.lower() or len(instance.nodes) != 4:
            continue
        hits = [index for index in (0, 2) if instance.nodes[index].lower() == net.lower()]
        if not hits:
            continue
        for index in hits:
            instance.nodes[index] = new_net
        _rewrite(lines, number, instance)
        moved += 1
    if moved == 0:
        raise ValueError(f"no transistor of {parent} drives {net}")
    return "\n".join(lines) + "\n"
