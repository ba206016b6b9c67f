"""Op-amp device table and small-signal model checks"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import opamp_model  # noqa: E402

MODEL = {
    "gm1": 1.9e-3, "gm2": 2.5e-3, "R1": 40e3, "R2": 15e3,
    "C1": 0.4e-12, "C2": 2.2e-12, "Cgd1": 80e-15, "Cgd2": 30e-15,
    "Rc": 3e3, "Cc": 1e-12,
}

FREQS = np.array([1e3, 1e5, 3e6, 50e6, 200e6, 1e9])


def test_equation_13_against_nodal():
    # with Rc Cc well away from 1/gm2 the zero cancels no pole
    s = 2j * math.pi * FREQS
    exact = opamp_model.transfer_13(s, MODEL)
    nodal = opamp_model.transfer_nodal(s, MODEL)
    num, den = opamp_model.rational_13(MODEL)
    rational = num(s) / den(s)
    error = np.max(np.abs(exact / nodal - 1.0))
    print(f"equation (13) against nodal solution: largest relative error {error:.2e}")
    assert error < 1e-9
    assert np.max(np.abs(rational / nodal - 1.0)) < 1e-9

    # the check must catch a factor 2 or a sign slip
    for key, factor in (("gm2", 2.0), ("Cc", 2.0), ("Cgd1", -1.0), ("Rc", 0.5)):
        slipped = opamp_model.transfer_13(s, dict(MODEL, **{key: MODEL[key] * factor}))
        assert np.max(np.abs(slipped / nodal - 1.0)) > 0.01, key


def test_equation_13_with_load():
    s = 2j * math.pi * FREQS
    yload = 1.0 / 1.5e3 + s * 3e-12
    exact = opamp_model.transfer_13(s, MODEL, yload)
    nodal = opamp_model.transfer_nodal(s, MODEL, yload)
    error = np.max(np.abs(exact / nodal - 1.0))
    print(f"equation (13) with a resistive load: largest relative error {error:.2e}")
    assert error < 1e-9


def test_poles_and_zeros():
    zeros, poles = opamp_model.poles_zeros(MODEL)
    wz1 = 1.0 / ((MODEL["Rc"] - 1.0 / MODEL["gm2"]) * MODEL["Cc"])
    listed = ", ".join(f"{p / 2 / math.pi / 1e6:.3g}" for p in poles)
    print(f"zero nearest (14) is {min(abs(zeros + wz1)) / wz1:.2%} away, poles {listed} MHz")
    assert len(poles) == 3 and np.all(poles.real < 0.0)
    assert min(abs(zeros + wz1)) / wz1 < 0.1

def device_data(rows=40):
    vgs = np.linspace(0.5, 1.5, rows)
    ids = 1e-4 * (vgs - 0.4) ** 2
    columns = [vgs, ids, 2e-4 * (vgs - 0.4), 0.05 * ids, 10e-15 + 0 * vgs, 2e-15 + 0 * vgs,
               1e-17 + 0 * vgs, 2e-15 + 0 * vgs, 3e-15 + 0 * vgs, 0 * vgs, 0 * vgs]
    return np.stack(columns, axis=1)


def test_device_table_reads():
    table = opamp_model.DeviceTable(device_data(), 10e-6, 1e-6)
    density = table.density_for_gm_id(5.0)
    print(f"device table: gm/ID 5 S/A at {density:.3f} A/m")
    assert table.at(density)["gm"] / density == pytest.approx(5.0, rel=0.02)


def test_garbled_device_input_raises():
    data = device_data()
    data[5, 2] = np.nan
    with pytest.raises(ValueError):
        opamp_model.DeviceTable(data, 10e-6, 1e-6)
    with pytest.raises(ValueError):
        opamp_model.DeviceTable(device_data()[:, :-2], 10e-6, 1e-6)
    table = opamp_model.DeviceTable(device_data(), 10e-6, 1e-6)
    with pytest.raises(ValueError):
        table.at(float("nan"))
    print("garbled device input: NaN gm, missing columns and NaN density all raise")
