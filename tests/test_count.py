# ---------------------------------------------------------------
# test_count.py  known answers for the test-mode count
# ---------------------------------------------------------------
import os
import subprocess
import sys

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
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["count"] == 165
    assert values["f_test_khz"] == pytest.approx(48.4848, abs=1e-4)
    assert values["f_error_pct"] == pytest.approx(0.2586, abs=1e-3)


def test_names_without_plot_are_read(tmp_path):
    write_case(tmp_path, 198, f0=40.25e3, prefix="")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["count"] == 198


def test_committed_case_reads(tmp_path):
    result = run_script(os.path.join(HERE, "cases", "count_tt"))
    assert result.returncode == 0, result.stderr
    assert figures(result)["count"] == 165


# ---------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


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
