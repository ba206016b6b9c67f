"""Tests of the operating-points bench's post script"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import dc_points_post  # noqa: E402
import measure  # noqa: E402
from post_script import run_post  # noqa: E402



def op_log(tags=dc_points_post.OP_POINTS, outp=1.4, fallback=False):
    """A run log with every operating point's printed values, as the bench's control block prints them."""
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    if fallback:
        lines += ["Note: Transient op started", "Note: Transient op finished successfully"]
    for tag in tags:
        lines += [f"op_point {tag}", f"op_outp = {outp:.10e}", "op_outn = 1.3999999e+00",
                  "op_input_p = -6.0e-12", "op_input_n = 2.0e-11", "op_supply = -5.68e-04"]
    return "\n".join(lines) + "\n"


def test_operating_points_are_read_by_tag():
    print("three operating points, each with its five values")
    points = dc_points_post.operating_points(op_log())
    assert set(points) == set(dc_points_post.OP_POINTS)
    assert points["pd_wcdma_0"]["op_supply"] == pytest.approx(-5.68e-4, rel=1e-9)
    assert op_log().count(dc_points_post.FALLBACK) == 0
    assert op_log(fallback=True).count(dc_points_post.FALLBACK) == 1


def test_missing_operating_point_fails():
    print("a run that printed no power-down point in WCDMA at code 1111 fails")
    with pytest.raises(measure.MeasureError, match="pd_wcdma_1"):
        dc_points_post.operating_points(op_log(tags=dc_points_post.OP_POINTS[:-1]))


def test_output_held_low_draws_from_the_pga():
    print("an output clamped at 50 mV draws 67.5 uA from the PGA model at 1.4 V through 20 kOhm")
    points = dc_points_post.operating_points(op_log(outp=0.05))
    outputs, inputs = dc_points_post.op_pin_currents(points["pd_gsm_1"])
    assert outputs == pytest.approx(67.5e-6, rel=1e-6)
    assert inputs == pytest.approx(2.0e-11, rel=1e-6)


def run_log(tmp_path, log):
    """Run the post script on a run log."""
    tmp_path.joinpath("run.log").write_text(log)
    return run_post("dc_points_post.py", tmp_path, SIGNOFF_VDD="3.3")


def test_fallback_is_counted_and_clamped_output_is_seen(tmp_path):
    print("a transient fallback reads 1, and an output at 50 mV reads 67.5 uA")
    result, figures = run_log(tmp_path, op_log(outp=0.05, fallback=True))
    assert result.returncode == 0, result.stderr
    assert figures["op_fallbacks"] == 1
    assert figures["pd_pin_ua"] == pytest.approx(67.5, rel=1e-6)
    assert figures["gsm_op_power_mw"] == pytest.approx(0.568 * 3.3, rel=1e-6)


def test_clean_log_reads_leakage(tmp_path):
    print("no fallback, outputs at 1.4 V: the pin current is the inputs' 20 pA")
    result, figures = run_log(tmp_path, op_log(outp=1.4))
    assert result.returncode == 0, result.stderr
    assert figures["op_fallbacks"] == 0
    assert figures["pd_pin_ua"] == pytest.approx(2.0e-5, rel=0.01)


def test_missing_log_fails(tmp_path):
    print("no run log: exit 1")
    result, _ = run_post("dc_points_post.py", tmp_path, SIGNOFF_VDD="3.3")
    assert result.returncode == 1
    assert "dc_points bench failed" in result.stderr
