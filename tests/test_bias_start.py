# ---------------------------------------------------------------
# test_bias_start.py  known answers for the bias start-up times
# ---------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "bias_start.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import bias_start  # noqa: E402

SUPPLY = 1.2
FINAL = 1.0e-6
T_EN = 20e-6
RAMP_END = 1.01e-3
DIP = 300e-6
DIP_END = 310.2e-6
LATE = 1.35e-3
STOP = 1.4e-3
SETTLE = math.log(100)


def time_grid():
    """20 ns steps from 1 us before each event to 60 us after, 1 us
    elsewhere."""
    pieces = [np.arange(0, STOP, 1e-6)]
    for event in (T_EN, DIP, DIP_END, RAMP_END):
        pieces.append(np.arange(event - 1e-6, event + 60e-6, 20e-9))
    pieces.append([STOP])
    return np.unique(np.round(np.concatenate(pieces), 12))


def rise(time, event, tau, final=FINAL):
    """Zero before event, then an exponential approach to final."""
    after = np.clip(time - event, 0, None)
    return np.where(time < event, 0.0, final * (1 - np.exp(-after / tau)))


def waves(enable_tau=2e-6, ramp_tau=3e-6, dip_taus=(0.5e-6, 1e-6), ramp_final=FINAL):
    time = time_grid()
    en = np.where(time < T_EN, 0.0, SUPPLY)
    columns = {
        "enable": rise(time, T_EN, enable_tau),
        "ramp": rise(time, RAMP_END, ramp_tau, ramp_final),
        "en": en,
        "supply": np.full(len(time), SUPPLY),
    }
    for name, tau in zip(("dip_0v85", "dip_0v"), dip_taus):
        steady = rise(time, T_EN, 1e-6)
        columns[name] = np.where(time < DIP, steady, np.where(time < DIP_END, 0.0, rise(time, DIP_END, tau)))
    return time, columns


def write_case(folder, time, columns, times=None):
    with open(os.path.join(folder, "bias_start.dat"), "w") as handle:
        for index, t in enumerate(time):
            fields = []
            for name in bias_start.COLUMNS:
                fields += [t, columns[name][index]]
            handle.write(" ".join(f"{field:.10e}" for field in fields) + "\n")
    if times is None:
        times = {"ramp_end": RAMP_END, "dip_end": DIP_END, "late": LATE, "stop": STOP}
    with open(os.path.join(folder, "bias_times.txt"), "w") as handle:
        for name, value in times.items():
            handle.write(f"tran1.{name} = {value:.6e}\n")
    return os.path.join(folder, "bias_start.dat")


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_every_figure_from_known_time_constants(tmp_path):
    write_case(tmp_path, *waves())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    # 1% band after an exponential is ln(100) time constants
    assert values["enable_us"] == pytest.approx(2 * SETTLE, abs=0.05)
    assert values["ramp_us"] == pytest.approx(3 * SETTLE, abs=0.05)
    assert values["start_us"] == pytest.approx(3 * SETTLE, abs=0.05)
    assert values["dip_0v85_us"] == pytest.approx(0.5 * SETTLE, abs=0.05)
    assert values["dip_0v_us"] == pytest.approx(1 * SETTLE, abs=0.05)


@pytest.mark.parametrize("enable_tau, ramp_tau", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_start_is_the_slower_case_in_either_order(tmp_path, enable_tau, ramp_tau):
    write_case(tmp_path, *waves(enable_tau=enable_tau, ramp_tau=ramp_tau))
    values = figures(run_script(tmp_path))
    assert values["start_us"] == pytest.approx(4e6 * SETTLE * 1e-6, abs=0.05)
    assert values["start_us"] == max(values["enable_us"], values["ramp_us"])


@pytest.mark.parametrize("shallow_tau, deep_tau", [(2e-6, 0.5e-6), (0.5e-6, 2e-6)])
def test_dips_are_kept_apart_in_either_order(tmp_path, shallow_tau, deep_tau):
    write_case(tmp_path, *waves(dip_taus=(shallow_tau, deep_tau)))
    values = figures(run_script(tmp_path))
    assert values["dip_0v85_us"] == pytest.approx(shallow_tau * 1e6 * SETTLE, abs=0.05)
    assert values["dip_0v_us"] == pytest.approx(deep_tau * 1e6 * SETTLE, abs=0.05)


def test_dip_is_timed_from_the_supply_return(tmp_path):
    # a recovery timed from the start of the dip would read 10.2 us more
    write_case(tmp_path, *waves(dip_taus=(1e-6, 1e-6)))
    values = figures(run_script(tmp_path))
    assert values["dip_0v_us"] == pytest.approx(SETTLE, abs=0.05)
    assert values["dip_0v_us"] < (DIP_END - DIP) * 1e6


def test_enable_instant_is_the_last_low_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    en = np.array([0.0, 0.1, 0.5, 1.2, 1.2])
    assert bias_start.enable_instant(time, en, np.full(5, 1.2)) == 2.0


def test_ramp_copy_that_never_starts_gets_the_whole_run(tmp_path):
    write_case(tmp_path, *waves(ramp_final=0.4 * FINAL))
    values = figures(run_script(tmp_path))
    assert values["ramp_us"] == pytest.approx((STOP - RAMP_END) * 1e6, abs=1e-3)
    assert values["start_us"] == values["ramp_us"]


def test_dip_copy_that_collapses_gets_the_whole_run(tmp_path):
    time, columns = waves()
    columns["dip_0v"] = np.where(time < DIP, columns["dip_0v"], 0.0)
    write_case(tmp_path, time, columns)
    values = figures(run_script(tmp_path))
    assert values["dip_0v_us"] == pytest.approx((STOP - DIP_END) * 1e6, abs=1e-3)


def test_final_value_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    current = np.array([9.0, 1.0, 5.0, 1.0, 1.0])
    # points crowd around a spike at 1.1; the time average is 1.2
    assert bias_start.final_value(time, current, 1.0) == pytest.approx(1.2)


# ---------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------
def test_missing_waveform_fails(tmp_path):
    write_case(tmp_path, *waves())
    os.remove(os.path.join(tmp_path, "bias_start.dat"))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_missing_time_fails(tmp_path):
    write_case(tmp_path, *waves(), times={"ramp_end": RAMP_END, "late": LATE, "stop": STOP})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "dip_end" in result.stderr


def test_garbled_row_fails(tmp_path):
    path = write_case(tmp_path, *waves())
    with open(path, "a") as handle:
        handle.write("1.5e-3 nan\n")
    assert run_script(tmp_path).returncode != 0


def test_nan_current_fails(tmp_path):
    time, columns = waves()
    columns["enable"][500] = float("nan")
    write_case(tmp_path, time, columns)
    assert run_script(tmp_path).returncode != 0


def test_en_that_never_rises_fails(tmp_path):
    time, columns = waves()
    columns["en"] = np.zeros(len(time))
    write_case(tmp_path, time, columns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "en never rises" in result.stderr


def test_unknown_time_line_fails(tmp_path):
    write_case(tmp_path, *waves())
    with open(os.path.join(tmp_path, "bias_times.txt"), "a") as handle:
        handle.write("Error: no such vector\n")
    assert run_script(tmp_path).returncode != 0
