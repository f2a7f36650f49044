"""Figures computed after a plain deck, from the data it wrote in its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure


def rising_edges(time, level, threshold):
    above = level > threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return time[index]


def wake(folder):
    time, out, _, enable = measure.read_table(folder / "wake.txt", 4).T
    high = float(np.max(enable))
    enables = rising_edges(time, enable, high / 2)
    if len(enables) == 0:
        raise ValueError("wake.txt holds no rising enable")
    return {
        "enables": len(enables),
        "settle_error_pct": measure.settle_error_pct(time, out, enables),
    }


# voltage across the multiplier resistor at tt, schematic
REFERENCE_TYPICAL_V = 0.178


LINES = ["vbn", "vbc", "vbp", "vcm", "vbb"]


def startup(folder):
    table = measure.read_table(folder / "startup.txt", 2 * (2 + len(LINES)))
    time, reference, enable = table[:, 0], table[:, 1], table[:, 3]
    edges = rising_edges(time, enable, float(np.max(enable)) / 2)
    if len(edges) != 1:
        raise ValueError(f"startup.txt holds {len(edges)} rising enables, expected one")
    figures = {"startup_ns": measure.startup_ns(time, reference, edges[0], REFERENCE_TYPICAL_V)}
    for index, line in enumerate(LINES):
        figures[f"{line}_settle_ns"] = measure.settling_ns(time, table[:, 5 + 2 * index], edges[0])
    return figures


POSTS = {"wake": wake, "startup": startup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        raise SystemExit(f"usage: python3 -m espgmc.post {{{','.join(POSTS)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = POSTS[argv[0]](folder)
    except (OSError, ValueError) as failure:
        print(f"{argv[0]} failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
