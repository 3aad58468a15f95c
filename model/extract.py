# ---------------------------------------------------------------
# extract.py  model parameters from the ngspice logs
# ---------------------------------------------------------------
import math
import re

from .biquad import Biquad, Conveyor, ModelError, String, checked

CONVEYORS = {"summer": "s", "bandpass": "b", "lowpass": "l", "highpass": "h"}
BOLTZMANN = 1.380649e-23
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# lines that void an ngspice run
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"no simulations run|measure .* failed|unable to open|undefined parameter", re.I | re.M)


# ---------------------------------------------------------------
# Logs
# ---------------------------------------------------------------
def check_log(text):
    if match := FAILURE.search(text):
        raise ModelError(f"ngspice failed: {match.group(0).strip()}")


def figures(text):
    """'name = number' lines of a log. A name printed twice, or a value
    that is not a finite number, is an error."""
    check_log(text)
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{name}: {word} is not finite")
        if name in found:
            raise ModelError(f"{name}: printed twice")
        found[name] = value
    return found


def need(values, name):
    if name not in values:
        raise ModelError(f"{name}: missing")
    return checked(name, values[name])


def pair(values, name):
    """A complex figure printed as NAME_re and NAME_im, or as NAME_re_X and
    NAME_im_X for the conveyor X."""
    if name.endswith(("_s", "_b", "_l", "_h")):
        stem, suffix = name[:-2], name[-2:]
        return complex(need(values, f"{stem}_re{suffix}").real, need(values, f"{stem}_im{suffix}").real)
    return complex(need(values, f"{name}_re").real, need(values, f"{name}_im").real)


# ---------------------------------------------------------------
# Conveyors
# ---------------------------------------------------------------
def conveyor(values, key):
    """Terminal parameters from the x-drive and y-drive runs, with 1 V ac
    on the drive.

    x drive: alpha_plus = Iz+/Ix, alpha_minus = -Iz-/Ix, zx = Vx/Ix
    y drive: beta = Vx - zx Ix, gamma_plus = Iz+ - alpha_plus Ix,
             gamma_minus = -Iz- - alpha_minus Ix"""
    ix = pair(values, f"drive_ix_{key}")
    if ix == 0:
        raise ModelError(f"conveyor {key}: no x current")
    zx = pair(values, f"drive_vx_{key}") / ix
    alpha_plus = pair(values, f"drive_izp_{key}") / ix
    alpha_minus = -pair(values, f"drive_izm_{key}") / ix
    ix_y = pair(values, f"y_ix_{key}")
    return Conveyor(
        alpha_plus=alpha_plus,
        alpha_minus=alpha_minus,
        beta=pair(values, f"y_vx_{key}") - zx * ix_y,
        zx=zx,
        gamma_plus=pair(values, f"y_izp_{key}") - alpha_plus * ix_y,
        gamma_minus=-pair(values, f"y_izm_{key}") - alpha_minus * ix_y,
    )


# ---------------------------------------------------------------
# Resistor strings and nodes
# ---------------------------------------------------------------
def string(values, index):
    """With 1 V on the x end and well, the current that reaches the held
    summing node is minus what its source delivers."""
    delivered = -pair(values, f"node_vp{index}sum")
    if delivered == 0:
        raise ModelError(f"string {index}: no current reaches the summing node")
    return String(resistance=1 / delivered, x_share=pair(values, f"node_vp{index}x") / delivered)


def model(values, f_measure):
    """The whole model. c1 and c2 are the capacitive part of the passives
    on nodes A and B, the rest of their admittance goes to gA and gB."""
    omega = 2 * math.pi * f_measure
    passive_a = pair(values, "node_vp1node")
    passive_b = pair(values, "node_vp2node")
    ga = pair(values, "node_izp_b") + pair(values, "node_vk_nodea") + passive_a.real
    gb = pair(values, "node_izp_s") + pair(values, "node_vk_nodeb") + passive_b.real
    conveyors = {name: conveyor(values, key) for name, key in CONVEYORS.items()}
    return Biquad(**conveyors, r1=string(values, 1), r2=string(values, 2),
                  c1=passive_a.imag / omega, c2=passive_b.imag / omega, ga=ga, gb=gb, f_measure=f_measure,
                  cancel=pair(values, "cancel"))


def noise_ratio(values, temperature_c):
    """Output noise of a resistor fed from a current source over 4kTR."""
    resistance = need(values, "noise_r_ohm").real
    density = need(values, "noise_psd_v2").real
    if resistance <= 0:
        raise ModelError(f"noise_r_ohm: {resistance} is not positive")
    return density / (4 * BOLTZMANN * (273.15 + temperature_c) * resistance)
