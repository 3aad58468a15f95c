# ---------------------------------------------------------------
# test_keeper_loop.py  known answers for the keeper loop margins
# ---------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "keeper_loop.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import keeper_loop  # noqa: E402

FREQUENCY = np.logspace(1, 9, 321)
STATE = {
    "hold": {"busy_v": 0.0, "level_v": 0.5534, "vref_v": 0.5525, "supply_v": 1.2},
    "start": {"busy_v": 1.2, "level_v": 0.5401, "vref_v": 0.5525, "supply_v": 1.2},
    "end": {"busy_v": 1.2, "level_v": 0.5461, "vref_v": 0.5525, "supply_v": 1.2},
}


def injection(frequency, f1, f2, sign=1):
    """Probe readings of a loop whose amplifier integrates through f1
    and drives the sensing gate through 1 kOhm, with the gate's pole at
    f2, so that the true return ratio is an integrator with a second
    pole at f2."""
    gain = sign * f1 / (1j * frequency)
    load = 1j * frequency / f2
    sensing = -1 / (1 + gain + load)
    driven = sensing + 1
    probe = load / (1 + gain + load)
    return driven, sensing, probe


def two_pole_answer(f1, f2):
    """Crossover and margin of an integrator through f1 with a second
    pole at f2, solved by bisection."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (middle / f1) * math.hypot(1, middle / f2) > 1:
            high = middle
        else:
            low = middle
    return low, 90 - math.degrees(math.atan(low / f2))


def write_case(folder, poles=None, states=None, frequency=FREQUENCY):
    poles = poles or {}
    states = states or STATE
    for state in keeper_loop.STATES:
        driven, sensing, probe = injection(frequency, *poles.get(state, (1e6, 3e6)))
        with open(os.path.join(folder, f"keeper_{state}.dat"), "w") as handle:
            for index, f in enumerate(frequency):
                fields = []
                for value in (driven[index], sensing[index], probe[index]):
                    fields += [f, value.real, f, value.imag]
                handle.write(" ".join(f"{field:.10e}" for field in fields) + "\n")
        with open(os.path.join(folder, f"keeper_{state}_state.txt"), "w") as handle:
            for name, value in states[state].items():
                handle.write(f"{name} = {value}\n")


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
def test_double_injection_gives_the_true_ratio():
    # the voltage ratio alone reads the amplifier without its load pole
    driven, sensing, probe = injection(FREQUENCY, 1e6, 3e6)
    ratio = keeper_loop.return_ratio(driven, sensing, probe)
    s = 1j * FREQUENCY
    assert np.allclose(ratio, 1 / ((s / 1e6) * (1 + s / 3e6)), rtol=1e-9)
    assert not np.allclose(-driven / sensing, ratio, rtol=0.1)


def test_script_prints_every_figure(tmp_path):
    write_case(tmp_path, {"start": (4e6, 2.3e6)})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    fc, margin = two_pole_answer(1e6, 3e6)
    assert margin == pytest.approx(72.0, abs=0.5)
    assert values["hold_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert values["hold_fc_hz"] == pytest.approx(fc, rel=0.01)
    assert values["precharge_end_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert values["precharge_end_fc_khz"] == pytest.approx(fc / 1e3, rel=0.01)
    fc_low, margin_low = two_pole_answer(4e6, 2.3e6)
    assert margin_low == pytest.approx(41.1, abs=0.2)
    assert values["precharge_start_pm_deg"] == pytest.approx(margin_low, abs=0.3)
    assert values["precharge_start_fc_khz"] == pytest.approx(fc_low / 1e3, rel=0.01)


def test_positive_feedback_reads_negative(tmp_path):
    # a sign error in the loop moves the phase by 180 deg
    write_case(tmp_path, {"hold": (1e6, 3e6, -1)})
    values = figures(run_script(tmp_path))
    assert values["hold_pm_deg"] == pytest.approx(72.0 - 180, abs=0.5)


@pytest.mark.parametrize("worst", ["start", "end"])
def test_worst_precharge_margin_in_either_order(tmp_path, worst):
    write_case(tmp_path, {worst: (4e6, 2.3e6)})
    values = figures(run_script(tmp_path))
    assert values["precharge_pm_deg"] == pytest.approx(values[f"precharge_{worst}_pm_deg"])
    assert values["precharge_pm_deg"] == pytest.approx(two_pole_answer(4e6, 2.3e6)[1], abs=0.3)
    assert values["hold_pm_deg"] == pytest.approx(72.0, abs=0.5)


def test_committed_case_reads():
    # keeper_loop at tt at commit 4affc15, before the hold driver change
    result = run_script(os.path.join(HERE, "cases", "keeper_loop_tt"))
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["hold_pm_deg"] == pytest.approx(113.736, abs=0.01)
    assert values["hold_fc_hz"] == pytest.approx(4.194, abs=0.001)
    assert values["precharge_start_pm_deg"] == pytest.approx(82.056, abs=0.01)
    assert values["precharge_pm_deg"] == pytest.approx(82.056, abs=0.01)


# ---------------------------------------------------------------
# Operating state
# ---------------------------------------------------------------
@pytest.mark.parametrize("state,busy", [("hold", 1.2), ("start", 0.0), ("end", 0.3)])
def test_wrong_flag_fails(tmp_path, state, busy):
    states = {name: dict(values) for name, values in STATE.items()}
    states[state]["busy_v"] = busy
    write_case(tmp_path, states=states)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "flag" in result.stderr
    assert "pm_deg" not in result.stdout


def test_collapsed_level_fails(tmp_path):
    # the regulator not running: sum far below vref
    states = {name: dict(values) for name, values in STATE.items()}
    states["start"]["level_v"] = -0.18
    write_case(tmp_path, states=states)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "from vref" in result.stderr


def test_missing_state_value_fails(tmp_path):
    states = {name: dict(values) for name, values in STATE.items()}
    del states["end"]["vref_v"]
    write_case(tmp_path, states=states)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no vref_v" in result.stderr


# ---------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------
@pytest.mark.parametrize("name", ["keeper_hold.dat", "keeper_end.dat", "keeper_start_state.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    os.remove(tmp_path / name)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "pm_deg" not in result.stdout


def test_garbled_number_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "keeper_start.dat"
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_state_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "keeper_hold_state.txt"
    path.write_text(path.read_text().replace("busy_v = 0.0", "busy_v = nan"))
    assert run_script(tmp_path).returncode != 0


def test_short_line_fails(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "keeper_hold.dat", "a") as handle:
        handle.write("1e9 0.1 1e9 0.2\n")
    assert run_script(tmp_path).returncode != 0


def test_no_crossing_fails(tmp_path):
    write_case(tmp_path, {"end": (1e-3, 3e6)})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "end" in result.stderr
