# ---------------------------------------------------------------
# distortion.py  weakly nonlinear extension of the error model
# ---------------------------------------------------------------
"""Each conveyor's dc transfer along its filter swing, as a cubic in its
signal x current u = Ix - Ix(quiescent):

    Iz+     = p0 + p1 u + p2 u^2 + p3 u^3
    Iz-     = m0 + m1 u + m2 u^2 + m3 u^3
    Vx - Vy = e0 + e1 u + e2 u^2 + e3 u^3

For u = Re(X exp(jwt)) the square term gives c2 X^2/2 at 2w and the
cube term c3 X^3/4 at 3w. These harmonics enter the terminal equations
of biquad.py as sources,

    Vx  = beta Vy + zx Ix + dx
    Iz+ = alpha_plus Ix + gamma_plus Vy + dzp
    Iz- = -(alpha_minus Ix + gamma_minus Vy) + dzm

with X the x current that the linear model gives at the tone, and the
linear network is solved again at 2w and 3w. The harmonics' own
products (2w with w into 3w, compression at w) are left out.

The dc sweeps miss what the follower loop no longer corrects at the
tone's frequency. A tone of x current X1 on the conveyor alone gives
complex coefficients in their place,

    c2 = 2 d2 / X1^2,  c3 = 4 d3 / X1^3,  dn = Yn - lin(n w) Xn

with Yn and Xn the harmonics of a transfer and of the x current, and
lin its linear part from biquad.py."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .biquad import ModelError, f0_q

CONVEYORS = ("summer", "bandpass", "lowpass", "highpass")
COLUMNS = ("ix", "vx", "vy", "izp", "izm")
TRANSFERS = {"zp": "izp", "zm": "izm"}
OUTPUTS = ("bp", "lp")
LEAST_POINTS = 16


class BeyondSweep(ModelError):
    """A conveyor's swing at some level reaches past its swept x current."""


# ---------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------
@dataclass(frozen=True)
class Sweep:
    """One conveyor's dc sweep, centred on its quiescent point."""
    ix: np.ndarray
    vx: np.ndarray
    vy: np.ndarray
    izp: np.ndarray
    izm: np.ndarray

    def __post_init__(self):
        lengths = {len(getattr(self, name)) for name in COLUMNS}
        if len(lengths) != 1:
            raise ModelError(f"sweep columns of unequal length {sorted(lengths)}")
        if lengths.pop() < 2 * LEAST_POINTS + 1:
            raise ModelError("sweep has too few rows")
        for name in COLUMNS:
            if not np.all(np.isfinite(getattr(self, name))):
                raise ModelError(f"sweep column {name} is not finite")

    @property
    def u(self):
        return self.ix - self.ix[len(self.ix) // 2]


def read_columns(path):
    """The scale and the conveyor columns of a wrdata file with a name
    header, as decks/sweeps.sp and decks/tones.sp write it. The scale
    must rise."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ModelError(f"{path}: empty")
    names = [name.lower() for name in lines[0][1:]]
    if names != list(COLUMNS):
        raise ModelError(f"{path}: columns {lines[0]}, expected a sweep and {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS) + 1:
            raise ModelError(f"{path}:{number}: {len(words)} fields, expected {len(COLUMNS) + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number") from None
    if len(rows) < 2 * LEAST_POINTS + 1:
        raise ModelError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the {lines[0][0]} column does not rise")
    return data[:, 0], Sweep(*(data[:, index + 1] for index in range(len(COLUMNS))))


def read_sweep(path):
    """A dc sweep, which must pass through zero at its middle row."""
    sweep, columns = read_columns(path)
    middle = sweep[len(sweep) // 2]
    if abs(middle) > 0.01 * np.diff(sweep).min():
        raise ModelError(f"{path}: middle row at {middle:.3g}, not at the quiescent point")
    return columns


# ---------------------------------------------------------------
# Cubic fits over a swing
# ---------------------------------------------------------------
def cubic(u, value, span):
    """Least-squares c0 + c1 u + c2 u^2 + c3 u^3 over |u| <= span. The
    sweep must reach past span on both sides."""
    if not span > 0:
        raise ModelError(f"swing {span!r} is not positive")
    if u.min() > -span or u.max() < span:
        raise BeyondSweep(f"swing {span * 1e6:.3g} uA beyond the swept {u.min() * 1e6:.3g} "
                          f"to {u.max() * 1e6:.3g} uA")
    inside = np.abs(u) <= span
    if inside.sum() < LEAST_POINTS:
        raise ModelError(f"only {inside.sum()} sweep points within {span * 1e6:.3g} uA")
    return np.polynomial.polynomial.polyfit(u[inside], value[inside], 3)


def transfers(sweep, span):
    """Cubics of z+ and z- current and of the y-to-x error over one swing."""
    u = sweep.u
    fits = {name: cubic(u, getattr(sweep, column), span) for name, column in TRANSFERS.items()}
    fits["x"] = cubic(u, sweep.vx - sweep.vy, span)
    return fits


def harmonics(coefficients, fundamental):
    """2w and 3w phasors of c2 u^2 + c3 u^3 for u = Re(X exp(jwt))."""
    c2, c3 = coefficients[2], coefficients[3]
    return c2 * fundamental ** 2 / 2, c3 * fundamental ** 3 / 4


# ---------------------------------------------------------------
# Coefficients from a tone
# ---------------------------------------------------------------
def phasors(time, value, frequency, periods, orders=3):
    """Phasors P1..Pn of value = sum Re(Pn exp(jnwt)) over the last
    whole periods of the record, resampled on a uniform grid because
    the simulator's time step varies."""
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise ModelError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    grid = start + np.arange(256 * periods) / (256 * frequency)
    samples = np.interp(grid, time, value)
    return [2 * np.mean(samples * np.exp(-2j * math.pi * order * frequency * grid)) for order in range(1, orders + 1)]


def linear_parts(conveyor, ratio):
    """Linear part of each transfer at ratio times f_measure, for a tone
    on x (y held) or on y (x on its resistor, y free of harmonics)."""
    local = conveyor.at(ratio)
    return {"zp": local.alpha_plus, "zm": -local.alpha_minus, "x": local.zx}


def tone_coefficients(time, record, frequency, conveyor, f_measure, periods=6):
    """Complex c2 and c3 of each transfer from one conveyor's tone."""
    ix = phasors(time, record.ix, frequency, periods)
    if abs(ix[0]) == 0:
        raise ModelError("no x current at the tone")
    second, third = (linear_parts(conveyor, order * frequency / f_measure) for order in (2, 3))
    coefficients = {}
    for transfer, value in (("zp", record.izp), ("zm", record.izm), ("x", record.vx - record.vy)):
        y = phasors(time, value, frequency, periods)
        d2 = y[1] - second[transfer] * ix[1]
        d3 = y[2] - third[transfer] * ix[2]
        coefficients[transfer] = np.array([0, 0, 2 * d2 / ix[0] ** 2, 4 * d3 / ix[0] ** 3])
    return coefficients


# ---------------------------------------------------------------
# Linear network with sources
# ---------------------------------------------------------------
@dataclass(frozen=True)
class Injection:
    """Harmonic sources in one conveyor's terminal equations."""
    x: complex = 0
    zp: complex = 0
    zm: complex = 0


def network(model, frequency, i_in=0, injections=None):
    """x currents and pin currents at one frequency, for i_in into the
    summing node and the conveyors' harmonic sources. Unknowns VA, VB,
    Is, Vsum, I1, I2, one equation a row:

    node A:      (s C1 + gA) VA + gamma_B VB - alpha_B x_share2 I2 = -dzp_B
    node B:      (s C2 + gB) VB + alpha_S Is                       = -dzp_S
    summing:     Is - I1 - I2                                      = i_in
    x of S:      Vsum - zx_S Is                                    = dx_S
    R1:          -beta_L VA + Vsum + R1' I1                        = dx_L
    R2:          -beta_B VB + Vsum + R2' I2                        = dx_B"""
    injections = injections or {}
    unknown = set(injections) - set(CONVEYORS)
    if unknown:
        raise ModelError(f"injection into {sorted(unknown)}, not a conveyor")
    local = model.at(frequency / model.f_measure)
    summer, bandpass, lowpass, highpass = (getattr(local, name) for name in CONVEYORS)
    d_s, d_b, d_l, d_h = (injections.get(name, Injection()) for name in CONVEYORS)
    s = 2j * math.pi * frequency
    share1, share2 = local.r1.x_share, local.r2.x_share
    r1 = local.r1.resistance + share1 * lowpass.zx
    r2 = local.r2.resistance + share2 * bandpass.zx

    matrix = np.array([
        [s * local.c1 + local.ga, bandpass.gamma_plus, 0, 0, 0, -bandpass.alpha_plus * share2],
        [0, s * local.c2 + local.gb, summer.alpha_plus, 0, 0, 0],
        [0, 0, 1, 0, -1, -1],
        [0, 0, -summer.zx, 1, 0, 0],
        [-lowpass.beta, 0, 0, 1, r1, 0],
        [0, -bandpass.beta, 0, 1, 0, r2],
    ], dtype=complex)
    right = np.array([-d_b.zp, -d_s.zp, i_in, d_s.x, d_l.x, d_b.x], dtype=complex)
    va, vb, i_sum, _, i1, i2 = np.linalg.solve(matrix, right)

    ix = {
        "summer": i_sum,
        "bandpass": -share2 * i2,
        "lowpass": -share1 * i1,
        "highpass": summer.alpha_minus * i_sum + local.cancel * va - d_s.zm,
    }
    # a pin current leaves the macro, so it is minus the terminal current
    pins = {
        "bp": bandpass.alpha_minus * ix["bandpass"] + bandpass.gamma_minus * vb - d_b.zm,
        "lp": lowpass.alpha_minus * ix["lowpass"] + lowpass.gamma_minus * va - d_l.zm,
        "hp": highpass.alpha_minus * ix["highpass"] - d_h.zm,
        "br": -(lowpass.alpha_plus * ix["lowpass"] + lowpass.gamma_plus * va + d_l.zp
                + highpass.alpha_plus * ix["highpass"] + d_h.zp),
    }
    return ix, pins


# ---------------------------------------------------------------
# Harmonics at the outputs
# ---------------------------------------------------------------
def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def distortion(model, sweeps, peak, frequency=None, tones=None):
    """Second and third harmonic and THD in dB of the fundamental at bp
    and lp, for a tone of this peak into the summing node at f0 of the
    model (or at frequency). The coefficients are fitted to the dc
    sweeps over each conveyor's swing, or taken from tones where given;
    the sweeps still bound the swing."""
    missing = [name for name in CONVEYORS if name not in sweeps or (tones is not None and name not in tones)]
    if missing:
        raise ModelError(f"no sweep of {', '.join(missing)}")
    if frequency is None:
        frequency, _ = f0_q(model)
    ix, fundamental = network(model, frequency, peak)

    second, third = {}, {}
    for name in CONVEYORS:
        try:
            fits = transfers(sweeps[name], abs(ix[name]))
        except BeyondSweep as error:
            raise BeyondSweep(f"{name}: {error}") from None
        if tones is not None:
            fits = tones[name]
        terms = {transfer: harmonics(fits[transfer], ix[name]) for transfer in ("x", "zp", "zm")}
        second[name] = Injection(**{transfer: pair[0] for transfer, pair in terms.items()})
        third[name] = Injection(**{transfer: pair[1] for transfer, pair in terms.items()})
    _, at_second = network(model, 2 * frequency, 0, second)
    _, at_third = network(model, 3 * frequency, 0, third)

    figures = {}
    for pin in OUTPUTS:
        h1, h2, h3 = abs(fundamental[pin]), abs(at_second[pin]), abs(at_third[pin])
        if h1 == 0:
            raise ModelError(f"{pin}: no fundamental")
        figures[pin] = {"h2_db": db(h2 / h1), "h3_db": db(h3 / h1), "thd_db": db(math.hypot(h2, h3) / h1)}
    figures["peak_x_a"] = {name: abs(ix[name]) for name in CONVEYORS}
    return figures


def worst(figures, outputs=OUTPUTS):
    """The output with the highest THD, and its THD."""
    if not outputs:
        raise ModelError("no outputs to judge")
    name = max(outputs, key=lambda pin: figures[pin]["thd_db"])
    return name, figures[name]["thd_db"]
