#!/usr/bin/env python3
# ---------------------------------------------------------------
# thd.py  model record of THD over input level
# ---------------------------------------------------------------
"""usage: model/thd.py RUN [RUN ...]

RUN is the --out folder of one 'signoff sim ... model' run at one
corner. Its parameters log gives the linear model, and its header and
cells are used again for the conveyor sweeps and tones."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import biquad, distortion, extract, run  # noqa: E402
from model.biquad import ModelError  # noqa: E402

LEVELS_A = (0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6)
TONE_LEVEL_A = 1e-6
KEYS = {"summer": "s", "bandpass": "b", "lowpass": "l", "highpass": "h"}
WORK = ROOT / "build" / "model_thd"


# ---------------------------------------------------------------
# Model run, sweeps and tones
# ---------------------------------------------------------------
def model_run(folder):
    """The corner and the bench folder of one model run."""
    folder = Path(folder)
    benches = sorted(path for path in (folder / "spec" / "model").glob("*") if path.is_dir())
    if len(benches) != 1:
        raise ModelError(f"{folder}: expected one corner under spec/model, found {len(benches)}")
    bench = benches[0]
    for name in ("parameters.log", "header.spice", "cells.spice"):
        if not (bench / name).is_file():
            raise ModelError(f"{bench}: no {name}")
    if not (folder / "spice" / ".spiceinit").is_file():
        raise ModelError(f"{folder}: no spice/.spiceinit")
    return bench.name, bench


def tone_drives(model):
    """Frequency and drive amplitudes that give each conveyor its swing
    in the filter at the tone level: x current for the summer and H, y
    voltage over the x resistor for B and L."""
    frequency, _ = biquad.f0_q(model)
    ix, _ = distortion.network(model, frequency, TONE_LEVEL_A)
    return {"tone_f": frequency, "tone_s": abs(ix["summer"]), "tone_h": abs(ix["highpass"]),
            "tone_b": abs(ix["bandpass"]) * model.r2.resistance.real,
            "tone_l": abs(ix["lowpass"]) * model.r1.resistance.real}


def deck(title, bench, drives, control):
    return "\n".join([
        title,
        f'.include "{bench / "header.spice"}"',
        f'.include "{bench / "cells.spice"}"',
        f'.include "{run.FIXTURE}"',
        ".param " + " ".join(f"{name}={value:.6e}" for name, value in drives.items()),
        (run.DECKS / "conveyors.sp").read_text(),
        (run.DECKS / control).read_text(),
        ".end",
    ]) + "\n"


def simulate(folder, bench, work, name, title, drives):
    """One deck with the model run's own simulator set-up. Old data files
    are removed first, so a failed run leaves none."""
    work.mkdir(parents=True, exist_ok=True)
    for key in KEYS.values():
        (work / f"{name}_{key}.dat").unlink(missing_ok=True)
    shutil.copyfile(folder / "spice" / ".spiceinit", work / ".spiceinit")
    run.simulate(f"{name}s", deck(title, bench, drives, f"{name}s.sp"), work)
    return {conveyor: work / f"{name}_{key}.dat" for conveyor, key in KEYS.items()}


def characterise(folder, bench, model, work):
    """dc sweeps and the tone coefficients of the four conveyors."""
    drives = tone_drives(model)
    files = simulate(folder, bench, work, "sweep", "model sweeps: dc transfer of the four conveyors", drives)
    sweeps = {name: distortion.read_sweep(path) for name, path in files.items()}
    files = simulate(folder, bench, work, "tone", "model tones: the four conveyors at the filter's tone", drives)
    tones = {}
    for name, path in files.items():
        time, record = distortion.read_columns(path)
        tones[name] = distortion.tone_coefficients(time, record, drives["tone_f"], getattr(model, name),
                                                   model.f_measure)
    return sweeps, tones


# ---------------------------------------------------------------
# Table
# ---------------------------------------------------------------
HEADINGS = ("corner", "sources", "level_ua", "bp_h2_db", "bp_h3_db", "bp_thd_db", "lp_h2_db", "lp_h3_db", "lp_thd_db",
            "worst", "peak_x_ua_s", "peak_x_ua_b", "peak_x_ua_l", "peak_x_ua_h")


def rows(corner, model, sweeps, tones):
    """One row a level for each kind of coefficient. A level whose swing
    reaches past a sweep is written as such, with the reason on a line
    of its own."""
    lines, notes = [], []
    for sources, coefficients in (("dc", None), ("tone", tones)):
        for level in LEVELS_A:
            start = [corner, sources, f"{level * 1e6:.2f}"]
            try:
                figures = distortion.distortion(model, sweeps, level, tones=coefficients)
            except distortion.BeyondSweep as error:
                lines.append(start + ["beyond"] * (len(HEADINGS) - len(start)))
                if sources == "dc":
                    notes.append(f"{corner} at {level * 1e6:.2f} uA: {error}")
                continue
            pin, _ = distortion.worst(figures)
            values = [figures[name][key] for name in distortion.OUTPUTS for key in ("h2_db", "h3_db", "thd_db")]
            peaks = [figures["peak_x_a"][name] * 1e6 for name in distortion.CONVEYORS]
            lines.append(start + [f"{value:.1f}" for value in values] + [pin] + [f"{value:.2f}" for value in peaks])
    return lines, notes


def table(lines):
    widths = [max(len(str(line[index])) for line in [HEADINGS] + lines) for index in range(len(HEADINGS))]
    return "\n".join("  ".join(str(word).rjust(width) for word, width in zip(line, widths))
                     for line in [HEADINGS] + lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    lines, notes = [], []
    try:
        for folder in argv[1:]:
            corner, bench = model_run(folder)
            model = extract.model(extract.figures((bench / "parameters.log").read_text(errors="replace")),
                                  biquad.F_MEASURE)
            sweeps, tones = characterise(Path(folder), bench, model, WORK / corner)
            more_lines, more_notes = rows(corner, model, sweeps, tones)
            lines += more_lines
            notes += more_notes
    except (ModelError, OSError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(table(lines))
    print(f"tone coefficients taken at {TONE_LEVEL_A * 1e6:.2f} uA and scaled as X^2 and X^3 to the other levels")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
