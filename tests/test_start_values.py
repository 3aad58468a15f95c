# ---------------------------------------------------------------
# test_start_values.py  the operating-point start values
# ---------------------------------------------------------------
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import start_values  # noqa: E402

CASES = os.path.join(HERE, "cases", "start_values")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_node_voltages_known_answer():
    found = start_values.node_voltages(read("op_raw.txt"))
    assert found["xdut.nodea"] == pytest.approx(0.56)
    assert found["xdut.xkeeper.hold"] == pytest.approx(0.024)
    assert found["vdd"] == pytest.approx(1.2)
    # currents are not node voltages
    assert not any(name.startswith("i(") or name == "vdd#branch" for name in found)


def test_node_voltages_garbled_fails():
    text = read("op_raw.txt")
    with pytest.raises(start_values.StartError):
        start_values.node_voltages(text.replace("Values:", "Numbers:"))
    with pytest.raises(start_values.StartError):
        start_values.node_voltages(text.replace("5.600000000000000e-01", "five"))
    # one value missing
    with pytest.raises(start_values.StartError):
        start_values.node_voltages(text.rsplit("\n", 2)[0])
    with pytest.raises(start_values.StartError):
        start_values.node_voltages("")


def test_own_nodes_leave_out_kit_subcircuits():
    own = start_values.own_nodes([read("cells.spice")], top="top_cell", prefix="xdut")
    assert {"xdut.in", "xdut.out", "xdut.xone.b", "xdut.xone.mid"} <= own
    # the resistor's and capacitor's inner nodes are the kit's
    assert not any(name.startswith(("xdut.xone.xr1.", "xdut.xone.xc1.")) for name in own)
    with pytest.raises(start_values.StartError):
        start_values.own_nodes([read("cells.spice")], top="missing_cell")


def test_nodesets_are_fractions_of_vdd():
    voltages = {"xdut.nodea": 0.6, "xdut.b": 0.3, "vdd": 1.2, "xdut.xsequencer.q": 1.2}
    own = {"xdut.nodea", "xdut.b", "xdut.xsequencer.q"}
    lines = start_values.nodesets(voltages, own, vdd=1.2)
    assert lines == [".nodeset v(xdut.b)={0.250000*vdd}", ".nodeset v(xdut.nodea)={0.500000*vdd}"]
    with pytest.raises(start_values.StartError):
        start_values.nodesets({"vdd": 1.2}, own)


def test_committed_start_values_name_only_nodes_of_the_cells():
    texts = []
    for cell in start_values.CELLS:
        with open(os.path.join(ROOT, "cells", cell + ".spice")) as handle:
            texts.append(handle.read())
    own = start_values.own_nodes(texts)
    with open(os.path.join(ROOT, "benches", "common", "start_en_high.spice")) as handle:
        named = re.findall(r"^\.nodeset v\(([^)]*)\)=\{([0-9.]+)\*vdd\}$", handle.read(), re.M)
    assert len(named) > 100
    assert all(name in own for name, _ in named)
    assert all(0.0 <= float(fraction) <= 1.01 for _, fraction in named)


def test_committed_start_values_are_current(tmp_path):
    # the operating point again at tt: the committed file must match it
    assert start_values.main(["--out", str(tmp_path)]) == 0
    fresh = (tmp_path / "start_en_high.spice").read_text()
    with open(os.path.join(ROOT, "benches", "common", "start_en_high.spice")) as handle:
        committed = handle.read()
    pattern = r"^\.nodeset v\(([^)]*)\)=\{([0-9.]+)\*vdd\}$"
    new = dict(re.findall(pattern, fresh, re.M))
    old = dict(re.findall(pattern, committed, re.M))
    assert set(new) == set(old)
    assert all(abs(float(new[name]) - float(old[name])) < 1e-3 for name in new)


def test_bad_arguments_fail():
    assert start_values.main(["--output"]) == 2
