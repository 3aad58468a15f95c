# ---------------------------------------------------------------
# test_settle.py  known answers for the enable settling measurement
# ---------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "settle.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import settle  # noqa: E402

T_EN = 10e-6
T_END = 310e-6
FINALS = {"bp": 1.8e-6, "lp": 3.7e-6, "hp": 3.9e-6, "br": 1.6e-6}


def grid(points=3000):
    """An uneven time grid like a simulator's."""
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.cumsum(steps)
    return (time - time[0]) / (time[-1] - time[0]) * T_END


def approach(time, final, tau, start_error=0.5):
    """Zero before enable, then final times 1 + start_error e^(-t/tau)."""
    after = np.clip(time - T_EN, 0, None)
    current = final * (1 + start_error * np.exp(-after / tau))
    current[time < T_EN] = 0.0
    return current


def sum_record(time, held=0.515, enabled=0.505, tau=5e-6):
    """V(sum) at the held level before enable, then an exponential to
    the enabled level."""
    after = np.clip(time - T_EN, 0, None)
    return enabled + (held - enabled) * np.exp(-after / tau)


def write_sum(folder, time, voltage):
    with open(os.path.join(folder, "enable_sum.dat"), "w") as handle:
        for t, value in zip(time, voltage):
            handle.write(f" {t:.12e}  {value:.12e} \n")


def write_case(folder, time, currents, finals=FINALS, t_en=T_EN):
    with open(os.path.join(folder, "enable_final.txt"), "w") as handle:
        handle.write(f"t_en = {t_en:.6e}\n")
        for pin, value in finals.items():
            handle.write(f"final_{pin} = {value:.6e}\n")
    with open(os.path.join(folder, "enable_currents.dat"), "w") as handle:
        for index, t in enumerate(time):
            fields = []
            for pin in settle.PINS:
                fields += [f"{t:.12e}", f"{currents[pin][index]:.12e}"]
            handle.write(" " + "  ".join(fields) + " \n")
    write_sum(folder, time, sum_record(time))


def run(folder, *options):
    result = subprocess.run([sys.executable, SCRIPT, *options, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        figures[key.strip()] = float(value)
    return result.returncode, figures


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_exponential_settles_at_tau_ln50():
    time = grid()
    tau = 20e-6
    current = approach(time, 1.6e-6, tau)
    expected = tau * math.log(50)
    assert settle.settle_time(time, current, 1.6e-6, T_EN) == pytest.approx(expected, rel=0.01)


def test_approach_from_below_gives_the_same_time():
    time = grid()
    tau = 20e-6
    current = approach(time, 1.6e-6, tau, start_error=-0.5)
    assert settle.settle_time(time, current, 1.6e-6, T_EN) == pytest.approx(tau * math.log(50), rel=0.01)


def test_late_excursion_counts_not_the_first_entry():
    time = grid()
    current = approach(time, 1.6e-6, 10e-6)
    late = (time > 150e-6) & (time < 160e-6)
    current[late] *= 1.02
    assert settle.settle_time(time, current, 1.6e-6, T_EN) == pytest.approx(150e-6, abs=0.5e-6)


def test_current_outside_band_at_the_end_never_settles():
    time = grid()
    current = approach(time, 1.6e-6, 10e-6) * 1.015
    assert settle.settle_time(time, current, 1.6e-6, T_EN) == pytest.approx(T_END - T_EN)


def test_residual_is_signed_percent():
    current = np.array([1.0, 1.0, 0.992]) * 1.6e-6
    assert settle.residual_pct(current, 1.6e-6) == pytest.approx(-0.8)
    assert settle.residual_pct(current * 1.01 / 0.992, 1.6e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("held, enabled", [(0.515, 0.505), (0.505, 0.515)])
def test_hold_step_is_held_minus_enabled_in_either_order(held, enabled):
    time = grid()
    voltage = sum_record(time, held, enabled)
    assert settle.hold_step(time, voltage, T_EN) == pytest.approx(held - enabled, abs=1e-7)


def test_hold_step_ignores_the_settling_after_enable():
    time = grid()
    voltage = sum_record(time, 0.512, 0.510, tau=2e-6)
    voltage[(time > T_EN) & (time < 40e-6)] += 0.2
    assert settle.hold_step(time, voltage, T_EN) == pytest.approx(0.002, abs=1e-7)


def test_hold_step_is_printed_in_mv(tmp_path):
    time = grid()
    currents = {pin: approach(time, FINALS[pin], 5e-6) for pin in settle.PINS}
    write_case(tmp_path, time, currents)
    write_sum(tmp_path, time, sum_record(time, 0.5021, 0.5104))
    code, figures = run(tmp_path, "--sum")
    assert code == 0
    assert figures["hold_step_mv"] == pytest.approx(-8.3, abs=0.01)


def test_without_sum_option_the_record_is_not_needed(tmp_path):
    good_case(tmp_path)
    os.remove(tmp_path / "enable_sum.dat")
    code, figures = run(tmp_path)
    assert code == 0
    assert "hold_step_mv" not in figures


# ---------------------------------------------------------------
# Worst of the four pins, in both orders
# ---------------------------------------------------------------
@pytest.mark.parametrize("slow_pin", ["bp", "br"])
def test_worst_pin_is_taken(tmp_path, slow_pin):
    time = grid()
    taus = {pin: 5e-6 for pin in settle.PINS}
    taus[slow_pin] = 25e-6
    currents = {pin: approach(time, FINALS[pin], taus[pin]) for pin in settle.PINS}
    write_case(tmp_path, time, currents)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(25 * math.log(50), rel=0.01)
    assert figures[f"settle_{slow_pin}_us"] == pytest.approx(25 * math.log(50), rel=0.01)
    other = "lp"
    assert figures[f"settle_{other}_us"] == pytest.approx(5 * math.log(50), rel=0.01)


def test_residual_at_br_is_printed(tmp_path):
    time = grid()
    currents = {pin: approach(time, FINALS[pin], 5e-6) for pin in settle.PINS}
    currents["br"] = currents["br"] * 1.004
    write_case(tmp_path, time, currents)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["residual_br_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["final_br_ua"] == pytest.approx(1.6)


# ---------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------
def good_case(folder):
    time = grid(400)
    currents = {pin: approach(time, FINALS[pin], 5e-6) for pin in settle.PINS}
    write_case(folder, time, currents)


def test_missing_currents_fail(tmp_path):
    good_case(tmp_path)
    os.remove(tmp_path / "enable_currents.dat")
    assert run(tmp_path)[0] != 0


def test_missing_final_value_fails(tmp_path):
    good_case(tmp_path)
    lines = (tmp_path / "enable_final.txt").read_text().splitlines()
    (tmp_path / "enable_final.txt").write_text("\n".join(line for line in lines if "final_br" not in line) + "\n")
    assert run(tmp_path)[0] != 0


def test_garbled_row_fails(tmp_path):
    good_case(tmp_path)
    with open(tmp_path / "enable_currents.dat", "a") as handle:
        handle.write(" 3.2e-4 1.0e-6 3.2e-4\n")
    assert run(tmp_path)[0] != 0


def test_nan_final_fails(tmp_path):
    good_case(tmp_path)
    text = (tmp_path / "enable_final.txt").read_text().replace("final_lp = 3.700000e-06", "final_lp = nan")
    (tmp_path / "enable_final.txt").write_text(text)
    assert run(tmp_path)[0] != 0


def test_zero_final_fails(tmp_path):
    good_case(tmp_path)
    text = (tmp_path / "enable_final.txt").read_text().replace("final_lp = 3.700000e-06", "final_lp = 0")
    (tmp_path / "enable_final.txt").write_text(text)
    assert run(tmp_path)[0] != 0


def test_missing_sum_record_fails(tmp_path):
    good_case(tmp_path)
    os.remove(tmp_path / "enable_sum.dat")
    assert run(tmp_path, "--sum")[0] != 0


def test_garbled_sum_row_fails(tmp_path):
    good_case(tmp_path)
    with open(tmp_path / "enable_sum.dat", "a") as handle:
        handle.write(" 3.2e-4 0.51 0.51\n")
    assert run(tmp_path, "--sum")[0] != 0


def test_sum_record_without_held_level_fails(tmp_path):
    good_case(tmp_path)
    time = grid(400) + 2 * T_EN
    write_sum(tmp_path, time, sum_record(time))
    assert run(tmp_path, "--sum")[0] != 0


def test_sum_record_ending_at_enable_fails(tmp_path):
    good_case(tmp_path)
    time = grid(400) * (T_EN + 5e-6) / T_END
    write_sum(tmp_path, time, sum_record(time))
    assert run(tmp_path, "--sum")[0] != 0
