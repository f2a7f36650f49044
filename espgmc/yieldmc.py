"""Trim yield over Monte Carlo of process and mismatch, on the model."""

import argparse
import csv
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from . import model, modelruns, plots, trim

TRIM_TEMP = 27.0
TEMPS = (0.0, 27.0, 85.0)
TARGET_HZ = 50e6
CORNER_TOLERANCE = 0.10
# per-die bound on the output offset: three times the specification's 5 mV sigma
OFFSET_BOUND_MV = 15.0

# process square: transistor axis from ss (-1) to ff (+1), passive axis from low (-1) to high (+1)
PROCESS_POINTS = {
    "ss_cold": (-1.0, 1.0),
    "ff_hot": (1.0, -1.0),
    "ss_rc_low": (-1.0, -1.0),
    "ff_rc_high": (1.0, 1.0),
}
CENTRE = "tt"
# least-squares solution of centre + a t + b r + c t r through the four outer corners
_PROCESS_FIT = np.linalg.pinv(np.array([[t, r, t * r] for t, r in PROCESS_POINTS.values()]))
SECTION_CELLS = ("gm_in", "gm_forward", "gm_feedback")
OFFSET_TYPES = ("gm", "gmq1", "gmq2", "buffer")
_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# mismatch figures from sample runs

def sample_figures(folder, bench, names, case=""):
    """{name: values} printed by every mismatch sample of a bench in a run folder.

    A bench run at several values of a parameter keeps one folder of samples for each;
    case picks one of them by the folder's name (for example input_cell_0).
    """
    pattern = f"*{case}_sample_*" if case else "*sample_*"
    logs = sorted(Path(folder).glob(f"spec/{bench}/{pattern}/run.log"))
    if len(logs) < 2:
        raise ValueError(f"fewer than two {bench} samples below {folder}")
    values = {name: [] for name in names}
    for log in logs:
        found = {}
        for line in log.read_text().splitlines():
            match = _FIGURE.match(line)
            if match and match.group(1) in values:
                found[match.group(1)] = float(match.group(2))
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"{log} prints no {', '.join(missing)}")
        for name in names:
            values[name].append(found[name])
    return {name: np.array(items) for name, items in values.items()}


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) / abs(np.mean(values)))


# one die

def _scaled(conductance, factor):
    return dataclasses.replace(conductance, gm=conductance.gm * factor)


def die(base, reference, local):
    """The model with every transconductance moved by the reference and by its own factor.

    `local` holds four factors a section: its input, forward and feedback cells and the
    damping cell, whose conductance is the X node's G.
    """
    sections = []
    for section, factors in zip(base.sections, local):
        cells = {name: _scaled(getattr(section, name), reference * factor)
                 for name, factor in zip(SECTION_CELLS, factors[:3])}
        x = dataclasses.replace(section.x, g_fixed=section.x.g_fixed * reference * factors[3])
        if section.gm_damping is not None:
            cells["gm_damping"] = _scaled(section.gm_damping, reference * factors[3])
        sections.append(dataclasses.replace(section, x=x, **cells))
    return dataclasses.replace(base, sections=tuple(sections))


def trim_code(filt, target=TARGET_HZ):
    """Code nearest the target, found by the transistor benches' own search."""
    code, _ = trim.nearest_code_search(lambda trial: model.corner_frequency(filt, trial),
                                       len(model.CODES), target)
    return code


def offset_mv(base, sigmas_mv, generator, code=0):
    """Output offset of one die: every cell's own input offset drawn from its type's sigma."""
    total = 0.0
    for name, gain in model.offset_gains(base, code).items():
        total += gain * generator.normal(0.0, sigmas_mv[model.offset_cell_type(name)])
    return total


# process

def interpolate(corners, centre, point):
    """Parameters between the corner models, bilinear in each parameter about the centre.

    Each parameter moves as centre + a t + b r + c t r, with a, b and c from the four corners
    by least squares; the fourth degree of freedom is left as the fit's residual.
    """
    t, r = point
    names = list(PROCESS_POINTS)
    weights = np.array([t, r, t * r]) @ _PROCESS_FIT

    def blend(values, middle):
        return middle + float(np.dot(weights, np.asarray(values) - middle))

    return _blend_tree(centre, [corners[n] for n in names], blend)


def _blend_tree(centre, others, blend):
    if centre is None:
        if any(other is not None for other in others):
            raise ValueError("a parameter is missing at some corners only")
        return None
    if dataclasses.is_dataclass(centre):
        changes = {field.name: _blend_tree(getattr(centre, field.name),
                                           [getattr(other, field.name) for other in others], blend)
                   for field in dataclasses.fields(centre)}
        return dataclasses.replace(centre, **changes)
    if isinstance(centre, tuple):
        return tuple(_blend_tree(item, [other[index] for other in others], blend)
                     for index, item in enumerate(centre))
    return blend([float(other) for other in others], float(centre))


# population

def run(models, sigmas, offsets, samples, seed, corner=None):
    """Yield figures of one population: a corner, or the whole process square when None."""
    generator = np.random.default_rng(seed)
    counts = {"reach": 0, "corner": 0, "offset": 0}
    worst = {"corner_error_pct": 0.0, "offset_mv": 0.0}
    for _ in range(samples):
        if corner is None:
            point = np.clip(generator.normal(0.0, 1 / 3, size=2), -1.0, 1.0)
            bases = {temp: interpolate({name: modelruns.at(models, name, temp) for name in PROCESS_POINTS},
                                       modelruns.at(models, CENTRE, temp), point) for temp in TEMPS}
        else:
            bases = {temp: modelruns.at(models, corner, temp) for temp in TEMPS}
        reference = generator.normal(1.0, sigmas["reference"])
        local = [generator.normal(1.0, sigmas["local"], size=4) for _ in bases[TRIM_TEMP].sections]
        dies = {temp: die(base, reference, local) for temp, base in bases.items()}

        trimmed = dies[TRIM_TEMP]
        reach = (model.corner_frequency(trimmed, 0) >= TARGET_HZ
                 and model.corner_frequency(trimmed, model.CODES[-1]) <= TARGET_HZ)
        code = trim_code(trimmed)
        error = max(abs(model.corner_frequency(dies[temp], code) / TARGET_HZ - 1) for temp in TEMPS)
        offset = offset_mv(bases[TRIM_TEMP], offsets, generator, code)

        counts["reach"] += reach
        counts["corner"] += error <= CORNER_TOLERANCE
        counts["offset"] += abs(offset) <= OFFSET_BOUND_MV
        worst["corner_error_pct"] = max(worst["corner_error_pct"], 100 * error)
        worst["offset_mv"] = max(worst["offset_mv"], abs(offset))
    return {
        "samples": samples,
        "reach_yield_pct": 100 * counts["reach"] / samples,
        "corner_yield_pct": 100 * counts["corner"] / samples,
        "offset_yield_pct": 100 * counts["offset"] / samples,
        **worst,
    }


def write(results, path, command, sigmas, offsets, runs=()):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by: {command}\n")
        handle.write(f"# model built by the model bench in {', '.join(map(str, runs))} "
                     "(block benches on the schematic with the first section extracted)\n")
        handle.write(f"# reference sigma {100 * sigmas['reference']:.3f}%, cell sigma {100 * sigmas['local']:.3f}%, "
                     + ", ".join(f"{name} {value:.3f} mV" for name, value in offsets.items()) + "\n")
        fields = ["population", "samples", "reach_yield_pct", "corner_yield_pct", "offset_yield_pct",
                  "corner_error_pct", "offset_mv"]
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for name, result in results.items():
            writer.writerow({"population": name, **{key: (f"{value:.4g}" if isinstance(value, float) else value)
                                                     for key, value in result.items()}})


def plot(results, path, command):
    plt = plots.plt
    names = list(results)
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    width = 0.27
    for shift, (key, label) in zip((-1, 0, 1), [("reach_yield_pct", "code within reach"),
                                                ("corner_yield_pct", "corner within 10%, 0 to 85 C"),
                                                ("offset_yield_pct", f"offset within {OFFSET_BOUND_MV:g} mV")]):
        axis.bar(np.arange(len(names)) + shift * width, [results[n][key] for n in names], width, label=label)
    axis.set_xticks(np.arange(len(names)), names, fontsize=7)
    axis.set(ylabel="yield (%)", ylim=(min(90, min(r[k] for r in results.values() for k in
                                                     ("reach_yield_pct", "corner_yield_pct", "offset_yield_pct")) - 5), 100.5),
             title="Model trim yield")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, axis="y", alpha=0.3)
    plots.finish(figure, path, command)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espgmc.yieldmc")
    parser.add_argument("runs", nargs="+", help="run folders of the model bench")
    parser.add_argument("--gm", required=True, help="run folder of the gm bench with mismatch samples")
    parser.add_argument("--offset", required=True, help="run folder of the celloffset bench with mismatch samples")
    parser.add_argument("--samples", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)
    command = "make trim-yield"
    try:
        models = modelruns.find(args.runs)
        # the cells that set omega0, whose inputs sit at VCM
        gm = sample_figures(args.gm, "gm", ["gm_us", "gm_r"], case="input_cell_0")
        sigmas = {"reference": relative_sigma(gm["gm_r"]), "local": relative_sigma(gm["gm_us"])}
        names = list(OFFSET_TYPES)
        cells = sample_figures(args.offset, "celloffset", [f"{name}_offset_mv" for name in names])
        offsets = {name: float(np.std(cells[f"{name}_offset_mv"], ddof=1)) for name in names}
        populations = [name for name in (CENTRE, *PROCESS_POINTS) if name in models]
        results = {}
        for index, name in enumerate(populations):
            results[name] = run(models, sigmas, offsets, args.samples, args.seed + index, corner=name)
        results["process"] = run(models, sigmas, offsets, args.samples, args.seed + len(populations))
    except ValueError as failure:
        print(f"trim yield failed: {failure}", file=sys.stderr)
        return 1
    write(results, args.csv, command, sigmas, offsets, [*args.runs, args.gm, args.offset])
    plot(results, args.png, command)
    for name, result in results.items():
        print(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
