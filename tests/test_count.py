# ---------------------------------------------------------------
# test_count.py  known answers for the test-mode count
# ---------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import count  # noqa: E402

SUPPLY = 1.2
F0 = 48.6107e3


def levels(word, supply=SUPPLY):
    return [0.98 * supply if word >> bit & 1 else 0.01 for bit in range(count.BITS)]


def write_case(folder, word, f0=F0, supply=SUPPLY, done=None, prefix="tran1."):
    done = 0.99 * supply if done is None else done
    lines = [f"{prefix}f0 = {f0:.6e}", f"const.supply = {supply:.6e}",
             f"{prefix}clock_period = 1.000000e-06", f"{prefix}done_level = {done:.6e}"]
    lines += [f"{prefix}level{bit} = {value:.6e}" for bit, value in enumerate(levels(word, supply))]
    path = os.path.join(folder, "test_count.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run_script(folder):
    script = os.path.join(HERE, "..", "benches", "post", "count.py")
    return subprocess.run([sys.executable, script, str(folder)], capture_output=True, text=True)


def write_wave(folder, step=0.3e-3, worst=None, amplitude=0.14, f0=F0,
               supply=SUPPLY, clock_from=60e-6, done_at=None, clock=True):
    """A sine on node A about vref, a step at every comparator clock edge
    from clock_from on (up at each rise, back at each fall, and worst in
    place of step in the cycle at worst[0]), and done rising after eight
    periods and a skipped one, on a grid that is finer near the edges as
    a simulator's."""
    done_at = clock_from + 9.5 / f0 if done_at is None else done_at
    coarse = np.arange(0, done_at + 20e-6, 20e-9)
    edges = np.arange(clock_from + 0.5e-6, done_at + 10e-6, 0.5e-6)
    fine = (edges[:, None] + np.linspace(-5e-9, 5e-9, 11)[None, :]).ravel()
    time = np.unique(np.concatenate((coarse, fine)))
    vref = np.full_like(time, 0.56)
    node_a = vref + amplitude * np.sin(2 * np.pi * f0 * time + 0.4)
    if clock:
        for number, edge in enumerate(edges):
            size = worst[1] if worst and number // 2 == worst[0] else step
            node_a = node_a + np.where(time > edge + 2e-9, size if number % 2 == 0 else -size, 0.0)
        phase = (time - clock_from) % 1e-6
        comparator_clock = np.where((time > clock_from) & (phase >= 0.5e-6), supply, 0.0)
    else:
        comparator_clock = np.zeros_like(time)
    done = np.where(time > done_at, supply, 0.0)
    path = os.path.join(folder, "test_wave.dat")
    with open(path, "w") as handle:
        for row in zip(time, node_a, vref, done, comparator_clock):
            t = row[0]
            handle.write(" ".join(f"{t:.12e} {value:.12e}" for value in row[1:]) + "\n")
    return path


def figures(result):
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_word_reads_least_significant_bit_first():
    # 165 is 0b0010100101; the reversed bit order would read 660
    assert count.count_word(levels(165), SUPPLY) == 165
    assert count.count_word(levels(1), SUPPLY) == 1
    assert count.count_word(levels(512), SUPPLY) == 512


def test_eight_periods_of_the_clock():
    # 165 cycles of 1 us over 8 periods is 48.4848 kHz
    assert count.test_frequency(165, 1e-6) == pytest.approx(48484.85, abs=0.01)
    assert count.test_frequency(330, 1e-6) == pytest.approx(24242.42, abs=0.01)


def test_error_is_positive_either_side_of_f0():
    above = count.frequency_error_pct(50.0e3, 48.0e3)
    below = count.frequency_error_pct(46.0e3, 48.0e3)
    assert above == pytest.approx(4.1667, abs=1e-4)
    assert below == pytest.approx(4.1667, abs=1e-4)
    assert count.frequency_error_pct(48.0e3, 50.0e3) == pytest.approx(4.0, abs=1e-9)


def test_script_prints_figures(tmp_path):
    write_case(tmp_path, 165)
    write_wave(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["count"] == 165
    assert values["f_test_khz"] == pytest.approx(48.4848, abs=1e-4)
    assert values["f_error_pct"] == pytest.approx(0.2586, abs=1e-3)


def test_names_without_plot_are_read(tmp_path):
    write_case(tmp_path, 198, f0=40.25e3, prefix="")
    write_wave(tmp_path, f0=40.25e3)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["count"] == 198


def test_committed_case_reads(tmp_path):
    shutil.copy(os.path.join(HERE, "cases", "count_tt", "test_count.txt"), tmp_path)
    write_wave(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["count"] == 165


def test_kickback_is_the_largest_edge_step(tmp_path):
    # 0.3 mV at each decision, taken back at each reset, on 140 mV
    write_case(tmp_path, 165)
    write_wave(tmp_path)
    values = figures(run_script(tmp_path))
    assert values["kickback_mv"] == pytest.approx(0.3, abs=0.01)
    assert values["kickback_pct"] == pytest.approx(100 * 0.3 / 140, abs=0.01)


def test_kickback_picks_the_worst_edge_in_either_order():
    for worst in ((40, 0.5e-3), (170, -0.5e-3)):
        with tempfile.TemporaryDirectory() as folder:
            write_wave(folder, step=0.2e-3, worst=worst)
            wave = count.read_wave(os.path.join(folder, "test_wave.dat"))
        step, peak = count.kickback(wave, F0, 1e-6, SUPPLY)
        assert step == pytest.approx(0.5e-3, abs=1e-5)
        assert peak == pytest.approx(0.14, abs=2e-3)


def test_kickback_outside_the_count_is_left_out(tmp_path):
    # cycle 5 lies before the counted periods
    write_wave(tmp_path, step=0.2e-3, worst=(5, 2e-3))
    wave = count.read_wave(os.path.join(tmp_path, "test_wave.dat"))
    step, _ = count.kickback(wave, F0, 1e-6, SUPPLY)
    assert step == pytest.approx(0.2e-3, abs=1e-5)


def test_kickback_step_is_not_the_oscillation(tmp_path):
    # a larger, faster sine must not show up as a step
    write_wave(tmp_path, step=0.0, amplitude=0.3, f0=60e3)
    wave = count.read_wave(os.path.join(tmp_path, "test_wave.dat"))
    step, _ = count.kickback(wave, 60e3, 1e-6, SUPPLY)
    assert step < 0.02e-3


# ---------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_wave_fails(tmp_path):
    write_case(tmp_path, 165)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "test_wave.dat: missing" in result.stderr


def test_garbled_wave_fails(tmp_path):
    write_case(tmp_path, 165)
    path = write_wave(tmp_path)
    with open(path, "a") as handle:
        handle.write("1.0e-3 0.5 1.0e-3 0.5 1.0e-3 nan 1.0e-3 0.0\n")
    assert run_script(tmp_path).returncode != 0
    write_wave(tmp_path)
    with open(path, "a") as handle:
        handle.write("1.0e-3 0.5 1.0e-3 0.5\n")
    assert run_script(tmp_path).returncode != 0


def test_wave_without_comparator_clock_fails(tmp_path):
    write_case(tmp_path, 165)
    write_wave(tmp_path, clock=False)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "comparator clock" in result.stderr


def test_missing_bit_fails(tmp_path):
    path = write_case(tmp_path, 165)
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("tran1.level7 ")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "level7" in result.stderr


def test_garbled_value_fails(tmp_path):
    path = write_case(tmp_path, 165)
    with open(path, "a") as handle:
        handle.write("tran1.f0 = 4.86e4x\n")
    assert run_script(tmp_path).returncode != 0


def test_undecided_bit_fails(tmp_path):
    path = write_case(tmp_path, 165)
    with open(path, "a") as handle:
        handle.write("")
    text = open(path).read().replace("tran1.level3 = 1.000000e-02", "tran1.level3 = 6.000000e-01")
    with open(path, "w") as handle:
        handle.write(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "count3" in result.stderr


def test_count_before_done_fails(tmp_path):
    write_case(tmp_path, 165, done=0.3)
    assert run_script(tmp_path).returncode != 0


def test_zero_count_fails(tmp_path):
    write_case(tmp_path, 0)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "zero" in result.stderr


def test_unknown_line_fails(tmp_path):
    path = write_case(tmp_path, 165)
    with open(path, "a") as handle:
        handle.write("Error: RHS invalid\n")
    assert run_script(tmp_path).returncode != 0
