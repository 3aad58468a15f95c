# ---------------------------------------------------------------
# test_own_rules.py  known cases for the own rule script
# ---------------------------------------------------------------
# Every case is drawn at test time into a temporary folder by
# tests/cases/own_rules_cases.py, so no GDS is committed.
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "own_rules.py")
sys.path.insert(0, os.path.join(HERE, "cases"))
import own_rules_cases as cases  # noqa: E402


def run(*paths, environment=None):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True,
                            env=environment or os.environ.copy())
    return result


def violations(result):
    """Rule of each reported violation, and the printed total."""
    rules = re.findall(r"^(LU\.b|M1\.e|Mn\.e|Mn\.f|TM2\.bR) ", result.stdout, re.M)
    total = re.search(r"^total violations: (\d+)$", result.stdout, re.M)
    assert total, result.stdout + result.stderr
    return rules, int(total.group(1))


def judge(drawing, folder, name):
    return run(drawing.write(str(folder), name))


def assert_clean(result):
    rules, total = violations(result)
    assert result.returncode == 0, result.stdout + result.stderr
    assert total == 0 and rules == []


def assert_caught(result, rule, count=1):
    rules, total = violations(result)
    assert result.returncode == 1, result.stdout + result.stderr
    assert rules == [rule] * count and total == count, result.stdout


# ---------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------
def test_latchup_inside_reach(tmp_path):
    assert_clean(judge(cases.latchup(19.9), tmp_path, "lu_19_9"))
    assert_clean(judge(cases.latchup(20.0), tmp_path, "lu_20_0"))


def test_latchup_outside_reach(tmp_path):
    result = judge(cases.latchup(20.1), tmp_path, "lu_20_1")
    assert_caught(result, "LU.b")
    assert "(21.000, 0.000) to (21.100, 1.000)" in result.stdout


def test_latchup_drawn_nsd(tmp_path):
    assert_clean(judge(cases.latchup(19.9, nsd=True), tmp_path, "lu_nsd_19_9"))
    assert_caught(judge(cases.latchup(20.1, nsd=True), tmp_path, "lu_nsd_20_1"), "LU.b")


def test_latchup_diagonal(tmp_path):
    assert_clean(judge(cases.latchup_diagonal(19.9), tmp_path, "lu_diag_19_9"))
    assert_caught(judge(cases.latchup_diagonal(20.1), tmp_path, "lu_diag_20_1"), "LU.b")


def test_latchup_ignores_well_and_pplus(tmp_path):
    assert_clean(judge(cases.latchup(30, nwell=True), tmp_path, "lu_nwell"))
    assert_clean(judge(cases.latchup(30, psd=True), tmp_path, "lu_pplus"))
    assert_clean(judge(cases.latchup(30, nsd_block=True), tmp_path, "lu_nsd_block"))


def test_latchup_well_edge(tmp_path):
    assert_clean(judge(cases.latchup_well_edge(21.0), tmp_path, "lu_edge_21_0"))
    result = judge(cases.latchup_well_edge(21.1), tmp_path, "lu_edge_21_1")
    assert_caught(result, "LU.b")
    assert "(21.000, 0.000) to (21.100, 1.000)" in result.stdout


def test_latchup_needs_a_real_tie(tmp_path):
    assert_caught(judge(cases.latchup_uncontacted(10), tmp_path, "lu_nocont"), "LU.b")
    assert_caught(judge(cases.latchup_tie_in_well(10), tmp_path, "lu_tie_nwell"), "LU.b")


def test_latchup_counts_both_sides(tmp_path):
    assert_caught(judge(cases.latchup_two(20.1), tmp_path, "lu_two"), "LU.b", 2)
    assert_clean(judge(cases.latchup_two(19.9), tmp_path, "lu_two_clean"))


def test_latchup_through_hierarchy(tmp_path):
    assert_clean(run(cases.hierarchy(str(tmp_path), 19.9)))
    assert_caught(run(cases.hierarchy(str(tmp_path), 20.1)), "LU.b")


# ---------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------
# rule, layer, threshold width, threshold run, space, narrow partner
WIDE = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22, 0.2),
    ("Mn.e",   "Metal2",    0.39,  1.0, 0.24, 0.2),
    ("Mn.e",   "Metal3",    0.39,  1.0, 0.24, 0.2),
    ("Mn.e",   "Metal4",    0.39,  1.0, 0.24, 0.2),
    ("Mn.e",   "Metal5",    0.39,  1.0, 0.24, 0.2),
    ("Mn.f",   "Metal1",    10.0, 10.0, 0.60, 0.5),
    ("Mn.f",   "Metal2",    10.0, 10.0, 0.60, 0.5),
    ("Mn.f",   "Metal3",    10.0, 10.0, 0.60, 0.5),
    ("Mn.f",   "Metal4",    10.0, 10.0, 0.60, 0.5),
    ("Mn.f",   "Metal5",    10.0, 10.0, 0.60, 0.5),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00, 2.0),
]
STEP = 0.01


def wide_id(row):
    return f"{row[0]}-{row[1]}"


@pytest.mark.parametrize("row", WIDE, ids=wide_id)
def test_space_just_under_and_at(tmp_path, row):
    rule, layer, width, run_length, space, partner = row
    wide = width + 0.5
    long = run_length + 2
    assert_caught(judge(cases.spacing(layer, wide, long, space - STEP, partner), tmp_path, "under"), rule)
    assert_clean(judge(cases.spacing(layer, wide, long, space, partner), tmp_path, "at"))


@pytest.mark.parametrize("row", WIDE, ids=wide_id)
def test_space_either_side(tmp_path, row):
    rule, layer, width, run_length, space, partner = row
    drawing = cases.spacing_swapped(layer, width + 0.5, run_length + 2, space - STEP, partner)
    assert_caught(judge(drawing, tmp_path, "swapped"), rule)


@pytest.mark.parametrize("row", WIDE, ids=wide_id)
def test_width_threshold(tmp_path, row):
    rule, layer, width, run_length, space, partner = row
    long = run_length + 2
    assert_clean(judge(cases.spacing(layer, width - STEP, long, space - STEP, partner), tmp_path, "narrow"))
    assert_clean(judge(cases.spacing(layer, width, long, space - STEP, partner), tmp_path, "equal"))
    assert_caught(judge(cases.spacing(layer, width + STEP, long, space - STEP, partner), tmp_path, "wide"), rule)


@pytest.mark.parametrize("row", WIDE, ids=wide_id)
def test_run_threshold(tmp_path, row):
    rule, layer, width, run_length, space, partner = row
    wide = width + 0.5
    assert_clean(judge(cases.spacing(layer, wide, run_length - STEP, space - STEP, partner), tmp_path, "short"))
    assert_clean(judge(cases.spacing(layer, wide, run_length, space - STEP, partner), tmp_path, "equal"))
    assert_caught(judge(cases.spacing(layer, wide, run_length + STEP, space - STEP, partner), tmp_path, "long"), rule)


def test_notch_in_one_line(tmp_path):
    assert_caught(judge(cases.notch("Metal2", 1.0, 3.0, 0.23), tmp_path, "notch"), "Mn.e")
    assert_clean(judge(cases.notch("Metal2", 1.0, 3.0, 0.24), tmp_path, "notch_clean"))


def test_junction_is_no_space(tmp_path):
    assert_clean(judge(cases.tee("Metal1", 1.0, 0.2), tmp_path, "tee_m1"))
    assert_clean(judge(cases.tee("Metal4", 12.0, 0.3), tmp_path, "tee_m4"))


def test_two_wide_lines(tmp_path):
    result = judge(cases.spacing("Metal2", 1.0, 3.0, 0.2), tmp_path, "figure")
    assert_caught(result, "Mn.e")
    assert "Metal2 space 0.200 um under 0.24 um" in result.stdout


def test_total_over_files(tmp_path):
    first = cases.latchup(20.1).write(str(tmp_path), "first")
    second = cases.spacing("Metal1", 0.5, 3.0, 0.2, 0.2).write(str(tmp_path), "second")
    clean = cases.latchup(19.9).write(str(tmp_path), "clean")
    for order in ((first, second, clean), (clean, second, first)):
        result = run(*order)
        assert result.returncode == 1
        assert violations(result)[1] == 2


# ---------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------
def assert_error(result, text):
    assert result.returncode == 2, result.stdout + result.stderr
    assert text in result.stderr
    assert "total violations" not in result.stdout


def test_missing_file(tmp_path):
    assert_error(run(str(tmp_path / "absent.gds")), "not found")


def test_garbled_file(tmp_path):
    assert_error(run(cases.garbled(str(tmp_path))), "unreadable")


def test_truncated_file(tmp_path):
    assert_error(run(cases.truncated(str(tmp_path))), "unreadable")


def test_file_without_layers(tmp_path):
    assert_error(judge(cases.no_layers(), tmp_path, "nolayers"), "no shapes on Activ, Metal1")


def test_two_top_cells(tmp_path):
    assert_error(run(cases.two_tops(str(tmp_path))), "2 top cells")


def test_missing_layer_table(tmp_path):
    path = cases.latchup(10).write(str(tmp_path), "table")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert_error(run(path, environment=environment), "layer table")


def test_unset_kit(tmp_path):
    path = cases.latchup(10).write(str(tmp_path), "unset")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_error(run(path, environment=environment), "PDK_ROOT")


def test_error_after_a_good_file(tmp_path):
    good = cases.latchup(10).write(str(tmp_path), "good")
    assert_error(run(good, str(tmp_path / "absent.gds")), "not found")
