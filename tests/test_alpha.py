# ---------------------------------------------------------------
# test_alpha.py  known answers for the conveyor alpha measurement
# ---------------------------------------------------------------
import cmath
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import alpha  # noqa: E402

IX = 10e-6


def currents(plus=None, minus=None, ix=IX):
    """Terminal currents for gains given per variant; a z- gain of -1 is
    split 7:1 between its legs as in the cell."""
    plus = plus or {}
    minus = minus or {}
    result = {}
    for variant in alpha.VARIANTS:
        x = complex(ix, -0.05 * ix)
        zm = minus.get(variant, -1.0) * x
        result[variant, "x"] = x
        result[variant, "zp"] = plus.get(variant, 1.0) * x
        result[variant, "zm7"] = zm * 7 / 8
        result[variant, "zm1"] = zm / 8
    return result


def write_case(folder, values, frequency=alpha.FREQUENCY):
    fields = []
    for variant in alpha.VARIANTS:
        for terminal in alpha.TERMINALS:
            value = values[variant, terminal]
            fields += [f"{frequency:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
    with open(os.path.join(folder, "ccii_alpha.dat"), "w") as handle:
        handle.write(" " + "  ".join(fields) + " \n")


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_unity_copies_read_zero():
    values = alpha.figures(currents())
    assert values["alpha_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["alpha_zp_b_phase_mrad"] == pytest.approx(0.0, abs=1e-9)


def test_half_gain_reads_fifty_percent():
    values = alpha.figures(currents(plus={"b": 0.5}))
    assert values["alpha_zp_b_err_pct"] == pytest.approx(50.0, rel=1e-9)
    assert values["alpha_err_pct"] == pytest.approx(50.0, rel=1e-9)


def test_wrong_sign_reads_two_hundred_percent():
    values = alpha.figures(currents(minus={"lh": 1.0}))
    assert values["alpha_zm_lh_err_pct"] == pytest.approx(200.0, rel=1e-9)
    values = alpha.figures(currents(plus={"s": -1.0}))
    assert values["alpha_zp_s_err_pct"] == pytest.approx(200.0, rel=1e-9)


def test_phase_lag_and_its_sign():
    lag = cmath.exp(-0.01j)
    values = alpha.figures(currents(plus={"lh": lag}, minus={"lh": -lag}))
    assert values["alpha_zp_lh_phase_mrad"] == pytest.approx(-10.0, rel=1e-6)
    assert values["alpha_zm_lh_phase_mrad"] == pytest.approx(-10.0, rel=1e-6)
    assert values["alpha_zp_lh_err_pct"] == pytest.approx(0.005, rel=1e-3)


def test_worst_is_taken_in_either_order():
    first = alpha.figures(currents(plus={"lh": 1.02}, minus={"s": -0.97}))
    second = alpha.figures(currents(plus={"lh": 0.97}, minus={"s": -1.02}))
    assert first["alpha_err_pct"] == pytest.approx(3.0, rel=1e-9)
    assert second["alpha_err_pct"] == pytest.approx(3.0, rel=1e-9)
    third = alpha.figures(currents(plus={"s": 1.02}, minus={"lh": -0.97}))
    assert third["alpha_err_pct"] == pytest.approx(3.0, rel=1e-9)


# ---------------------------------------------------------------
# Script and bad input
# ---------------------------------------------------------------
def run_script(folder):
    script = os.path.join(HERE, "..", "benches", "post", "alpha.py")
    return subprocess.run([sys.executable, script, folder], capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_case(str(tmp_path), currents(plus={"b": 1.004}))
    result = run_script(str(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["alpha_err_pct"]) == pytest.approx(0.4, abs=1e-3)
    assert float(printed["alpha_zp_b_err_pct"]) == pytest.approx(0.4, abs=1e-3)


def test_missing_data_fails(tmp_path):
    result = run_script(str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_data_fails(tmp_path):
    write_case(str(tmp_path), currents())
    path = os.path.join(tmp_path, "ccii_alpha.dat")
    text = open(path).read().replace("1.0000000000e-05", "1.0e-05x", 1)
    open(path, "w").write(text)
    assert run_script(str(tmp_path)).returncode != 0


def test_short_row_fails(tmp_path):
    write_case(str(tmp_path), currents())
    path = os.path.join(tmp_path, "ccii_alpha.dat")
    fields = open(path).read().split()
    open(path, "w").write(" ".join(fields[:-3]) + "\n")
    assert run_script(str(tmp_path)).returncode != 0


def test_wrong_frequency_fails(tmp_path):
    write_case(str(tmp_path), currents(), frequency=5e3)
    assert run_script(str(tmp_path)).returncode != 0


def test_no_x_current_fails(tmp_path):
    write_case(str(tmp_path), currents(ix=0.0))
    assert run_script(str(tmp_path)).returncode != 0


def test_not_a_number_fails(tmp_path):
    write_case(str(tmp_path), currents())
    path = os.path.join(tmp_path, "ccii_alpha.dat")
    fields = open(path).read().split()
    fields[4] = "nan"
    open(path, "w").write(" ".join(fields) + "\n")
    assert run_script(str(tmp_path)).returncode != 0


def test_second_point_fails(tmp_path):
    write_case(str(tmp_path), currents())
    path = os.path.join(tmp_path, "ccii_alpha.dat")
    row = open(path).read()
    open(path, "w").write(row + row)
    assert run_script(str(tmp_path)).returncode != 0
