"""Datasheet plots from the run folders of the last whole sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure

RUNS = Path("build/signoff/espgmc/spec")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def finish(figure, axis, path, **labels):
    axis.set(**labels)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def response(target):
    freq, gain = np.loadtxt(RUNS / "response/tt/response.txt", unpack=True)
    reference = np.interp(1e6, freq, gain)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx(freq / 1e6, 20 * np.log10(gain / reference), label="trimmed filter, tt")
    axis.semilogx(freq / 1e6, measure.butterworth_db(freq), "--", label="ideal 50 MHz Butterworth")
    finish(figure, axis, target / "response_tt.png", xlabel="frequency (MHz)",
           ylabel="gain re 1 MHz (dB)", ylim=(-60, 5), xlim=(1, 1000))


def trim(target):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        code, fc = np.loadtxt(RUNS / f"trim/{corner}/trim.txt", unpack=True)
        axis.plot(code, fc / 1e6, "o-", markersize=3, label=corner)
    axis.axhline(50, color="k", linewidth=0.8)
    finish(figure, axis, target / "trim.png", xlabel="trim code",
           ylabel="-3 dB frequency at 27 C (MHz)")


def wake(target):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        time, out, _, enable = np.loadtxt(RUNS / f"wake/{corner}/wake.txt", unpack=True)
        edge = time[np.flatnonzero(enable > enable.max() / 2)[0]]
        window = (time >= edge - 20e-9) & (time <= edge + 400e-9)
        axis.plot((time[window] - edge) * 1e9, out[window] * 1e3, label=corner)
    axis.axvline(200, color="k", linewidth=0.8)
    finish(figure, axis, target / "wake.png", xlabel="time after enable (ns)",
           ylabel="differential output (mV)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else "doc/plots")
    target.mkdir(parents=True, exist_ok=True)
    for plot in (response, trim, wake):
        plot(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
