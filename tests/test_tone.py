# ---------------------------------------------------------------
# test_tone.py  known answers for the tone measurement
# ---------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import tone  # noqa: E402

F0 = 48.6e3


def record(amplitude, second=0.0, third=0.0, offset=3.6e-6, periods=12, uneven=True):
    """A tone on a dc level, sampled on an uneven time grid like a
    simulator's."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, 400 * periods) if uneven else np.ones(400 * periods)
    time = np.cumsum(steps)
    time = (time - time[0]) / time[-1] * periods / F0
    phase = 2 * math.pi * F0 * time
    value = offset + amplitude * np.sin(phase + 0.3) + second * np.cos(2 * phase) + third * np.sin(3 * phase)
    return time, value


def write_case(folder, time, value, f0=F0):
    with open(os.path.join(folder, "tone_bp.dat"), "w") as handle:
        for t, v in zip(time, value):
            handle.write(f" {t:.12e}  {v:.12e} \n")
    with open(os.path.join(folder, "tone_f0.txt"), "w") as handle:
        handle.write(f"f0 = {f0:.10e}\n")


# ---------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------
def test_unit_gain_is_zero_db():
    time, value = record(1e-6)
    gain, below = tone.tone_figures(tone.harmonic_amplitudes(time, value, F0))
    assert abs(gain) < 0.01
    assert below > 60


def test_half_amplitude_reads_minus_six_db():
    time, value = record(0.5e-6)
    gain, _ = tone.tone_figures(tone.harmonic_amplitudes(time, value, F0))
    assert abs(gain + 6.0206) < 0.01


def test_sign_of_the_tone_does_not_matter():
    time, value = record(1e-6)
    flipped = 2 * 3.6e-6 - value
    first = tone.harmonic_amplitudes(time, value, F0)
    second = tone.harmonic_amplitudes(time, flipped, F0)
    assert first == pytest.approx(second, rel=1e-9)


def test_one_percent_harmonics_read_forty_db():
    # 0.6% second and 0.8% third harmonic add to 1%, or 40 dB below
    time, value = record(1e-6, second=6e-9, third=8e-9)
    amplitudes = tone.harmonic_amplitudes(time, value, F0)
    assert amplitudes[1] == pytest.approx(6e-9, rel=0.02)
    assert amplitudes[2] == pytest.approx(8e-9, rel=0.02)
    _, below = tone.tone_figures(amplitudes)
    assert below == pytest.approx(40.0, abs=0.1)


def test_wrong_frequency_is_not_the_fundamental():
    time, value = record(1e-6)
    amplitudes = tone.harmonic_amplitudes(time, value, F0 / 2, periods=4)
    assert amplitudes[0] < 0.1e-6


# ---------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------
def test_short_record_fails():
    time, value = record(1e-6, periods=4)
    with pytest.raises(tone.MeasureError):
        tone.harmonic_amplitudes(time, value, F0)


def run_script(folder):
    script = os.path.join(HERE, "..", "benches", "post", "tone.py")
    return subprocess.run([sys.executable, script, folder], capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    time, value = record(1e-6, second=1e-8)
    write_case(str(tmp_path), time, value)
    result = run_script(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "bp_gain_db = " in result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["bp_gain_db"])) < 0.01
    assert float(figures["harmonics_below_db"]) == pytest.approx(40.0, abs=0.2)


def test_missing_data_fails(tmp_path):
    with open(os.path.join(tmp_path, "tone_f0.txt"), "w") as handle:
        handle.write("f0 = 4.86e4\n")
    result = run_script(str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_data_fails(tmp_path):
    time, value = record(1e-6)
    write_case(str(tmp_path), time, value)
    with open(os.path.join(tmp_path, "tone_bp.dat"), "a") as handle:
        handle.write(" 1.0e-3  nan-ish \n")
    assert run_script(str(tmp_path)).returncode != 0


def test_garbled_frequency_fails(tmp_path):
    time, value = record(1e-6)
    write_case(str(tmp_path), time, value)
    with open(os.path.join(tmp_path, "tone_f0.txt"), "w") as handle:
        handle.write("f0 = -4.86e4\n")
    assert run_script(str(tmp_path)).returncode != 0
