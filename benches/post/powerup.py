#!/usr/bin/env python3
# ---------------------------------------------------------------
# powerup.py  macro start-up figures after a supply ramp
# ---------------------------------------------------------------
"""Reads what macro_powerup writes for its two cases and prints the bias
start-up time, vref against 7/15 of the supply, the settling of each
output, and the supply current at the end against the same netlist
settled from an operating point and against the supply bench.

usage: powerup.py SUPPLY_FOLDER POWERUP_FOLDER"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import PINS, MeasureError, read_values, residual_pct, settle_time  # noqa: E402

CASES = ("tied", "late")
COLUMNS = ("idd", "bp", "lp", "hp", "br", "vbn", "vref", "norton")
START_FRACTION = 0.9
SUPPLY_WINDOW = 10e-6
SUPPLY_TOLERANCE = 0.01
VREF_RATIO = 7 / 15
SOURCE_RESISTANCE = 1e6
FINAL_NAMES = ["supply", "t_ramp", "final_vbn", "final_vref", "steady_idd"] \
    + [f"t_en_{case}" for case in CASES] + [f"final_{pin}" for pin in PINS]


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
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back")

    # Two time points closer than wrdata's eight digits print alike, so
    # the earlier of such a pair is dropped.
    data = data[np.concatenate((step > 0, [True]))]
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def read_supply_bench(path):
    """idd_ua as the supply bench prints it in its log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^idd_ua\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise MeasureError(f"{path}: idd_ua is not a number")
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} idd_ua lines, expected 1")
    if not math.isfinite(found[0]) or found[0] <= 0:
        raise MeasureError(f"{path}: idd_ua = {found[0]}")
    return found[0]


# ---------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------
def start_time(time, voltage, final, start):
    """Time from start to the first upward crossing of 90% of final,
    interpolated, or None if the line never gets there."""
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")
    level = START_FRACTION * final
    after = np.nonzero((time >= start) & (voltage >= level))[0]
    if len(after) == 0:
        return None
    index = after[0]
    if index == 0 or time[index - 1] < start:
        return time[index] - start
    t0, t1 = time[index - 1], time[index]
    v0, v1 = voltage[index - 1], voltage[index]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0) - start


def end_average(time, values, window=SUPPLY_WINDOW):
    """Time average over the last window of the record, trapezoidal."""
    if time[-1] - time[0] < window:
        raise MeasureError("record shorter than the averaging window")
    edge = time[-1] - window
    inside = time > edge
    t = np.concatenate(([edge], time[inside]))
    v = np.concatenate(([np.interp(edge, time, values)], values[inside]))
    return np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / window


def case_figures(time, waves, finals, t_en):
    """Figures of one case, keyed by name without the case."""
    figures = {}
    bias = start_time(time, waves["vbn"], finals["final_vbn"], t_en)
    figures["bias_start_us"] = None if bias is None else bias * 1e6
    settles = {}
    for pin in PINS:
        final = finals[f"final_{pin}"]
        settles[pin] = settle_time(time, waves[pin], final, t_en)
        figures[f"settle_{pin}_us"] = settles[pin] * 1e6
        figures[f"residual_{pin}_pct"] = residual_pct(waves[pin], final)
    figures["settle_us"] = max(settles.values()) * 1e6
    figures["record_us"] = (time[-1] - t_en) * 1e6
    vref_ideal = VREF_RATIO * finals["supply"]
    figures["vref_end_v"] = waves["vref"][-1]
    figures["vref_offset_mv"] = (waves["vref"][-1] - vref_ideal) * 1e3
    figures["input_offset_na"] = waves["norton"][-1] / SOURCE_RESISTANCE * 1e9
    figures["idd_end_ua"] = -end_average(time, waves["idd"]) * 1e6
    return figures


def supply_match(idd_end, idd_bench):
    """Relative difference of the end current from the bench's, and
    whether it lies within the tolerance."""
    difference = idd_end / idd_bench - 1
    return 100 * difference, abs(difference) <= SUPPLY_TOLERANCE


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    supply_folder, folder = argv[1], argv[2]
    lines = []
    started = True
    try:
        finals = read_values(os.path.join(folder, "powerup_final.txt"), FINAL_NAMES)
        bench = read_supply_bench(os.path.join(supply_folder, "run.log"))
        vref_ideal = VREF_RATIO * finals["supply"]
        lines.append(("vref_ideal_v", vref_ideal))
        lines.append(("vref_op_offset_mv", (finals["final_vref"] - vref_ideal) * 1e3))
        lines.append(("idd_steady_ua", finals["steady_idd"] * 1e6))
        lines.append(("supply_bench_ua", bench))
        for case in CASES:
            time, waves = read_waves(os.path.join(folder, f"powerup_{case}.dat"))
            figures = case_figures(time, waves, finals, finals[f"t_en_{case}"])
            figures["idd_vs_steady_pct"] = supply_match(figures["idd_end_ua"], finals["steady_idd"] * 1e6)[0]
            difference, match = supply_match(figures["idd_end_ua"], bench)
            figures["idd_vs_bench_pct"] = difference
            figures["idd_matches_bench"] = int(match)
            for name, value in figures.items():
                if value is None:
                    started = False
                lines.append((f"{case}_{name}", value))
    except MeasureError as error:
        print(f"powerup.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = never" if value is None else f"{name} = {value:.4f}")
    if not started:
        print("powerup.py: vbn never reached 90% of its final value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
