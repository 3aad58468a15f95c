# ---------------------------------------------------------------
# test_loop.py  known answers for the follower phase margin
# ---------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "loop.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import loop  # noqa: E402

FREQUENCY = np.logspace(1, 9, 321)

# the committed tt case, as the script read it when it was taken
CASE_PM_DEG = 65.4334
CASE_PM_S_DEG = 77.2161
CASE_FC_H_MHZ = 3.02495


def two_pole(frequency, f1, f2):
    """An integrator through f1 with a second pole at f2."""
    s = 1j * frequency
    return 1 / ((s / f1) * (1 + s / f2))


def two_pole_answer(f1, f2):
    """Crossover and margin of two_pole, solved by bisection."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (middle / f1) * math.hypot(1, middle / f2) > 1:
            high = middle
        else:
            low = middle
    return low, 90 - math.degrees(math.atan(low / f2))


def injection_runs(frequency, ratio, forward=(2e-6, 4e-12), back=(1e-6, 2e-12)):
    """xs voltage and probe current of the voltage and the current run on
    a break whose xs side is loaded by forward (conductance, capacitance)
    and whose x side is a transconductance into back, scaled so that the
    return ratio is ratio."""
    omega = 2 * np.pi * frequency
    y_forward = forward[0] + 1j * omega * forward[1]
    y_back = back[0] + 1j * omega * back[1]
    gain = ratio * (y_forward + y_back)
    count = len(frequency)
    matrix = np.zeros((count, 3, 3), complex)
    # unknowns: x voltage, xs voltage, current from xs to x
    matrix[:, 0, 1] = y_forward
    matrix[:, 0, 2] = 1
    matrix[:, 1, 0] = y_back
    matrix[:, 1, 1] = gain
    matrix[:, 1, 2] = -1
    matrix[:, 2, 0] = -1
    matrix[:, 2, 1] = 1
    runs = {}
    for run, source in (("v", [0, 0, 1]), ("i", [1, 0, 0])):
        solution = np.linalg.solve(matrix, np.tile(np.array(source, complex), (count, 1))[..., None])[..., 0]
        runs[run] = (solution[:, 1], solution[:, 2])
    return runs


def write_case(folder, ratios, frequency=FREQUENCY):
    for position in loop.POSITIONS:
        for run, (voltage, current) in injection_runs(frequency, ratios[position]).items():
            with open(os.path.join(folder, f"loop_{position}_{run}.dat"), "w") as handle:
                for index, f in enumerate(frequency):
                    fields = [f, voltage[index].real, f, voltage[index].imag, f, current[index].real, f, current[index].imag]
                    handle.write(" ".join(f"{field:.10e}" for field in fields) + "\n")
    return folder


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values


def four(**poles):
    """Four two-pole loops, all at (1 MHz, 3 MHz) unless given."""
    return {position: two_pole(FREQUENCY, *poles.get(position, (1e6, 3e6))) for position in loop.POSITIONS}


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_two_pole_margin_and_crossover():
    fc, margin = two_pole_answer(1e6, 3e6)
    assert margin == pytest.approx(72.0, abs=0.5)
    found_fc, phase = loop.crossover(FREQUENCY, two_pole(FREQUENCY, 1e6, 3e6))
    assert found_fc == pytest.approx(fc, rel=0.01)
    assert loop.phase_margin(phase) == pytest.approx(margin, abs=0.3)


def test_low_margin_loop():
    # second pole below the unity-gain frequency, margin near 41 deg
    fc, margin = two_pole_answer(4e6, 2.3e6)
    assert margin == pytest.approx(41.1, abs=0.2)
    found_fc, phase = loop.crossover(FREQUENCY, two_pole(FREQUENCY, 4e6, 2.3e6))
    assert found_fc == pytest.approx(fc, rel=0.01)
    assert loop.phase_margin(phase) == pytest.approx(margin, abs=0.3)


def test_inverted_loop_reads_negative():
    # a sign error in the return ratio moves the phase by 180 deg
    _, phase = loop.crossover(FREQUENCY, -two_pole(FREQUENCY, 1e6, 3e6))
    assert loop.phase_margin(phase) == pytest.approx(72.0 - 180, abs=0.5)


def test_margin_wraps_into_half_turns():
    assert loop.phase_margin(-120.0) == pytest.approx(60.0)
    assert loop.phase_margin(240.0) == pytest.approx(60.0)
    assert loop.phase_margin(-400.0) == pytest.approx(140.0)
    assert loop.phase_margin(-210.0) == pytest.approx(-30.0)


def test_last_falling_crossing_is_taken():
    # 0 dB is passed falling at 1 kHz, rising at 10 kHz and falling at
    # 1 MHz; the phase differs at each
    frequency = np.logspace(2, 8, 601)
    gain_db = np.interp(np.log10(frequency), [2, 3, 4, 5, 6, 8], [20, 0, 0, 10, 0, -40])
    gain_db[np.isclose(frequency, 1e3)] = -1
    gain_db[(frequency > 1e3) & (frequency < 1e4)] = -5
    phase_deg = np.where(frequency < 1e5, -10.0, -130.0)
    ratio = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    fc, phase = loop.crossover(frequency, ratio)
    assert fc == pytest.approx(1e6, rel=0.01)
    assert loop.phase_margin(phase) == pytest.approx(50.0, abs=0.01)


def test_return_ratio_of_a_loaded_break():
    ratio = two_pole(FREQUENCY, 1e6, 3e6)
    runs = injection_runs(FREQUENCY, ratio)
    found = loop.return_ratio(*runs["v"], *runs["i"])
    assert np.allclose(found, ratio, rtol=1e-6)


def test_voltage_run_alone_misreads_the_loaded_break():
    # The xs side here draws a fifth of the x side's current, so the
    # voltage ratio of the first run alone reads about 9 deg high.
    ratio = two_pole(FREQUENCY, 1e6, 3e6)
    voltage, _ = injection_runs(FREQUENCY, ratio, forward=(2e-7, 4e-13))["v"]
    _, phase = loop.crossover(FREQUENCY, -(voltage - 1) / voltage)
    assert abs(loop.phase_margin(phase) - two_pole_answer(1e6, 3e6)[1]) > 5


def test_swapped_runs_or_current_sign_misread():
    ratio = two_pole(FREQUENCY, 1e6, 3e6)
    runs = injection_runs(FREQUENCY, ratio)
    swapped = loop.return_ratio(*runs["i"], *runs["v"])
    flipped = loop.return_ratio(runs["v"][0], -runs["v"][1], runs["i"][0], -runs["i"][1])
    index = np.argmin(np.abs(FREQUENCY - 1e6))
    assert abs(swapped[index] / ratio[index] - 1) > 0.5
    assert abs(flipped[index] / ratio[index] - 1) > 0.5


def toy_ratio(frequency):
    """Return ratio of the toy loop deck in the test cases."""
    s = 2j * np.pi * frequency
    return 1e-3 / ((1 + s * 10e-9) * (20e-6 + s * 3e-12))


def test_simulated_toy_loop_reads_its_return_ratio(tmp_path):
    # ngspice's own signs for the probe current and the injections
    folder = os.path.join(HERE, "cases", "loop_toy")
    for position in loop.POSITIONS:
        for run in loop.RUNS:
            shutil.copy(os.path.join(folder, f"loop_s_{run}.dat"), os.path.join(tmp_path, f"loop_{position}_{run}.dat"))
    frequency, ratio = loop.read_position(tmp_path, "h")
    assert np.allclose(ratio, toy_ratio(frequency), rtol=1e-5)
    fc, phase = loop.crossover(frequency, toy_ratio(frequency))
    values = figures(run_script(tmp_path))
    assert values["pm_deg"] == pytest.approx(32.82, abs=0.05)
    assert values["pm_deg"] == pytest.approx(loop.phase_margin(phase), abs=0.01)
    assert values["fc_s_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)


def test_script_prints_every_figure(tmp_path):
    write_case(tmp_path, four(b=(4e6, 2.3e6)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    fc, margin = two_pole_answer(1e6, 3e6)
    for position in "slh":
        assert values[f"pm_{position}_deg"] == pytest.approx(margin, abs=0.3)
        assert values[f"fc_{position}_mhz"] == pytest.approx(fc / 1e6, rel=0.01)
    fc, margin = two_pole_answer(4e6, 2.3e6)
    assert values["pm_b_deg"] == pytest.approx(margin, abs=0.3)
    assert values["fc_b_mhz"] == pytest.approx(fc / 1e6, rel=0.01)


def test_script_reads_an_inverted_loop(tmp_path):
    ratios = four()
    ratios["l"] = -ratios["l"]
    write_case(tmp_path, ratios)
    values = figures(run_script(tmp_path))
    assert values["pm_l_deg"] == pytest.approx(two_pole_answer(1e6, 3e6)[1] - 180, abs=0.5)
    assert values["pm_deg"] == pytest.approx(values["pm_l_deg"])


@pytest.mark.parametrize("worst", ["s", "h"])
def test_worst_margin_in_either_order(tmp_path, worst):
    # one loop at about 41 deg, first or last in the list
    write_case(tmp_path, four(**{worst: (4e6, 2.3e6)}))
    values = figures(run_script(tmp_path))
    assert values["pm_deg"] == pytest.approx(values[f"pm_{worst}_deg"])
    assert values["pm_deg"] == pytest.approx(two_pole_answer(4e6, 2.3e6)[1], abs=0.3)


def test_committed_case_reads():
    # the loop bench at tt on the shipped core, as the script read it
    # when the case was taken
    result = run_script(os.path.join(HERE, "cases", "loop_tt"))
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["pm_deg"] == pytest.approx(CASE_PM_DEG, abs=0.01)
    assert values["pm_s_deg"] == pytest.approx(CASE_PM_S_DEG, abs=0.01)
    assert values["fc_h_mhz"] == pytest.approx(CASE_FC_H_MHZ, abs=1e-3)


# ---------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    write_case(tmp_path, four())
    os.remove(os.path.join(tmp_path, "loop_h_i.dat"))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "pm_deg" not in result.stdout


def test_garbled_number_fails(tmp_path):
    write_case(tmp_path, four())
    path = os.path.join(tmp_path, "loop_b_v.dat")
    text = open(path).read().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_short_line_fails(tmp_path):
    write_case(tmp_path, four())
    with open(os.path.join(tmp_path, "loop_s_i.dat"), "a") as handle:
        handle.write("1e9 0.1 1e9 0.2\n")
    assert run_script(tmp_path).returncode != 0


def test_runs_on_other_frequencies_fail(tmp_path):
    write_case(tmp_path, four())
    path = os.path.join(tmp_path, "loop_l_i.dat")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:-1]) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "position l" in result.stderr


def test_nan_fails(tmp_path):
    ratios = four()
    ratios["l"][50] = complex(float("nan"), 0)
    write_case(tmp_path, ratios)
    assert run_script(tmp_path).returncode != 0


def test_no_crossing_fails(tmp_path):
    ratios = four()
    ratios["h"] = np.full(len(FREQUENCY), 0.5 + 0j)
    write_case(tmp_path, ratios)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "position h" in result.stderr
