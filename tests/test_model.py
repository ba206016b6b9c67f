"""Real-number model, its network reader and its sweep"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import network  # noqa: E402
import sweep  # noqa: E402

PASSIVES = {"rppd": {2000: (20.0, 260.0), 1000: (20.0, 260.0)}, "cmim_area": 1.5e-3, "cmim_edge": 40e-12,
            "tgate_ohm_m": 270.0 * 10e-6}
# Each op-amp at its own WCDMA point, all three apart so that a swapped op-amp shows,
# and op-amps 1 and 3 in GSM, slower at about a quarter of the bias.
OPAMPS = {"wcdma1": {"a0": 3000.0, "p1": 2 * math.pi * 36e3, "w0": 2 * math.pi * 300e6, "q": 0.6},
          "wcdma2": {"a0": 2200.0, "p1": 2 * math.pi * 45e3, "w0": 2 * math.pi * 240e6, "q": 0.5},
          "wcdma3": {"a0": 3600.0, "p1": 2 * math.pi * 28e3, "w0": 2 * math.pi * 340e6, "q": 0.7},
          "gsm": {"a0": 1100.0, "p1": 2 * math.pi * 17e3, "w0": 2 * math.pi * 155e6, "q": 0.4}}
# an op-amp far slower than any of them, 3 MHz of gain-bandwidth
SLOW_OPAMP = {"a0": 300.0, "p1": 2 * math.pi * 10e3, "w0": 2 * math.pi * 30e6, "q": 0.5}
# the op-amp points that each op-amp takes in each mode; op-amp 2 is off in GSM
POINT_OF = {0: {1: "wcdma1", 2: "wcdma2", 3: "wcdma3"}, 1: {1: "gsm", 3: "gsm"}}
# for each point, the assignments that a slipped index would give instead
WRONG_POINTS = {
    "wcdma1": {"op-amps 1 and 2 swapped": {1: "wcdma2", 2: "wcdma1", 3: "wcdma3"},
               "op-amps 1 and 3 swapped": {1: "wcdma3", 2: "wcdma2", 3: "wcdma1"}},
    "wcdma2": {"op-amps 1 and 2 swapped": {1: "wcdma2", 2: "wcdma1", 3: "wcdma3"},
               "op-amps 2 and 3 swapped": {1: "wcdma1", 2: "wcdma3", 3: "wcdma2"}},
    "wcdma3": {"op-amps 1 and 3 swapped": {1: "wcdma3", 2: "wcdma2", 3: "wcdma1"},
               "op-amps 2 and 3 swapped": {1: "wcdma1", 2: "wcdma3", 3: "wcdma2"}},
    "gsm": {"op-amp 1 at its WCDMA point": {1: "wcdma1", 3: "gsm"},
            "op-amp 3 at its WCDMA point": {1: "gsm", 3: "wcdma3"}},
}
# tones that the slow op-amp moves in each mode
SLOW_TONES_HZ = {0: (2e6, 3.5e6), 1: (4e5, 1e6)}

# each trim cell's unit in pF, as its header gives it
TRIM_UNIT_PF = {"cap_trim_real_pole": 0.5984, "cap_trim_low_q_c1": 0.3274, "cap_trim_low_q_c2": 0.4722,
                "cap_trim_high_q_c1": 1.382, "cap_trim_high_q_c2": 0.2933}
# The model's arrays, each with its cell and how many of that cell it counts. The X
# capacitor is two anti-parallel half arrays between the X nodes, which the half circuit counts twice.
SECTION_ARRAYS = {"c1_fb": ("cap_trim_real_pole", 1), "c2_x": ("cap_trim_low_q_c1", 4),
                  "c2_fb": ("cap_trim_low_q_c2", 1), "c3_x": ("cap_trim_high_q_c1", 4),
                  "c3_fb": ("cap_trim_high_q_c2", 1)}


def values(folder=None, opamps=OPAMPS):
    return network.model_values(PASSIVES, opamps, 500.0, folder)


def fastest_pair(v):
    return max(v[f"w0_{point}"] for point in network.OPAMP_POINTS)


def slowed(point):
    """The fixture's op-amps with one operating point replaced."""
    return {name: (SLOW_OPAMP if name == point else given) for name, given in OPAMPS.items()}


def opamp_gain(v, point, s):
    a0, p1, w0, q = (v[f"{key}_{point}"] for key in network.OPAMP_VALUES)
    return a0 / ((1 + s / p1) * (1 + s / (q * w0) + (s / w0) ** 2))


def db(ratio):
    return 20 * math.log10(abs(ratio))


def trimmed(v, name, code):
    return v[f"{name}_fixed"] + sum(v[f"{name}_bit{j}"] for j in range(4) if (code >> j) & 1)


def reference(v, mode, code, freq_hz, points=None):
    """The model's network solved by nodes in the frequency domain, each op-amp at its point."""
    s = 2j * math.pi * freq_hz
    tag = "gsm" if mode else "wcdma"
    points = POINT_OF[mode] if points is None else points
    gains = {number: opamp_gain(v, point, s) for number, point in points.items()}

    # section 1
    g_in, g_fb, c_fb = v[f"g1_in_{tag}"], v[f"g1_fb_{tag}"], trimmed(v, "c1_fb", code)
    vg1 = v["input_gain"] * g_in / (g_in + (1 + gains[1]) * (g_fb + s * c_fb))
    vo1 = -gains[1] * vg1

    def mfb(number, inputs):
        gain = gains[number]
        g_ox, g_xv = v[f"g{number}_out_x_{tag}"], v[f"g{number}_x_vg_{tag}"]
        c_x, c_fb = trimmed(v, f"c{number}_x", code), trimmed(v, f"c{number}_fb", code)
        g_sum = sum(g for g, _ in inputs)
        # unknowns vx and vg, with vo = -A vg
        matrix = np.array([[g_sum + g_ox + g_xv + s * c_x, gain * g_ox - g_xv],
                           [-g_xv, g_xv + (1 + gain) * s * c_fb]])
        rhs = np.array([sum(g * u for g, u in inputs), 0.0])
        _, vg = np.linalg.solve(matrix, rhs)
        return -gain * vg

    vo2 = 0.0 if mode else mfb(2, [(v[f"g2_in_{tag}"], vo1)])
    vo3 = mfb(3, [(v[f"g3_in_{tag}"], vo2), (v[f"g3_in_gsm_{tag}"], -vo1)])
    return -vo3


@pytest.fixture(scope="module")
def built():
    print("building the model")
    subprocess.run(["make", "-C", ROOT, "model"], check=True, stdout=subprocess.DEVNULL)
    return sweep.BINARY


def test_circuits_read_as_built():
    v = values()

    # 2.09 kOhm input and the 19 Ohm WCDMA short, or the 20.3 kOhm GSM segment of eight
    # units and its 45 Ohm switch, then the source behind the sense and its closed 2 um switch
    rin = 20 + 260 * 15.93 / 2
    segment = 8 * (20 + 260 * 19.41 / 2)
    short = 270 * 10 / 140
    gsm_switch = 270 * 10 / 60
    sense = 20 + 260 * 389 + 270 * 10 / 2
    gain = 1 / (1 + 500 / sense)
    assert v["input_gain"] == pytest.approx(gain, rel=1e-9)
    assert 1 / v["g1_in_wcdma"] == pytest.approx(rin + short + 500 * gain, rel=1e-6)
    assert 1 / v["g1_in_gsm"] == pytest.approx(rin + segment + gsm_switch + 500 * gain, rel=1e-6)

    # open switches: the idle input paths carry nothing
    assert v["g2_in_gsm"] < 1e-12
    assert v["g3_in_gsm_wcdma"] < 1e-12
    assert v["g3_in_gsm"] < 1e-12


@pytest.mark.parametrize("cell", sorted(TRIM_UNIT_PF))
def test_trim_cell_bits_are_read(cell):
    library = network.read_library()
    elements = network.flatten(library, cell, {port: port for port in library[cell].ports})
    fixed, bits = network.trim_array(elements, "B", "A", PASSIVES)
    unit = fixed / 21
    print(f"{cell}: unit {unit * 1e12:.4f} pF, bits of {', '.join(f'{bit / unit:.6g}' for bit in bits)} units")
    assert unit == pytest.approx(TRIM_UNIT_PF[cell] * 1e-12, rel=1e-3, abs=0)
    assert [bit / unit for bit in bits] == pytest.approx([1, 2, 4, 8], rel=1e-9)


@pytest.mark.parametrize("name", sorted(SECTION_ARRAYS))
def test_section_arrays_are_read(name):
    cell, count = SECTION_ARRAYS[name]
    v = values()
    unit = v[f"{name}_fixed"] / 21
    print(f"{name}: {count} x {cell}, unit {unit * 1e12:.4f} pF")
    assert unit == pytest.approx(count * TRIM_UNIT_PF[cell] * 1e-12, rel=1e-3, abs=0)
    assert [v[f"{name}_bit{j}"] / unit for j in range(4)] == pytest.approx([1, 2, 4, 8], rel=1e-9)


def test_dummy_capacitors_read_as_nothing(tmp_path):
    print("dummies with both plates on VSS in every trim cell leave every model value as it was")
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    for cell in TRIM_UNIT_PF:
        path = tmp_path / "circuits" / f"{cell}.spice"
        text = path.read_text()
        assert text.count(f".ends {cell}") == 1
        dummies = "XDTEST1 VSS VSS cap_cmim w=20u l=20u\nXDTEST2 VSS VSS cap_cmim w=30u l=30u\n"
        path.write_text(text.replace(f".ends {cell}", dummies + f".ends {cell}"))
    assert values(str(tmp_path / "circuits")) == values()


def test_lost_bit_switch_fails(tmp_path):
    print("bit 2 of the low-Q C2 cell without its switch adds nothing, which must fail")
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    path = tmp_path / "circuits" / "cap_trim_low_q_c2.spice"
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(("XS2N ", "XS2P "))]
    assert len(lines) - len(kept) == 2
    path.write_text("".join(kept))
    with pytest.raises(network.NetworkError, match="bit 2 .* adds no capacitance"):
        values(str(tmp_path / "circuits"))


def test_one_sided_x_array_fails(tmp_path):
    print("a C1 drawn as one array between XA and XB puts every trim switch on XB, which must fail")
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    path = tmp_path / "circuits" / "biquad_high_q_net.spice"
    text = path.read_text()
    halves = ("XC1A XA XB T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_high_q_c1\n"
              "XC1B XB XA T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_high_q_c1\n")
    assert halves in text
    path.write_text(text.replace(halves, "XC1 XA XB T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_high_q_c1\n"))
    with pytest.raises(network.NetworkError, match="XA and .*XB carry unequal devices"):
        values(str(tmp_path / "circuits"))


def test_reversed_trim_bits_are_read(tmp_path):
    print("the planted fault hands every array its bits in reverse order")
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    patch = os.path.join(ROOT, "tests", "faults", "cap_trim_bits_reversed.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=tmp_path, check=True)
    v = values(str(tmp_path / "circuits"))
    w = values()
    for name in SECTION_ARRAYS:
        bits = [v[f"{name}_bit{j}"] for j in range(4)]
        print(f"  {name}: bits of {', '.join(f'{bit * 1e12:.3f}' for bit in bits)} pF")
        assert v[f"{name}_fixed"] == pytest.approx(w[f"{name}_fixed"], rel=1e-9, abs=0)
        assert bits == pytest.approx([w[f"{name}_bit{j}"] for j in (3, 2, 1, 0)], rel=1e-9, abs=0)


def test_unknown_element_fails(tmp_path):
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    path = tmp_path / "circuits" / "real_pole_net.spice"
    text = path.read_text().replace("XRFP OP MFP VSS rppd w=2u l=20.63u b=0", "XRFP OP MFP res_metal1 w=2u l=20.63u")
    path.write_text(text)
    with pytest.raises(network.NetworkError, match="res_metal1, which the model does not know"):
        values(str(tmp_path / "circuits"))


def test_power_down_device_is_left_out():
    print("the sense's VCM pull-down is open in operation and leaves no element")
    library = network.read_library()
    nets = {"INP": "INP", "INN": "INN", "VCM": "VCM", "VDD": "VDD", "VSS": "VSS", "PD": "PDO", "PDB": "PDOB"}
    elements = network.flatten(library, "vcm_sense", nets)
    kinds = sorted(kind for kind, _, _, _ in elements)
    print(f"  {kinds}")
    assert kinds == ["cap_cmim", "rppd", "rppd", "tgate", "tgate"]
    assert all(network.switch_on(pins[2], 0, 0) for kind, pins, _, _ in elements if kind == "tgate")


@pytest.mark.parametrize("gate", ["PDB", "VDD"])
def test_conducting_bare_device_fails(tmp_path, gate):
    print(f"a bare NMOS gated by {gate} conducts in operation, so the reader must refuse it")
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    path = tmp_path / "circuits" / "vcm_sense.spice"
    text = path.read_text()
    assert "XMPD VCM PD VSS VSS sg13_hv_nmos" in text
    path.write_text(text.replace("XMPD VCM PD VSS VSS sg13_hv_nmos", f"XMPD VCM {gate} VSS VSS sg13_hv_nmos"))
    with pytest.raises(network.NetworkError, match="sg13_hv_nmos, which the model does not know"):
        values(str(tmp_path / "circuits"))


def test_gsm_input_switch_is_read(tmp_path):
    print("GSM input switches driven by WC leave GSM with no input and WCDMA with the segment across its short")
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    path = tmp_path / "circuits" / "real_pole_net.spice"
    text = path.read_text()
    drives = {"XSGIPN GIP GS VN": "XSGIPN GIP WC VN", "XSGIPP GIP GSB VN": "XSGIPP GIP WCB VN",
              "XSGINN GIN GS VP": "XSGINN GIN WC VP", "XSGINP GIN GSB VP": "XSGINP GIN WCB VP"}
    for old, new in drives.items():
        assert old in text
        text = text.replace(old, new)
    path.write_text(text)
    swapped, good = values(str(tmp_path / "circuits")), values()
    print(f"  GSM input {swapped['g1_in_gsm']:.3g} S, WCDMA input {1 / swapped['g1_in_wcdma']:.2f} "
          f"against {1 / good['g1_in_wcdma']:.2f} Ohm")
    assert swapped["g1_in_gsm"] < 1e-12
    short, path = 270 * 10 / 140, 8 * (20 + 260 * 19.41 / 2) + 270 * 10 / 60
    drop = short - short * path / (short + path)
    assert 1 / good["g1_in_wcdma"] - 1 / swapped["g1_in_wcdma"] == pytest.approx(drop, rel=1e-3)


def test_extra_path_fails(tmp_path):
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    path = tmp_path / "circuits" / "biquad_low_q_net.spice"
    text = path.read_text().replace(".ends biquad_low_q_net", "XRX IP OP VSS rppd w=2u l=20u b=0\n.ends biquad_low_q_net")
    path.write_text(text)
    with pytest.raises(network.NetworkError):
        values(str(tmp_path / "circuits"))


@pytest.mark.parametrize("mode,code", [(0, 0b1000), (0, 0b0001), (1, 0b1000), (1, 0b1110)])
def test_model_matches_its_network(built, tmp_path, mode, code):
    v = values()
    path = tmp_path / "values.txt"
    network.write_values(v, str(path))
    frequencies = (1e5, 1e6, 3.5e6, 7.2e6, 20e6) if mode == 0 else (1e4, 2e5, 4e5, 1e6, 3.2e6)
    with sweep.Model(str(path), w0=fastest_pair(v)) as model:
        dc = model.gain(mode, code, 0.0)
        print(f"mode {mode} code {code:04b}: DC {dc.real:.6f} against {reference(v, mode, code, 0.0).real:.6f}")
        assert dc.real == pytest.approx(reference(v, mode, code, 0.0).real, rel=1e-4)
        for freq in frequencies:
            found = model.gain(mode, code, freq)
            expected = reference(v, mode, code, freq)
            error_db = 20 * math.log10(abs(found) / abs(expected))
            print(f"  {freq / 1e6:8.3f} MHz: {20 * math.log10(abs(found)):8.3f} dB, error {error_db:+.4f} dB")
            assert abs(error_db) < 0.01
            # the input is held over each step, which delays the output by half a step
            lag = math.degrees(math.pi * freq * sweep.STEP_S)
            assert abs(math.degrees(np.angle(found / expected)) + lag) < 0.05


@pytest.mark.parametrize("point", network.OPAMP_POINTS)
def test_each_opamp_takes_its_own_point(built, tmp_path, point):
    changed = 1 if point == "gsm" else 0
    kept = 1 - changed
    print(f"a slow op-amp at {point} must move {sweep.MODES[changed]} as its network predicts "
          f"and leave {sweep.MODES[kept]} as it was")
    good, slow = values(), values(opamps=slowed(point))
    for name in network.OPAMP_POINTS:
        expected = SLOW_OPAMP if name == point else OPAMPS[name]
        assert [slow[f"{key}_{name}"] for key in network.OPAMP_VALUES] == \
            [expected[key] for key in network.OPAMP_VALUES]
    answers = {}
    for name, v in (("good", good), ("slow", slow)):
        path = tmp_path / f"{name}_values.txt"
        network.write_values(v, str(path))
        with sweep.Model(str(path), w0=fastest_pair(v)) as model:
            answers[name] = {mode: [model.gain(mode, 8, freq) for freq in SLOW_TONES_HZ[mode]] for mode in (0, 1)}

    # the slowed point, where it belongs, explains the move
    misses = {wrong: 0.0 for wrong in WRONG_POINTS[point]}
    for freq, found, before in zip(SLOW_TONES_HZ[changed], answers["slow"][changed], answers["good"][changed]):
        shift_db = db(found / before)
        error_db = db(found / reference(slow, changed, 8, freq))
        print(f"  {freq / 1e6:.2f} MHz moves {shift_db:+.3f} dB, {error_db:+.4f} dB from its network")
        assert abs(shift_db) > 1.0
        assert abs(error_db) < 0.01
        for wrong, points in WRONG_POINTS[point].items():
            misses[wrong] = max(misses[wrong], abs(db(found / reference(slow, changed, 8, freq, points))))

    # each slipped index would have missed by far more than the model's error
    for wrong, miss_db in misses.items():
        print(f"  {wrong} would miss by {miss_db:.2f} dB")
        assert miss_db > 1.0

    # the other mode takes none of the slowed values
    moved = max(abs(after - before) for after, before in zip(answers["slow"][kept], answers["good"][kept]))
    print(f"  {sweep.MODES[kept]} moves by {moved:.3g}")
    assert answers["slow"][kept] == answers["good"][kept]


def test_opamp_values_by_point():
    v = values()
    print(f"{len(v)} values, op-amp values at {', '.join(network.OPAMP_POINTS)}")
    assert len(v) == 60
    opamp_names = {name for name in v if name.split("_")[0] in network.OPAMP_VALUES}
    assert opamp_names == {f"{key}_{point}" for key in network.OPAMP_VALUES for point in network.OPAMP_POINTS}
    for point, given in OPAMPS.items():
        assert [v[f"{key}_{point}"] for key in network.OPAMP_VALUES] == [given[key] for key in network.OPAMP_VALUES]


@pytest.mark.parametrize("point", network.OPAMP_POINTS)
def test_missing_opamp_point_fails(point):
    opamps = {name: given for name, given in OPAMPS.items() if name != point}
    with pytest.raises(network.NetworkError, match=f"no op-amp values for {point}$"):
        values(opamps=opamps)


def test_garbled_opamp_values_fail():
    print("op-amp values by mode, an unknown point or a point without its Q must fail")
    with pytest.raises(network.NetworkError, match="no op-amp values for wcdma1"):
        values(opamps={"wcdma": OPAMPS["wcdma1"], "gsm": OPAMPS["gsm"]})
    with pytest.raises(network.NetworkError, match="op-amp values for wcdma, which the model does not know"):
        values(opamps=dict(OPAMPS, wcdma=OPAMPS["wcdma1"]))
    without_q = {key: number for key, number in OPAMPS["wcdma3"].items() if key != "q"}
    with pytest.raises(network.NetworkError, match="the op-amp values for wcdma3 lack q"):
        values(opamps=dict(OPAMPS, wcdma3=without_q))


def test_cutoff_of_known_network(built, tmp_path):
    v = values()
    path = tmp_path / "values.txt"
    network.write_values(v, str(path))
    with sweep.Model(str(path), w0=fastest_pair(v)) as model:
        found = sweep.cutoff_hz(model, 0, 8)
    frequency = np.logspace(6, 7, 20001)
    response = np.abs([reference(v, 0, 8, f) for f in frequency])
    expected = frequency[np.argmax(20 * np.log10(response / abs(reference(v, 0, 8, 0.0))) < -3)]
    print(f"cutoff {found / 1e6:.5f} MHz against {expected / 1e6:.5f} MHz")
    assert found == pytest.approx(expected, rel=2e-4)


@pytest.mark.parametrize("name", ["c2_fb_bit3", "q_wcdma2"])
def test_missing_value_fails(built, tmp_path, name):
    v = values()
    del v[name]
    path = tmp_path / "values.txt"
    network.write_values(v, str(path))
    with pytest.raises(sweep.ModelError, match="holds 59 values, expected 60"):
        with sweep.Model(str(path)) as model:
            model.gain(0, 8, 0.0)


def test_unknown_value_and_bad_job_fail(built, tmp_path):
    v = values()
    v["g9_in_wcdma"] = 1e-3
    path = tmp_path / "values.txt"
    network.write_values(v, str(path))
    with pytest.raises(sweep.ModelError):
        with sweep.Model(str(path)) as model:
            model.gain(0, 8, 0.0)
    del v["g9_in_wcdma"]
    network.write_values(v, str(path))
    with pytest.raises(sweep.ModelError):
        with sweep.Model(str(path)) as model:
            model.gain(0, 16, 0.0)


def test_values_by_mode_fail(built, tmp_path):
    print("a values file with one op-amp by mode must fail in the model")
    v = values()
    for key in network.OPAMP_VALUES:
        v[f"{key}_wcdma"] = v.pop(f"{key}_wcdma1")
    path = tmp_path / "values.txt"
    network.write_values(v, str(path))
    with pytest.raises(sweep.ModelError, match="unknown value a0_wcdma "):
        with sweep.Model(str(path)) as model:
            model.gain(0, 8, 0.0)


def test_step_too_long_for_the_pair_fails(tmp_path):
    with pytest.raises(sweep.ModelError):
        sweep.Model(str(tmp_path / "unused.txt"), step_s=1e-9, w0=2 * math.pi * 300e6)


def test_smallest_fall():
    # each step falls by 120 kHz, the smallest share at code 0000
    falling = {code: 4e6 - 120e3 * code for code in range(16)}
    assert sweep.smallest_fall_pct(falling) == pytest.approx(3.0)
    rising = dict(falling)
    rising[5], rising[6] = falling[6], falling[5]
    assert sweep.smallest_fall_pct(rising) < 0
    # the same rise, placed the other way round, is found too
    rising = dict(falling)
    rising[14], rising[15] = falling[15], falling[14]
    assert sweep.smallest_fall_pct(rising) < 0
    with pytest.raises(sweep.ModelError):
        sweep.smallest_fall_pct({code: 1.0 for code in range(15)})


@pytest.mark.parametrize("edit, message", [
    (("XSFPP MFP WCB VN VDD sg13_hv_pmos w=280u", "XSFPP MFP WCB VN VDD sg13_hv_pmos w=140u"), "XSFPN has no PMOS"),
    (("XSFPP MFP WCB VN VDD", "XSFPP MFP GSB VN VDD"), "XSFPN has no PMOS"),
    (("XSFPN MFP WC VN VSS sg13_hv_nmos w=140u l=0.45u ng=14\n", ""), "XSFPP has no NMOS"),
])
def test_mode_switch_pairs_are_checked(tmp_path, edit, message):
    print(f"a mode switch whose PMOS is off its pair fails: {message}")
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    path = tmp_path / "circuits" / "real_pole_net.spice"
    text = path.read_text()
    assert edit[0] in text
    path.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(network.NetworkError, match=message):
        values(str(tmp_path / "circuits"))


def test_mode_switch_pair_reads_as_one_tgate():
    print("each mode switch's NMOS and PMOS read as one switch of the NMOS width")
    library = network.read_library()
    nets = {port: port for port in library["real_pole_net"].ports}
    switches = [e for e in network.flatten(library, "real_pole_net", nets) if e[0] == "tgate"]
    widths = sorted((e[3], e[2]["wn"], e[2]["wp"]) for e in switches)
    print(f"  {widths}")
    assert [name for name, _, _ in widths] == ["XSFNN", "XSFPN", "XSGINN", "XSGIPN", "XSINN", "XSIPN"]
    assert [wn for _, wn, _ in widths] == pytest.approx([140e-6, 140e-6, 60e-6, 60e-6, 140e-6, 140e-6])
    assert all(wp == pytest.approx(2 * wn) for _, wn, wp in widths)
