# ---------------------------------------------------------------
# test_powerup.py  known answers for the macro power-up figures
# ---------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "powerup.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import powerup  # noqa: E402

SUPPLY = 1.2
T_LATE = 30e-6
T_END = 200e-6
FINALS = {"bp": 2.5e-6, "lp": 4.9e-6, "hp": 5.3e-6, "br": 3.6e-6}
VBN = 0.24
IDD = 86e-6


def grid(points=4000):
    """An uneven time grid like a simulator's."""
    rng = np.random.default_rng(5)
    time = np.cumsum(rng.uniform(0.5, 1.5, points))
    return (time - time[0]) / (time[-1] - time[0]) * T_END


def rise(time, final, start, tau):
    """Zero before start, then final (1 - e^(-t/tau))."""
    after = np.clip(time - start, 0, None)
    return final * (1 - np.exp(-after / tau))


def waves_for(time, t_en, tau_bias=2e-6, tau_pins=None, idd=IDD):
    tau_pins = tau_pins or {pin: 15e-6 for pin in FINALS}
    waves = {"idd": -rise(time, idd, t_en, 1e-6) if idd else np.zeros_like(time),
             "vbn": rise(time, VBN, t_en, tau_bias),
             "vref": np.full_like(time, 0.56),
             "norton": np.full_like(time, 0.5)}
    for pin, final in FINALS.items():
        waves[pin] = rise(time, final, t_en, tau_pins[pin])
    return waves


def write_folder(folder, cases, idd_ua="86.5"):
    supply = folder / "supply"
    supply.mkdir()
    if idd_ua is not None:
        (supply / "run.log").write_text(f"Note: something\nidd_ua = {idd_ua}\n")
    run = folder / "run"
    run.mkdir()
    values = {"supply": SUPPLY, "t_ramp": 10e-6, "t_en_tied": 0.0, "t_en_late": T_LATE,
              "final_vbn": VBN, "final_vref": 0.5601, "steady_idd": 0.99 * IDD}
    values.update({f"final_{pin}": final for pin, final in FINALS.items()})
    (run / "powerup_final.txt").write_text("".join(f"{key} = {value:.6e}\n" for key, value in values.items()))
    for case, (time, waves) in cases.items():
        with open(run / f"powerup_{case}.dat", "w") as handle:
            for index, t in enumerate(time):
                fields = []
                for name in powerup.COLUMNS:
                    fields += [f"{t:.12e}", f"{waves[name][index]:.12e}"]
                handle.write(" " + "  ".join(fields) + " \n")
    return supply, run


def both_cases(**options):
    time = grid()
    return {"tied": (time, waves_for(time, 0.0, **options)),
            "late": (time, waves_for(time, T_LATE, **options))}


def run(supply, folder):
    result = subprocess.run([sys.executable, SCRIPT, str(supply), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        value = value.strip()
        figures[key.strip()] = None if value == "never" else float(value)
    return result.returncode, figures


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_bias_start_is_tau_ln10_from_en():
    time = grid()
    tau = 2e-6
    vbn = rise(time, VBN, T_LATE, tau)
    assert powerup.start_time(time, vbn, VBN, T_LATE) == pytest.approx(tau * math.log(10), rel=0.01)


def test_bias_start_takes_the_first_crossing_not_a_later_one():
    time = grid()
    vbn = rise(time, VBN, 0.0, 2e-6)
    vbn[(time > 50e-6) & (time < 60e-6)] = 0.1
    assert powerup.start_time(time, vbn, VBN, 0.0) == pytest.approx(2e-6 * math.log(10), rel=0.01)


def test_bias_that_never_starts_gives_none():
    time = grid()
    vbn = rise(time, 0.5 * VBN, 0.0, 2e-6)
    assert powerup.start_time(time, vbn, VBN, 0.0) is None


def test_end_average_of_a_square_wave_is_its_mean():
    time = np.linspace(0, 100e-6, 20001)
    values = np.where(np.floor(time / 1e-6) % 2 == 0, 3.0, 1.0)
    assert powerup.end_average(time, values) == pytest.approx(2.0, rel=0.005)


def test_end_average_sees_only_the_last_window():
    time = np.linspace(0, 100e-6, 10001)
    values = np.where(time < 85e-6, 10.0, 1.0)
    assert powerup.end_average(time, values) == pytest.approx(1.0, rel=1e-6)


def test_supply_match_tolerance_and_sign():
    difference, match = powerup.supply_match(88.0, 87.3)
    assert difference == pytest.approx(100 * (88.0 / 87.3 - 1))
    assert match
    difference, match = powerup.supply_match(80.0, 87.3)
    assert difference < 0
    assert not match
    assert not powerup.supply_match(2 * 87.3, 87.3)[1]


def test_whole_script_on_a_clean_start(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases())
    status, figures = run(supply, folder)
    assert status == 0
    assert figures["tied_bias_start_us"] == pytest.approx(2 * math.log(10), rel=0.01)
    assert figures["late_bias_start_us"] == pytest.approx(2 * math.log(10), rel=0.01)
    assert figures["late_settle_bp_us"] == pytest.approx(15 * math.log(100), rel=0.01)
    assert figures["tied_idd_end_ua"] == pytest.approx(86.0, rel=1e-3)
    assert figures["supply_bench_ua"] == pytest.approx(86.5)
    assert figures["tied_idd_matches_bench"] == 1
    assert figures["idd_steady_ua"] == pytest.approx(0.99 * 86.0)
    assert figures["tied_idd_vs_steady_pct"] == pytest.approx(100 / 0.99 - 100, rel=1e-3)
    assert figures["tied_input_offset_na"] == pytest.approx(500, rel=1e-6)
    assert figures["vref_ideal_v"] == pytest.approx(0.56)
    assert figures["vref_op_offset_mv"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("slow", ["lp", "br"])
def test_settle_is_the_slowest_pin_in_either_order(tmp_path, slow):
    taus = {pin: 10e-6 for pin in FINALS}
    taus[slow] = 25e-6
    supply, folder = write_folder(tmp_path, both_cases(tau_pins=taus))
    status, figures = run(supply, folder)
    assert status == 0
    assert figures["tied_settle_us"] == pytest.approx(25 * math.log(100), rel=0.01)
    assert figures[f"tied_settle_{slow}_us"] == figures["tied_settle_us"]


def test_bias_stuck_at_zero_fails(tmp_path):
    cases = both_cases()
    cases["late"][1]["vbn"] = np.zeros_like(cases["late"][0])
    supply, folder = write_folder(tmp_path, cases)
    status, figures = run(supply, folder)
    assert status != 0
    assert figures["late_bias_start_us"] is None


# ---------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------
def test_missing_supply_bench_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases(), idd_ua=None)
    assert run(supply, folder)[0] != 0


def test_garbled_supply_bench_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases(), idd_ua="8x.3")
    assert run(supply, folder)[0] != 0


def test_missing_case_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases())
    os.remove(folder / "powerup_late.dat")
    assert run(supply, folder)[0] != 0


def test_repeated_time_point_is_dropped_and_backward_time_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases())
    path = folder / "powerup_tied.dat"
    lines = path.read_text().splitlines()
    lines.insert(200, lines[200])
    path.write_text("\n".join(lines) + "\n")
    assert run(supply, folder)[0] == 0
    lines[200], lines[202] = lines[202], lines[200]
    path.write_text("\n".join(lines) + "\n")
    assert run(supply, folder)[0] != 0


def test_garbled_wave_line_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases())
    path = folder / "powerup_tied.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(supply, folder)[0] != 0


def test_short_wave_line_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases())
    path = folder / "powerup_tied.dat"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    assert run(supply, folder)[0] != 0


def test_missing_final_value_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases())
    path = folder / "powerup_final.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("final_vbn")))
    assert run(supply, folder)[0] != 0


def test_wrong_argument_count_fails(tmp_path):
    supply, folder = write_folder(tmp_path, both_cases())
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    assert result.returncode != 0
