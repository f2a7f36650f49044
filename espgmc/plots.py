"""Datasheet plots from sign-off run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FormatStrFormatter

from . import measure, sheet

WHOLE_RUN = Path("build/signoff/espgmc")
CORNERS = ["tt", "ss_cold", "ff_hot"]
WAKE_BAND_PCT = 2.0


class Runs:
    """Run folders searched last first, so a later run replaces an earlier one bench by bench."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        self.used = {}

    def files(self, bench, name):
        for folder in reversed(self.folders):
            paths = {corner: folder / "spec" / bench / corner / name for corner in CORNERS}
            if all(path.is_file() for path in paths.values()):
                self.used[bench] = folder
                return paths
        raise sheet.SheetError(f"no run holds {name} of bench {bench} at {', '.join(CORNERS)}")

    def caption(self, bench):
        folder = self.used[bench]
        return f"{sheet.describe_run(folder)}, {sheet.netlist_source(folder, bench)}"


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise sheet.SheetError(f"{path}: {failure}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise sheet.SheetError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data.T


def finish(figure, path, note):
    figure.text(0.01, 0.005, note.replace("``", ""), fontsize=6, color="0.4", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def label(axis, legend=True, **labels):
    axis.set(**labels)
    if axis.get_xscale() == "log":
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    # a density spans less than a decade, so its minor ticks carry the labels
    if axis.get_yscale() == "log":
        axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.grid(True, which="both", alpha=0.3)
    if legend:
        axis.legend(fontsize=8)


def response(runs, target):
    figure, (axis, error) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=(2, 1))
    for corner, path in runs.files("response", "response.txt").items():
        freq, gain = table(path, 2)
        gain_db = 20 * np.log10(gain / np.interp(1e6, freq, gain))
        axis.semilogx(freq / 1e6, gain_db, label=f"trimmed filter, {corner}")
        error.semilogx(freq / 1e6, gain_db - measure.butterworth_db(freq))
    freq = np.logspace(5, 9, 400)
    axis.semilogx(freq / 1e6, measure.butterworth_db(freq), "k--", linewidth=1, label="ideal 50 MHz Butterworth")
    label(axis, ylabel="gain re 1 MHz (dB)", ylim=(-60, 5), xlim=(1, 1000))
    label(error, legend=False, xlabel="frequency (MHz)", ylabel="from ideal (dB)", ylim=(-3, 3))
    finish(figure, target / "response.png", runs.caption("response"))


def trim(runs, target):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, path in runs.files("trim", "trim.txt").items():
        code, fc = table(path, 2)
        axis.plot(code, fc / 1e6, "o-", markersize=3, label=corner)
    axis.axhline(50, color="k", linewidth=0.8)
    label(axis, xlabel="trim code", ylabel="-3 dB frequency at 27 C (MHz)")
    finish(figure, target / "trim.png", runs.caption("trim"))


def noise(runs, target):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, path in runs.files("noise", "noise.txt").items():
        freq, density = table(path, 2)
        total = measure.integrated_noise_uv(freq, density)
        axis.loglog(freq / 1e6, density * 1e9, label=f"{corner}, {total:.0f} uV from 1 to 100 MHz")
    label(axis, xlabel="frequency (MHz)", ylabel="differential output noise (nV/rtHz)")
    finish(figure, target / "noise.png", runs.caption("noise"))


def wake(runs, target):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, path in runs.files("wake", "wake.txt").items():
        time, out, _, enable = table(path, 4)
        edge = time[np.flatnonzero(enable > enable.max() / 2)[0]]
        final = measure.window_average(time, out, edge + 1.8e-6, edge + 1.95e-6)
        window = (time >= edge - 20e-9) & (time <= edge + 400e-9)
        shown = (time[window] - edge) * 1e9
        upper.plot(shown, out[window] * 1e3, label=corner)
        lower.plot(shown, 100 * (out[window] / final - 1), label=corner)
    for axis in (upper, lower):
        axis.axvline(200, color="k", linewidth=0.8)
    lower.axhspan(-WAKE_BAND_PCT, WAKE_BAND_PCT, color="0.85")
    label(upper, ylabel="differential output (mV)")
    label(lower, legend=False, xlabel="time after the first enable (ns)", ylabel="error from final (%)", ylim=(-10, 10))
    finish(figure, target / "wake.png", runs.caption("wake"))


def hd3(path, target):
    command, points = sheet.read_hd3(path)
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        chosen = [point for point in points if point["corner"] == corner]
        if not chosen:
            continue
        axis.plot([point["tone_mvpp"] for point in chosen], [point["hd3_dbc"] for point in chosen],
                  "o-", markersize=3, label=corner)
    axis.axhline(-40, color="k", linewidth=0.8)
    axis.axhline(-50, color="k", linewidth=0.8, linestyle=":")
    axis.axvline(300, color="0.5", linewidth=0.8)
    label(axis, xlabel="differential input at 10 MHz (mVpp)", ylabel="HD3 (dBc)")
    # the whole command is too wide for the figure, and the CSV keeps it
    finish(figure, target / "hd3.png", f"{command.split(':')[0]} ({path}), {sources(points)}")


def sources(points):
    return " and ".join(dict.fromkeys(point["source"] for point in points))


def write_captions(runs, hd3_path, target):
    lines = [".. generated by make plots (python3 -m espgmc.plots), do not edit", ""]
    for bench in sorted(runs.used):
        lines.append(f".. |{bench}-run| replace:: {runs.caption(bench)}")
    if hd3_path:
        command, points = sheet.read_hd3(hd3_path)
        lines.append(f".. |hd3-run| replace:: ``{command}``, {sources(points)}")
    (target / "runs.rst").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espgmc.plots")
    parser.add_argument("target", nargs="?", default="doc/plots")
    parser.add_argument("--run", action="append", help="run folder, later ones first (default: the last whole run)")
    parser.add_argument("--hd3", help="CSV of make hd3-sweep")
    parser.add_argument("--only", choices=["hd3"], help="draw this plot alone")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    target = Path(args.target)
    target.mkdir(parents=True, exist_ok=True)
    runs = Runs(args.run or [WHOLE_RUN])
    try:
        if args.only == "hd3":
            hd3(args.hd3, target)
            return 0
        for plot in (response, trim, noise, wake):
            plot(runs, target)
        if args.hd3:
            hd3(args.hd3, target)
        write_captions(runs, args.hd3, target)
    except (sheet.SheetError, ValueError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
