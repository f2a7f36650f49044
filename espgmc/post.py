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


def falling_edges(time, level, threshold):
    above = level > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    return time[index]


# voltage across the multiplier resistor at tt, schematic
REFERENCE_TYPICAL_V = 0.0955


LINES = ["vbn", "vbc", "vbp", "vcm", "vbb"]


def startup(folder):
    """The supply ramp case, then the enable edge after a power-down."""
    table = measure.read_table(folder / "startup.txt", 2 * (3 + len(LINES)))
    time, reference, enable = table[:, 0], table[:, 1], table[:, 3]
    supply = table[:, 5 + 2 * len(LINES)]
    final_supply = supply[-1]
    if final_supply <= 0:
        raise ValueError("startup.txt ends with no supply")
    half = final_supply / 2
    offs = falling_edges(time, enable, half)
    if len(offs) != 1:
        raise ValueError(f"startup.txt holds {len(offs)} falling enables, expected one")
    ramp_end = int(np.searchsorted(time, offs[0]))
    edges = rising_edges(time[ramp_end:], enable[ramp_end:], half)
    if len(edges) != 1:
        raise ValueError(f"startup.txt holds {len(edges)} rising enables after power-down, expected one")

    # the ramp case counts from the moment the supply reaches 90% of its final value
    ramped = np.flatnonzero(supply[:ramp_end] >= 0.9 * final_supply)
    if ramped.size == 0:
        raise ValueError("the supply never reaches 90% of its final value before power-down")
    ramp_start = float(time[ramped[0]])
    figures = [("startup_ns", measure.startup_ns(
        time[:ramp_end], reference[:ramp_end], ramp_start, REFERENCE_TYPICAL_V))]

    after = slice(ramp_end, None)
    figures.append(("startup_ns", measure.startup_ns(
        time[after], reference[after], edges[0], REFERENCE_TYPICAL_V)))
    for index, line in enumerate(LINES):
        figures.append((f"{line}_settle_ns", measure.settling_ns(
            time[after], table[after, 5 + 2 * index], edges[0])))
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
    pairs = figures.items() if isinstance(figures, dict) else figures
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
