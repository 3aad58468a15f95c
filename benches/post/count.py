#!/usr/bin/env python3
# ---------------------------------------------------------------
# count.py  test-mode frequency from the sequencer's count word
# ---------------------------------------------------------------
"""Reads the count word that test_mode writes when done rises and
prints the count, the frequency it stands for and its error against
the small-signal f0."""

import math
import os
import sys

BITS = 10
PERIODS = 8
NAMES = ["f0", "supply", "clock_period", "done_level"] + [f"level{bit}" for bit in range(BITS)]

# a pin counts as a logic level only within 20% of a rail
LOW = 0.2
HIGH = 0.8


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
    except MeasureError as error:
        print(f"count.py: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"f_test_khz = {frequency / 1e3:.4f}")
    print(f"f_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
