"""WCDMA bias checks"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import wcdma_bias  # noqa: E402


def test_bias_legs_as_drawn():
    steps = wcdma_bias.bias_legs_as_drawn()
    print(f"WCDMA bias by op-amp as drawn, in 0.25 uA steps: {steps}")
    assert steps == {1: 29, 2: 38, 3: 42}


def test_bias_legs_off_the_grid_are_rejected(monkeypatch, tmp_path):
    with open(os.path.join(wcdma_bias.ROOT, "circuits", "bias.spice")) as source:
        text = source.read()
    (tmp_path / "circuits").mkdir()
    assert "XM2 NS2 NB VSS VSS sg13_hv_nmos w=9.5u" in text
    (tmp_path / "circuits" / "bias.spice").write_text(text.replace("XM2 NS2 NB VSS VSS sg13_hv_nmos w=9.5u",
                                                                   "XM2 NS2 NB VSS VSS sg13_hv_nmos w=9.55u"))
    monkeypatch.setattr(wcdma_bias, "ROOT", str(tmp_path))
    print("a 9.55 um leg is no 0.25 uA step and must be refused")
    with pytest.raises(RuntimeError, match="off the 0.25 uA steps"):
        wcdma_bias.bias_legs_as_drawn()
    (tmp_path / "circuits" / "bias.spice").write_text(text.replace("XM3W ", "XM3X "))
    with pytest.raises(RuntimeError, match="XM3W"):
        wcdma_bias.bias_legs_as_drawn()


def test_dr_fall_adds_noise_and_gain():
    full = {("tt", "wcdma_0000"): {"own": {1: 1.0, 2: 1.0, 3: 1.0}, "gain": 1.0}}
    # op-amp 3's noise power doubled, op-amp 1's halved, gain down 1%
    trial = {("tt", "wcdma_0000"): {"own": {1: 0.5, 2: 1.0, 3: 2.0}, "gain": 0.99}}
    shares = wcdma_bias.NOISE_SHARES["tt"]
    expected = 10 * math.log10(1 + shares[3] / 100 - 0.5 * shares[1] / 100) - 20 * math.log10(0.99)
    fall = wcdma_bias.dr_fall(trial, full)["tt"]
    print(f"dynamic range falls by {fall:.4f} dB, expected {expected:.4f} dB")
    assert fall == pytest.approx(expected, rel=1e-12)
    assert wcdma_bias.dr_fall(full, full)["tt"] == pytest.approx(0.0, abs=1e-12)


def test_dr_fall_takes_the_worse_code_in_either_order():
    full = {("tt", tag): {"own": {1: 1.0, 2: 1.0, 3: 1.0}, "gain": 1.0} for tag in ("wcdma_0000", "wcdma_1111")}
    worse = {"own": {1: 1.0, 2: 1.0, 3: 1.5}, "gain": 1.0}
    better = {"own": {1: 1.0, 2: 1.0, 3: 1.1}, "gain": 1.0}
    for first, second in ((worse, better), (better, worse)):
        trial = {("tt", "wcdma_0000"): first, ("tt", "wcdma_1111"): second}
        fall = wcdma_bias.dr_fall(trial, full)["tt"]
        print(f"worse code's fall {fall:.4f} dB")
        assert fall == pytest.approx(10 * math.log10(1 + 0.5 * wcdma_bias.NOISE_SHARES["tt"][3] / 100), rel=1e-12)
