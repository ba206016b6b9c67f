"""Compensation model checks"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import bench_compare  # noqa: E402
import compensation as comp  # noqa: E402
import loop_model  # noqa: E402

# numerical example of Section III.C
PAPER_K = {"k0": 3.4079e-8, "k1": 1.2566e8, "k2": 2.6526e-9, "k3": 2.3167e-5}

MODEL = {
    "gm1": 1.9e-3, "gm2": 2.5e-3, "R1": 40e3, "R2": 15e3,
    "C1": 0.4e-12, "C2": 2.2e-12, "Cgd1": 80e-15, "Cgd2": 30e-15,
    "Rc": 3e3, "Cc": 1e-12,
}

FREQS = np.array([1e3, 1e5, 3e6, 50e6, 200e6, 1e9])


def test_paper_example():
    opt = comp.power_optimum(**PAPER_K, tail_legs=2)
    print(f"paper example: Cc {opt['Cc'] * 1e15:.1f} fF, ID5 {opt['ID5'] * 1e6:.1f} uA, "
          f"ID12 {opt['ID12'] * 1e6:.1f} uA")
    assert opt["Cc"] == pytest.approx(848e-15, rel=0.01)
    assert opt["ID5"] == pytest.approx(106e-6, rel=0.02)
    assert opt["ID12"] == pytest.approx(129e-6, rel=0.02)
    assert opt["binds"] == ["none (power minimum of (38))"]


def test_equation_13_against_nodal():
    # with Rc Cc well away from 1/gm2 the zero cancels no pole
    s = 2j * math.pi * FREQS
    exact = comp.transfer_13(s, MODEL)
    nodal = comp.transfer_nodal(s, MODEL)
    num, den = comp.rational_13(MODEL)
    rational = num(s) / den(s)
    error = np.max(np.abs(exact / nodal - 1.0))
    print(f"equation (13) against nodal solution: largest relative error {error:.2e}")
    assert error < 1e-9
    assert np.max(np.abs(rational / nodal - 1.0)) < 1e-9

    # the check must catch a factor 2 or a sign slip
    for key, factor in (("gm2", 2.0), ("Cc", 2.0), ("Cgd1", -1.0), ("Rc", 0.5)):
        slipped = comp.transfer_13(s, dict(MODEL, **{key: MODEL[key] * factor}))
        assert np.max(np.abs(slipped / nodal - 1.0)) > 0.01, key


def test_equation_13_with_load():
    s = 2j * math.pi * FREQS
    yload = 1.0 / 1.5e3 + s * 3e-12
    exact = comp.transfer_13(s, MODEL, yload)
    nodal = comp.transfer_nodal(s, MODEL, yload)
    error = np.max(np.abs(exact / nodal - 1.0))
    print(f"equation (13) with a resistive load: largest relative error {error:.2e}")
    assert error < 1e-9


def test_poles_and_zeros():
    zeros, poles = comp.poles_zeros(MODEL)
    wz1 = 1.0 / ((MODEL["Rc"] - 1.0 / MODEL["gm2"]) * MODEL["Cc"])
    listed = ", ".join(f"{p / 2 / math.pi / 1e6:.3g}" for p in poles)
    print(f"zero nearest (14) is {min(abs(zeros + wz1)) / wz1:.2%} away, poles {listed} MHz")
    assert len(poles) == 3 and np.all(poles.real < 0.0)
    assert min(abs(zeros + wz1)) / wz1 < 0.1


def test_both_floors_bind():
    opt = comp.power_optimum(**PAPER_K, id5_min=300e-6, id12_min=150e-6, vcc=1.0, tail_legs=1)
    print(f"both floors: Cc {opt['Cc'] * 1e15:.1f} fF, binds {opt['binds']}")
    assert opt["ID5"] == pytest.approx(300e-6) and opt["ID12"] == pytest.approx(150e-6)
    assert len(opt["binds"]) == 2


def brute_force(k, id5_min, id12_min):
    grid = np.logspace(-14, -10, 40001)
    power = np.maximum(k["k1"] * grid, id5_min) + 2.0 * np.maximum(k["k3"] + k["k2"] * k["k0"] / grid, id12_min)
    return power.min()


@pytest.mark.parametrize("id5_min, id12_min", [(200e-6, 60e-6), (60e-6, 200e-6)])
def test_floors_bind(id5_min, id12_min):
    opt = comp.power_optimum(**PAPER_K, id5_min=id5_min, id12_min=id12_min, vcc=1.0, tail_legs=1)
    print(f"floors ID5 {id5_min * 1e6:.0f} uA, ID12 {id12_min * 1e6:.0f} uA: Cc {opt['Cc'] * 1e15:.1f} fF, "
          f"ID5 {opt['ID5'] * 1e6:.1f} uA, ID12 {opt['ID12'] * 1e6:.1f} uA, binds {opt['binds']}")
    assert opt["P"] == pytest.approx(brute_force(PAPER_K, id5_min, id12_min), rel=1e-4)
    if id5_min > id12_min:
        assert opt["ID5"] == pytest.approx(id5_min)
        assert opt["Cc"] == pytest.approx(id5_min / PAPER_K["k1"])
        assert opt["binds"] == ["ID5 floor (gm1 for noise)"]
    else:
        assert opt["ID12"] == pytest.approx(id12_min)
        assert opt["Cc"] == pytest.approx(PAPER_K["k2"] * PAPER_K["k0"] / (id12_min - PAPER_K["k3"]))
        assert opt["binds"] == ["ID12 floor (peak load current)"]


def device_data(rows=40):
    vgs = np.linspace(0.5, 1.5, rows)
    ids = 1e-4 * (vgs - 0.4) ** 2
    columns = [vgs, ids, 2e-4 * (vgs - 0.4), 0.05 * ids, 10e-15 + 0 * vgs, 2e-15 + 0 * vgs,
               1e-17 + 0 * vgs, 2e-15 + 0 * vgs, 3e-15 + 0 * vgs, 0 * vgs, 0 * vgs]
    return np.stack(columns, axis=1)


def test_device_table_reads():
    table = comp.DeviceTable(device_data(), 10e-6, 1e-6)
    density = table.density_for_gm_id(5.0)
    print(f"device table: gm/ID 5 S/A at {density:.3f} A/m")
    assert table.at(density)["gm"] / density == pytest.approx(5.0, rel=0.02)


def test_garbled_device_input_raises():
    data = device_data()
    data[5, 2] = np.nan
    with pytest.raises(ValueError):
        comp.DeviceTable(data, 10e-6, 1e-6)
    with pytest.raises(ValueError):
        comp.DeviceTable(device_data()[:, :-2], 10e-6, 1e-6)
    with pytest.raises(ValueError):
        comp.power_optimum(PAPER_K["k0"], float("nan"), PAPER_K["k2"], PAPER_K["k3"])
    table = comp.DeviceTable(device_data(), 10e-6, 1e-6)
    with pytest.raises(ValueError):
        table.at(float("nan"))
    print("garbled device input: NaN gm, missing columns, NaN k1 and NaN density all raise")


# loop bench figures against the model

BENCH_PRINTOUT = """pm_wcdma_0000_op1_dm_deg = 85.80
fu_wcdma_0000_op1_dm_mhz = 73.97
pm_wcdma_0000_op1_cm_deg = 88.72
fu_wcdma_0000_op1_cm_mhz = 14.00
pm_gsm_1111_op3_dm_deg = 73.01
fu_gsm_1111_op3_dm_mhz = 76.95
worst dm loop: gsm_1111_op3_dm
pm_dm_deg = 73.01
"""


def test_loop_figures_read():
    figures = bench_compare.read_loop_figures(BENCH_PRINTOUT)
    print(f"loop figures: {sorted(figures)}")
    assert sorted(figures) == [("gsm_1111", 3), ("wcdma_0000", 1)]
    assert figures[("wcdma_0000", 1)]["pm"] == pytest.approx(85.80)
    assert figures[("wcdma_0000", 1)]["fu"] == pytest.approx(73.97e6)


def model_rows(first, second):
    return [{"tag": "wcdma_0000", "opamp": 1, "pm": first, "fu": 74e6},
            {"tag": "gsm_1111", "opamp": 3, "pm": second, "fu": 77e6}]


@pytest.mark.parametrize("first, second, tag", [(87.80, 72.51, "wcdma_0000"), (85.30, 76.01, "gsm_1111")])
def test_worst_disagreement_either_order(first, second, tag):
    bench = bench_compare.read_loop_figures(BENCH_PRINTOUT)
    for rows in (model_rows(first, second), model_rows(first, second)[::-1]):
        worst = bench_compare.worst_disagreement(bench_compare.compare_loops(rows, bench))
        print(f"worst disagreement {worst['error']:+.2f} deg in {worst['tag']} op{worst['opamp']}")
        assert worst["tag"] == tag
    assert abs(worst["error"]) == pytest.approx(max(abs(first - 85.80), abs(second - 73.01)))


@pytest.mark.parametrize("label, text", [
    ("empty", ""),
    ("no differential figures", "pm_wcdma_0000_op1_cm_deg = 88.72\n"),
    ("not a number", BENCH_PRINTOUT.replace("85.80", "85.8x")),
    ("not finite", BENCH_PRINTOUT.replace("85.80", "nan")),
    ("margin without crossover", "pm_wcdma_0000_op1_dm_deg = 85.80\n"),
    ("printed twice", BENCH_PRINTOUT + "pm_gsm_1111_op3_dm_deg = 70.00\n"),
    ("wrong unit", "pm_wcdma_0000_op1_dm_mhz = 85.80\nfu_wcdma_0000_op1_dm_mhz = 73.97\n"),
])
def test_garbled_loop_figures_raise(label, text):
    with pytest.raises(ValueError):
        bench_compare.read_loop_figures(text)
    print(f"garbled loop figures rejected: {label}")


def test_loops_missing_on_one_side_raise():
    bench = bench_compare.read_loop_figures(BENCH_PRINTOUT)
    with pytest.raises(ValueError):
        bench_compare.compare_loops(model_rows(85.0, 73.0)[:1], bench)
    with pytest.raises(ValueError):
        bench_compare.worst_disagreement([])
    print("a loop missing from the model or the bench is rejected")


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
