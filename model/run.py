#!/usr/bin/env python3
# ---------------------------------------------------------------
# run.py  model bench: parameters, filter response and noise
# ---------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import biquad, extract  # noqa: E402
from model.biquad import ModelError  # noqa: E402

DECKS = ROOT / "model" / "decks"
CONVEYOR_BENCH = ROOT / "benches" / "ccii_char.sp"
CORE = ROOT / "cells" / "biquad_core.spice"
FIXTURE = ROOT / "benches" / "common" / "fixture.spice"
SEQUENCER = ROOT / "benches" / "logic" / "test_sequencer_cosim.spice"
PEAK_A = 1e-6

# ---------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------
PASSIVE_PORTS = ("xl", "xb", "iin", "nodea", "nodeb", "hx", "vss")
PASSIVE_GROUPS = ("XR1_", "XR2_", "XC1_", "XC2_", "XCn", "XRn")
LOADED_NODES = ("xl", "xb", "nodea", "nodeb")

# The kick part of C1 has its lower plate on the loop-close line, which
# test_switch holds at vss outside test mode.
HELD_AT_VSS = ("close",)


def passives(core_text):
    """R1, R2, C1 and C2 with the wire and well loads on their nodes and
    the cancelling capacitor from node A to x of H, copied from the core,
    as a subcircuit of their own."""
    kept = []
    for line in core_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".param" and re.match(r"(runit_l|cunit)\s*=", " ".join(words[1:])):
            kept.append(line)
        elif words[0].startswith(PASSIVE_GROUPS):
            kept.append(" ".join("vss" if word in HELD_AT_VSS else word for word in words))
        elif words[0].startswith("XCw_") and words[1] in LOADED_NODES:
            kept.append(line)
    for group in PASSIVE_GROUPS + (".param",):
        if not any(line.startswith(group) for line in kept):
            raise ModelError(f"{CORE.name}: no {group} lines")
    for line in kept:
        if line.startswith("X"):
            nodes = line.split()[1:-3] if "rppd" in line else line.split()[1:3]
            stray = [node for node in nodes if node not in PASSIVE_PORTS and not re.fullmatch(r"r[12]_\d+|cn", node)]
            if stray:
                raise ModelError(f"{CORE.name}: {line.split()[0]} reaches {stray}, outside the passives")
    return "\n".join([f".subckt passives {' '.join(PASSIVE_PORTS)}", *kept, ".ends passives"])


def bench_netlist(deck_text):
    """A deck's circuit without its title, .control block and .end, with
    its includes made absolute."""
    lines = deck_text.splitlines()[1:]
    if not any(line.strip().lower() == ".control" for line in lines):
        raise ModelError("the conveyor bench has no .control block")
    kept = []
    for line in lines:
        if line.strip().lower() == ".control":
            break
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        kept.append(f".include {ROOT / match.group(1)}" if match else line)
    return "\n".join(kept)


def header(environment):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name) or not Path(environment[name]).is_file()]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set or not a file")
    return [f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"']


# ---------------------------------------------------------------
# Decks
# ---------------------------------------------------------------
def parameter_deck(environment, folder):
    (folder / "passives.spice").write_text(passives(CORE.read_text()) + "\n")
    return "\n".join([
        "model parameters: conveyors, node loads and passives at f0",
        *header(environment),
        bench_netlist(CONVEYOR_BENCH.read_text()),
        f'.include "{folder / "passives.spice"}"',
        (DECKS / "parameters.sp").read_text(),
        ".end",
    ]) + "\n"


def filter_deck(environment, folder):
    sequencer = SEQUENCER.read_text().replace("$ROOT", str(ROOT))
    (folder / "test_sequencer_cosim.spice").write_text(sequencer)
    return "\n".join([
        "model filter: band-pass and band-reject response, band-pass noise",
        *header(environment),
        f'.include "{FIXTURE}"',
        f'.include "{folder / "test_sequencer_cosim.spice"}"',
        f'.include "{CORE}"',
        ".option num_threads=1 method=gear reltol=1e-4",
        (DECKS / "filter.sp").read_text(),
        ".end",
    ]) + "\n"


def simulate(name, text, folder):
    """One ngspice run in the bench folder; its figures, or ModelError.
    stderr goes to a file of its own, because its messages would
    otherwise land inside printed numbers."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text(text)
    with open(log, "w") as output, open(errors, "w") as messages:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=messages, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise ModelError(f"ngspice exit {done.returncode} on {deck}")
    try:
        extract.check_log(errors.read_text(errors="replace"))
        return extract.figures(log.read_text(errors="replace"))
    except ModelError as error:
        raise ModelError(f"{log} or {errors.name}: {error}") from None


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------
def figures(parameters, response, temperature):
    model = extract.model(parameters, biquad.F_MEASURE)
    predicted = biquad.predict(model)
    filter_f0 = extract.need(response, "filter_f0_khz").real * 1e3
    noise = extract.need(response, "noise_total_a").real
    if extract.need(response, "noise_density_min").real <= 0:
        raise ModelError("the band-pass noise density is not positive somewhere in the band")
    ratio = extract.noise_ratio(parameters, temperature)
    if not 0.9 < ratio < 1.1:
        raise ModelError(f"rppd noise is {ratio:.3f} of 4kTR, so .noise misses the resistors")

    values = {
        "f0_error_pct": abs(predicted["f0_hz"] / filter_f0 - 1) * 100,
        "dr_db": biquad.dynamic_range_db(PEAK_A, noise),
        "dr_passband_db": biquad.dynamic_range_db(PEAK_A, extract.need(response, "noise_passband_a").real),
        "model_f0_khz": predicted["f0_hz"] / 1e3,
        "filter_f0_khz": filter_f0 / 1e3,
        "model_q": predicted["q"],
        "filter_q": extract.need(response, "filter_q").real,
        "model_notch_db": predicted["notch_db"],
        "filter_notch_db": extract.need(response, "filter_notch_db").real,
        "model_bp_gain_db": predicted["bp_gain_db"],
        "filter_bp_gain_db": extract.need(response, "filter_bp_gain_db").real,
        "noise_bp_na": noise * 1e9,
        "noise_band_low_khz": extract.need(response, "noise_f_start_hz").real / 1e3,
        "noise_band_high_khz": extract.need(response, "noise_f_stop_hz").real / 1e3,
        "rppd_noise_ratio": ratio,
    }
    r1, r2 = model.r1.resistance.real, model.r2.resistance.real
    values["ideal_f0_khz"], values["ideal_q"] = biquad.ideal(r1, r2, model.c1, model.c2)
    values["ideal_f0_khz"] /= 1e3
    values |= {"r1_kohm": r1 / 1e3, "r2_kohm": r2 / 1e3, "c1_pf": model.c1 * 1e12, "c2_pf": model.c2 * 1e12,
               "ga_ns": model.ga.real * 1e9, "gb_ns": model.gb.real * 1e9}
    for name, key in extract.CONVEYORS.items():
        conveyor = getattr(model, name)
        values |= {
            f"alpha_plus_{key}": abs(conveyor.alpha_plus),
            f"alpha_plus_mrad_{key}": biquad.phase_mrad(conveyor.alpha_plus),
            f"alpha_minus_{key}": abs(conveyor.alpha_minus),
            f"beta_{key}": abs(conveyor.beta),
            f"beta_mrad_{key}": biquad.phase_mrad(conveyor.beta),
            f"rx_ohm_{key}": conveyor.zx.real,
            f"xx_ohm_{key}": conveyor.zx.imag,
            f"gamma_cap_ff_{key}": -conveyor.gamma_plus.imag / (2 * math.pi * biquad.F_MEASURE) * 1e15,
        }
    return values


def main():
    environment = os.environ
    try:
        folder = Path(environment.get("SIGNOFF_DIR", ""))
        if not environment.get("SIGNOFF_DIR") or not folder.is_dir():
            raise ModelError("SIGNOFF_DIR not set or not a folder")
        temperature = float(environment.get("SIGNOFF_TEMP", "nan"))
        if temperature != temperature:
            raise ModelError("SIGNOFF_TEMP not set")
        parameters = simulate("parameters", parameter_deck(environment, folder), folder)
        response = simulate("filter", filter_deck(environment, folder), folder)
        values = figures(parameters, response, temperature)
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
