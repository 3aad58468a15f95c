# ---------------------------------------------------------------
# biquad.py  error model of the four-conveyor biquad
# ---------------------------------------------------------------
"""Conveyor terminal equations, with voltages taken from vref and every
current flowing into its terminal:

    Vx  = beta Vy + zx Ix
    Iz+ = alpha_plus Ix + gamma_plus Vy
    Iz- = -(alpha_minus Ix + gamma_minus Vy)

gamma is the output current that follows the y voltage at zero x
current, mostly the current into the capacitance on x (compensation,
cascode drains, wire), which the z stages do not copy.

Complex parameters are those measured at f_measure. Where a parameter
is needed at another frequency, its quadrature part is scaled with
frequency, as for a capacitance or a small delay."""

import cmath
import math
from dataclasses import dataclass, fields

import numpy as np

F_MEASURE = 50e3


class ModelError(Exception):
    pass


def checked(name, value):
    """A finite number as complex, or ModelError."""
    if isinstance(value, bool) or not isinstance(value, (int, float, complex, np.number)):
        raise ModelError(f"{name}: {value!r} is not a number")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"{name}: {value!r} is not finite")
    return value


def at_frequency(value, ratio):
    """A parameter measured at f_measure, taken at ratio times it."""
    return complex(value.real, value.imag * ratio)


# ---------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------
@dataclass(frozen=True)
class Conveyor:
    alpha_plus: complex
    alpha_minus: complex
    beta: complex
    zx: complex
    gamma_plus: complex = 0
    gamma_minus: complex = 0

    def __post_init__(self):
        for item in fields(self):
            object.__setattr__(self, item.name, checked(item.name, getattr(self, item.name)))

    def at(self, ratio):
        return Conveyor(*(at_frequency(getattr(self, item.name), ratio) for item in fields(self)))


@dataclass(frozen=True)
class String:
    """A resistor string with its x end and well moving together and its
    summing end held. resistance is the x-end voltage over the current
    that reaches the summing node, and x_share the current drawn from x
    over that current (1 without body current)."""
    resistance: complex
    x_share: complex = 1

    def __post_init__(self):
        for item in fields(self):
            object.__setattr__(self, item.name, checked(item.name, getattr(self, item.name)))
        if self.resistance.real <= 0:
            raise ModelError(f"resistance: {self.resistance} is not positive")

    def at(self, ratio):
        return String(*(at_frequency(getattr(self, item.name), ratio) for item in fields(self)))


@dataclass(frozen=True)
class Biquad:
    """c1 and c2 hold the capacitor banks with their well and wire loads.
    ga and gb are the admittances of every other load on nodes A and B
    (conveyor outputs, keeper, test switch, resistor bodies). cancel is
    the admittance from node A into x of H, whose current H copies to br
    against the current that L's z+ does not copy; its load on node A is
    part of c1 and ga."""
    summer: Conveyor
    bandpass: Conveyor
    lowpass: Conveyor
    highpass: Conveyor
    r1: String
    r2: String
    c1: float
    c2: float
    ga: complex = 0
    gb: complex = 0
    f_measure: float = F_MEASURE
    cancel: complex = 0

    def __post_init__(self):
        for name in ("summer", "bandpass", "lowpass", "highpass"):
            if not isinstance(getattr(self, name), Conveyor):
                raise ModelError(f"{name}: not a Conveyor")
        for name in ("r1", "r2"):
            if not isinstance(getattr(self, name), String):
                raise ModelError(f"{name}: not a String")
        for name in ("c1", "c2", "f_measure"):
            value = checked(name, getattr(self, name))
            if value.imag != 0 or value.real <= 0:
                raise ModelError(f"{name}: {getattr(self, name)!r} is not a positive real number")
            object.__setattr__(self, name, value.real)
        for name in ("ga", "gb", "cancel"):
            object.__setattr__(self, name, checked(name, getattr(self, name)))

    def at(self, ratio):
        return Biquad(self.summer.at(ratio), self.bandpass.at(ratio), self.lowpass.at(ratio),
                      self.highpass.at(ratio), self.r1.at(ratio), self.r2.at(ratio), self.c1, self.c2,
                      at_frequency(self.ga, ratio), at_frequency(self.gb, ratio), self.f_measure,
                      at_frequency(self.cancel, ratio))


# ---------------------------------------------------------------
# Loop equations
# ---------------------------------------------------------------
def loop(model):
    """Conductance part G and input vector u of the node equations
    (s C + G) [VA, VB] = u Iin.

    Summing node: Vsum = zx_S Is, Is = Iin + I1 + I2
    Resistors:    I1 = (beta_L VA - Vsum)/R1', R1' = R1 + x_share1 zx_L
                  I2 = (beta_B VB - Vsum)/R2', R2' = R2 + x_share2 zx_B
    Node B:       (s C2 + gB) VB = -alpha_S Is
    Node A:       (s C1 + gA) VA = alpha_B x_share2 I2 - gamma_B VB"""
    summer, bandpass, lowpass = model.summer, model.bandpass, model.lowpass
    r1 = model.r1.resistance + model.r1.x_share * lowpass.zx
    r2 = model.r2.resistance + model.r2.x_share * bandpass.zx
    k = 1 + summer.zx * (1 / r1 + 1 / r2)
    copy_b = bandpass.alpha_plus * model.r2.x_share / r2

    g_aa = model.ga + copy_b * summer.zx * lowpass.beta / (k * r1)
    g_ab = -copy_b * bandpass.beta * (1 - summer.zx / (k * r2)) + bandpass.gamma_plus
    g_ba = summer.alpha_plus * lowpass.beta / (k * r1)
    g_bb = model.gb + summer.alpha_plus * bandpass.beta / (k * r2)
    conductance = np.array([[g_aa, g_ab], [g_ba, g_bb]], dtype=complex)
    drive = np.array([-copy_b * summer.zx / k, -summer.alpha_plus / k], dtype=complex)
    return conductance, drive, (r1, r2, k)


def denominator(model):
    """Coefficients a2, a1, a0 of det(s C + G). The quadrature part of G at
    f_measure is taken as a capacitance, G = G0 + s G1."""
    omega = 2 * math.pi * model.f_measure
    conductance, _, _ = loop(model)
    g0 = conductance.real
    c = np.diag([model.c1, model.c2]) + conductance.imag / omega
    a2 = c[0, 0] * c[1, 1] - c[0, 1] * c[1, 0]
    a1 = c[0, 0] * g0[1, 1] + c[1, 1] * g0[0, 0] - c[0, 1] * g0[1, 0] - c[1, 0] * g0[0, 1]
    a0 = g0[0, 0] * g0[1, 1] - g0[0, 1] * g0[1, 0]
    if a2 <= 0 or a1 <= 0 or a0 <= 0:
        raise ModelError(f"denominator {a2:.3e} s^2 + {a1:.3e} s + {a0:.3e} has no stable pole pair")
    return a2, a1, a0


def f0_q(model):
    """Centre frequency in Hz and quality factor of the pole pair."""
    a2, a1, a0 = denominator(model)
    return float(math.sqrt(a0 / a2) / (2 * math.pi)), float(math.sqrt(a0 * a2) / a1)


# ---------------------------------------------------------------
# Output currents
# ---------------------------------------------------------------
def outputs(model, frequency):
    """Currents out of the bp, lp, hp and br pins for 1 A into the summing
    node, with the parameters taken at this frequency."""
    local = model.at(frequency / model.f_measure)
    conductance, drive, (r1, r2, k) = loop(local)
    s = 2j * math.pi * frequency
    nodes = np.linalg.solve(s * np.diag([local.c1, local.c2]) + conductance, drive)
    va, vb = nodes
    summer, bandpass, lowpass, highpass = local.summer, local.bandpass, local.lowpass, local.highpass

    i_sum = (1 + lowpass.beta * va / r1 + bandpass.beta * vb / r2) / k
    v_sum = summer.zx * i_sum
    i1 = (lowpass.beta * va - v_sum) / r1
    i2 = (bandpass.beta * vb - v_sum) / r2
    ix_l = -local.r1.x_share * i1
    ix_b = -local.r2.x_share * i2
    ix_h = summer.alpha_minus * i_sum + local.cancel * va

    # a pin current leaves the macro, so it is minus the terminal current
    bp = bandpass.alpha_minus * ix_b + bandpass.gamma_minus * vb
    lp = lowpass.alpha_minus * ix_l + lowpass.gamma_minus * va
    hp = highpass.alpha_minus * ix_h
    br = -(lowpass.alpha_plus * ix_l + lowpass.gamma_plus * va + highpass.alpha_plus * ix_h)
    return {"bp": bp, "lp": lp, "hp": hp, "br": br}


def db(value):
    return 20 * math.log10(abs(value))


def bandpass_gain_db(model):
    f0, _ = f0_q(model)
    return db(outputs(model, f0)["bp"])


def notch_db(model, points_per_decade=1000):
    """Band-reject level at 5 kHz over its least value from 20 kHz to
    120 kHz, as the filter's bench takes it."""
    count = int(round(points_per_decade * math.log10(120e3 / 20e3))) + 1
    least = min(abs(outputs(model, frequency)["br"]) for frequency in np.geomspace(20e3, 120e3, count))
    if least == 0:
        return math.inf
    return db(outputs(model, 5e3)["br"]) - db(least)


def predict(model):
    f0, q = f0_q(model)
    return {"f0_hz": f0, "q": q, "bp_gain_db": db(outputs(model, f0)["bp"]), "notch_db": notch_db(model)}


# ---------------------------------------------------------------
# Ideal filter
# ---------------------------------------------------------------
def ideal(r1, r2, c1, c2):
    """omega0 = 1/sqrt(R1 R2 C1 C2), Q = sqrt(R2 C2 / (R1 C1))"""
    return 1 / (2 * math.pi * math.sqrt(r1 * r2 * c1 * c2)), math.sqrt(r2 * c2 / (r1 * c1))


def dynamic_range_db(peak, noise_rms):
    """A sine of this peak over the integrated noise, both as rms."""
    if not (peak > 0 and noise_rms > 0 and math.isfinite(noise_rms)):
        raise ModelError(f"peak {peak!r} or noise {noise_rms!r} is not a positive number")
    return 20 * math.log10(peak / math.sqrt(2) / noise_rms)


def phase_mrad(value):
    return 1e3 * cmath.phase(value)
