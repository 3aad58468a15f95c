# ---------------------------------------------------------------
# test_counter_sim.py  test count bench script and its failures
# ---------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join("scripts", "counter_sim.sh")
CASES = os.path.join("tests", "cases", "counter", "cases.txt")
FAULT = os.path.join(ROOT, "tests", "faults", "counter_off_by_one.patch")


def copy_tree(folder):
    """The files the script reads, in a scratch project."""
    for part in ["rtl", "scripts", os.path.join("tests", "cases", "counter")]:
        shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
    return folder


def run(folder, environment=None):
    return subprocess.run([os.path.join(folder, SCRIPT), os.path.join(folder, "out")],
                          capture_output=True, text=True, env=environment or os.environ.copy())


def figures(result):
    return {key: int(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_repaired_sequencer_meets_every_case(tmp_path):
    result = run(copy_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}
    log = (tmp_path / "out" / "counter_bench.log").read_text()
    assert "case f50 " in log and " count  160  model  160  pass" in log
    assert "case dead " in log and " count 1023  model 1023  pass" in log


def test_nine_counted_periods_are_caught(tmp_path):
    copy_tree(tmp_path)
    subprocess.run(["patch", "-p1", "-i", FAULT], cwd=tmp_path, check=True, capture_output=True)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] >= 20
    assert "MISS" in result.stderr


# ---------------------------------------------------------------
# Missing or garbled inputs
# ---------------------------------------------------------------
def test_missing_simulator_fails(tmp_path):
    copy_tree(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ["bash", "dirname", "mkdir", "grep", "vvp"]:
        os.symlink(shutil.which(name), tools / name)
    environment = dict(os.environ, PATH=str(tools))
    result = run(tmp_path, environment)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr


def test_missing_case_table_fails(tmp_path):
    copy_tree(tmp_path)
    os.remove(tmp_path / CASES)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "case table" in result.stderr


@pytest.mark.parametrize("line", ["f50 clean 50.0 4.3 0\n", "f50 humming 50.0 4.3 0 160\n",
                                  "f50 clean 50.0 4.3 0 161\n"])
def test_garbled_case_fails(tmp_path, line):
    copy_tree(tmp_path)
    with open(tmp_path / CASES, "a") as handle:
        handle.write(line)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_empty_case_table_fails(tmp_path):
    copy_tree(tmp_path)
    (tmp_path / CASES).write_text("# no cases\n")
    result = run(tmp_path)
    assert result.returncode != 0


def test_broken_rtl_fails(tmp_path):
    copy_tree(tmp_path)
    rtl = tmp_path / "rtl" / "test_sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "does not build" in result.stderr
