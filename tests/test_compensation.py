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


# GSM operating point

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
    peaks = comp.peak_load_currents(chain_network(freq), devices, 0.3)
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
        comp.peak_load_currents(network, {"Rfb": 30e3, "Cfb": 0.0, "Cfb_end": 0.0}, 0.3)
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
    text = comp.binding_floor(step(2), [below, step(2)])
    print(f"binding floor: {text}")
    assert text == reason
    assert comp.binding_floor(step(1), [step(1)]).startswith("none")


def test_drawn_lengths_match_the_search_on_its_grid():
    searched = {"fixed": comp.on_grid(15.19e-6 + 2e-9), "switched": comp.on_grid(9.76e-6 - 3e-9)}
    drawn = loop_model.nulling_lengths()
    print(f"searched {searched}, drawn {drawn}")
    assert comp.on_grid_lengths(drawn) == comp.on_grid_lengths(searched) == {"fixed": 1519, "switched": 976}
    assert comp.on_grid_lengths(dict(drawn, fixed=15.20e-6)) != comp.on_grid_lengths(searched)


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


def test_gsm_zero_placement_and_the_wcdma_rc(monkeypatch):
    gm1, gm2, ron = 0.8e-3, 1.2e-3, 90.0
    passives = {"rc_per_m": 129.2e6, "rc_heads": 35.0}
    monkeypatch.setattr(comp, "opamp_devices", lambda *args: {"m1": {"gm": gm1}, "m14": {"gm": gm2}, "V1": 0.8})
    monkeypatch.setattr(comp, "switch_at", lambda *args: {"g": 1.0 / ron})
    monkeypatch.setattr(comp, "gsm_point", lambda steps: {"bias": steps / 40})
    design = {"Rc": 820.0, "points": {}}
    data = {"tables": None, "temp": 27.0, "passives": passives, "switches": None}
    for ratio in (1.0, 2.0, 3.0):
        found = comp.gsm_nulling(design, data, 10, ratio)
        fixed = loop_model.rppd_value(passives, found["lengths"]["fixed"])
        switched = loop_model.rppd_value(passives, found["lengths"]["switched"])
        wcdma = 1.0 / (1.0 / fixed + 1.0 / (switched + ron))
        print(f"ratio {ratio:g}: XRC {fixed:.1f} Ohm, XRW {switched:.1f} Ohm, WCDMA Rc {wcdma:.1f} Ohm")
        assert fixed == pytest.approx(1.0 / gm2 + 1.0 / (ratio * gm1), abs=passives["rc_per_m"] * comp.RC_GRID)
        assert wcdma == pytest.approx(820.0, abs=2.0)
        assert found["lengths"]["fixed"] / comp.RC_GRID == pytest.approx(
            round(found["lengths"]["fixed"] / comp.RC_GRID), abs=1e-6)

    print("a GSM Rc below the WCDMA Rc has no XRW")
    assert comp.gsm_nulling(dict(design, Rc=5e3), data, 10, 1.0) is None


def test_gsm_leg_and_nulling_pair_as_drawn():
    leg = comp.gsm_leg_as_drawn()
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
    point = comp.gsm_point(11)
    print(f"GSM point at 11 of {comp.GSM_BIAS_STEPS}: {point}")
    assert point == {"bias": pytest.approx(0.275, abs=0)}
    assert comp.wcdma_point() == {"bias": 1.0}


def test_bias_legs_as_drawn():
    steps = comp.bias_legs_as_drawn()
    print(f"WCDMA bias by op-amp as drawn, in 0.25 uA steps: {steps}")
    assert steps == {1: 29, 2: 29, 3: 42}


def test_bias_legs_off_the_grid_are_rejected(monkeypatch, tmp_path):
    with open(os.path.join(comp.ROOT, "circuits", "bias.spice")) as source:
        text = source.read()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "bias.spice").write_text(text.replace("XM2 NS2 NB VSS VSS sg13_hv_nmos w=7.25u",
                                                                   "XM2 NS2 NB VSS VSS sg13_hv_nmos w=7.3u"))
    monkeypatch.setattr(comp, "ROOT", str(tmp_path))
    print("a 7.3 um leg is no 0.25 uA step and must be refused")
    with pytest.raises(RuntimeError, match="off the 0.25 uA steps"):
        comp.bias_legs_as_drawn()
    (tmp_path / "circuits" / "bias.spice").write_text(text.replace("XM3W ", "XM3X "))
    with pytest.raises(RuntimeError, match="XM3W"):
        comp.bias_legs_as_drawn()


def test_dr_fall_adds_noise_and_gain():
    full = {("tt", "wcdma_0000"): {"own": {1: 1.0, 2: 1.0, 3: 1.0}, "gain": 1.0}}
    # op-amp 3's noise power doubled, op-amp 1's halved, gain down 1%
    trial = {("tt", "wcdma_0000"): {"own": {1: 0.5, 2: 1.0, 3: 2.0}, "gain": 0.99}}
    shares = comp.NOISE_SHARES["tt"]
    expected = 10 * math.log10(1 + shares[3] / 100 - 0.5 * shares[1] / 100) - 20 * math.log10(0.99)
    fall = comp.dr_fall(trial, full)["tt"]
    print(f"dynamic range falls by {fall:.4f} dB, expected {expected:.4f} dB")
    assert fall == pytest.approx(expected, rel=1e-12)
    assert comp.dr_fall(full, full)["tt"] == pytest.approx(0.0, abs=1e-12)


def test_dr_fall_takes_the_worse_code_in_either_order():
    full = {("tt", tag): {"own": {1: 1.0, 2: 1.0, 3: 1.0}, "gain": 1.0} for tag in ("wcdma_0000", "wcdma_1111")}
    worse = {"own": {1: 1.0, 2: 1.0, 3: 1.5}, "gain": 1.0}
    better = {"own": {1: 1.0, 2: 1.0, 3: 1.1}, "gain": 1.0}
    for first, second in ((worse, better), (better, worse)):
        trial = {("tt", "wcdma_0000"): first, ("tt", "wcdma_1111"): second}
        fall = comp.dr_fall(trial, full)["tt"]
        print(f"worse code's fall {fall:.4f} dB")
        assert fall == pytest.approx(10 * math.log10(1 + 0.5 * comp.NOISE_SHARES["tt"][3] / 100), rel=1e-12)
