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
# and of op-amp A at ss_hot, whose nulling zero lies 4.4% below the pair's lower real pole
DOUBLET_ZEROS_MHZ = [-127.24, 1363.6, 2029.5]
DOUBLET_POLES_MHZ = [-0.045, -133.05, -346.12, -29165.0]
DOUBLET_GAIN = 2354.0
FIGURES = {"pole2_mhz", "pole2_q", "zero_mhz", "fit_error_db", "fit_error_deg"}
# A2 and A3, at op-amps 2 and 3's bias, with pairs of their own so that a swapped table shows
PAIR_A2 = complex(-226.0, 52.0)
PAIR_A3 = complex(-247.0, 80.0)
WCDMA_PREFIXES = ("", "a2_", "a3_")
ALL_FIGURES = {f"{prefix}{name}" for prefix in (*WCDMA_PREFIXES, "gsm_") for name in FIGURES}


def figures_of(*prefixes):
    return {f"{prefix}{name}" for prefix in prefixes for name in FIGURES}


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


def write_sections(folder):
    """A2's and A3's tables, each with its own pair."""
    for name, pair in (("a2", PAIR_A2), ("a3", PAIR_A3)):
        write_table(folder, response(poles_mhz=[-0.03664, pair, pair.conjugate(), -26400.0]),
                    name=f"open_loop_{name}", table=f"opamp_{name}_open_loop")


def run(folder):
    return run_post("opamp_post.py", folder)


def test_prints_the_named_roots(tmp_path):
    print("pair, Q, zero and the fit's error of A, A2, A3 and G from tables like theirs")
    write_table(tmp_path, response())
    write_sections(tmp_path)
    write_gsm_table(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for prefix, pair in zip(WCDMA_PREFIXES, (PAIR, PAIR_A2, PAIR_A3)):
        print(f"  {prefix or 'a_'}pole2 {figures[f'{prefix}pole2_mhz']} MHz, Q {figures[f'{prefix}pole2_q']}")
        assert figures[f"{prefix}pole2_mhz"] == pytest.approx(abs(pair), rel=0.01)
        assert figures[f"{prefix}pole2_q"] == pytest.approx(abs(pair) / (2 * abs(pair.real)), rel=0.01)
        assert figures[f"{prefix}zero_mhz"] == pytest.approx(112.6, rel=0.01)
        assert 0 <= figures[f"{prefix}fit_error_db"] < 0.01
    assert set(figures) == ALL_FIGURES
    assert "doublet" not in result.stdout


def test_prints_the_gsm_real_pair(tmp_path):
    print("G's two real poles near 78 and 182 MHz give w0 = sqrt(p2 p3) and Q = sqrt(p2 p3) / (p2 + p3)")
    write_table(tmp_path, response())
    write_sections(tmp_path)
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


def test_prints_the_doublet(tmp_path):
    print("A's nulling zero next to the pair's lower real pole: the pair and the zero as fitted, and the doublet named")
    write_table(tmp_path, response(DOUBLET_ZEROS_MHZ, DOUBLET_POLES_MHZ, DOUBLET_GAIN))
    write_sections(tmp_path)
    write_gsm_table(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    w0 = math.sqrt(133.05 * 346.12)
    print(f"  w0 {figures['pole2_mhz']} MHz, Q {figures['pole2_q']}, zero {figures['zero_mhz']} MHz")
    assert figures["pole2_mhz"] == pytest.approx(w0, abs=0.011)
    assert figures["pole2_q"] == pytest.approx(w0 / (133.05 + 346.12), abs=0.0011)
    assert figures["zero_mhz"] == pytest.approx(127.24, abs=0.011)
    assert 0 <= figures["fit_error_db"] < 0.01
    assert set(figures) == ALL_FIGURES
    assert "doublet: nulling zero at 127.2 MHz and the pair's real pole at 133.0 MHz, 4.4% apart" in result.stdout
    assert "both kept" in result.stdout and "gsm doublet" not in result.stdout


def test_doublet_away_from_the_pair_fails(tmp_path):
    print("A's zero next to the dominant pole: the other op-amps' figures, then exit 1 naming the doublet")
    write_table(tmp_path, response([-0.0377, 1733.0, 2095.0]))
    write_sections(tmp_path)
    write_gsm_table(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == figures_of("a2_", "a3_", "gsm_")
    assert "opamp_a_open_loop: zero at 3.77e+04 Hz and pole at 3.664e+04 Hz nearly cancel" in result.stderr
    assert "not the nulling zero and a pole of a real pair" in result.stderr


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
    print("A's, A2's and A3's tables alone: their figures, then exit 1")
    write_table(tmp_path, response())
    write_sections(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == figures_of(*WCDMA_PREFIXES)
    assert "opamp_g_open_loop: no such file" in result.stderr


def test_missing_section_table_fails(tmp_path):
    print("A3's table missing: the others' figures, then exit 1")
    write_table(tmp_path, response())
    write_sections(tmp_path)
    (tmp_path / "opamp_a3_open_loop").unlink()
    write_gsm_table(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == figures_of("", "a2_", "gsm_")
    assert "opamp_a3_open_loop: no such file" in result.stderr


@pytest.mark.parametrize("label, write", [
    ("another vector", lambda folder: write_table(folder, response(), name="open_loop_b")),
    ("a short sweep", lambda folder: write_table(folder, response()[FREQ <= 1e9], freq=FREQ[FREQ <= 1e9])),
    ("noisy data", lambda folder: write_table(
        folder, response() * (1 + 0.05 * np.random.default_rng(3).standard_normal(FREQ.size)))),
    ("fewer roots than the fit's order", lambda folder: write_table(folder, response([-112.6], POLES_MHZ[:3]))),
    ("a text line", lambda folder: folder.joinpath("opamp_a_open_loop").write_text("frequency open_loop_a\nError\n")),
])
def test_bad_table_fails(tmp_path, label, write):
    print(f"A's table with {label}: the other op-amps' figures, then exit 1")
    write_sections(tmp_path)
    write_gsm_table(tmp_path)
    write(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == figures_of("a2_", "a3_", "gsm_")
    assert "opamp bench failed" in result.stderr and "opamp_a_open_loop" in result.stderr


@pytest.mark.parametrize("label, write", [
    ("A's vector", lambda folder: write_gsm_table(folder, name="open_loop_a")),
    ("fewer roots than the fit's order", lambda folder: write_gsm_table(
        folder, response([-47.06], GSM_POLES_MHZ[:3], GSM_GAIN))),
    ("noisy data", lambda folder: write_gsm_table(
        folder, gsm_response() * (1 + 0.05 * np.random.default_rng(5).standard_normal(FREQ.size)))),
])
def test_bad_gsm_table_fails(tmp_path, label, write):
    print(f"G's table with {label}: A's, A2's and A3's figures, then exit 1")
    write_table(tmp_path, response())
    write_sections(tmp_path)
    write(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 1
    assert set(figures) == figures_of(*WCDMA_PREFIXES)
    assert "opamp bench failed" in result.stderr and "opamp_g_open_loop" in result.stderr
