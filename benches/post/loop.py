#!/usr/bin/env python3
# ---------------------------------------------------------------
# loop.py  follower phase margin from double injection
# ---------------------------------------------------------------
"""Combines the voltage and current injection runs that loop writes for
each follower into its return ratio, and prints the crossover and phase
margin of each follower and the worst margin."""

import math
import os
import sys

import numpy as np

POSITIONS = ["s", "b", "l", "h"]
RUNS = ["v", "i"]


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------
def read_run(path):
    """Frequency, xs voltage and probe current of one injection run, from
    wrdata pairs in the order real and imaginary voltage, then current."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 8:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 8")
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
    voltage = data[:, 1] + 1j * data[:, 3]
    current = data[:, 5] + 1j * data[:, 7]
    return frequency, voltage, current


def read_position(folder, position):
    """Frequency and return ratio of one follower from its two runs."""
    runs = {run: read_run(os.path.join(folder, f"loop_{position}_{run}.dat")) for run in RUNS}
    frequency = runs["v"][0]
    if len(runs["i"][0]) != len(frequency) or np.any(runs["i"][0] != frequency):
        raise MeasureError("the two runs disagree on frequency")
    return frequency, return_ratio(*runs["v"][1:], *runs["i"][1:])


# ---------------------------------------------------------------
# Return ratio
# ---------------------------------------------------------------
def return_ratio(v_voltage, v_current, i_voltage, i_current):
    """Tian's combination of the two runs. The voltage run has 1 V in
    series at the probe, the current run 1 A into the xs side. Voltages
    are taken on the xs side, and the probe current flows from xs to x."""
    crossed = 2 * (v_current * i_voltage - v_voltage * i_current) + v_voltage + i_current
    if np.any(crossed == 0) or np.any(crossed == 1):
        raise MeasureError("runs give no return ratio")
    return -1 / (1 - 1 / crossed)


# ---------------------------------------------------------------
# Crossover and margin
# ---------------------------------------------------------------
def crossover(frequency, ratio):
    """Last falling 0 dB crossing and the phase there, both linear in
    frequency between points. The phase is unwrapped from the first
    point."""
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
    margins = {}
    crossings = {}
    try:
        for position in POSITIONS:
            try:
                frequency, ratio = read_position(folder, position)
                fc, phase = crossover(frequency, ratio)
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
