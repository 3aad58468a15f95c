# ---------------------------------------------------------------
# test_model_parsing.py  model parameters from logs and netlists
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
from model.biquad import ModelError  # noqa: E402

LOAD = 97e3
CONVEYOR = {"alpha_plus": complex(1.004, 0.009), "alpha_minus": complex(0.998, -0.004),
            "beta": complex(0.995, -0.02), "zx": complex(900, 800),
            "gamma_plus": complex(-1e-8, -3e-7), "gamma_minus": complex(2e-8, -1e-7)}


def put(values, name, value):
    stem, suffix = name[:-2], name[-2:]
    values[f"{stem}_re{suffix}"] = value.real
    values[f"{stem}_im{suffix}"] = value.imag


def conveyor_runs(key, alpha_plus, alpha_minus, beta, zx, gamma_plus, gamma_minus):
    """What the x-drive and y-drive runs print for a conveyor with these
    parameters and LOAD on x."""
    values = {}
    ix = complex(1e-5, -2e-7)
    put(values, f"drive_ix_{key}", ix)
    put(values, f"drive_vx_{key}", zx * ix)
    put(values, f"drive_izp_{key}", alpha_plus * ix)
    put(values, f"drive_izm_{key}", -alpha_minus * ix)
    vx = beta / (1 + zx / LOAD)
    ix_y = -vx / LOAD
    put(values, f"y_vx_{key}", vx)
    put(values, f"y_ix_{key}", ix_y)
    put(values, f"y_izp_{key}", alpha_plus * ix_y + gamma_plus)
    put(values, f"y_izm_{key}", -(alpha_minus * ix_y + gamma_minus))
    return values


def filter_runs(r1=51e3, r2=102e3, c1=32e-12, c2=64e-12):
    omega = 2 * math.pi * biquad.F_MEASURE
    values = {}
    for key in "sblh":
        values |= conveyor_runs(key, 1, 1, 1, 0, 0, 0)
    for index, resistance, capacitance in ((1, r1, c1), (2, r2, c2)):
        values[f"node_vp{index}sum_re"], values[f"node_vp{index}sum_im"] = -1 / resistance, 0.0
        values[f"node_vp{index}x_re"], values[f"node_vp{index}x_im"] = 1 / resistance, 0.0
        values[f"node_vp{index}node_re"], values[f"node_vp{index}node_im"] = 0.0, omega * capacitance
    for name in ("node_izp_re_s", "node_izp_im_s", "node_izp_re_b", "node_izp_im_b",
                 "node_vk_nodea_re", "node_vk_nodea_im", "node_vk_nodeb_re", "node_vk_nodeb_im",
                 "cancel_re", "cancel_im"):
        values[name] = 0.0
    return values


# ---------------------------------------------------------------
# Log lines
# ---------------------------------------------------------------
LOG = """Circuit: model parameters
No. of Data Rows : 1
peak_db             =  1.319310e-02 at=  4.864072e+04
filter_q = 2.03096
noise_total_a = 3.28487E-09
"""


def test_figures_of_a_log():
    values = extract.figures(LOG)
    assert values == {"filter_q": 2.03096, "noise_total_a": 3.28487e-09}


@pytest.mark.parametrize("text", [
    LOG + "filter_f0_khz = abc\n",
    LOG + "filter_q = 2.1\n",
    LOG + "value = nan\n",
    LOG + "Error: RHS \"onoise_total\" invalid\n",
    LOG + "doAnalyses: TRAN:  Timestep too small\n",
    LOG + "noise simulation(s) aborted\n",
])
def test_garbled_or_failed_log_raises(text):
    with pytest.raises(ModelError):
        extract.figures(text)


def test_error_in_stderr_raises():
    extract.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix\n")
    with pytest.raises(ModelError):
        extract.check_log("Error: no data saved for Noise analysis; analysis not run\n")


def test_missing_figure_raises():
    with pytest.raises(ModelError, match="filter_f0_khz"):
        extract.need(extract.figures(LOG), "filter_f0_khz")


# ---------------------------------------------------------------
# Conveyor parameters
# ---------------------------------------------------------------
def test_conveyor_parameters_come_back():
    found = extract.conveyor(conveyor_runs("b", **CONVEYOR), "b")
    for name, value in CONVEYOR.items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-12, abs=1e-18), name


def test_z_minus_sign_is_turned():
    values = conveyor_runs("l", **CONVEYOR)
    put(values, "drive_izm_l", CONVEYOR["alpha_minus"] * complex(1e-5, -2e-7))
    assert extract.conveyor(values, "l").alpha_minus.real == pytest.approx(-0.998, rel=1e-9)


def test_beta_is_taken_at_zero_x_current():
    # the loaded x voltage alone reads about 1% low with 900+800j Ohm on 97 kOhm
    values = conveyor_runs("s", **CONVEYOR)
    loaded = complex(values["y_vx_re_s"], values["y_vx_im_s"])
    assert abs(loaded) < 0.995 * abs(CONVEYOR["beta"])
    assert extract.conveyor(values, "s").beta == pytest.approx(CONVEYOR["beta"], rel=1e-12)


@pytest.mark.parametrize("name", ["drive_ix_re_h", "y_izp_im_h", "drive_vx_im_h"])
def test_missing_conveyor_figure_raises(name):
    values = conveyor_runs("h", **CONVEYOR)
    del values[name]
    with pytest.raises(ModelError, match=name):
        extract.conveyor(values, "h")


def test_no_x_current_raises():
    values = conveyor_runs("h", **CONVEYOR)
    values["drive_ix_re_h"] = values["drive_ix_im_h"] = 0.0
    with pytest.raises(ModelError):
        extract.conveyor(values, "h")


# ---------------------------------------------------------------
# Strings, nodes and the whole model
# ---------------------------------------------------------------
def test_whole_model_from_figures():
    model = extract.model(filter_runs(), biquad.F_MEASURE)
    assert model.r1.resistance == pytest.approx(51e3, rel=1e-12)
    assert model.r2.resistance == pytest.approx(102e3, rel=1e-12)
    assert (model.c1, model.c2) == pytest.approx((32e-12, 64e-12), rel=1e-12)
    assert biquad.f0_q(model) == pytest.approx(biquad.ideal(51e3, 102e3, 32e-12, 64e-12), rel=1e-12)


def test_swapped_strings_are_caught():
    right = biquad.f0_q(extract.model(filter_runs(), biquad.F_MEASURE))
    swapped = biquad.f0_q(extract.model(filter_runs(r1=102e3, r2=51e3), biquad.F_MEASURE))
    assert swapped[1] == pytest.approx(right[1] / 2, rel=1e-9)


def test_doubled_capacitor_is_caught():
    right = biquad.f0_q(extract.model(filter_runs(), biquad.F_MEASURE))
    doubled = biquad.f0_q(extract.model(filter_runs(c2=128e-12), biquad.F_MEASURE))
    assert doubled[0] == pytest.approx(right[0] / math.sqrt(2), rel=1e-9)


def test_body_current_shows_in_x_share():
    values = filter_runs()
    values["node_vp2x_re"] = 1.01 / 102e3
    assert extract.model(values, biquad.F_MEASURE).r2.x_share == pytest.approx(1.01, rel=1e-12)


@pytest.mark.parametrize("name", ["node_vp1sum_re", "node_vp2node_im", "node_vk_nodeb_re", "node_izp_im_s"])
def test_missing_node_figure_raises(name):
    values = filter_runs()
    del values[name]
    with pytest.raises(ModelError, match=name):
        extract.model(values, biquad.F_MEASURE)


def test_noise_ratio():
    resistance = 97e3
    density = 4 * extract.BOLTZMANN * (273.15 + 27) * resistance
    assert extract.noise_ratio({"noise_r_ohm": resistance, "noise_psd_v2": density}, 27) == pytest.approx(1, rel=1e-12)
    assert extract.noise_ratio({"noise_r_ohm": resistance, "noise_psd_v2": 2 * density}, 27) == pytest.approx(2, rel=1e-12)
    with pytest.raises(ModelError):
        extract.noise_ratio({"noise_r_ohm": resistance}, 27)


# ---------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------
def test_passives_of_the_core():
    with open(os.path.join(ROOT, "cells", "biquad_core.spice")) as handle:
        text = run.passives(handle.read())
    lines = text.splitlines()
    assert lines[0] == ".subckt passives xl xb iin nodea nodeb hx vss"
    count = {group: sum(line.startswith(group) for line in lines) for group in ("XR1_", "XR2_", "XC1_", "XC2_", "XCn", "XRn")}
    assert count == {"XR1_": 6, "XR2_": 12, "XC1_": 11, "XC2_": 20, "XCn": 1, "XRn": 1}
    kick = [line for line in lines if line.startswith("XC1_k")]
    assert kick and kick[0].split()[1:3] == ["nodea", "vss"]
    wires = sorted(line.split()[0] for line in lines if line.startswith("XCw_"))
    assert wires == ["XCw_nodea", "XCw_nodeb", "XCw_wella", "XCw_wellb", "XCw_xb", "XCw_xl"]


CORE = """.subckt biquad_core iin
.param runit_l = 312.3u
.param cunit = 46.19u
XR1_1 xl r1_1 nodea rppd w=10u l=runit_l
XR1_2 r1_1 iin vss rppd w=10u l=runit_l
XR2_1 xb iin nodeb rppd w=10u l=runit_l
XC1_1 nodea vss cap_cmim w=cunit l=cunit
XC2_1 nodeb vss cap_cmim w=cunit l=cunit
XCn nodea cn cap_cmim w=12.9u l=12.9u
XRn cn hx vss rppd w=1u l=770u
.ends biquad_core
"""


def test_passives_of_a_small_core():
    assert len(run.passives(CORE).splitlines()) == 2 + 9


def test_kick_capacitor_lands_on_vss():
    text = run.passives(CORE.replace("XC1_1 nodea vss", "XC1_1 nodea close"))
    assert "XC1_1 nodea vss cap_cmim" in text
    assert "close" not in text.split("\n", 1)[1]


def test_capacitor_to_an_outside_node_raises():
    with pytest.raises(ModelError, match="loop"):
        run.passives(CORE.replace("XC1_1 nodea vss", "XC1_1 nodea loop"))


def test_resistor_to_an_outside_node_raises():
    with pytest.raises(ModelError, match="bp"):
        run.passives(CORE.replace("XR1_1 xl r1_1", "XR1_1 bp r1_1"))


def test_core_without_r1_raises():
    with pytest.raises(ModelError, match="XR1_"):
        run.passives(CORE.replace("XR1_", "XRa_"))


def test_bench_netlist_drops_control_and_fixes_includes():
    deck = "title\n.include benches/common/fixture.spice\nV1 a 0 1\n.control\nac lin 1 1 1\n.endc\n.end\n"
    text = run.bench_netlist(deck)
    assert text.splitlines() == [f".include {run.ROOT / 'benches/common/fixture.spice'}", "V1 a 0 1"]
    with pytest.raises(ModelError):
        run.bench_netlist("title\nV1 a 0 1\n.end\n")


def test_command_without_its_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""


# ---------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------
def bench_inputs(filter_f0_hz, noise_a):
    parameters = filter_runs()
    parameters["noise_r_ohm"] = 97e3
    parameters["noise_psd_v2"] = 4 * extract.BOLTZMANN * (273.15 + 27) * 97e3
    response = {"filter_f0_khz": filter_f0_hz / 1e3, "filter_q": 2.0, "filter_notch_db": 36.0,
                "filter_bp_gain_db": 0.0, "noise_total_a": noise_a, "noise_passband_a": noise_a / 3,
                "noise_density_min": 3e-12, "noise_f_start_hz": 4.9e3, "noise_f_stop_hz": 490e3}
    return parameters, response


def test_bench_figures_known_answer():
    f0, _ = biquad.ideal(51e3, 102e3, 32e-12, 64e-12)
    values = run.figures(*bench_inputs(f0 * 1.02, 1e-6 / math.sqrt(2) / 1000), 27)
    assert values["f0_error_pct"] == pytest.approx((1 - 1 / 1.02) * 100, rel=1e-9)
    assert values["dr_db"] == pytest.approx(60, abs=1e-9)
    assert values["dr_passband_db"] == pytest.approx(60 + 20 * math.log10(3), abs=1e-9)
    assert values["model_q"] == pytest.approx(2, rel=1e-9)
    lower = run.figures(*bench_inputs(f0 / 1.02, 1e-6 / math.sqrt(2) / 1000), 27)
    assert lower["f0_error_pct"] == pytest.approx(2, rel=1e-9)


def test_bench_figures_fail_on_silent_resistors():
    parameters, response = bench_inputs(50e3, 3e-9)
    parameters["noise_psd_v2"] = 0.0
    with pytest.raises(ModelError, match="rppd"):
        run.figures(parameters, response, 27)


@pytest.mark.parametrize("name", ["filter_f0_khz", "noise_total_a", "noise_passband_a"])
def test_bench_figures_fail_without_a_response(name):
    parameters, response = bench_inputs(50e3, 3e-9)
    del response[name]
    with pytest.raises(ModelError, match=name):
        run.figures(parameters, response, 27)


def test_bench_figures_fail_on_negative_noise_density():
    parameters, response = bench_inputs(50e3, 3e-9)
    response["noise_density_min"] = -1e-13
    with pytest.raises(ModelError):
        run.figures(parameters, response, 27)
