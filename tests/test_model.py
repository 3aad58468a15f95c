# ---------------------------------------------------------------
# test_model.py  known answers for the biquad error model
# ---------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
from model import biquad, extract, run  # noqa: E402
from model.biquad import Biquad, Conveyor, ModelError, String  # noqa: E402

R1, R2, C1, C2 = 51e3, 102e3, 32e-12, 64e-12
IDEAL = Conveyor(1, 1, 1, 0)


def filter_of(summer=IDEAL, bandpass=IDEAL, lowpass=IDEAL, highpass=IDEAL, r1=R1, r2=R2, c1=C1, c2=C2, ga=0, gb=0):
    return Biquad(summer, bandpass, lowpass, highpass, String(r1), String(r2), c1, c2, ga, gb)


def first_order(alpha_s, alpha_b, beta_b, beta_l, r1=R1, r2=R2, c1=C1, c2=C2, ga=0, gb=0):
    """s^2 + s (alpha_S beta_B/(R2 C2) + gB/C2 + gA/C1) + alpha_S alpha_B beta_B beta_L/(R1 R2 C1 C2),
    with gA left out of the constant term."""
    a1 = alpha_s * beta_b / (r2 * c2) + gb / c2 + ga / c1
    a0 = alpha_s * alpha_b * beta_b * beta_l / (r1 * r2 * c1 * c2)
    return math.sqrt(a0) / (2 * math.pi), math.sqrt(a0) / a1


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_ideal_conveyors_give_the_passive_filter():
    f0, q = biquad.f0_q(filter_of())
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(R1 * R2 * C1 * C2)), rel=1e-12)
    assert q == pytest.approx(math.sqrt(R2 * C2 / (R1 * C1)), rel=1e-12)
    assert (f0, q) == pytest.approx(biquad.ideal(R1, R2, C1, C2), rel=1e-12)


def test_ideal_outputs_at_f0():
    model = filter_of()
    f0, q = biquad.f0_q(model)
    currents = biquad.outputs(model, f0)
    assert currents["bp"] == pytest.approx(1, abs=1e-9)
    assert abs(currents["br"]) == pytest.approx(0, abs=1e-9)
    assert abs(currents["lp"]) == pytest.approx(q, rel=1e-9)
    assert abs(currents["hp"]) == pytest.approx(q, rel=1e-9)
    assert biquad.bandpass_gain_db(model) == pytest.approx(0, abs=1e-9)
    assert biquad.notch_db(model) > 60


def test_gains_follow_the_first_order_denominator():
    model = filter_of(summer=Conveyor(1.02, 1, 1, 0), bandpass=Conveyor(0.97, 1, 1.03, 0),
                      lowpass=Conveyor(1, 1, 0.99, 0))
    assert biquad.f0_q(model) == pytest.approx(first_order(1.02, 0.97, 1.03, 0.99), rel=1e-12)


def test_swapped_alpha_and_beta_is_caught():
    right = filter_of(bandpass=Conveyor(0.97, 1, 1.03, 0))
    swapped = filter_of(bandpass=Conveyor(1.03, 1, 0.97, 0))
    assert biquad.f0_q(right) == pytest.approx(first_order(1, 0.97, 1.03, 1), rel=1e-12)
    assert biquad.f0_q(swapped) == pytest.approx(first_order(1, 1.03, 0.97, 1), rel=1e-12)
    assert biquad.f0_q(swapped)[1] / biquad.f0_q(right)[1] == pytest.approx(1.03 / 0.97, rel=1e-9)


def test_swapped_summer_and_bandpass_alpha_is_caught():
    right = filter_of(summer=Conveyor(1.05, 1, 1, 0), bandpass=Conveyor(0.95, 1, 1, 0))
    swapped = filter_of(summer=Conveyor(0.95, 1, 1, 0), bandpass=Conveyor(1.05, 1, 1, 0))
    assert biquad.f0_q(right)[1] == pytest.approx(first_order(1.05, 0.95, 1, 1)[1], rel=1e-12)
    assert biquad.f0_q(swapped)[1] == pytest.approx(first_order(0.95, 1.05, 1, 1)[1], rel=1e-12)
    assert abs(biquad.f0_q(swapped)[1] / biquad.f0_q(right)[1] - 1) > 0.09


@pytest.mark.parametrize("name", ["c1", "c2"])
def test_doubled_capacitance_is_caught(name):
    f0, q = biquad.f0_q(filter_of())
    f0_double, q_double = biquad.f0_q(filter_of(**{name: 2 * {"c1": C1, "c2": C2}[name]}))
    assert f0_double == pytest.approx(f0 / math.sqrt(2), rel=1e-12)
    assert q_double == pytest.approx(q / math.sqrt(2) if name == "c1" else q * math.sqrt(2), rel=1e-12)


def test_x_resistance_adds_to_its_resistor():
    model = filter_of(bandpass=Conveyor(1, 1, 1, 2e3), lowpass=Conveyor(1, 1, 1, 1e3))
    assert biquad.f0_q(model) == pytest.approx(biquad.ideal(R1 + 1e3, R2 + 2e3, C1, C2), rel=1e-12)


def test_summer_x_resistance_lowers_f0():
    f0, _ = biquad.f0_q(filter_of())
    f0_rx, _ = biquad.f0_q(filter_of(summer=Conveyor(1, 1, 1, 1e3)))
    assert 0.97 * f0 < f0_rx < 0.999 * f0


def test_node_conductance_damps():
    ga, gb = 25e-9, 50e-9
    f0, q = biquad.f0_q(filter_of(ga=ga, gb=gb))
    a1 = 1 / (R2 * C2) + gb / C2 + ga / C1
    a0 = (1 / (R1 * R2) + ga * (1 / R2 + gb)) / (C1 * C2)
    assert f0 == pytest.approx(math.sqrt(a0) / (2 * math.pi), rel=1e-12)
    assert q == pytest.approx(math.sqrt(a0) / a1, rel=1e-12)


def test_capacitive_node_load_adds_to_its_capacitor():
    omega = 2 * math.pi * biquad.F_MEASURE
    loaded = filter_of(ga=1j * omega * 3e-12)
    assert biquad.f0_q(loaded) == pytest.approx(biquad.ideal(R1, R2, C1 + 3e-12, C2), rel=1e-12)


def test_loop_lag_raises_q():
    lag = filter_of(bandpass=Conveyor(complex(1, -0.02), 1, 1, 0))
    lead = filter_of(bandpass=Conveyor(complex(1, 0.02), 1, 1, 0))
    assert biquad.f0_q(lag)[1] > 2.05 > 1.95 > biquad.f0_q(lead)[1]


def test_copy_errors_reach_outputs_not_poles():
    model = filter_of(highpass=Conveyor(1.1, 0.5, 1, 0), lowpass=Conveyor(1, 0.5, 1, 0))
    f0, q = biquad.f0_q(model)
    assert (f0, q) == pytest.approx(biquad.ideal(R1, R2, C1, C2), rel=1e-12)
    currents = biquad.outputs(model, f0)
    assert abs(currents["br"]) == pytest.approx(0.1 * q, rel=1e-9)
    assert abs(currents["hp"]) == pytest.approx(0.5 * q, rel=1e-9)
    assert abs(currents["lp"]) == pytest.approx(0.5 * q, rel=1e-9)


def test_bandpass_copy_of_half_reads_minus_six_db():
    model = filter_of(bandpass=Conveyor(1, 0.5, 1, 0))
    assert biquad.bandpass_gain_db(model) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_uncopied_x_capacitance_of_bandpass_lowers_q():
    # 1 pF on x of B across R1 gives 1p/R1 against C1/R2 in the s term
    omega = 2 * math.pi * biquad.F_MEASURE
    plain = biquad.f0_q(filter_of())
    loaded = biquad.f0_q(filter_of(bandpass=Conveyor(1, 1, 1, 0, gamma_plus=-1j * omega * 1e-12)))
    assert loaded[1] == pytest.approx(plain[1] / (1 + 1e-12 * R2 / (R1 * C1)), rel=1e-9)


def test_dynamic_range():
    assert biquad.dynamic_range_db(1e-6, 1e-6 / math.sqrt(2) / 1000) == pytest.approx(60, abs=1e-9)
    assert biquad.dynamic_range_db(1e-6, 2e-6 / math.sqrt(2) / 1000) == pytest.approx(60 - 20 * math.log10(2), abs=1e-9)


# ---------------------------------------------------------------
# Missing and garbled parameters
# ---------------------------------------------------------------
@pytest.mark.parametrize("value", ["1.0", None, float("nan"), float("inf"), True])
def test_garbled_conveyor_parameter_raises(value):
    with pytest.raises(ModelError):
        Conveyor(value, 1, 1, 0)


def test_missing_conveyor_parameter_raises():
    with pytest.raises(TypeError):
        Conveyor(1, 1, 1)


@pytest.mark.parametrize("change", [{"c1": 0}, {"c2": -1e-12}, {"c1": "32p"}, {"ga": float("nan")}, {"r1": -5e3}])
def test_garbled_filter_parameter_raises(change):
    with pytest.raises(ModelError):
        filter_of(**change)


def test_conveyor_in_place_of_string_raises():
    with pytest.raises(ModelError):
        Biquad(IDEAL, IDEAL, IDEAL, IDEAL, IDEAL, String(R2), C1, C2)


def test_unstable_denominator_raises():
    with pytest.raises(ModelError):
        biquad.f0_q(filter_of(summer=Conveyor(-1, 1, 1, 0)))


@pytest.mark.parametrize("noise", [0, -1e-9, float("nan")])
def test_dynamic_range_without_noise_raises(noise):
    with pytest.raises(ModelError):
        biquad.dynamic_range_db(1e-6, noise)


# ---------------------------------------------------------------
# Notch depth
# ---------------------------------------------------------------
@pytest.mark.parametrize("gain", [1.1, 0.9])
def test_copy_gain_error_only_moves_the_notch(gain):
    # br = (alpha_H w^2 - w0^2)/D is still zero at w0/sqrt(alpha_H), below
    # or above f0, and the search must find it either side
    assert biquad.notch_db(filter_of(highpass=Conveyor(gain, 1, 1, 0))) > 45


@pytest.mark.parametrize("name", ["highpass", "lowpass"])
def test_copy_phase_error_sets_the_notch(name):
    # a lead of 20 mrad at f_measure in either copy leaves |br| = eps Q f0/f_measure at f0
    epsilon = 0.02
    f0, q = biquad.ideal(R1, R2, C1, C2)
    copy = Conveyor(complex(1, epsilon if name == "highpass" else -epsilon), 1, 1, 0)
    model = filter_of(**{name: copy})
    low = abs(biquad.outputs(model, 5e3)["br"])
    expected = 20 * math.log10(low / (epsilon * q * f0 / biquad.F_MEASURE))
    assert biquad.notch_db(model) == pytest.approx(expected, abs=0.3)


def cancelled(gamma, cancel):
    model = filter_of(lowpass=Conveyor(1, 1, 1, 0, gamma_plus=gamma))
    return Biquad(model.summer, model.bandpass, model.lowpass, model.highpass, model.r1, model.r2,
                  model.c1, model.c2, cancel=cancel)


def test_cancelling_capacitor_removes_the_uncopied_x_current():
    # L's z+ misses 1 pF of x current; the same admittance from node A into
    # x of H cancels it at br, and the opposite sign doubles the residual
    gamma = -2j * math.pi * biquad.F_MEASURE * 1e-12
    alone = biquad.notch_db(cancelled(gamma, 0))
    assert alone < 40
    assert biquad.notch_db(cancelled(gamma, -gamma)) > alone + 30
    assert biquad.notch_db(cancelled(gamma, gamma)) == pytest.approx(alone - 6.02, abs=0.3)


def test_cancelling_admittance_reaches_only_br_and_hp():
    cancel = 2j * math.pi * biquad.F_MEASURE * 0.25e-12
    plain = biquad.outputs(filter_of(), 50e3)
    model = filter_of()
    with_cancel = biquad.outputs(Biquad(model.summer, model.bandpass, model.lowpass, model.highpass,
                                        model.r1, model.r2, model.c1, model.c2, cancel=cancel), 50e3)
    assert with_cancel["bp"] == pytest.approx(plain["bp"], rel=1e-12)
    assert with_cancel["lp"] == pytest.approx(plain["lp"], rel=1e-12)
    assert abs(with_cancel["br"] - plain["br"]) > 1e-3 * abs(plain["br"])
    assert with_cancel["hp"] - plain["hp"] == pytest.approx(-(with_cancel["br"] - plain["br"]), rel=1e-9)


def test_garbled_cancelling_admittance_raises():
    model = filter_of()
    with pytest.raises(ModelError):
        Biquad(model.summer, model.bandpass, model.lowpass, model.highpass, model.r1, model.r2,
               model.c1, model.c2, cancel=float("nan"))
