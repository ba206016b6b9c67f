"""Tests of the thd bench's post script on wrdata tables"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post_script import run_post  # noqa: E402

COMMON = 1.4
PEAK = 0.3
SUPPLY_A = -3e-3
# third harmonic of the 400 kHz records at codes 0000 and 1111, apart from the 1 MHz ones
HD3_400K = (-72.0, -70.0)


def write_record(folder, name, frequency, step, stop, hd3_dbc):
    """A differential tone with a third harmonic of hd3_dbc, as wrdata writes it."""
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * math.pi * frequency * time
    half = PEAK * (np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase))
    lines = [f" {'time':<17} {'v(outp)':<17} {'v(outn)':<17} {'i(vsup)':<17}"]
    for moment, value in zip(time, half):
        lines.append(f" {moment:.10e}  {COMMON + value: .10e}  {COMMON - value: .10e}  {SUPPLY_A: .10e} ")
    (folder / name).write_text("\n".join(lines) + "\n")


def write_bench(folder, hd3_1m):
    """The four records of the WCDMA deck, as long and as fine as it runs them."""
    for code, hd3 in zip(("0000", "1111"), HD3_400K):
        write_record(folder, f"wcdma_thd_{code}", 400e3, 12.5e-9, 20e-6, hd3)
    for code, hd3 in zip(("0000", "1111"), hd3_1m):
        write_record(folder, f"wcdma_thd_1m_{code}", 1e6, 10e-9, 7e-6, hd3)


def run(folder, mode="wcdma"):
    return run_post("thd_post.py", folder, mode, SIGNOFF_VDD="3.3")


@pytest.mark.parametrize("hd3_1m, worse", [((-66.0, -58.0), "1111"), ((-58.0, -66.0), "0000")])
def test_upper_tone_takes_the_worse_code(tmp_path, hd3_1m, worse):
    print(f"1 MHz third harmonics of {hd3_1m[0]} and {hd3_1m[1]} dBc give -58 dBc at code {worse}")
    write_bench(tmp_path, hd3_1m)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["thd_1m_dbc"] == pytest.approx(-58.0, abs=0.2)
    assert figures["hd3_1m_dbc"] == pytest.approx(-58.0, abs=0.2)
    assert f"worst THD at 1 MHz at code {worse}" in result.stdout
    for code, hd3 in zip(("0000", "1111"), hd3_1m):
        assert figures[f"code_{code}_1m_thd_dbc"] == pytest.approx(hd3, abs=0.2)
        assert figures[f"code_{code}_1m_hd3_dbc"] == pytest.approx(hd3, abs=0.2)
        assert figures[f"code_{code}_1m_hd2_dbc"] < -100

    # the 400 kHz figures keep to their own records
    assert figures["thd_dbc"] == pytest.approx(-70.0, abs=0.2)
    assert figures["code_0000_thd_dbc"] == pytest.approx(-72.0, abs=0.2)
    assert figures["power_mw"] == pytest.approx(9.9, rel=1e-6)
    print(f"  thd_1m_dbc {figures['thd_1m_dbc']}, thd_dbc {figures['thd_dbc']}")


def test_gsm_needs_no_upper_tone(tmp_path):
    print("the GSM bench has no 1 MHz records and prints no 1 MHz figures")
    for code, hd3 in zip(("0000", "1111"), HD3_400K):
        write_record(tmp_path, f"gsm_thd_{code}", 100e3, 50e-9, 60e-6, hd3)
    result, figures = run(tmp_path, "gsm")
    assert result.returncode == 0, result.stderr
    assert figures["gsm_thd_dbc"] == pytest.approx(-70.0, abs=0.2)
    assert not any("1m" in name for name in figures)


def test_missing_upper_tone_fails(tmp_path):
    print("a WCDMA run without its 1 MHz record at code 1111 fails")
    write_bench(tmp_path, (-66.0, -58.0))
    (tmp_path / "wcdma_thd_1m_1111").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "thd_1m_dbc" not in figures


def test_garbled_upper_tone_fails(tmp_path):
    print("a 1 MHz record with a non-numeric field, or cut short of four periods, fails")
    write_bench(tmp_path, (-66.0, -58.0))
    path = tmp_path / "wcdma_thd_1m_0000"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path)[0].returncode != 0

    write_record(tmp_path, "wcdma_thd_1m_0000", 1e6, 10e-9, 3e-6, -66.0)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "thd_1m_dbc" not in figures
