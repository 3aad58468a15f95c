#!/usr/bin/env python3
# ---------------------------------------------------------------
# loop.py  follower phase margin from the return ratios
# ---------------------------------------------------------------
"""Reads the four return ratios that loop writes and prints the
crossover and phase margin of each follower and the worst margin."""

import math
import os
import sys

import numpy as np

POSITIONS = ["s", "b", "l", "h"]


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input file
# ---------------------------------------------------------------
def read_return(path):
    """Frequency and one complex return ratio for each position, from
    wrdata pairs in the order real, imaginary per position."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    columns = 4 * len(POSITIONS)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(data[:, 0::2] != frequency[:, None]):
        raise MeasureError(f"{path}: columns disagree on frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    ratios = {}
    for index, position in enumerate(POSITIONS):
        ratios[position] = data[:, 4 * index + 1] + 1j * data[:, 4 * index + 3]
    return frequency, ratios


# ---------------------------------------------------------------
# Crossover and margin
# ---------------------------------------------------------------
def crossover(frequency, ratio):
    """Last falling 0 dB crossing and the phase there, both linear in
    frequency between points as ngspice's meas reads them. The phase is
    unwrapped from the first point, as cph gives it."""
    if np.any(ratio == 0):
        raise MeasureError("return ratio is zero")
    gain_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.unwrap(np.angle(ratio)))
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasureError("no falling 0 dB crossing")
    index = falls[-1]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    fc = frequency[index] + share * (frequency[index + 1] - frequency[index])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return fc, phase


def phase_margin(phase_deg):
    """180 deg plus the phase, wrapped into -180 to 180 deg."""
    margin = 180 + phase_deg
    return margin - 360 * math.floor((margin + 180) / 360)


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, ratios = read_return(os.path.join(folder, "loop_return.dat"))
        margins = {}
        crossings = {}
        for position in POSITIONS:
            try:
                fc, phase = crossover(frequency, ratios[position])
            except MeasureError as error:
                raise MeasureError(f"position {position}: {error}")
            crossings[position] = fc
            margins[position] = phase_margin(phase)
    except MeasureError as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    for position in POSITIONS:
        print(f"pm_{position}_deg = {margins[position]:.4f}")
    for position in POSITIONS:
        print(f"fc_{position}_mhz = {crossings[position] / 1e6:.5f}")
    print(f"pm_deg = {min(margins.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
