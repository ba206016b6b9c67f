"""Op-amp sizes against the derivation"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# derivation line label: netlist devices that carry its size
DEVICES = {
    "M5 tail": ["XM5"],
    "M1/M2": ["XM1", "XM2"],
    "M13/M14": ["XM13", "XM14"],
    "M3/M4": ["XM3", "XM4"],
    "M11/M12": ["XM11", "XM12"],
    "Cc cap_cmim": ["XCC1", "XCC2"],
    "XRC rppd": ["XRC1", "XRC2"],
    "XRW rppd": ["XRW1", "XRW2"],
}
# GSM mirror legs of circuits/bias.spice, which the derivation's GSM bias leg sizes
GSM_LEGS = ["XM1G", "XMC1G", "XM3G", "XMC3G"]
# WCDMA mirror legs, one label for each op-amp's leg in the derivation
WCDMA_LEGS = {"WCDMA bias leg 1": ["XM1W", "XMC1W"], "WCDMA bias leg 2": ["XM2", "XMC2"],
              "WCDMA bias leg 3": ["XM3W", "XMC3W"]}


def microns(text, key):
    found = re.search(rf"\b{key}=([\d.]+)u\b", text)
    if not found:
        raise ValueError(f"no {key} in: {text}")
    return float(found[1])


def derived_sizes(output):
    """Width and length of each device group from section (g) of the derivation."""
    sizes = {}
    for label in (*DEVICES, "GSM bias leg", *WCDMA_LEGS):
        line = next((line for line in output.splitlines() if line.strip().startswith(label)), None)
        if line is None:
            raise ValueError(f"the derivation printed no line for {label}")
        sizes[label] = (microns(line, "w"), microns(line, "l"))
    return sizes


def netlist_units(text):
    """Units of each device: XM1_3 is a unit of XM1, XM5 a device of one unit."""
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next(words[i - 1] for i, word in enumerate(words) if "=" in word)
        name = re.sub(r"_\d+$", "", words[0])
        devices.setdefault(name, []).append((model, microns(line, "w"), microns(line, "l")))
    return devices


def device_size(units):
    """Size to compare with the derivation: total width of MOS units (one L),
    total area of capacitor units as a square's side, total length of
    resistor units in series (one width)."""
    models = {model for model, _, _ in units}
    if len(models) != 1:
        raise ValueError(f"units of different models: {sorted(models)}")
    model = models.pop()
    if model == "cap_cmim":
        side = sum(w * l for _, w, l in units) ** 0.5
        return side, side
    if model == "rppd":
        widths = {w for _, w, _ in units}
        if len(widths) != 1:
            raise ValueError(f"resistor units of different widths: {sorted(widths)}")
        return widths.pop(), sum(l for _, _, l in units)
    lengths = {l for _, _, l in units}
    if len(lengths) != 1:
        raise ValueError(f"transistor units of different lengths: {sorted(lengths)}")
    return sum(w for _, w, _ in units), lengths.pop()


def mismatches(derived, devices, groups=DEVICES):
    found = []
    for label, names in groups.items():
        for name in names:
            used = device_size(devices[name])
            print(f"  {name}: {len(devices[name])} unit(s), netlist {used}, derivation {derived[label]}")
            if used != pytest.approx(derived[label], rel=0.01):
                found.append(name)
    return found


def test_parsers_read_a_known_line():
    print("reading a derivation line and a netlist line")
    text = "\n".join(f"  {label} w=10.5u l=2u ng=1" for label in (*DEVICES, "GSM bias leg", *WCDMA_LEGS))
    assert derived_sizes(text)["M1/M2"] == (10.5, 2.0)
    with pytest.raises(ValueError):
        derived_sizes("  M5 tail w=150u l=1u ng=15")
    with pytest.raises(ValueError):
        microns("XM1 a b c d sg13_hv_pmos l=1u", "w")


def test_units_add_up():
    print("summing units of a known netlist")
    text = "\n".join([
        "XM1_1 d g s b sg13_hv_pmos w=54.3u l=0.5u ng=2",
        "XM1_2 d g s b sg13_hv_pmos w=54.3u l=0.5u ng=2",
        "XCC1_1 t b cap_cmim w=22.25u l=22.25u",
        "XCC1_2 t b cap_cmim w=22.25u l=22.25u",
        "XCC1_3 t b cap_cmim w=22.25u l=22.25u",
        "XCC1_4 t b cap_cmim w=22.25u l=22.25u",
        "XR_1 a m VSS rppd w=1u l=48u b=0",
        "XR_2 m b VSS rppd w=1u l=48u b=0",
    ])
    devices = netlist_units(text)
    assert device_size(devices["XM1"]) == pytest.approx((108.6, 0.5))
    assert device_size(devices["XCC1"]) == pytest.approx((44.5, 44.5))
    assert device_size(devices["XR"]) == pytest.approx((1.0, 96.0))
    with pytest.raises(ValueError):
        device_size(netlist_units("XM1_1 d g s b sg13_hv_pmos w=1u l=0.5u\nXM1_2 d g s b sg13_hv_pmos w=1u l=1u")["XM1"])

    print("a unit short of the total is caught")
    derived = {label: (1.0, 1.0) for label in DEVICES}
    derived["M1/M2"] = (108.6, 0.5)
    short = {name: [("sg13_hv_pmos", 1.0, 1.0)] for names in DEVICES.values() for name in names}
    short["XM1"] = devices["XM1"][:1]
    short["XM2"] = devices["XM1"]
    assert mismatches(derived, short) == ["XM1"]


@pytest.fixture(scope="module")
def derivation():
    print("running model/compensation.py")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "compensation.py")],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_opamp_sizes_come_from_the_derivation(derivation):
    derived = derived_sizes(derivation)
    with open(os.path.join(ROOT, "circuits", "opamp.spice")) as netlist:
        devices = netlist_units(netlist.read())
    assert mismatches(derived, devices) == []


GSM_LOOP = re.compile(r"^\s*(gsm_\d{4})\s+op(\d): phase margin ([\d.]+) deg at ([\d.]+) MHz$")


def test_gsm_point_meets_its_target(derivation):
    print("reading section (d) and the GSM loops of section (f)")
    lines = derivation.splitlines()
    assert any(line.strip().startswith("chosen: IBIAS") for line in lines), "no chosen GSM point"
    assert any("binding:" in line and "GSM power" in line for line in lines), "no binding floor for GSM"
    assert any(line.strip() == "circuits/ hold the chosen point" for line in lines), "circuits/ differ from the pick"
    target = float(re.search(r"design target ([\d.]+) deg", derivation)[1])
    margins = [float(m[3]) for m in (GSM_LOOP.match(line) for line in lines) if m]
    print(f"  {len(margins)} GSM loops, least margin {min(margins):.2f} deg against {target:g} deg")
    assert len(margins) == 12
    assert min(margins) >= target


def test_gsm_legs_come_from_the_derivation(derivation):
    derived = derived_sizes(derivation)
    with open(os.path.join(ROOT, "circuits", "bias.spice")) as netlist:
        devices = netlist_units(netlist.read())
    assert mismatches(derived, devices, {"GSM bias leg": GSM_LEGS}) == []


def test_wcdma_legs_come_from_the_derivation(derivation):
    derived = derived_sizes(derivation)
    with open(os.path.join(ROOT, "circuits", "bias.spice")) as netlist:
        devices = netlist_units(netlist.read())
    assert mismatches(derived, devices, WCDMA_LEGS) == []


def test_wcdma_point_is_the_one_held(derivation):
    print("reading section (e)")
    lines = derivation.splitlines()
    assert any(line.strip().startswith("chosen in WCDMA: IBIAS") for line in lines), "no chosen WCDMA biases"
    assert sum("least IBIAS" in line and "binding:" in line for line in lines) == 3, "no binding floor by op-amp"
    assert any(line.strip() == "circuits/ hold the chosen biases" for line in lines), "circuits/ differ from the pick"
