"""Tests of the opamp bench's post script on wrdata tables"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "opamp_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import opamp_post  # noqa: E402

TWO_PI = 2.0 * math.pi
FREQ = np.logspace(0, 10, 201)
# Roots in MHz like those of the extracted op-amp at tt
PAIR = complex(-238.0, 68.4)
ZEROS_MHZ = [-112.6, 1733.0, 2095.0]
POLES_MHZ = [-0.03664, PAIR, PAIR.conjugate(), -26400.0]


def response(zeros_mhz=ZEROS_MHZ, poles_mhz=POLES_MHZ, gain=3032.0):
    s = 1j * FREQ / 1e6
    value = np.full(FREQ.shape, gain, dtype=complex)
    for zero in zeros_mhz:
        value *= 1 - s / zero
    for pole in poles_mhz:
        value /= 1 - s / pole
    return value


def write_table(folder, values, name=opamp_post.VECTOR, freq=FREQ):
    """Write values as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [f" {'frequency':<17} {name:<17} {name:<17}"]
    for point, value in zip(freq, values):
        lines.append(f" {point:.10e}  {value.real: .10e}  {value.imag: .10e} ")
    path = folder / opamp_post.TABLE
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_prints_the_named_roots(tmp_path):
    print("pair, Q, zero and the fit's error from a table like the extracted op-amp's")
    write_table(tmp_path, response())
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pole2_mhz"] == pytest.approx(abs(PAIR), rel=0.01)
    assert figures["pole2_q"] == pytest.approx(abs(PAIR) / (2 * abs(PAIR.real)), rel=0.01)
    assert figures["zero_mhz"] == pytest.approx(112.6, rel=0.01)
    assert 0 <= figures["fit_error_db"] < 0.01
    assert set(figures) == {"pole2_mhz", "pole2_q", "zero_mhz", "fit_error_db", "fit_error_deg"}


def test_missing_file_fails(tmp_path):
    print("no table: exit 1")
    result, figures = run(tmp_path)
    assert result.returncode == 1 and not figures
    assert "no such file" in result.stderr


@pytest.mark.parametrize("label, write", [
    ("another vector", lambda folder: write_table(folder, response(), name="open_loop_b")),
    ("a short sweep", lambda folder: write_table(folder, response()[FREQ <= 1e9], freq=FREQ[FREQ <= 1e9])),
    ("noisy data", lambda folder: write_table(
        folder, response() * (1 + 0.05 * np.random.default_rng(3).standard_normal(FREQ.size)))),
    ("fewer roots than the fit's order", lambda folder: write_table(folder, response([-112.6], POLES_MHZ[:3]))),
    ("a text line", lambda folder: folder.joinpath(opamp_post.TABLE).write_text("frequency open_loop_a\nError\n")),
])
def test_bad_table_fails(tmp_path, label, write):
    print(f"a table with {label}: exit 1")
    write(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1 and not figures
    assert "opamp bench failed" in result.stderr
