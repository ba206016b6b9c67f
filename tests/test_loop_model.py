"""Loop model stamp checks"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import loop_model  # noqa: E402


def test_mos_stamp_against_a_known_stage():
    # one common-source stage: gm into a resistor and capacitor, no device capacitance
    s = 2j * math.pi * np.array([1e3, 1e8])
    device = {"gm": 2e-3, "gds": 1e-4, "cgg": 0.0, "cgsol": 0.0, "cgdol": 0.0, "cgd_int": 0.0,
              "cdg": 0.0, "cdd": 0.0, "cjd": 0.0}
    matrix = np.zeros((2, 2, 2), dtype=complex)
    loop_model.stamp_mos(matrix, s, 0, 1, device)
    loop_model.stamp(matrix, 1, None, 1e-4 + s * 1e-12)
    matrix[:, 0, :] = 0.0
    matrix[:, 0, 0] = 1.0
    gain = np.linalg.solve(matrix, np.array([[1.0, 0.0]] * 2)[..., None])[:, 1, 0]
    expected = -2e-3 / (2e-4 + s * 1e-12)
    print(f"common-source stage: gain {abs(gain[0]):.2f} at 1 kHz, expected {abs(expected[0]):.2f}")
    assert np.allclose(gain, expected, rtol=1e-12)


def test_nulling_pair_parallels_with_its_switch_on():
    # first 0, zero 1, middle 2; the effective admittance from first to zero at DC
    nulling = {"fixed": 1300.0, "switched": 2160.0, "g_switch": 1.0 / 60.0, "c_middle": 0.0, "c_zero": 0.0}
    s = np.array([1e-6j])
    for state, g_switch, expected in (("on", 1.0 / 60.0, 1300.0 * 2220.0 / 3520.0), ("off", 1e-12, 1300.0)):
        matrix = np.zeros((1, 3, 3), dtype=complex)
        loop_model.stamp_nulling(matrix, s, {"nulling": dict(nulling, g_switch=g_switch)}, 0, 1, 2)
        y = matrix[0]
        reduced = y[:2, :2] - np.outer(y[:2, 2], y[2, :2]) / y[2, 2]
        rc = 1.0 / reduced[0, 0].real
        print(f"switch {state}: Rc {rc:.1f} Ohm, expected {expected:.1f} Ohm")
        assert rc == pytest.approx(expected, rel=1e-6, abs=0)
        assert reduced[0, 1] == pytest.approx(-reduced[0, 0], rel=1e-9, abs=0)

    print("one resistor where the design has no pair: its middle node goes to ground")
    matrix = np.zeros((1, 3, 3), dtype=complex)
    loop_model.stamp_nulling(matrix, s, {"nulling": None, "Rc": 820.0}, 0, 1, 2)
    assert matrix[0, 0, 0] == pytest.approx(1.0 / 820.0, rel=1e-12, abs=0) and matrix[0, 2, 2] == 1.0
