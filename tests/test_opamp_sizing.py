"""Op-amp power minimisation checks"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import opamp_sizing  # noqa: E402

# numerical example of Section III.C
PAPER_K = {"k0": 3.4079e-8, "k1": 1.2566e8, "k2": 2.6526e-9, "k3": 2.3167e-5}


def test_paper_example():
    opt = opamp_sizing.power_optimum(**PAPER_K, tail_legs=2)
    print(f"paper example: Cc {opt['Cc'] * 1e15:.1f} fF, ID5 {opt['ID5'] * 1e6:.1f} uA, "
          f"ID12 {opt['ID12'] * 1e6:.1f} uA")
    assert opt["Cc"] == pytest.approx(848e-15, rel=0.01)
    assert opt["ID5"] == pytest.approx(106e-6, rel=0.02)
    assert opt["ID12"] == pytest.approx(129e-6, rel=0.02)
    assert opt["binds"] == ["none (power minimum of (38))"]


def test_both_floors_bind():
    opt = opamp_sizing.power_optimum(**PAPER_K, id5_min=300e-6, id12_min=150e-6, vcc=1.0, tail_legs=1)
    print(f"both floors: Cc {opt['Cc'] * 1e15:.1f} fF, binds {opt['binds']}")
    assert opt["ID5"] == pytest.approx(300e-6) and opt["ID12"] == pytest.approx(150e-6)
    assert len(opt["binds"]) == 2


def brute_force(k, id5_min, id12_min):
    grid = np.logspace(-14, -10, 40001)
    power = np.maximum(k["k1"] * grid, id5_min) + 2.0 * np.maximum(k["k3"] + k["k2"] * k["k0"] / grid, id12_min)
    return power.min()


@pytest.mark.parametrize("id5_min, id12_min", [(200e-6, 60e-6), (60e-6, 200e-6)])
def test_floors_bind(id5_min, id12_min):
    opt = opamp_sizing.power_optimum(**PAPER_K, id5_min=id5_min, id12_min=id12_min, vcc=1.0, tail_legs=1)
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


def test_garbled_k_factor_raises():
    with pytest.raises(ValueError):
        opamp_sizing.power_optimum(PAPER_K["k0"], float("nan"), PAPER_K["k2"], PAPER_K["k3"])
    print("garbled k factors: a NaN k1 raises")
