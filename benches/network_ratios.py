#!/usr/bin/env python3
"""Passive ratios of the drawn networks"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from ngshared import Ngspice, SimulationError  # noqa: E402

COMMON_V = 1.4
STEP_V = 0.1
FREQUENCY = 1e6
# nominal code 1000, at which the units were set
CODE = 8

PORTS = {
    "real_pole_net": "IP IN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS",
    "biquad_low_q_net": "IP IN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB VDD VSS",
    "biquad_high_q_net": "IP IN GP GN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS",
}
SHORT = {"real_pole_net": "rp", "biquad_low_q_net": "lq", "biquad_high_q_net": "hq"}
# node X of each biquad, driven from outside through added ports
INTERNAL = {"biquad_low_q_net": ["XA", "XB"], "biquad_high_q_net": ["XA", "XB"]}
DRIVES = ("T3", "T2", "T1", "T0", "TB3", "TB2", "TB1", "TB0", "WC", "WCB", "GS", "GSB", "VDD", "VSS")
MIRROR = {"IP": "IN", "OP": "ON", "VN": "VP", "XA": "XB", "GP": "GN"}

# Elements of the P half: (name, modes, kind, driven node, sensed node). A resistor is the DC
# conductance between its nodes with every other node held, a capacitor the imaginary part of
# the AC transadmittance; no resistor joins the two nodes of a capacitor except Rf across Cf,
# which adds to the real part only.
ELEMENTS = {
    "real_pole_net": [
        ("rin", ("wcdma", "gsm"), "r", "VN", "IP"),
        ("rf", ("wcdma", "gsm"), "r", "VN", "OP"),
        ("cf", ("wcdma",), "c", "OP", "VN"),
    ],
    "biquad_low_q_net": [
        ("r1", ("wcdma",), "r", "XA", "IP"),
        ("r2", ("wcdma",), "r", "XA", "VN"),
        ("r3", ("wcdma",), "r", "XA", "OP"),
        ("c2", ("wcdma",), "c", "OP", "VN"),
    ],
    "biquad_high_q_net": [
        ("r1", ("wcdma",), "r", "XA", "IP"),
        ("r1", ("gsm",), "r", "XA", "GP"),
        ("r2", ("wcdma", "gsm"), "r", "XA", "OP"),
        ("r3", ("wcdma", "gsm"), "r", "XA", "VN"),
        ("c2", ("wcdma",), "c", "OP", "VN"),
    ],
}
# C1 of each biquad, both half arrays between XA and XB
DIFFERENTIAL = {"biquad_low_q_net": ("c1", "XA", "XB"), "biquad_high_q_net": ("c1", "XA", "XB")}

# Ratios that set each section's pole and Q: (figure, numerator, denominator), values as
# printed by element() below
RATIOS = [
    ("rp_rf_rin_wcdma", "rp_rf_wcdma", "rp_rin_wcdma"),
    ("rp_rf_rin_gsm", "rp_rf_gsm", "rp_rin_gsm"),
    ("lq_r3_r2", "lq_r3_wcdma", "lq_r2_wcdma"),
    ("lq_r1_r2", "lq_r1_wcdma", "lq_r2_wcdma"),
    ("lq_c1_c2", "lq_c1_wcdma", "lq_c2_wcdma"),
    ("hq_r3_r2_wcdma", "hq_r3_wcdma", "hq_r2_wcdma"),
    ("hq_r3_r2_gsm", "hq_r3_gsm", "hq_r2_gsm"),
    ("hq_r1_r2_wcdma", "hq_r1_wcdma", "hq_r2_wcdma"),
    ("hq_r1_r2_gsm", "hq_r1_gsm", "hq_r2_gsm"),
    ("hq_c1_c2", "hq_c1_wcdma", "hq_c2_wcdma"),
    ("cf_c2_low_q", "rp_cf_wcdma", "lq_c2_wcdma"),
    ("cf_c2_high_q", "rp_cf_wcdma", "hq_c2_wcdma"),
]


def with_ports(text, cell, nets):
    """The netlist with internal nets of one subcircuit added to its ports."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(heads) != 1:
        raise measure.MeasureError(f"{len(heads)} definitions of {cell} in the cells")
    last = heads[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    end = next((k for k in range(last + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise measure.MeasureError(f"{cell} has no .ends")
    body = " ".join(lines[last + 1:end]).lower()
    for net in nets:
        if not re.search(rf"(?<![\w.]){net.lower()}(?![\w.])", body):
            raise measure.MeasureError(f"no net {net} inside {cell}")
    lines[last] += " " + " ".join(nets)
    return "\n".join(lines) + "\n"


def node(cell, port):
    return f"{SHORT[cell]}_{port.lower()}"


def drive_levels(mode, vdd):
    """Switch drives for WCDMA or GSM at the nominal code."""
    wcdma = mode == "wcdma"
    levels = {"WC": wcdma, "WCB": not wcdma, "GS": not wcdma, "GSB": wcdma, "VDD": True, "VSS": False}
    for bit in range(4):
        on = bool((CODE >> bit) & 1)
        levels[f"T{bit}"] = on
        levels[f"TB{bit}"] = not on
    return {name: vdd if high else 0.0 for name, high in levels.items()}


def deck(header, cells_path, vdd):
    """Each network once, every signal node on a source at the common mode."""
    lines = ["network ratios", f".include {header}", f".include {cells_path}",
             ".option method=gear reltol=1e-6 klu"]
    levels = drive_levels("wcdma", vdd)
    for name in DRIVES:
        if name != "VSS":
            lines.append(f"v_{name.lower()} {name.lower()} 0 dc {levels[name]:g}")
    for index, (cell, ports) in enumerate(PORTS.items(), start=1):
        nets = []
        for port in ports.split() + INTERNAL.get(cell, []):
            if port == "VSS":
                nets.append("0")
            elif port in DRIVES:
                nets.append(port.lower())
            else:
                nets.append(node(cell, port))
                lines.append(f"v_{node(cell, port)} {node(cell, port)} 0 dc {COMMON_V} ac 0")
        lines.append(f"x{index} {' '.join(nets)} {cell}")
    lines.append(".end")
    return lines


def set_mode(spice, mode, vdd):
    for name, level in drive_levels(mode, vdd).items():
        if name != "VSS":
            spice.command(f"alter v_{name.lower()} dc = {level:g}")


def branch(spice, cell, port):
    return spice.vector(f"v_{node(cell, port)}#branch")


def currents(spice, nodes):
    """Branch current of each (cell, port) source, DC or AC as the last analysis left it."""
    return {node: complex(branch(spice, *node)[0]) for node in nodes}


def run_dc(spice, driven, sensed):
    """Change of each sensed current per volt, with every driven node stepped at once."""
    spice.command("op")
    before = currents(spice, sensed)
    for cell, port in driven:
        spice.command(f"alter v_{node(cell, port)} dc = {COMMON_V + STEP_V:g}")
    spice.command("op")
    after = currents(spice, sensed)
    for cell, port in driven:
        spice.command(f"alter v_{node(cell, port)} dc = {COMMON_V:g}")
    return {key: (after[key] - before[key]).real / STEP_V for key in sensed}


def run_ac(spice, driven, sensed):
    """Capacitance behind each sensed current, every driven node at a unit AC drive."""
    for cell, port in driven:
        spice.command(f"alter @v_{node(cell, port)}[acmag] = 1")
    spice.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    found = currents(spice, sensed)
    for cell, port in driven:
        spice.command(f"alter @v_{node(cell, port)}[acmag] = 0")
    return {key: value.imag / (2 * math.pi * FREQUENCY) for key, value in found.items()}


def measure_all(spice, vdd):
    """Every element of every network, both halves where it has two.

    The networks and their halves share no DC path, and each element joins one driven node
    to one sensed node, so one operating point serves every resistor of a mode and one AC
    run every capacitor of a half.
    """
    values = {}
    for mode in ("wcdma", "gsm"):
        set_mode(spice, mode, vdd)
        for kind in ("r", "c"):
            plan = []
            for cell, elements in ELEMENTS.items():
                for name, modes, element_kind, driven, sensed in elements:
                    if mode in modes and element_kind == kind:
                        plan += [(f"{SHORT[cell]}_{name}_{mode}", "p", cell, driven, sensed),
                                 (f"{SHORT[cell]}_{name}_{mode}", "n", cell, MIRROR[driven], MIRROR[sensed])]
            if kind == "c" and mode == "wcdma":
                # C1 joins the halves, both half arrays in parallel, in a run of its own
                plan += [(f"{SHORT[cell]}_{name}_{mode}", "x", cell, plus, minus)
                         for cell, (name, plus, minus) in DIFFERENTIAL.items()]
            # resistors in one run, capacitors a half at a time
            for side in ("p", "n", "x") if kind == "c" else ("all",):
                rows = [row for row in plan if side in ("all", row[1])]
                if not rows:
                    continue
                driven = sorted({(cell, port) for _, _, cell, port, _ in rows})
                sensed = sorted({(cell, port) for _, _, cell, _, port in rows})
                if set(driven) & set(sensed):
                    raise measure.MeasureError(f"a node is both driven and sensed in one {mode} run")
                found = (run_dc if kind == "r" else run_ac)(spice, driven, sensed)
                for key, half, cell, _, port in rows:
                    number = found[(cell, port)]
                    if not number > 0:
                        raise measure.MeasureError(f"{key} ({half}) reads {number:g}")
                    values[(key, "pn" if half == "x" else half)] = 1.0 / number if kind == "r" else number
    return values


def ratios(values):
    """Each section ratio as the mean of its P and N halves, and the worst P against N in percent."""
    def half(name, side):
        found = values.get((name, side), values.get((name, "pn")))
        if found is None:
            raise measure.MeasureError(f"{name} was not measured")
        return found

    figures = {}
    for figure, top, bottom in RATIOS:
        figures[figure] = sum(half(top, side) / half(bottom, side) for side in ("p", "n")) / 2
    mismatch = [abs(values[(name, "p")] / values[(name, "n")] - 1) * 100
                for name, side in values if side == "p" and (name, "n") in values]
    if not mismatch:
        raise measure.MeasureError("no pair of halves measured")
    figures["pn_mismatch_pct"] = max(mismatch)
    return figures


def main():
    header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    measure.require_extracted(cells, PORTS)
    with open(cells) as source:
        text = source.read()
    for cell, nets in INTERNAL.items():
        text = with_ports(text, cell, nets)
    probed = os.path.join(folder, "networks_probed.spice")
    with open(probed, "w") as out:
        out.write(text)

    spice = Ngspice(os.path.join(folder, "ngspice.log"))
    spice.circuit(deck(header, probed, vdd))
    values = measure_all(spice, vdd)
    for (key, side), number in sorted(values.items()):
        unit, scale = ("pf", 1e12) if "_c" in key else ("ohm", 1.0)
        print(f"{key}_{side}_{unit} = {number * scale:.6g}")
    for figure, number in ratios(values).items():
        print(f"{figure} = {number:.5f}")


if __name__ == "__main__":
    measure.run_bench(main, "network_ratios", SimulationError, OSError)
