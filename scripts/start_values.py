#!/usr/bin/env python3
"""Write the operating-point start values of the macro for the benches.

    python3 scripts/start_values.py [--out FOLDER]    (make start-values)

Runs the operating point of the whole macro with en high on the cells'
schematics at tt (1.2 V, 27 C), and writes each node of the project's
own cells inside the macro (xdut.*) as a .nodeset at its fraction of
vdd, into benches/common/start_en_high.spice, which bp_ac, br_ac,
filter_tran, loop, the enable benches and the model's filter deck
include.

From these values ngspice reaches an operating point in some tens of
Newton iterations, where its own search from zero takes 2000 to 12000
and, at slow_cold, often its transient search. The enable benches
include the file too and write their own en-low start values after it,
which replace it at those nodes. A start value only
steers the search: ngspice drops it once the circuit has converged with
it and iterates the real circuit to its own tolerances. A value that is
out of date starts the search further away; where the circuit has more
than one operating point it could also lead to another one, so the file
is written again after every change of the cells. The logic's nodes are left
out (the benches hold it as a co-simulation or as cell transistors), and
so are the inner nodes of the devices and of the kit's subcircuits.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias_gen", "do_ccii_s", "do_ccii_lh", "do_ccii_b", "vref_keeper", "iq_source",
         "test_switch", "strongarm", "cmp_clock_gate", "logic_supply", "biquad_core"]
VDD = 1.2
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
STATES = {"en_high": VDD}
SKIPPED = re.compile(r"^xdut\.xsequencer\.")


class StartError(Exception):
    """The operating point could not be run or read."""


def deck(sequencer, en_volts, raw):
    """The macro as the benches hold it, with en at en_volts and test and clk low."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    lines = ["* start values of the macro", *(f".lib {models / name} {section}" for name, section in LIBRARIES),
             ".temp 27", f".param vdd={VDD}", f".include {ROOT / 'benches/common/fixture.spice'}",
             f".include {sequencer}", *(f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS),
             ".option num_threads=1 method=gear reltol=1e-4",
             "Vdd vdd 0 {vdd}", f"Ven en_s 0 {en_volts}", "Xen en_s en digital_pin",
             "Vtest test_s 0 0", "Xtest test_s test digital_pin", "Vclk clk_s 0 0", "Xclk clk_s clk digital_pin",
             "Isig norton 0 dc 0", "Xsource norton iin source_network",
             "Xdut iin bp lp hp br en test clk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core",
             *(f"Xload_{pin} {pin} mirror_load" for pin in ("bp", "lp", "hp", "br")),
             "Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads",
             ".nodeset v(xdut.xkeeper.busy)=0",
             ".control", "op", "set filetype=ascii", f"write {raw} all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_voltages(raw_text):
    """{node: volts} of an ascii raw file with one point. Raises StartError on a garbled file."""
    lines = raw_text.split("\n")
    try:
        start = lines.index("Variables:")
        stop = next(i for i in range(start, len(lines)) if lines[i].startswith("Values:"))
    except (ValueError, StopIteration):
        raise StartError("the raw file has no Variables or Values section") from None
    names = []
    for line in lines[start + 1:stop]:
        fields = line.split()
        if len(fields) < 3:
            raise StartError(f"unreadable variable line {line!r}")
        names.append((fields[1], fields[2]))
    numbers = " ".join(lines[stop + 1:]).split()
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise StartError(f"unreadable value: {error}") from None
    if len(values) != len(names):
        raise StartError(f"{len(names)} variables but {len(values)} values")
    found = {}
    for (name, kind), value in zip(names, values):
        match = re.fullmatch(r"v\((.*)\)", name)
        if kind == "voltage" and match:
            found[match.group(1)] = value
    return found


def own_nodes(texts, top="biquad_core", prefix="xdut"):
    """Every net of the project's own subcircuits below top, named as ngspice names it.

    texts are the cells' netlists. A net inside a kit subcircuit (a
    resistor's thermal node, a capacitor's inner node) is left out, since
    ngspice reads such a name in a .nodeset as a syntax error."""
    cells = {}
    for text in texts:
        name = None
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                name, cells[fields[1]] = fields[1], {"nets": set(), "children": []}
            elif fields[0].lower() == ".ends":
                name = None
            elif name and fields[0][0].lower() in "xrcmvl" and not fields[0].startswith("+"):
                words = [word for word in fields[1:] if "=" not in word]
                if fields[0][0].lower() == "x" and words:
                    cells[name]["nets"].update(words[:-1])
                    cells[name]["children"].append((fields[0].lower(), words[-1]))
                else:
                    cells[name]["nets"].update(words[:2])
    if top not in cells:
        raise StartError(f"no subcircuit {top} in the cells")
    found = set()

    def walk(cell, path):
        found.update(f"{path}.{net}".lower() for net in cells[cell]["nets"] if net != "0")
        for instance, child in cells[cell]["children"]:
            if child in cells:
                walk(child, f"{path}.{instance}")
    walk(top, prefix)
    return found


def nodesets(voltages, own, vdd=VDD):
    """The .nodeset lines of the macro's own nodes, each as its fraction of vdd."""
    kept = sorted(name for name in voltages if name in own and not SKIPPED.search(name))
    if not kept:
        raise StartError("no node of the macro (xdut.*) in the operating point")
    return [f".nodeset v({name})={{{voltages[name] / vdd:.6f}*vdd}}" for name in kept]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    out = ROOT / "benches/common"
    if arguments[:1] == ["--out"] and len(arguments) == 2:
        out = Path(arguments[1])
    elif arguments:
        print("usage: start_values.py [--out FOLDER]", file=sys.stderr)
        return 2
    sequencer = ROOT / "build/logic/test_sequencer_cosim.spice"
    if not sequencer.exists():
        print(f"start_values: {sequencer} is missing; run make logic first", file=sys.stderr)
        return 1
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
        for state, en_volts in STATES.items():
            raw = folder / f"{state}.raw"
            (folder / f"{state}.sp").write_text(deck(sequencer, en_volts, raw))
            done = subprocess.run(["ngspice", "-b", f"{state}.sp"], cwd=folder, capture_output=True, text=True,
                                  env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
            if done.returncode != 0 or not raw.exists():
                print(done.stdout[-2000:], file=sys.stderr)
                print(f"start_values: the {state} operating point failed", file=sys.stderr)
                return 1
            own = own_nodes([(ROOT / "cells" / (cell + ".spice")).read_text() for cell in CELLS])
            lines = nodesets(node_voltages(raw.read_text()), own)
            target = out / f"start_{state}.spice"
            header = [f"* start_{state}.spice  operating-point start values of the macro, {state.replace('_', ' ')}",
                      "* Generated by scripts/start_values.py (make start-values) from the schematics at",
                      "* tt; do not edit. Start values only: see the script."]
            target.write_text("\n".join(header + lines) + "\n")
            print(f"{target}: {len(lines)} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
