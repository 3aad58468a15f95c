#!/usr/bin/env python3
# ---------------------------------------------------------------
# settle.py  output settling after enable
# ---------------------------------------------------------------
"""Reads the four output currents that enable and enable_tone write
after en rises, with their final values from an en-high operating
point, and prints when each last left a 1% band and where it ends.
With --sum it also reads V(sum), which the enable bench writes, and
prints the step of sum at enable from the held to the enabled level.
enable_tone leaves it out, because its en rises at a tone peak."""

import math
import os
import sys

import numpy as np

PINS = ("bp", "lp", "hp", "br")
BAND = 0.01
ENABLED_SPAN = 10e-6


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------
def read_values(path, names):
    """'name = number' lines as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            key, equals, value = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}:{number}: no '='")
            try:
                values[key.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} = {values[name]}")
    return values


def read_currents(path):
    """Time and the four pin currents as ngspice's wrdata writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(PINS):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(PINS)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {pin: data[:, 2 * index + 1] for index, pin in enumerate(PINS)}


def read_sum(path):
    """Time and V(sum) as ngspice's wrdata writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in rows[-1]):
                raise MeasureError(f"{path}:{number}: not finite")
    if len(rows) < 16:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


# ---------------------------------------------------------------
# Step of sum at enable
# ---------------------------------------------------------------
def hold_step(time, voltage, start):
    """Held minus enabled V(sum). The held level is the last sample
    before en rises, and the enabled level the mean over the last 10 us
    of the run. The en-high operating point is not used, because vref
    ends the run at slow_cold still a few mV from its en-high level."""
    before = np.nonzero(time < start)[0]
    if len(before) == 0:
        raise MeasureError("no V(sum) sample before enable")
    if time[-1] - ENABLED_SPAN <= start:
        raise MeasureError("V(sum) record ends within 10 us of enable")
    held = voltage[before[-1]]
    enabled = np.mean(voltage[time >= time[-1] - ENABLED_SPAN])
    return held - enabled


# ---------------------------------------------------------------
# Settling
# ---------------------------------------------------------------
def settle_time(time, current, final, start):
    """Time from start to the last crossing out of the band around
    final, interpolated between samples. A current still outside the
    band at the end of the record counts as never settled and returns
    the whole record, which fails any limit shorter than the run."""
    if final == 0:
        raise MeasureError("final current is zero")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("record ends before enable")
    time = time[after]
    error = np.abs(current[after] / final - 1)
    if error[-1] >= BAND:
        return time[-1] - start
    outside = np.nonzero(error >= BAND)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - BAND) / (e0 - e1) * (t1 - t0)
    return crossing - start


def residual_pct(current, final):
    """Error of the last sample against final, in percent, signed."""
    return 100 * (current[-1] / final - 1)


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    with_sum = "--sum" in argv[1:]
    arguments = [argument for argument in argv[1:] if argument != "--sum"]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    names = ["t_en"] + [f"final_{pin}" for pin in PINS]
    try:
        values = read_values(os.path.join(folder, "enable_final.txt"), names)
        time, currents = read_currents(os.path.join(folder, "enable_currents.dat"))
        if with_sum:
            sum_time, sum_voltage = read_sum(os.path.join(folder, "enable_sum.dat"))
            step = hold_step(sum_time, sum_voltage, values["t_en"])
        settles = {}
        residuals = {}
        for pin in PINS:
            final = values[f"final_{pin}"]
            settles[pin] = settle_time(time, currents[pin], final, values["t_en"])
            residuals[pin] = residual_pct(currents[pin], final)
    except MeasureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for pin in PINS:
        print(f"settle_{pin}_us = {settles[pin] * 1e6:.3f}")
        print(f"final_{pin}_ua = {values[f'final_{pin}'] * 1e6:.4f}")
        print(f"residual_{pin}_pct = {residuals[pin]:.4f}")
    print(f"settle_us = {max(settles.values()) * 1e6:.3f}")
    if with_sum:
        print(f"hold_step_mv = {step * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
