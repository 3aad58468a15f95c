# ---------------------------------------------------------------
# test_model_thd.py  known answers for the model's harmonics
# ---------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import biquad, distortion, thd  # noqa: E402
from model.biquad import Biquad, Conveyor, ModelError, String  # noqa: E402
from model.distortion import Injection, Sweep  # noqa: E402

R1, R2, C1, C2 = 51e3, 102e3, 32e-12, 64e-12
IDEAL = Conveyor(1, 1, 1, 0)
PEAK = 1e-6


def ideal_filter():
    return Biquad(IDEAL, IDEAL, IDEAL, IDEAL, String(R1), String(R2), C1, C2)


def sweep(zp=(0, 1, 0, 0), zm=(0, -1, 0, 0), x=(0, 0, 0, 0), reach=10e-6, points=1001):
    """A conveyor whose transfers are these polynomials in u."""
    u = np.linspace(-reach, reach, points)
    polynomial = np.polynomial.polynomial.polyval
    vy = np.full_like(u, 0.56)
    return Sweep(ix=u + 3e-9, vx=vy + polynomial(u, x), vy=vy, izp=polynomial(u, zp), izm=polynomial(u, zm))


def linear_sweeps(**changed):
    return {name: changed.get(name, sweep()) for name in distortion.CONVEYORS}


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_network_matches_the_linear_model():
    summer = Conveyor(complex(1.005, 0.016), 1.008, complex(1.001, -0.04), complex(618, 795))
    bandpass = Conveyor(complex(0.998, 0.01), complex(1.002, -0.004), complex(0.995, -0.02), complex(900, 800),
                        gamma_plus=complex(-1e-8, -3e-7), gamma_minus=complex(2e-8, -1e-7))
    lowpass = Conveyor(1.003, 0.997, complex(1.0, -0.01), complex(500, 300), gamma_plus=complex(0, -2e-7))
    model = Biquad(summer, bandpass, lowpass, IDEAL, String(48.5e3, complex(1, 6e-4)),
                   String(97e3, complex(1, 0.01)), 33.4e-12, 65.8e-12, complex(5e-9, 1e-9), 7.7e-9,
                   cancel=complex(0, 7.8e-8))
    for frequency in (5e3, 48.6e3, 97.2e3, 145.8e3):
        expected = biquad.outputs(model, frequency)
        _, pins = distortion.network(model, frequency, 1)
        for pin, value in expected.items():
            assert pins[pin] == pytest.approx(value, rel=1e-9), (pin, frequency)


def test_square_and_cube_phasors_match_a_spectrum():
    fundamental = complex(0.8, -0.6) * 1e-6
    coefficients = (0, 1, 3e4, -2e10)
    phase = 2 * math.pi * np.arange(256) / 256
    u = np.real(fundamental * np.exp(1j * phase))
    spectrum = 2 * np.fft.fft(np.polynomial.polynomial.polyval(u, coefficients)) / len(u)
    second, third = distortion.harmonics(coefficients, fundamental)
    assert second == pytest.approx(spectrum[2], rel=1e-9)
    assert third == pytest.approx(spectrum[3], rel=1e-9)


def test_linear_conveyors_give_no_harmonics():
    figures = distortion.distortion(ideal_filter(), linear_sweeps(), PEAK)
    for pin in distortion.OUTPUTS:
        assert figures[pin]["thd_db"] < -150


def test_known_cubic_gives_its_third_harmonic():
    # the band-pass pin copies X of 1 uA at f0, so HD3 = m3 X^2/4 = 1%
    m3 = 4 * 0.01 / PEAK ** 2
    sweeps = linear_sweeps(bandpass=sweep(zm=(0, -1, 0, -m3)))
    figures = distortion.distortion(ideal_filter(), sweeps, PEAK)
    assert figures["peak_x_a"]["bandpass"] == pytest.approx(PEAK, rel=1e-9)
    assert figures["bp"]["h3_db"] == pytest.approx(-40, abs=0.01)
    assert figures["bp"]["h2_db"] < -150
    assert figures["lp"]["thd_db"] < -150


def test_known_square_gives_its_second_harmonic():
    # lp carries Q X = 2 uA on L's x at f0; HD2 = m2 |X|/2 = 0.5%
    m2 = 2 * 0.005 / (2 * PEAK)
    sweeps = linear_sweeps(lowpass=sweep(zm=(0, -1, -m2, 0)))
    figures = distortion.distortion(ideal_filter(), sweeps, PEAK)
    assert figures["peak_x_a"]["lowpass"] == pytest.approx(2 * PEAK, rel=1e-9)
    assert figures["lp"]["h2_db"] == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert figures["lp"]["h3_db"] < -150


def test_x_error_of_lowpass_acts_as_input_current():
    # with Vsum held, dx on x of L drives dx/R1 into the summing node
    model = ideal_filter()
    dx = complex(2e-4, 1e-4)
    frequency = 97e3
    _, injected = distortion.network(model, frequency, 0, {"lowpass": Injection(x=dx)})
    _, driven = distortion.network(model, frequency, dx / R1)
    assert injected["bp"] == pytest.approx(driven["bp"], rel=1e-12)


def test_summer_copy_error_acts_as_input_current_at_node_b():
    model = ideal_filter()
    error = complex(1e-9, -2e-9)
    _, injected = distortion.network(model, 146e3, 0, {"summer": Injection(zp=error)})
    _, driven = distortion.network(model, 146e3, error)
    assert injected["bp"] == pytest.approx(driven["bp"], rel=1e-12)
    assert injected["lp"] == pytest.approx(driven["lp"], rel=1e-12)


def test_fit_over_the_swing_only():
    # a cubic beyond 2 uA must not enter a fit over 1 uA
    u = np.linspace(-5e-6, 5e-6, 1001)
    value = u + np.where(np.abs(u) > 2e-6, 1e15 * (np.abs(u) - 2e-6) ** 3, 0)
    c0, c1, c2, c3 = distortion.cubic(u, value, 1e-6)
    assert (c0, c1) == pytest.approx((0, 1), abs=1e-12)
    assert abs(c2) * 1e-6 < 1e-9 and abs(c3) * 1e-12 < 1e-9


# ---------------------------------------------------------------
# Coefficients from a tone
# ---------------------------------------------------------------
FREQUENCY = 48.6e3


def uneven_time(periods=12):
    steps = np.tile([0.7, 1.3, 1.0], 400 * periods)[:800 * periods]
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * periods / (FREQUENCY * time[-1])


def tone_record(zm=(0, -1, 0, 0), x=(0, 0, 0, 0), peak=2e-6, phase=0.4):
    time = uneven_time()
    u = peak * np.sin(2 * math.pi * FREQUENCY * time + phase)
    polynomial = np.polynomial.polynomial.polyval
    vy = np.full_like(u, 0.56)
    return time, Sweep(ix=u, vx=vy + polynomial(u, x), vy=vy, izp=u, izm=polynomial(u, zm))


def test_phasors_of_a_known_signal():
    time = uneven_time()
    first, second = complex(1.0, -0.5), complex(-0.02, 0.03)
    omega = 2 * math.pi * FREQUENCY
    value = np.real(first * np.exp(1j * omega * time) + second * np.exp(2j * omega * time)) + 0.3
    found = distortion.phasors(time, value, FREQUENCY, 6)
    assert found[0] == pytest.approx(first, abs=1e-4)
    assert found[1] == pytest.approx(second, abs=1e-4)
    assert abs(found[2]) < 1e-4


def test_short_tone_record_raises():
    time = uneven_time(4)
    with pytest.raises(ModelError, match="shorter"):
        distortion.phasors(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 6)


def test_tone_gives_back_a_known_cubic():
    m2, m3 = -2e3, 5e9
    time, record = tone_record(zm=(1e-6, -1, m2, m3), x=(0, 600, 0, -4e7))
    found = distortion.tone_coefficients(time, record, FREQUENCY, IDEAL, biquad.F_MEASURE)
    assert found["zm"][2] == pytest.approx(m2, rel=1e-3)
    assert found["zm"][3] == pytest.approx(m3, rel=1e-3)
    assert found["x"][3] == pytest.approx(-4e7, rel=1e-3)
    assert abs(found["zp"][2]) * 2e-6 < 1e-6 and abs(found["zp"][3]) * 4e-12 < 1e-6


def test_tone_coefficients_give_the_known_third_harmonic():
    m3 = 4 * 0.01 / PEAK ** 2
    time, record = tone_record(zm=(0, -1, 0, -m3))
    tones = {name: distortion.tone_coefficients(*tone_record(), FREQUENCY, IDEAL, biquad.F_MEASURE)
             for name in distortion.CONVEYORS}
    tones["bandpass"] = distortion.tone_coefficients(time, record, FREQUENCY, IDEAL, biquad.F_MEASURE)
    figures = distortion.distortion(ideal_filter(), linear_sweeps(), PEAK, tones=tones)
    assert figures["bp"]["h3_db"] == pytest.approx(-40, abs=0.01)
    assert figures["lp"]["thd_db"] < -100


def test_tone_without_x_current_raises():
    time, record = tone_record()
    still = Sweep(ix=np.zeros_like(time), vx=record.vx, vy=record.vy, izp=record.izp, izm=record.izm)
    with pytest.raises(ModelError, match="no x current"):
        distortion.tone_coefficients(time, still, FREQUENCY, IDEAL, biquad.F_MEASURE)


def test_missing_conveyor_tone_raises():
    tones = {name: distortion.tone_coefficients(*tone_record(), FREQUENCY, IDEAL, biquad.F_MEASURE)
             for name in ("summer", "bandpass", "lowpass")}
    with pytest.raises(ModelError, match="highpass"):
        distortion.distortion(ideal_filter(), linear_sweeps(), PEAK, tones=tones)


# ---------------------------------------------------------------
# Worst output
# ---------------------------------------------------------------
@pytest.mark.parametrize("order", [("bp", "lp"), ("lp", "bp")])
@pytest.mark.parametrize("bp, lp, expected", [(-50.0, -40.0, "lp"), (-40.0, -50.0, "bp")])
def test_worst_output_in_both_orders(order, bp, lp, expected):
    figures = {"bp": {"thd_db": bp}, "lp": {"thd_db": lp}}
    assert distortion.worst(figures, order) == (expected, -40.0)


def test_worst_of_no_outputs_raises():
    with pytest.raises(ModelError):
        distortion.worst({"bp": {"thd_db": -40.0}}, ())


# ---------------------------------------------------------------
# Missing and garbled sweeps
# ---------------------------------------------------------------
def write_sweep(path, rows, header="v-sweep ix vx vy izp izm"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def good_rows(points=101):
    return [[step * 1e-3, step * 1e-8, 0.56 - step * 1e-3, 0.56, step * 1e-8, -step * 1e-8]
            for step in range(-(points // 2), points // 2 + 1)]


def test_sweep_file_reads_back(tmp_path):
    found = distortion.read_sweep(write_sweep(tmp_path / "sweep.dat", good_rows()))
    assert found.u[0] == pytest.approx(-0.5e-6, rel=1e-9)
    assert found.u[50] == 0
    assert found.izm[-1] == pytest.approx(-0.5e-6, rel=1e-9)


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        distortion.read_sweep(tmp_path / "sweep_l.dat")


def garbled(rows, case):
    if case == "word":
        rows[40][3] = "nan%"
    elif case == "short row":
        rows[40] = rows[40][:4]
    elif case == "falling":
        rows.reverse()
    elif case == "off centre":
        rows = rows[3:]
    elif case == "few rows":
        rows = rows[40:61]
    return rows


@pytest.mark.parametrize("case", ["word", "short row", "falling", "off centre", "few rows"])
def test_garbled_sweep_file_raises(tmp_path, case):
    rows = garbled(good_rows(), case)
    path = tmp_path / "sweep.dat"
    path.write_text("v-sweep ix vx vy izp izm\n" + "\n".join(" ".join(str(value) for value in row) for row in rows))
    with pytest.raises(ModelError):
        distortion.read_sweep(path)


@pytest.mark.parametrize("header", ["v-sweep ix vx vy izm izp", "v-sweep ix vx vy izp", ""])
def test_wrong_sweep_columns_raise(tmp_path, header):
    with pytest.raises(ModelError):
        distortion.read_sweep(write_sweep(tmp_path / "sweep.dat", good_rows(), header))


def test_tone_file_needs_rising_time(tmp_path):
    rows = [[index * 1e-7, 0, 0.56, 0.56, 0, 0] for index in range(100)]
    rows[50][0] = rows[49][0]
    with pytest.raises(ModelError, match="time"):
        distortion.read_columns(write_sweep(tmp_path / "tone.dat", rows, "time ix vx vy izp izm"))


def test_nan_in_sweep_raises():
    with pytest.raises(ModelError):
        Sweep(ix=np.linspace(-1, 1, 101), vx=np.full(101, np.nan), vy=np.zeros(101), izp=np.zeros(101),
              izm=np.zeros(101))


def test_swing_beyond_the_sweep_raises():
    sweeps = linear_sweeps(lowpass=sweep(reach=1.5e-6))
    with pytest.raises(distortion.BeyondSweep, match="lowpass"):
        distortion.distortion(ideal_filter(), sweeps, PEAK)


def test_coarse_sweep_raises():
    with pytest.raises(ModelError, match="sweep points"):
        distortion.cubic(np.linspace(-10e-6, 10e-6, 41), np.zeros(41), 1e-6)


def test_missing_conveyor_sweep_raises():
    sweeps = linear_sweeps()
    del sweeps["highpass"]
    with pytest.raises(ModelError, match="highpass"):
        distortion.distortion(ideal_filter(), sweeps, PEAK)


def test_tone_drives_give_each_conveyor_its_filter_swing():
    drives = thd.tone_drives(ideal_filter())
    assert drives["tone_f"] == pytest.approx(biquad.ideal(R1, R2, C1, C2)[0], rel=1e-9)
    assert drives["tone_s"] == pytest.approx(2 * thd.TONE_LEVEL_A, rel=1e-9)
    assert drives["tone_h"] == pytest.approx(2 * thd.TONE_LEVEL_A, rel=1e-9)
    assert drives["tone_b"] == pytest.approx(thd.TONE_LEVEL_A * R2, rel=1e-9)
    assert drives["tone_l"] == pytest.approx(2 * thd.TONE_LEVEL_A * R1, rel=1e-9)


def test_model_run_without_its_logs_raises(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(ModelError, match="parameters.log"):
        thd.model_run(tmp_path)


def test_thd_command_fails_on_a_missing_run(tmp_path, capsys):
    assert thd.main(["thd.py", str(tmp_path / "none")]) == 1
    assert "thd:" in capsys.readouterr().err
