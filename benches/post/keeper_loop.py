#!/usr/bin/env python3
# ---------------------------------------------------------------
# keeper_loop.py  hold and precharge loop margins
# ---------------------------------------------------------------
"""Reads the double-injection runs that keeper_loop writes for the hold
buffer and for the precharge regulator at the start and end of its
charge, and prints the crossover and phase margin of each loop."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop import MeasureError, crossover, phase_margin  # noqa: E402

STATES = ("hold", "start", "end")
COLUMNS = 12
LEVEL_WINDOW = 0.05


# ---------------------------------------------------------------
# Input files
# ---------------------------------------------------------------
def read_state(path):
    """'name = number' lines of the operating point before the ac runs."""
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
    for name in ("busy_v", "level_v", "vref_v", "supply_v"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} = {values[name]}")
    if values["supply_v"] <= 0:
        raise MeasureError(f"{path}: supply_v = {values['supply_v']}")
    return values


def read_injection(path):
    """Frequency, the driven and sensing sides of the probe with its
    voltage driven, and the probe current with a current driven, from
    wrdata pairs in the order real, imaginary."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != COLUMNS:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {COLUMNS}")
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
    driven = data[:, 1] + 1j * data[:, 3]
    sensing = data[:, 5] + 1j * data[:, 7]
    probe = data[:, 9] + 1j * data[:, 11]
    return frequency, driven, sensing, probe


# ---------------------------------------------------------------
# Return ratio
# ---------------------------------------------------------------
def return_ratio(driven, sensing, probe):
    """Middlebrook's combination of the voltage ratio across the probe
    and the current ratio with a unit current into the driven side. The
    probe current flows from the driven to the sensing side."""
    if np.any(sensing == 0) or np.any(probe == 0):
        raise MeasureError("zero at the sensing side")
    voltage_ratio = -driven / sensing
    current_ratio = (1 - probe) / probe
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("injection ratios cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


# ---------------------------------------------------------------
# Operating state
# ---------------------------------------------------------------
def check_state(state, values):
    """The flag must be clear for the hold runs and set for the
    precharge runs, and the held node must lie near vref."""
    flag_set = values["busy_v"] > values["supply_v"] / 2
    if flag_set != (state != "hold"):
        raise MeasureError(f"{state}: precharge flag at {values['busy_v']:.4g} V")
    offset = values["level_v"] - values["vref_v"]
    if abs(offset) > LEVEL_WINDOW:
        raise MeasureError(f"{state}: held node {offset * 1e3:.1f} mV from vref")


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    margins = {}
    crossings = {}
    try:
        for state in STATES:
            values = read_state(os.path.join(folder, f"keeper_{state}_state.txt"))
            check_state(state, values)
            frequency, driven, sensing, probe = read_injection(os.path.join(folder, f"keeper_{state}.dat"))
            try:
                fc, phase = crossover(frequency, return_ratio(driven, sensing, probe))
            except MeasureError as error:
                raise MeasureError(f"{state}: {error}")
            crossings[state] = fc
            margins[state] = phase_margin(phase)
    except MeasureError as error:
        print(f"keeper_loop.py: {error}", file=sys.stderr)
        return 1
    print(f"hold_pm_deg = {margins['hold']:.4f}")
    print(f"hold_fc_hz = {crossings['hold']:.5g}")
    for state in ("start", "end"):
        print(f"precharge_{state}_pm_deg = {margins[state]:.4f}")
        print(f"precharge_{state}_fc_khz = {crossings[state] / 1e3:.5g}")
    print(f"precharge_pm_deg = {min(margins['start'], margins['end']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
