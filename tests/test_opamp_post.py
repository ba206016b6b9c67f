"""Tests of the opamp bench's post script on wrdata tables"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import opamp_post  # noqa: E402
from post_script import run_post  # noqa: E402
import rational_fit  # noqa: E402

TWO_PI = 2.0 * math.pi
# 20 points a decade from 1 Hz to 20 GHz, as the bench sweeps
FREQ = np.logspace(0, math.log10(2e10), 208)
# Roots in MHz like those of the extracted op-amp A at tt
PAIR = complex(-238.0, 68.4)
ZEROS_MHZ = [-112.6, 1733.0, 2095.0]
POLES_MHZ = [-0.03664, PAIR, PAIR.conjugate(), -26400.0]
# and of the extracted op-amp G at tt, whose pair is two real poles
GSM_ZEROS_MHZ = [-47.06, 564.0, 1171.0]
GSM_POLES_MHZ = [-0.01726, -77.7, -181.9, -38254.0]
GSM_GAIN = 1109.0
FIGURES = {"pole2_mhz", "pole2_q", "zero_mhz", "fit_error_db", "fit_error_deg"}


def response(zeros_mhz=ZEROS_MHZ, poles_mhz=POLES_MHZ, gain=3032.0):
    s = 1j * FREQ / 1e6
    value = np.full(FREQ.shape, gain, dtype=complex)
    for zero in zeros_mhz:
        value *= 1 - s / zero
    for pole in poles_mhz:
        value /= 1 - s / pole
    return value


def gsm_response():
    return response(GSM_ZEROS_MHZ, GSM_POLES_MHZ, GSM_GAIN)


def write_table(folder, values, name="open_loop_a", freq=FREQ, table="opamp_a_open_loop"):
    """Write values as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [f" {'frequency':<17} {name:<17} {name:<17}"]
    for point, value in zip(freq, values):
        lines.append(f" {point:.10e}  {value.real: .10e}  {value.imag: .10e} ")
    path = folder / table
    path.write_text("\n".join(lines) + "\n")
    return path


def write_gsm_table(folder, values=None, name="open_loop_g"):
    return write_table(folder, gsm_response() if values is None else values, name=name, table="opamp_g_open_loop")


def run(folder):
    return run_post("opamp_post.py", folder)


def test_prints_the_named_roots(tmp_path):
    print("pair, Q, zero and the fit's error of A and G from tables like theirs")
    write_table(tmp_path, response())
    write_gsm_table(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pole2_mhz"] == pytest.approx(abs(PAIR), rel=0.01)
    assert figures["pole2_q"] == pytest.approx(abs(PAIR) / (2 * abs(PAIR.real)), rel=0.01)
    assert figures["zero_mhz"] == pytest.approx(112.6, rel=0.01)
    assert 0 <= figures["fit_error_db"] < 0.01
    assert set(figures) == FIGURES | {f"gsm_{name}" for name in FIGURES}


def test_prints_the_gsm_real_pair(tmp_path):
    print("G's two real poles near 78 and 182 MHz give w0 = sqrt(p2 p3) and Q = sqrt(p2 p3) / (p2 + p3)")
    write_table(tmp_path, response())
    write_gsm_table(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    w0 = math.sqrt(77.7 * 181.9)
    print(f"  w0 {figures['gsm_pole2_mhz']} MHz, Q {figures['gsm_pole2_q']}, zero {figures['gsm_zero_mhz']} MHz")
    assert figures["gsm_pole2_mhz"] == pytest.approx(w0, rel=0.01)
    assert figures["gsm_pole2_q"] == pytest.approx(w0 / (77.7 + 181.9), rel=0.01)
    assert figures["gsm_zero_mhz"] == pytest.approx(47.06, rel=0.01)
    assert 0 <= figures["gsm_fit_error_db"] < 0.01
    assert "gsm parasitic roots (MHz): zeros +564, +1171; poles -38254" in result.stdout


def test_gsm_needs_the_longer_sweep(tmp_path):
    print("G's table fitted only to 10 GHz leaves its far pole beyond the band, which is why G's fit runs to 20 GHz")
    with pytest.raises(rational_fit.FitError, match="beyond the band"):
        opamp_post.fit_response(FREQ, gsm_response(), opamp_post.WCDMA)


def test_missing_file_fails(tmp_path):
    print("no tables: exit 1")
    result, figures = run(tmp_path)
    assert result.returncode == 1 and not figures
    assert "no such file" in result.stderr


def test_missing_gsm_table_fails_after_wcdma_figures(tmp_path):
    print("A's table alone: A's figures, then exit 1")
    write_table(tmp_path, response())
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == FIGURES
    assert "opamp_g_open_loop: no such file" in result.stderr


@pytest.mark.parametrize("label, write", [
    ("another vector", lambda folder: write_table(folder, response(), name="open_loop_b")),
    ("a short sweep", lambda folder: write_table(folder, response()[FREQ <= 1e9], freq=FREQ[FREQ <= 1e9])),
    ("noisy data", lambda folder: write_table(
        folder, response() * (1 + 0.05 * np.random.default_rng(3).standard_normal(FREQ.size)))),
    ("fewer roots than the fit's order", lambda folder: write_table(folder, response([-112.6], POLES_MHZ[:3]))),
    ("a text line", lambda folder: folder.joinpath("opamp_a_open_loop").write_text("frequency open_loop_a\nError\n")),
])
def test_bad_table_fails(tmp_path, label, write):
    print(f"A's table with {label}: G's figures, then exit 1")
    write_gsm_table(tmp_path)
    write(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == {f"gsm_{name}" for name in FIGURES}
    assert "opamp bench failed" in result.stderr and "opamp_a_open_loop" in result.stderr


@pytest.mark.parametrize("label, write", [
    ("A's vector", lambda folder: write_gsm_table(folder, name="open_loop_a")),
    ("fewer roots than the fit's order", lambda folder: write_gsm_table(
        folder, response([-47.06], GSM_POLES_MHZ[:3], GSM_GAIN))),
    ("noisy data", lambda folder: write_gsm_table(
        folder, gsm_response() * (1 + 0.05 * np.random.default_rng(5).standard_normal(FREQ.size)))),
])
def test_bad_gsm_table_fails(tmp_path, label, write):
    print(f"G's table with {label}: A's figures, then exit 1")
    write_table(tmp_path, response())
    write(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == FIGURES
    assert "opamp bench failed" in result.stderr and "opamp_g_open_loop" in result.stderr
