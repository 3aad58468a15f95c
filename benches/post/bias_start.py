#!/usr/bin/env python3
# ---------------------------------------------------------------
# bias_start.py  bias_gen start-up and dip recovery times
# ---------------------------------------------------------------
"""Reads the reference currents that bias_start writes and prints the
start-up time after an enable step and a supply ramp, and the recovery
time after each supply dip."""

import math
import os
import sys

import numpy as np

# enable step, ramp, dip to 0.85 V, dip to 0 V, en of the step, its supply
COLUMNS = ["enable", "ramp", "dip_0v85", "dip_0v", "en", "supply"]
TIMES = ["ramp_end", "dip_end", "late", "stop"]
BAND = 0.01


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------
def read_waves(path):
    """Time and one array per column from wrdata pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(COLUMNS):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(COLUMNS)}")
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
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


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
    away from the reference has not started, and gets the whole time
    from event to the end of the run."""
    if abs(final / reference - 1) > BAND:
        return (stop - event) * 1e6
    return (last_outside(time, current, final, event) - event) * 1e6


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, waves = read_waves(os.path.join(folder, "bias_start.dat"))
        times = read_times(os.path.join(folder, "bias_times.txt"))
        late, stop = times["late"], times["stop"]
        if not time[0] < late < time[-1]:
            raise MeasureError("final window lies outside the run")
        finals = {name: final_value(time, waves[name], late) for name in COLUMNS[:4]}
        reference = finals["enable"]
        if reference == 0:
            raise MeasureError("final current of the enable step is zero")

        start = enable_instant(time, waves["en"], waves["supply"])
        enable_us = settle_us(time, waves["enable"], reference, reference, start, stop)
        ramp_us = settle_us(time, waves["ramp"], finals["ramp"], reference, times["ramp_end"], stop)
        dip_0v85_us = settle_us(time, waves["dip_0v85"], finals["dip_0v85"], reference, times["dip_end"], stop)
        dip_0v_us = settle_us(time, waves["dip_0v"], finals["dip_0v"], reference, times["dip_end"], stop)
    except MeasureError as error:
        print(f"bias_start.py: {error}", file=sys.stderr)
        return 1
    print(f"enable_us = {enable_us:.3f}")
    print(f"ramp_us = {ramp_us:.3f}")
    print(f"start_us = {max(enable_us, ramp_us):.3f}")
    print(f"dip_0v85_us = {dip_0v85_us:.3f}")
    print(f"dip_0v_us = {dip_0v_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
