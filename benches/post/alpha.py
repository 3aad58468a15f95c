#!/usr/bin/env python3
# ---------------------------------------------------------------
# alpha.py  conveyor current gain from the ac currents
# ---------------------------------------------------------------
"""Reads the terminal currents that ccii_alpha writes and prints the
in-phase error and the phase of alpha at z+ and z- of each variant."""

import cmath
import math
import os
import sys

VARIANTS = ("lh", "b", "s")
TERMINALS = ("x", "zp", "zm7", "zm1")
FREQUENCY = 50e3


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------
# Input file
# ---------------------------------------------------------------
def read_currents(path, frequency=FREQUENCY):
    """Complex terminal currents of one ac point, as wrdata writes them
    (frequency, real and imaginary part for every vector)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} rows, expected one ac point")
    fields = lines[0]
    expected = 3 * len(VARIANTS) * len(TERMINALS)
    if len(fields) != expected:
        raise MeasureError(f"{path}: {len(fields)} fields, expected {expected}")
    try:
        numbers = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: not a number")
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{path}: a value is not finite")
    currents = {}
    for index in range(0, expected, 3):
        if abs(numbers[index] - frequency) > 1e-6 * frequency:
            raise MeasureError(f"{path}: point at {numbers[index]} Hz, expected {frequency}")
        variant = VARIANTS[index // (3 * len(TERMINALS))]
        terminal = TERMINALS[(index // 3) % len(TERMINALS)]
        currents[variant, terminal] = complex(numbers[index + 1], numbers[index + 2])
    return currents


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------
def alphas(currents, variant):
    """z+ and z- current over x current, all taken into the terminals."""
    ix = currents[variant, "x"]
    if abs(ix) == 0:
        raise MeasureError(f"no x current in {variant}")
    plus = currents[variant, "zp"] / ix
    minus = (currents[variant, "zm7"] + currents[variant, "zm1"]) / ix
    return plus, minus


def in_phase_error_pct(alpha, sign):
    """Distance of the in-phase part from +1 or -1, so a copy of the
    wrong sign reads 200%."""
    return abs(alpha.real - sign) * 100


def phase_error_mrad(alpha, sign):
    return cmath.phase(alpha * sign) * 1e3


def figures(currents):
    result = {}
    worst = None
    for variant in VARIANTS:
        plus, minus = alphas(currents, variant)
        for name, alpha, sign in (("zp", plus, 1), ("zm", minus, -1)):
            error = in_phase_error_pct(alpha, sign)
            result[f"alpha_{name}_{variant}_err_pct"] = error
            result[f"alpha_{name}_{variant}_phase_mrad"] = phase_error_mrad(alpha, sign)
            worst = error if worst is None else max(worst, error)
    result["alpha_err_pct"] = worst
    return result


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        currents = read_currents(os.path.join(folder, "ccii_alpha.dat"))
        values = figures(currents)
    except MeasureError as error:
        print(f"alpha.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
