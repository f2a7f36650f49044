"""Closed-loop common-mode step at each node pair of the whole filter.

Run in a sign-off run folder of the cmfb bench, for example
python3 -m espgmc.cmstep /tmp/run/spec/cmfb/ss_cold_rclow
It uses that folder's header and netlist, so the corner is the folder's.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import benches, loops
from .session import Session, SpiceError

STEP_A = 2e-6
FIRST_STEP_S = 2e-6
SPACING_S = 1.5e-6
SETTLE_BAND = 0.02


def pairs(netlist_path):
    """Node pair of every common-mode loop, by loop name, as the loop bench finds them."""
    paths = [str(netlist_path)] + [str(level) for level in benches.levels(netlist_path)]
    texts = {path: loops._read(path) for path in paths}
    _, _, found = loops.cut_circuit(texts)
    return {name: loop["pair"] for name, loop in found.items() if loop["pair"]}


def deck(header, netlist_path, vdd, nodes, code):
    text = benches.harness(header, netlist_path, vdd)
    enable = f"ven en 0 {vdd}"
    text = text.replace(enable, f"ven en 0 pwl(0 0 20n 0 20.1n {vdd})")
    # inputs held at their common mode, so that only the steps move the nodes
    text = "\n".join(line.split(" dc ")[0] + " dc 1.0" if line.startswith(("vip ", "vin ")) else line
                      for line in text.splitlines())
    lines = []
    for index, (name, (positive, negative)) in enumerate(nodes.items()):
        start = FIRST_STEP_S + index * SPACING_S
        wave = f"pwl(0 0 {start:g} 0 {start + 1e-9:g} {STEP_A:g})"
        # the same current into both nodes is a pure common-mode step
        lines.append(f"istep_{name}p 0 {positive} {wave}")
        lines.append(f"istep_{name}n 0 {negative} {wave}")
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        text = text.replace(f"vt{bit} t{bit} 0 0", f"vt{bit} t{bit} 0 {level:g}")
    body, end = text.rsplit(".end", 1)
    return body + "\n".join(lines) + "\n.end" + end


def response(time, common, start):
    """Step size, overshoot and settling of one pair's common mode after its step."""
    before = common[(time > start - 0.3e-6) & (time < start)]
    after = (time >= start) & (time < start + SPACING_S)
    final = common[(time > start + SPACING_S - 0.3e-6) & (time < start + SPACING_S)]
    if before.size == 0 or final.size == 0:
        raise SpiceError("the transient holds no samples around a step")
    initial, settled = before.mean(), final.mean()
    change = settled - initial
    if abs(change) < 1e-6:
        raise SpiceError(f"common mode moved {1e6 * change:.2f} uV, too little to judge")
    trace = (common[after] - initial) / change
    outside = np.flatnonzero(np.abs(trace - 1) > SETTLE_BAND)
    settle = time[after][outside[-1]] - start if outside.size else 0.0
    return {
        "resistance_ohm": change / STEP_A,
        "overshoot_pct": 100 * (trace.max() - 1),
        "undershoot_pct": 100 * -min(trace.min(), 0),
        "settle_ns": 1e9 * settle,
        "initial_v": initial,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espgmc.cmstep")
    parser.add_argument("folder", nargs="?", help="run folder of the cmfb bench (header.spice, cells.spice)")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--traces", help="file for the time and the common mode of every pair")
    args = parser.parse_args(argv)
    if args.folder:
        header = Path(args.folder) / "header.spice"
        netlist_path = Path(args.folder) / "cells.spice"
        vdd = float(next(line.split("=")[1] for line in header.read_text().splitlines()
                         if line.startswith(".param vdd=")))
    else:
        header, netlist_path, vdd = benches.environment()
    try:
        nodes = pairs(netlist_path)
        spice = Session()
        spice.load(deck(header, netlist_path, vdd, nodes, args.code))
        stop = FIRST_STEP_S + len(nodes) * SPACING_S
        spice.command("save " + " ".join(f"v({node})" for pair in nodes.values() for node in pair)
                      + " v(xdut.vcm)")
        spice.analysis(f"tran 0.2n {stop:g}")
        time = spice.vector("time").real
        vcm = spice.vector("v(xdut.vcm)").real
        print(f"vcm_v = {vcm[-1]:.6g}")
        commons = {name: np.mean([spice.vector(f"v({node})").real for node in pair], axis=0)
                   for name, pair in nodes.items()}
        if args.traces:
            np.savetxt(args.traces, np.column_stack([time, *commons.values()]),
                       header="time_s " + " ".join(f"{name}_cm_v" for name in commons))
        for index, (name, common) in enumerate(commons.items()):
            result = response(time, common, FIRST_STEP_S + index * SPACING_S)
            result["cm_offset_mv"] = 1e3 * (result.pop("initial_v") - vcm[-1])
            for key, value in result.items():
                print(f"{name}_{key} = {value:.6g}")
    except (SpiceError, ValueError, OSError) as failure:
        print(f"cmstep failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
