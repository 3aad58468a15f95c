#!/usr/bin/env python3
# ---------------------------------------------------------------
# plots.py  datasheet plots from named simulation runs
# ---------------------------------------------------------------
"""Write the datasheet's PNG plots into doc/ from the data files of runs.

usage: plots.py [--responses DIR_TT DIR_SC DIR_FH] [--test-mode DIR] [--enable DIR] [--noise DIR]
"""
import argparse
import pathlib
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
STYLE = dict(figsize=(6.0, 3.6), dpi=110)


def columns(path, count):
    """Value columns of a wrdata file with count vectors (scale, value pairs)."""
    path = pathlib.Path(path)
    if not path.is_file():
        sys.exit(f"plots: no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        sys.exit(f"plots: {path} holds {data.shape}, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def responses(folders):
    """Four outputs at tt, and the band-pass at the three corners."""
    frequency, (bp, lp, hp, br) = columns(pathlib.Path(folders[0]) / "responses.dat", 4)
    figure, axes = plt.subplots(**STYLE)
    for values, label in ((bp, "bp"), (lp, "lp"), (hp, "hp"), (br, "br")):
        axes.semilogx(frequency, values, label=label)
    axes.set(xlabel="frequency (Hz)", ylabel="pin current / input current (dB)", ylim=(-60, 10))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / "responses_tt.png")

    figure, axes = plt.subplots(**STYLE)
    for folder, label in zip(folders, ("tt", "slow_cold", "fast_hot")):
        frequency, (bp, *_rest) = columns(pathlib.Path(folder) / "responses.dat", 4)
        axes.semilogx(frequency, bp, label=label)
    axes.set(xlabel="frequency (Hz)", ylabel="band-pass gain (dB)", xlim=(5e3, 500e3), ylim=(-30, 3))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / "bandpass_corners.png")


def test_mode(folder):
    """Node A swing and done during the test sequence."""
    time, (node_a, vref, done, _clock) = columns(pathlib.Path(folder) / "test_wave.dat", 4)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=110)
    upper.plot(time * 1e6, (node_a - vref) * 1e3, linewidth=0.6)
    upper.set(ylabel="node A - vref (mV)")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e6, done, linewidth=0.8)
    lower.set(xlabel="time (us)", ylabel="done (V)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "test_mode_tt.png")


def enable(folder):
    """Output currents after en rises at 10 us."""
    time, currents = columns(pathlib.Path(folder) / "enable_currents.dat", 4)
    figure, axes = plt.subplots(**STYLE)
    for values, label in zip(currents, ("bp", "lp", "hp", "br")):
        axes.plot(time * 1e6, values * 1e6, label=label)
    axes.set(xlabel="time (us)", ylabel="pin current (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / "enable_tt.png")


def noise(folder):
    """Band-pass output noise density."""
    frequency, (density,) = columns(pathlib.Path(folder) / "bp_noise.dat", 1)
    figure, axes = plt.subplots(**STYLE)
    axes.loglog(frequency, density * 1e12)
    axes.set(xlabel="frequency (Hz)", ylabel="bp noise (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "bp_noise_tt.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--responses", nargs=3)
    parser.add_argument("--test-mode")
    parser.add_argument("--enable")
    parser.add_argument("--noise")
    arguments = parser.parse_args()

    # Each plot is remade only from a run given for it, so one plot can
    # follow a new run without repeating the others.
    if not any(vars(arguments).values()):
        parser.error("give the run folder of at least one plot")
    if arguments.responses:
        responses(arguments.responses)
    if arguments.test_mode:
        test_mode(arguments.test_mode)
    if arguments.enable:
        enable(arguments.enable)
    if arguments.noise:
        noise(arguments.noise)


if __name__ == "__main__":
    main()
