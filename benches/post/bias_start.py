#!/usr/bin/env python3
# ---------------------------------------------------------------
# bias_start.py  bias_gen start-up times in the macro
# ---------------------------------------------------------------
"""Reads the reference currents that bias_start writes and prints the
start-up time after an enable step and after a supply ramp."""

import math
import os
import sys

import numpy as np

ENABLE_COLUMNS = ["enable", "en", "supply"]
RAMP_COLUMNS = ["ramp", "supply"]
TIMES = ["enable_late", "enable_stop", "ramp_end", "ramp_late", "ramp_stop"]
BAND = 0.01

# The reference copy carries 0.83 uA to 1.76 uA over the corners. A
# final current under this has not started, whatever its settling.
STARTED_A = 0.1e-6


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------
def read_waves(path, columns):
    """Time and one array per column from wrdata pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(columns):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(columns)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: columns disagree on time")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def read_times(path):
    """The 'name = number' lines of ngspice's print, plot name dropped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            key, equals, value = line.partition("=")
            key = key.strip().rpartition(".")[2]
            if not equals or key not in TIMES or key in values:
                raise MeasureError(f"{path}:{number}: unexpected line")
            try:
                values[key] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {key} is not a number")
    missing = [name for name in TIMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {' '.join(missing)}")
    return values


# ---------------------------------------------------------------
# Settling
# ---------------------------------------------------------------
def final_value(time, current, late):
    """Time average from late to the end of the run."""
    if not time[0] < late < time[-1]:
        raise MeasureError("final window lies outside the run")
    window = time >= late
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two points in the final window")
    span = time[window][-1] - time[window][0]
    return np.trapezoid(current[window], time[window]) / span


def last_outside(time, current, final, after):
    """Last time at or after 'after' that the current lies outside the
    band around final, or 'after' itself if it never does."""
    outside = (np.abs(current / final - 1) > BAND) & (time >= after)
    if not np.any(outside):
        return after
    return time[outside][-1]


def enable_instant(time, en, supply):
    """Last time en lies below half the supply."""
    below = en < np.max(supply) / 2
    if not np.any(below) or below[-1]:
        raise MeasureError("en never rises above half the supply")
    return time[below][-1]


def settle_us(time, current, final, reference, event, stop):
    """Settling from event in us. A copy that ends more than the band
    away from the reference, or under the start-up floor, has not
    started, and gets the whole time from event to the end of its run."""
    if reference < STARTED_A or abs(final / reference - 1) > BAND:
        return (stop - event) * 1e6
    return (last_outside(time, current, final, event) - event) * 1e6


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        enable_time, enable = read_waves(os.path.join(folder, "bias_enable.dat"), ENABLE_COLUMNS)
        ramp_time, ramp = read_waves(os.path.join(folder, "bias_ramp.dat"), RAMP_COLUMNS)
        times = read_times(os.path.join(folder, "bias_times.txt"))

        reference = final_value(enable_time, enable["enable"], times["enable_late"])
        ramp_final = final_value(ramp_time, ramp["ramp"], times["ramp_late"])
        start = enable_instant(enable_time, enable["en"], enable["supply"])
        enable_us = settle_us(enable_time, enable["enable"], reference, reference, start, times["enable_stop"])
        ramp_us = settle_us(ramp_time, ramp["ramp"], ramp_final, reference, times["ramp_end"], times["ramp_stop"])
    except MeasureError as error:
        print(f"bias_start.py: {error}", file=sys.stderr)
        return 1
    print(f"reference_ua = {reference * 1e6:.4f}")
    print(f"enable_us = {enable_us:.3f}")
    print(f"ramp_us = {ramp_us:.3f}")
    print(f"start_us = {max(enable_us, ramp_us):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
