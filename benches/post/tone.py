#!/usr/bin/env python3
# ---------------------------------------------------------------
# tone.py  tone gain and harmonic distortion from a transient
# ---------------------------------------------------------------
"""Reads the band-pass transient that filter_tran writes and prints
the gain of the fundamental and how far the harmonics lie below it."""

import math
import os
import sys

import numpy as np

SOURCE_PEAK = 1e-6
HARMONICS = 5
PERIODS = 8


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------
def read_wrdata(path, columns):
    """Time and value pairs as ngspice's wrdata writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            rows.append(values)
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, data[:, 1::2]


def read_value(path, name):
    """A 'name = number' line as ngspice's print writes it."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            key, _, value = line.partition("=")
            if key.strip() == name:
                try:
                    number = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: {name} is not a number")
                if not math.isfinite(number) or number <= 0:
                    raise MeasureError(f"{path}: {name} = {number}")
                return number
    raise MeasureError(f"{path}: no {name}")


# ---------------------------------------------------------------
# Fourier coefficients over whole periods
# ---------------------------------------------------------------
def harmonic_amplitudes(time, signal, frequency, periods=PERIODS, harmonics=HARMONICS):
    """Peak amplitudes of the fundamental and its harmonics, taken over
    the last whole periods of the record. The record is resampled on a
    uniform grid because the simulator's time step varies."""
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    points = 64 * harmonics * periods
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, signal)
    amplitudes = []
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * frequency * grid
        cosine = 2 * np.mean(samples * np.cos(phase))
        sine = 2 * np.mean(samples * np.sin(phase))
        amplitudes.append(math.hypot(cosine, sine))
    return amplitudes


def tone_figures(amplitudes, source_peak=SOURCE_PEAK):
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    gain_db = 20 * math.log10(fundamental / source_peak)
    below_db = 20 * math.log10(fundamental / distortion) if distortion > 0 else 200.0
    return gain_db, below_db


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency = read_value(os.path.join(folder, "tone_f0.txt"), "f0")
        time, values = read_wrdata(os.path.join(folder, "tone_bp.dat"), 1)
        amplitudes = harmonic_amplitudes(time, values[:, 0], frequency)
        gain_db, below_db = tone_figures(amplitudes)
    except MeasureError as error:
        print(f"tone.py: {error}", file=sys.stderr)
        return 1
    print(f"bp_gain_db = {gain_db:.4f}")
    print(f"harmonics_below_db = {below_db:.2f}")
    for order, amplitude in enumerate(amplitudes, 1):
        print(f"bp_h{order}_na = {amplitude * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
