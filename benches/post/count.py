#!/usr/bin/env python3
# ---------------------------------------------------------------
# count.py  test-mode frequency from the sequencer's count word
# ---------------------------------------------------------------
"""Reads the count word that test_mode writes when done rises and
prints the count, the frequency it stands for and its error against
the small-signal f0. From the waveform it prints the largest step
that a comparator clock edge leaves on node A during the count."""

import math
import os
import sys

import numpy as np

BITS = 10
PERIODS = 8
NAMES = ["f0", "supply", "clock_period", "done_level"] + [f"level{bit}" for bit in range(BITS)]

# a pin counts as a logic level only within 20% of a rail
LOW = 0.2
HIGH = 0.8

# node A, vref, done and the comparator clock
WAVE_VECTORS = 4

# Fit windows either side of a comparator clock edge, in clock periods.
# The decision and the reset are over well within the gap after the
# edge, and the windows stay clear of the neighbouring edges.
BEFORE = (-0.2, -0.02)
AFTER = (0.06, 0.24)
GRID_POINTS = 40


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input file
# ---------------------------------------------------------------
def read_values(path):
    """The 'name = number' lines that ngspice's print writes. Under
    sign-off each name carries its plot (tran1.f0), which is dropped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            key, equals, value = line.partition("=")
            key = key.strip().rpartition(".")[2]
            if not equals or key not in NAMES:
                raise MeasureError(f"{path}:{number}: unexpected line")
            if key in values:
                raise MeasureError(f"{path}:{number}: {key} given twice")
            try:
                values[key] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {key} is not a number")
            if not math.isfinite(values[key]):
                raise MeasureError(f"{path}:{number}: {key} = {values[key]}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {' '.join(missing)}")
    for name in ("f0", "supply", "clock_period"):
        if values[name] <= 0:
            raise MeasureError(f"{path}: {name} = {values[name]}")
    return values


# ---------------------------------------------------------------
# Count word and frequency
# ---------------------------------------------------------------
def logic_level(voltage, supply, name):
    if voltage > HIGH * supply:
        return 1
    if voltage < LOW * supply:
        return 0
    raise MeasureError(f"{name} at {voltage:.3f} V is not a logic level")


def count_word(levels, supply):
    """Count from the pin voltages, least significant bit first."""
    if len(levels) != BITS:
        raise MeasureError(f"{len(levels)} count bits, expected {BITS}")
    return sum(logic_level(voltage, supply, f"count{bit}") << bit for bit, voltage in enumerate(levels))


def test_frequency(count, clock_period, periods=PERIODS):
    if count <= 0:
        raise MeasureError("count is zero")
    return periods / (count * clock_period)


def frequency_error_pct(frequency, f0):
    return 100 * abs(frequency - f0) / f0


# ---------------------------------------------------------------
# Waveform and kickback
# ---------------------------------------------------------------
def read_wave(path):
    """Time, node A, vref, done and the comparator clock from the
    wrdata file (a time column before each vector)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * WAVE_VECTORS:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * WAVE_VECTORS}")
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
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice can write a breakpoint twice
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [data[keep, 2 * k + 1] for k in range(WAVE_VECTORS)]


def crossings(time, value, level, rising=True):
    """Times where value crosses level, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_step(time, value, edge, clock_period):
    """Step across one clock edge. A cubic carries the oscillation
    through both windows, and the step is the jump between them."""
    first = edge + BEFORE[0] * clock_period
    last = edge + AFTER[1] * clock_period
    if first < time[0] or last > time[-1]:
        raise MeasureError(f"edge at {edge * 1e6:.3f} us is too close to the end of the record")
    grid = np.concatenate((np.linspace(*BEFORE, GRID_POINTS), np.linspace(*AFTER, GRID_POINTS)))
    samples = np.interp(edge + grid * clock_period, time, value)
    basis = np.column_stack((np.ones_like(grid), grid, grid ** 2, grid ** 3, (grid > 0).astype(float)))
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return coefficients[4]


def kickback(wave, f0, clock_period, supply):
    """Largest step at a comparator clock edge over the eight counted
    periods, and the node A peak about vref over the same span."""
    time, (node_a, vref, done, clock) = wave
    rises = crossings(time, done, supply / 2)
    if len(rises) == 0:
        raise MeasureError("done never rises in the waveform")
    end = rises[0] - clock_period
    start = end - PERIODS / f0
    edges = crossings(time, clock, supply / 2, rising=None)
    edges = edges[(edges > start) & (edges < end)]
    if len(edges) == 0:
        raise MeasureError("the comparator clock does not run during the count")
    steps = [edge_step(time, node_a, edge, clock_period) for edge in edges]
    worst = max(steps, key=abs)
    span = (time >= start) & (time <= end)
    peak = np.max(np.abs(node_a[span] - vref[span]))
    if peak <= 0:
        raise MeasureError("node A does not move during the count")
    return abs(worst), peak


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = read_values(os.path.join(folder, "test_count.txt"))
        supply = values["supply"]
        if logic_level(values["done_level"], supply, "done") != 1:
            raise MeasureError("done is low, so the count is not complete")
        count = count_word([values[f"level{bit}"] for bit in range(BITS)], supply)
        frequency = test_frequency(count, values["clock_period"])
        error = frequency_error_pct(frequency, values["f0"])
        wave = read_wave(os.path.join(folder, "test_wave.dat"))
        step, peak = kickback(wave, values["f0"], values["clock_period"], supply)
    except MeasureError as error:
        print(f"count.py: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"f_test_khz = {frequency / 1e3:.4f}")
    print(f"f_error_pct = {error:.4f}")
    print(f"kickback_mv = {step * 1e3:.4f}")
    print(f"kickback_pct = {100 * step / peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
