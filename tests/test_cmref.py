from pathlib import Path

from espgmc import netlist

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
# the copy's inputs sit on VCM and its output is the replica's cmc line
PORTS = {"p": "vcm", "n": "vcm", "vcm": "vcm", "cmc": "cmr", "vbn": "vbn", "cml": "cml", "pd": "pd", "vdd": "vdd",
         "vss": "vss"}
NODE_CLAMPS = {"xclampp", "xclampn"}


def cell(name):
    return netlist.parse((CIRCUITS / f"{name}.spice").read_text())[name]


def test_cmref_holds_an_exact_copy_of_the_amplifier():
    amplifier = cell("espgmc_cmfb")
    copy = {instance.name.lower(): instance for instance in cell("espgmc_cmref").instances}
    for device in amplifier.instances:
        name = device.name.lower()
        if name in NODE_CLAMPS:
            continue
        twin = copy.get("xa" + name[1:])
        assert twin is not None, f"{device.name} has no copy in espgmc_cmref"
        nodes = [PORTS.get(node.lower(), "a" + node.lower()) for node in device.nodes]
        assert [node.lower() for node in twin.nodes] == nodes
        assert (twin.cell, twin.params) == (device.cell, device.params)
    copied = {name for name in copy if name.startswith("xa")}
    assert len(copied) == len(amplifier.instances) - len(NODE_CLAMPS)
