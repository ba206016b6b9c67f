"""GSM operating point checks"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import gsm_operating_point as gsm  # noqa: E402
import loop_model  # noqa: E402
import opamp_sizing  # noqa: E402


def chain_network(freq, rin=2e3, rf=10e3, rload=5e3, rnext=20e3):
    """Two inverting stages in half circuit: g1 o1 g3 o3, every resistor real."""
    ports = ["g1", "o1", "g3", "o3"]
    y = np.zeros((freq.size, 4, 4), dtype=complex)
    for a, b, g in ((0, 1, 1 / rf), (1, 2, 1 / rnext), (2, 3, 1 / rnext)):
        y[:, a, a] += g
        y[:, b, b] += g
        y[:, a, b] -= g
        y[:, b, a] -= g
    y[:, 0, 0] += 1 / rin
    y[:, 3, 3] += 1 / rload
    return {"freq": freq, "ports": ports, "Y": y, "loops": (1, 3)}


def test_peak_load_currents_of_a_resistive_chain():
    freq = np.logspace(4, 6, 41)
    devices = {"Rfb": 30e3, "Cfb": 0.0, "Cfb_end": 0.0}
    peaks = gsm.peak_load_currents(chain_network(freq), devices, 0.3)
    # unity second stage, so both outputs swing 0.3 V
    first = 0.3 / 10e3 + 0.3 / 20e3 + 0.3 / 30e3
    last = 0.3 / 20e3 + 0.3 / 5e3 + 0.3 / 30e3
    print(f"resistive chain: {peaks[1] * 1e6:.1f} and {peaks[3] * 1e6:.1f} uA, "
          f"expected {first * 1e6:.1f} and {last * 1e6:.1f} uA")
    assert peaks[1] == pytest.approx(first, rel=1e-9)
    assert peaks[3] == pytest.approx(last, rel=1e-9)


def test_peak_load_currents_raise_on_a_garbled_network():
    freq = np.logspace(4, 6, 41)
    network = chain_network(freq)
    network["Y"][:, 2, :] = 0.0
    with pytest.raises(np.linalg.LinAlgError):
        gsm.peak_load_currents(network, {"Rfb": 30e3, "Cfb": 0.0, "Cfb_end": 0.0}, 0.3)
    print("a network whose virtual-ground row is empty is rejected")


def step(steps, met=True, load_ok=True, noise_ok=True):
    return {"steps": steps, "margin": {"met": met}, "load_ok": load_ok, "noise_ok": noise_ok}


@pytest.mark.parametrize("below, reason", [
    (step(1, load_ok=False), "second stage against 1.2 x its peak load"),
    (step(1, noise_ok=False), "gm1 floor from the GSM dynamic range"),
    (step(1, met=False), "phase margin at every GSM zero ratio"),
    (step(1, met=False, load_ok=False),
     "second stage against 1.2 x its peak load; phase margin at every GSM zero ratio"),
])
def test_binding_floor_names_what_stops_the_step_below(below, reason):
    text = gsm.binding_floor(step(2), [below, step(2)])
    print(f"binding floor: {text}")
    assert text == reason
    assert gsm.binding_floor(step(1), [step(1)]).startswith("none")


def test_drawn_lengths_match_the_search_on_its_grid():
    searched = {"fixed": gsm.on_grid(15.19e-6 + 2e-9), "switched": gsm.on_grid(9.76e-6 - 3e-9)}
    drawn = loop_model.nulling_lengths()
    print(f"searched {searched}, drawn {drawn}")
    assert gsm.on_grid_lengths(drawn) == gsm.on_grid_lengths(searched) == {"fixed": 1519, "switched": 976}
    assert gsm.on_grid_lengths(dict(drawn, fixed=15.20e-6)) != gsm.on_grid_lengths(searched)


def test_gsm_zero_placement_and_the_wcdma_rc(monkeypatch):
    gm1, gm2, ron = 0.8e-3, 1.2e-3, 90.0
    passives = {"rc_per_m": 129.2e6, "rc_heads": 35.0}
    monkeypatch.setattr(gsm, "opamp_devices", lambda *args: {"m1": {"gm": gm1}, "m14": {"gm": gm2}, "V1": 0.8})
    monkeypatch.setattr(gsm, "switch_at", lambda *args: {"g": 1.0 / ron})
    monkeypatch.setattr(gsm, "gsm_point", lambda steps: {"bias": steps / 40})
    design = {"Rc": 820.0, "points": {}}
    data = {"tables": None, "temp": 27.0, "passives": passives, "switches": None}
    for ratio in (1.0, 2.0, 3.0):
        found = gsm.gsm_nulling(design, data, 10, ratio)
        fixed = loop_model.rppd_value(passives, found["lengths"]["fixed"])
        switched = loop_model.rppd_value(passives, found["lengths"]["switched"])
        wcdma = 1.0 / (1.0 / fixed + 1.0 / (switched + ron))
        print(f"ratio {ratio:g}: XRC {fixed:.1f} Ohm, XRW {switched:.1f} Ohm, WCDMA Rc {wcdma:.1f} Ohm")
        assert fixed == pytest.approx(1.0 / gm2 + 1.0 / (ratio * gm1), abs=passives["rc_per_m"] * gsm.RC_GRID)
        assert wcdma == pytest.approx(820.0, abs=2.0)
        assert found["lengths"]["fixed"] / gsm.RC_GRID == pytest.approx(
            round(found["lengths"]["fixed"] / gsm.RC_GRID), abs=1e-6)

    print("a GSM Rc below the WCDMA Rc has no XRW")
    assert gsm.gsm_nulling(dict(design, Rc=5e3), data, 10, 1.0) is None


def test_gsm_leg_and_nulling_pair_as_drawn():
    leg = gsm.gsm_leg_as_drawn()
    drawn = loop_model.nulling_as_drawn()
    print(f"GSM leg {leg * 1e6:.2f} uA, nulling resistor as drawn: {drawn}")
    assert leg == pytest.approx(2.75e-6, rel=1e-9, abs=0)
    assert drawn["fixed"] == pytest.approx((2e-6, 15.19e-6), rel=1e-9, abs=0)
    assert drawn["switched"] == pytest.approx((2e-6, 9.76e-6), rel=1e-9, abs=0)
    assert drawn["rc_switch"] == pytest.approx((20e-6, 0.45e-6, 2), rel=1e-9, abs=0)
    assert loop_model.nulling_lengths(drawn) == {"fixed": drawn["fixed"][1], "switched": drawn["switched"][1]}
    with pytest.raises(RuntimeError):
        loop_model.nulling_lengths(dict(drawn, fixed=(1e-6, 15.19e-6)))


def test_the_opamp_has_no_segment_and_its_switch_takes_rcw():
    with open(os.path.join(loop_model.ROOT, "circuits", "opamp.spice")) as source:
        cards = [card.split() for card in loop_model.network.spice_cards(source.read())]
    names = {words[0].upper() for words in cards}
    gates = {words[0].upper(): words[2].upper() for words in cards if words[0].upper() in ("XMW1", "XMW2")}
    print(f"nulling switch gates: {gates}")
    assert gates == {"XMW1": "RCW", "XMW2": "RCW"}
    for name in ("XMSA1", "XMSB1", "XMHA1", "XMHB1", "XCG1_1", "XMBH", "XMNH", "XMN6"):
        assert name not in names, name


def test_a_nulling_switch_on_another_gate_is_rejected(monkeypatch, tmp_path):
    with open(os.path.join(loop_model.ROOT, "circuits", "opamp.spice")) as source:
        text = source.read()
    assert "XMW1 RW1 RCW CZN" in text
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "opamp.spice").write_text(text.replace("XMW1 RW1 RCW CZN", "XMW1 RW1 VDD CZN"))
    monkeypatch.setattr(loop_model, "ROOT", str(tmp_path))
    print("XMW1 with its gate on VDD must be refused")
    with pytest.raises(RuntimeError, match="not RCW"):
        loop_model.nulling_as_drawn()


def test_gsm_point_scales_the_bias():
    point = gsm.gsm_point(11)
    print(f"GSM point at 11 of {gsm.GSM_BIAS_STEPS}: {point}")
    assert point == {"bias": pytest.approx(0.275, abs=0)}
    assert opamp_sizing.wcdma_point() == {"bias": 1.0}
