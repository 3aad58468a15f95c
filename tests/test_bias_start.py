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
ENABLE_LATE = 200e-6
ENABLE_STOP = 220e-6
RAMP_END = 1.01e-3
RAMP_LATE = 1.06e-3
RAMP_STOP = 1.1e-3
SETTLE = math.log(100)
TIMES = {"enable_late": ENABLE_LATE, "enable_stop": ENABLE_STOP, "ramp_end": RAMP_END, "ramp_late": RAMP_LATE, "ramp_stop": RAMP_STOP}


def time_grid(event, stop):
    """20 ns steps from 1 us before the event to 60 us after, 1 us
    elsewhere."""
    pieces = [np.arange(0, stop, 1e-6), np.arange(event - 1e-6, event + 60e-6, 20e-9), [stop]]
    return np.unique(np.round(np.concatenate(pieces), 12))


def rise(time, event, tau, final=FINAL):
    """Zero before event, then an exponential approach to final."""
    after = np.clip(time - event, 0, None)
    return np.where(time < event, 0.0, final * (1 - np.exp(-after / tau)))


def waves(enable_tau=2e-6, ramp_tau=3e-6, enable_final=FINAL, ramp_final=FINAL):
    enable_time = time_grid(T_EN, ENABLE_STOP)
    ramp_time = time_grid(RAMP_END, RAMP_STOP)
    enable = {
        "enable": rise(enable_time, T_EN, enable_tau, enable_final),
        "en": np.where(enable_time < T_EN, 0.0, SUPPLY),
        "supply": np.full(len(enable_time), SUPPLY),
    }
    ramp = {
        "ramp": rise(ramp_time, RAMP_END, ramp_tau, ramp_final),
        "supply": SUPPLY * np.clip(ramp_time / RAMP_END, 0, 1),
    }
    return (enable_time, enable), (ramp_time, ramp)


def write_waves(path, time, columns, names):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            fields = []
            for name in names:
                fields += [t, columns[name][index]]
            handle.write(" ".join(f"{field:.10e}" for field in fields) + "\n")


def write_case(folder, enable, ramp, times=None):
    write_waves(os.path.join(folder, "bias_enable.dat"), *enable, bias_start.ENABLE_COLUMNS)
    write_waves(os.path.join(folder, "bias_ramp.dat"), *ramp, bias_start.RAMP_COLUMNS)
    with open(os.path.join(folder, "bias_times.txt"), "w") as handle:
        for name, value in (TIMES if times is None else times).items():
            handle.write(f"tran2.{name} = {value:.6e}\n")
    return folder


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
    assert values["reference_ua"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("enable_tau, ramp_tau", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_start_is_the_slower_case_in_either_order(tmp_path, enable_tau, ramp_tau):
    write_case(tmp_path, *waves(enable_tau=enable_tau, ramp_tau=ramp_tau))
    values = figures(run_script(tmp_path))
    assert values["start_us"] == pytest.approx(4 * SETTLE, abs=0.05)
    assert values["start_us"] == max(values["enable_us"], values["ramp_us"])


def test_ramp_is_timed_from_the_end_of_the_ramp(tmp_path):
    # timed from the start of its run it would read about 1010 us more
    write_case(tmp_path, *waves(enable_tau=1e-6, ramp_tau=2e-6))
    values = figures(run_script(tmp_path))
    assert values["ramp_us"] == pytest.approx(2 * SETTLE, abs=0.05)


def test_slow_enable_is_read_from_the_en_edge(tmp_path):
    write_case(tmp_path, *waves(enable_tau=5e-6, ramp_tau=1e-6))
    values = figures(run_script(tmp_path))
    assert values["enable_us"] == pytest.approx(5 * SETTLE, abs=0.05)
    assert values["start_us"] == values["enable_us"]


def test_enable_instant_is_the_last_low_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    en = np.array([0.0, 0.1, 0.5, 1.2, 1.2])
    assert bias_start.enable_instant(time, en, np.full(5, 1.2)) == 2.0


def test_ramp_copy_that_ends_elsewhere_gets_the_whole_run(tmp_path):
    write_case(tmp_path, *waves(ramp_final=0.4 * FINAL))
    values = figures(run_script(tmp_path))
    assert values["ramp_us"] == pytest.approx((RAMP_STOP - RAMP_END) * 1e6, abs=1e-3)
    assert values["start_us"] == values["ramp_us"]


def test_bias_that_never_starts_fails_the_row(tmp_path):
    # both cases settle at a leakage level of 1 nA, which a comparison
    # of the two alone would take as started
    write_case(tmp_path, *waves(enable_final=1e-9, ramp_final=1e-9))
    values = figures(run_script(tmp_path))
    assert values["enable_us"] == pytest.approx((ENABLE_STOP - T_EN) * 1e6, abs=0.05)
    assert values["start_us"] > 30


def test_final_value_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    current = np.array([9.0, 1.0, 5.0, 1.0, 1.0])
    # points crowd around a spike at 1.1; the time average is 1.2
    assert bias_start.final_value(time, current, 1.0) == pytest.approx(1.2)


# ---------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------
@pytest.mark.parametrize("name", ["bias_enable.dat", "bias_ramp.dat", "bias_times.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path, *waves())
    os.remove(os.path.join(tmp_path, name))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_missing_time_fails(tmp_path):
    times = dict(TIMES)
    del times["ramp_end"]
    write_case(tmp_path, *waves(), times=times)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ramp_end" in result.stderr


def test_final_window_outside_the_run_fails(tmp_path):
    times = dict(TIMES, ramp_late=2e-3)
    write_case(tmp_path, *waves(), times=times)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "outside the run" in result.stderr


def test_garbled_row_fails(tmp_path):
    write_case(tmp_path, *waves())
    with open(os.path.join(tmp_path, "bias_ramp.dat"), "a") as handle:
        handle.write("1.5e-3 nan\n")
    assert run_script(tmp_path).returncode != 0


def test_nan_current_fails(tmp_path):
    enable, ramp = waves()
    enable[1]["enable"][500] = float("nan")
    write_case(tmp_path, enable, ramp)
    assert run_script(tmp_path).returncode != 0


def test_en_that_never_rises_fails(tmp_path):
    enable, ramp = waves()
    enable[1]["en"] = np.zeros(len(enable[0]))
    write_case(tmp_path, enable, ramp)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "en never rises" in result.stderr


def test_unknown_time_line_fails(tmp_path):
    write_case(tmp_path, *waves())
    with open(os.path.join(tmp_path, "bias_times.txt"), "a") as handle:
        handle.write("Error: no such vector\n")
    assert run_script(tmp_path).returncode != 0
