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
             ".option method=gear reltol=1e-6"]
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


def conductance(spice, cell, driven, sensed):
    """DC conductance from the driven node to the sensed one, every other node held."""
    spice.command("op")
    before = float(branch(spice, cell, sensed)[0])
    spice.command(f"alter v_{node(cell, driven)} dc = {COMMON_V + STEP_V:g}")
    spice.command("op")
    after = float(branch(spice, cell, sensed)[0])
    spice.command(f"alter v_{node(cell, driven)} dc = {COMMON_V:g}")
    return (after - before) / STEP_V


def capacitance(spice, cell, driven, sensed):
    """Capacitance between two nodes, from the imaginary part of the AC current."""
    spice.command(f"alter v_{node(cell, driven)} acmag = 1")
    spice.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    current = complex(branch(spice, cell, sensed)[0])
    spice.command(f"alter v_{node(cell, driven)} acmag = 0")
    return current.imag / (2 * math.pi * FREQUENCY)


def element(spice, cell, kind, driven, sensed):
    """Resistance in Ohm or capacitance in F of one element."""
    if kind == "r":
        conductance_s = conductance(spice, cell, driven, sensed)
        if not conductance_s > 0:
            raise measure.MeasureError(f"{cell}: no conduction from {driven} to {sensed}")
        return 1.0 / conductance_s
    farad = capacitance(spice, cell, driven, sensed)
    if not farad > 0:
        raise measure.MeasureError(f"{cell}: no capacitance from {driven} to {sensed}")
    return farad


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


def measure_all(spice, vdd):
    """Every element of every network, both halves where it has two."""
    values = {}
    for mode in ("wcdma", "gsm"):
        set_mode(spice, mode, vdd)
        for cell, elements in ELEMENTS.items():
            for name, modes, kind, driven, sensed in elements:
                if mode not in modes:
                    continue
                key = f"{SHORT[cell]}_{name}_{mode}"
                values[(key, "p")] = element(spice, cell, kind, driven, sensed)
                values[(key, "n")] = element(spice, cell, kind, MIRROR[driven], MIRROR[sensed])
            if cell in DIFFERENTIAL and mode == "wcdma":
                name, plus, minus = DIFFERENTIAL[cell]
                # C1 joins the halves, both half arrays in parallel
                values[(f"{SHORT[cell]}_{name}_{mode}", "pn")] = element(spice, cell, "c", plus, minus)
    return values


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
