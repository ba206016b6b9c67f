"""Loop model of the op-amps in the filter networks as built, for the compensation derivation"""

import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import network  # noqa: E402
from kit import (CFB, CMIM_DENSITY, CORNERS, RC_WIDTH, RPPD_SHEET, TWO_PI, VCM,  # noqa: E402
                 corner_libs, run_ngspice, write_spiceinit)


# ---------------------------------------------------------------------------
# passives and filter networks from ngspice
# ---------------------------------------------------------------------------

# rppd and cap_cmim sizes measured at each corner
RPPD_PROBES = {"rc_short": (RC_WIDTH, 5e-6), "rc_long": (RC_WIDTH, 20e-6)}
CMIM_PROBES = {"small": 20e-6, "large": 40e-6}
PROBE_FREQ = 100e6


def rppd_length(resistance, width):
    return resistance / RPPD_SHEET * width


def passive_deck(corner, folder, fixed):
    """Resistance and end capacitance of rppd, capacitance of cap_cmim."""
    temp = CORNERS[corner][4]
    lines = ["* passives for model/compensation.py", *corner_libs(corner), f".temp {temp}"]
    resistors = dict(RPPD_PROBES, **fixed)
    for name, (width, length) in resistors.items():
        lines += [f"v{name} a_{name} 0 dc 1 ac 1", f"x{name} a_{name} b_{name} 0 rppd w={width} l={length} b=0",
                  f"vb{name} b_{name} 0 dc 0"]
    for name, side in CMIM_PROBES.items():
        lines += [f"vc{name} c_{name} 0 dc 0 ac 1", f"xc{name} c_{name} 0 cap_cmim w={side} l={side}"]
    currents = [f"i(v{n})" for n in resistors] + [f"i(vc{n})" for n in CMIM_PROBES]
    lines += [".control", "op", "print " + " ".join(f"i(v{n})" for n in resistors),
              f"ac lin 1 {PROBE_FREQ} {PROBE_FREQ}",
              "print " + " ".join(f"real({c}) imag({c})" for c in currents),
              ".endc", ".end", ""]
    with open(os.path.join(folder, "passives.sp"), "w") as deck:
        deck.write("\n".join(lines))
    return resistors


def printed_values(text):
    values = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                pass
    return values


def measure_passives(corner, fixed):
    """Resistances and capacitances at the corner; fixed maps a name to an rppd (w, l)."""
    with tempfile.TemporaryDirectory(prefix="compensation_") as folder:
        write_spiceinit(folder)
        resistors = passive_deck(corner, folder, fixed)
        values = printed_values(run_ngspice(folder, "passives.sp"))
    omega = TWO_PI * PROBE_FREQ
    found = {}
    try:
        for name in resistors:
            dc = -values[f"i(v{name})"]
            if not dc > 0:
                raise RuntimeError(f"rppd {name} carries no current")
            found[f"R_{name}"] = 1.0 / dc
            found[f"C_{name}"] = -values[f"imag(i(v{name}))"] / omega
        for name in CMIM_PROBES:
            found[f"C_cmim_{name}"] = -values[f"imag(i(vc{name}))"] / omega
    except KeyError as missing:
        raise RuntimeError(f"ngspice printed no {missing} for the passives") from None

    # straight-line fits: rppd per length with its heads, cap_cmim per area with its edges
    (w, short), (_, long) = RPPD_PROBES["rc_short"], RPPD_PROBES["rc_long"]
    found["rc_per_m"] = (found["R_rc_long"] - found["R_rc_short"]) / (long - short)
    found["rc_heads"] = found["R_rc_short"] - found["rc_per_m"] * short
    a, b = CMIM_PROBES["small"], CMIM_PROBES["large"]
    ca, cb = found["C_cmim_small"], found["C_cmim_large"]
    # C = area density * side^2 + edge density * 4 side
    matrix = np.array([[a * a, 4 * a], [b * b, 4 * b]])
    found["cmim_area"], found["cmim_edge"] = np.linalg.solve(matrix, [ca, cb])
    for key, value in found.items():
        if not np.isfinite(value):
            raise RuntimeError(f"passive value {key} is not finite")
    return found


def cmim_value(passives, capacitance):
    side = math.sqrt(capacitance / CMIM_DENSITY)
    return passives["cmim_area"] * side * side + passives["cmim_edge"] * 4.0 * side


def rc_length(passives, resistance):
    """Length of the nulling resistor, heads included, at the passives of the design corner."""
    return (resistance - passives["rc_heads"]) / passives["rc_per_m"]


# op-amps of the top level: pins INP INN OUTP OUTN of each, and the settings of the loop bench
OPAMP_PINS = ("INP", "INN", "OUTP", "OUTN")
SETTINGS = {
    "wcdma_0000": (0, "0000", (1, 2, 3)),
    "wcdma_1111": (0, "1111", (1, 2, 3)),
    "gsm_0000": (1, "0000", (1, 3)),
    "gsm_1111": (1, "1111", (1, 3)),
}
NETWORK_CELLS = ("opamp", "tgate", "bias", "vcm_sense", "ctrl", "cap_trim_real_pole", "cap_trim_low_q_c1",
                 "cap_trim_low_q_c2", "cap_trim_high_q_c1", "cap_trim_high_q_c2",
                 "real_pole_net", "biquad_low_q_net", "biquad_high_q_net")
AC_SWEEP = "dec 20 1e4 2e9"
PGA_R = 20e3
PGA_C = 2e-12
DAC_R = 500.0


def top_level_body():
    """Cards of the txfilter subcircuit, and the op-amp instances by number."""
    with open(os.path.join(ROOT, "circuits", "txfilter.spice")) as source:
        cards = network.spice_cards(source.read())
    inside, body, opamps, ports = False, [], {}, None
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == "txfilter":
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("XOP") and words[-1] == "opamp":
            opamps[int(words[0][3:])] = words[1:-1]
        elif inside:
            body.append(card)
    if ports is None or sorted(opamps) != [1, 2, 3]:
        raise RuntimeError("circuits/txfilter.spice has no txfilter subcircuit with op-amps XOP1 to XOP3")
    return ports, body, opamps


OPAMP_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SP", "SN", "VCM", "IBIAS", "PD", "PDB", "RCW", "CLAMP")


def network_deck(corner, mode, active, folder):
    """The filter as built with the active op-amps taken out and their pins brought out."""
    vdd, temp = CORNERS[corner][3], CORNERS[corner][4]
    ports, body, opamps = top_level_body()
    pins = {k: dict(zip(OPAMP_PORTS, nodes)) for k, nodes in opamps.items()}
    brought = []
    cards = list(body)
    outside = {p.upper() for p in ports}
    for k, nodes in opamps.items():
        if k in active:
            brought += [pins[k][p] for p in OPAMP_PINS if pins[k][p].upper() not in outside]
            cards.append(f"RPARK{k} {pins[k]['IBIAS']} {pins[k]['VDD']} 100k")
        else:
            cards.append(f"XOP{k} {' '.join(nodes)} opamp")
    lines = [f"* filter networks at {corner}, mode {mode}, for model/compensation.py", *corner_libs(corner),
             ".option method=gear reltol=1e-4", f".temp {temp}", f".param vdd={vdd} t3=0 t2=0 t1=0 t0=0"]
    lines += [f".include {os.path.join(ROOT, 'circuits', cell + '.spice')}" for cell in NETWORK_CELLS]
    lines += [f".subckt filter_ports {' '.join(ports)} {' '.join(brought)}", *cards, ".ends filter_ports"]

    # DAC, PGA load and pins as in the loop bench
    lines += [f"Vsup vdd 0 {vdd}", "Iref vdd iref 10u", f"Vdac dac 0 {VCM}",
              f"Rdp dac inp {DAC_R}", f"Rdn dac inn {DAC_R}", f"Vload vload 0 {VCM}",
              f"Rlp outp vload {PGA_R}", f"Rln outn vload {PGA_R}", f"Clp outp 0 {PGA_C}", f"Cln outn 0 {PGA_C}",
              f"Vmode mode 0 {mode * vdd}", "Vt3 trim3 0 {t3*vdd}", "Vt2 trim2 0 {t2*vdd}",
              "Vt1 trim1 0 {t1*vdd}", "Vt0 trim0 0 {t0*vdd}", "Vpd pd 0 0"]
    top = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "IREF": "iref",
           "MODE": "mode", "TRIM3": "trim3", "TRIM2": "trim2", "TRIM1": "trim1", "TRIM0": "trim0", "PD": "pd"}
    outer = [top[p] for p in ports] + [f"p_{n.lower()}" for n in brought]
    lines.append(f"XF {' '.join(outer)} filter_ports")
    sources = {}
    for k in active:
        for pin in OPAMP_PINS:
            name = f"v{k}{pin.lower()}"
            sources[(k, pin)] = name
            node = pins[k][pin]
            node = top[node.upper()] if node.upper() in top else f"p_{node.lower()}"
            lines.append(f"{name} {node} 0 dc {VCM} ac 0")

    # one differential drive a port, every port's current recorded
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    codes = sorted({code for m, code, _ in SETTINGS.values() if m == mode})
    vectors = " ".join(f"i({sources[(k, pin)]})" for k in active for pin in OPAMP_PINS)
    for code in codes:
        for bit, value in zip((3, 2, 1, 0), code):
            lines.append(f"alterparam t{bit}={value}")
        lines += ["reset", "op"]
        for k in active:
            for side in ("IN", "OUT"):
                p, n = sources[(k, side + "P")], sources[(k, side + "N")]
                lines += [f"alter {p} acmag=1", f"alter {n} acmag=-1", f"ac {AC_SWEEP}",
                          f"wrdata net_{code}_{k}_{side.lower()} {vectors}",
                          f"alter {p} acmag=0", f"alter {n} acmag=0"]
    lines += [".endc", ".end", ""]
    with open(os.path.join(folder, f"network_{mode}.sp"), "w") as deck:
        deck.write("\n".join(lines))
    return sources


def port_names(active):
    return [f"{side}{k}" for k in active for side in ("g", "o")]


def measure_networks(corner):
    """Half-circuit admittance matrix of the filter network at the active op-amps' pins."""
    networks = {}
    with tempfile.TemporaryDirectory(prefix="compensation_") as folder:
        write_spiceinit(folder)
        for mode in (0, 1):
            active = next(a for m, _, a in SETTINGS.values() if m == mode)
            sources = network_deck(corner, mode, active, folder)
            run_ngspice(folder, f"network_{mode}.sp", timeout=600)
            for tag, (m, code, loops) in SETTINGS.items():
                if m != mode:
                    continue
                ports = port_names(active)
                freq, columns = None, []
                for k in active:
                    for side in ("in", "out"):
                        table = measure.read_table(os.path.join(folder, f"net_{code}_{k}_{side}"))
                        freq = table["frequency"].real if freq is None else freq
                        column = []
                        for j in active:
                            for pin_side in ("IN", "OUT"):
                                p = table[f"i({sources[(j, pin_side + 'P')]})"]
                                n = table[f"i({sources[(j, pin_side + 'N')]})"]
                                # current into the network at the plus pin, half the difference
                                column.append(-(p - n) / 2.0)
                        columns.append(np.array(column))
                admittance = np.transpose(np.array(columns), (2, 1, 0))
                networks[tag] = {"freq": freq, "ports": ports, "Y": admittance, "loops": loops}
    return networks


# ---------------------------------------------------------------------------
# nulling resistor and its switch
# ---------------------------------------------------------------------------

# plus side in circuits/opamp.spice: XRC always in, XRW through XMW while RCW is high (WCDMA)
NULLING_DEVICES = {"fixed": "XRC1", "switched": "XRW1", "rc_switch": "XMW1"}
SWITCH_GATE = "RCW"
SWITCH_SWEEP = (0.2, 2.0, 0.01)
SWITCH_FIELDS = ("gds", "cdd", "css", "cgdol", "cgsol", "cjd", "cjs")


def size_of(words, key):
    found = [w for w in words if w.lower().startswith(key + "=")]
    if len(found) != 1:
        raise RuntimeError(f"{words[0]} has no single {key}= in circuits/opamp.spice")
    value = found[0].split("=", 1)[1].lower()
    return float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)


def nulling_as_drawn():
    """Widths and lengths of XRC and XRW, and the size of XMW, in the op-amp netlist."""
    with open(os.path.join(ROOT, "circuits", "opamp.spice")) as source:
        cards = {card.split()[0].upper(): card.split() for card in network.spice_cards(source.read())}
    found = {}
    for role, device in NULLING_DEVICES.items():
        if device not in cards:
            raise RuntimeError(f"circuits/opamp.spice has no {device} in its nulling resistor")
        words = cards[device]
        if role == "rc_switch":
            if words[2].upper() != SWITCH_GATE:
                raise RuntimeError(f"{device} has its gate on {words[2]}, not {SWITCH_GATE}")
            found[role] = (size_of(words, "w"), size_of(words, "l"), int(size_of(words, "ng")))
        elif "rppd" not in words:
            raise RuntimeError(f"{device} is not an rppd resistor")
        else:
            found[role] = (size_of(words, "w"), size_of(words, "l"))
    return found


def nulling_lengths(drawn=None):
    """Lengths of XRC and XRW as drawn, which must have the width the derivation uses."""
    drawn = drawn or nulling_as_drawn()
    for role in ("fixed", "switched"):
        if abs(drawn[role][0] - RC_WIDTH) > 1e-12:
            raise RuntimeError(f"{NULLING_DEVICES[role]} is {drawn[role][0] * 1e6:g} um wide, not {RC_WIDTH * 1e6:g} um")
    return {"fixed": drawn["fixed"][1], "switched": drawn["switched"][1]}


def switch_size():
    return nulling_as_drawn()["rc_switch"]


def switch_deck(corner, folder, size):
    """XMW on and off, with drain and source tied to one swept node."""
    vdd, temp = CORNERS[corner][3], CORNERS[corner][4]
    lines = ["* op-amp switches for model/compensation.py", *corner_libs(corner), f".temp {temp}",
             "vx x 0 1", f"von on 0 {vdd}", "voff off 0 0"]
    names = []
    w, l, ng = size
    for state in ("on", "off"):
        names.append(f"rc_switch_{state}")
        lines.append(f"xrc_switch_{state} x {state} x 0 sg13_hv_nmos w={w} l={l} ng={ng}")
    vectors = " ".join(f"@n.x{n}.nsg13_hv_nmos[{f}]" for n in names for f in SWITCH_FIELDS)
    start, stop, step = SWITCH_SWEEP
    lines += [".control", "set wr_singlescale", f"save {vectors}", f"dc vx {start} {stop} {step}",
              f"wrdata switches.dat {vectors}", ".endc", ".end", ""]
    with open(os.path.join(folder, "switches.sp"), "w") as deck:
        deck.write("\n".join(lines))
    return names


def measure_switches(corner, size):
    """Conductance and node capacitances of XMW, on and off, against its terminal voltage."""
    with tempfile.TemporaryDirectory(prefix="compensation_") as folder:
        write_spiceinit(folder)
        names = switch_deck(corner, folder, size)
        run_ngspice(folder, "switches.sp")
        path = os.path.join(folder, "switches.dat")
        if not os.path.exists(path):
            raise RuntimeError(f"ngspice wrote no switch data at {corner}")
        data = np.loadtxt(path, ndmin=2)
    count = len(names) * len(SWITCH_FIELDS)
    if data.shape[1] != count + 1 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"switch data at {corner} is incomplete")
    tables = {"volts": data[:, 0]}
    for i, name in enumerate(names):
        for j, field in enumerate(SWITCH_FIELDS):
            tables[(name, field)] = np.abs(data[:, 1 + i * len(SWITCH_FIELDS) + j])
    return tables


def switch_at(switches, name, volts):
    """Conductance and drain and source capacitance to AC ground of one device."""
    grid = switches["volts"]
    if not grid[0] <= volts <= grid[-1]:
        raise ValueError(f"switch node at {volts:.3g} V outside the switch sweep")
    value = {f: float(np.interp(volts, grid, switches[(name, f)])) for f in SWITCH_FIELDS}
    return {"g": value["gds"], "cd": value["cdd"] + value["cgdol"] + value["cjd"],
            "cs": value["css"] + value["cgsol"] + value["cjs"]}


def rppd_value(passives, length):
    """Resistance of one rppd of the nulling resistor's width, heads included."""
    return passives["rc_per_m"] * length + passives["rc_heads"]


def nulling_devices(passives, switches, lengths, volts, on):
    """XRC, and XRW in series with XMW, whose drain and source sit at the first-stage output's DC."""
    switch = switch_at(switches, f"rc_switch_{'on' if on else 'off'}", volts)
    fixed, switched = rppd_value(passives, lengths["fixed"]), rppd_value(passives, lengths["switched"])
    branch = switched + 1.0 / switch["g"]
    return {"on": on, "fixed": fixed, "switched": switched, "g_switch": switch["g"],
            "c_middle": switch["cd"], "c_zero": switch["cs"], "Rc": fixed * branch / (fixed + branch)}


# ---------------------------------------------------------------------------
# op-amps stamped into the networks
# ---------------------------------------------------------------------------

WCDMA_POINT = {"bias": 1.0}


def operating_point(design, mode):
    return design.get("points", {}).get(mode, WCDMA_POINT)


def opamp_bias(design, mode, opamp=None):
    """IBIAS over 10 uA of one op-amp at a mode's point, which may set each op-amp's own."""
    point = operating_point(design, mode)
    return point.get("opamps", {}).get(opamp, point["bias"])


def opamp_devices(design, tables, temp, passives, switches=None, mode="wcdma", opamp=None):
    """Half-circuit devices of a sized op-amp at one corner and one operating point.

    Every current scales with IBIAS, by the point's bias fraction. The second
    stage's current follows from M3 as a mirror, with the drain voltages of
    the tables, so that its channel-length modulation is kept.
    """
    id1 = opamp_bias(design, mode, opamp) * design["ID5"] / 2.0
    t1, t3 = tables[("m1", temp)], tables[("m3", temp)]
    t14, t11 = tables[("m14", temp)], tables[("m11", temp)]
    vgs = t3.sweep_at(id1 / design["W3"])
    id12 = t14.density_at(vgs) * design["W14"]
    devices = {}
    for name, table, width, current in (("m1", t1, design["W1"], id1), ("m3", t3, design["W3"], id1),
                                        ("m14", t14, design["W14"], id12), ("m11", t11, design["W11"], id12)):
        devices[name] = {key: value * width for key, value in table.at(current / width).items()}
    devices["ID1"], devices["ID12"], devices["V1"] = id1, id12, vgs
    devices["nulling"] = None
    if design.get("nulling"):
        if switches is None:
            raise ValueError("the nulling resistor's switch needs the switch data of the corner")
        devices["nulling"] = nulling_devices(passives, switches, design["nulling"], vgs, mode != "gsm")
        devices["Rc"] = devices["nulling"]["Rc"]
    else:
        devices["Rc"] = rppd_value(passives, design["Rc_length"])
    devices["Cc"] = cmim_value(passives, design["Cc"])
    devices["Rcm"], devices["Ccm"] = passives["R_rcm"], passives["C_rcm"]
    devices["Rfb"], devices["Cfb_end"] = passives["R_rfb"], passives["C_rfb"]
    devices["Cfb"] = cmim_value(passives, CFB)
    return devices


def section_devices(design, data, mode, opamps=(1, 2, 3)):
    """Devices of each op-amp of the filter at one corner, by op-amp."""
    return {k: opamp_devices(design, data["tables"], data["temp"], data["passives"], data.get("switches"), mode, k)
            for k in opamps}


def stamp(matrix, a, b, y):
    """Two-terminal admittance between rows a and b (None is ground)."""
    for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if p is not None and q is not None:
            matrix[:, p, q] += sign * y


def stamp_mos(matrix, s, gate, drain, p):
    """Gate and drain rows of a MOS whose source and bulk are at AC ground."""
    entries = ((gate, gate, s * (p["cgg"] + p["cgsol"] + p["cgdol"])),
               (gate, drain, -s * (p["cgd_int"] + p["cgdol"])),
               (drain, gate, p["gm"] - s * (p["cdg"] + p["cgdol"])),
               (drain, drain, p["gds"] + s * (p["cdd"] + p["cgdol"] + p["cjd"])))
    for row, column, y in entries:
        if row is not None and column is not None:
            matrix[:, row, column] += y


def stamp_nulling(matrix, s, devices, first, zero, middle):
    """Rc from the first-stage output to CZN: XRC, and XRW through XMW, or one resistor where the design has no pair."""
    nulling = devices["nulling"]
    if nulling is None:
        stamp(matrix, first, zero, 1.0 / devices["Rc"])
        stamp(matrix, middle, None, 1.0)
        return
    stamp(matrix, first, zero, 1.0 / nulling["fixed"])
    stamp(matrix, first, middle, 1.0 / nulling["switched"])
    stamp(matrix, middle, zero, nulling["g_switch"])
    stamp(matrix, middle, None, s * nulling["c_middle"])
    stamp(matrix, zero, None, s * nulling["c_zero"])


def stamp_opamp(matrix, s, devices, gate, first, zero, out, load, middle):
    """One half of an op-amp: M1, M3, M13, M11, RCM, Rc, Cc, and the CMFB sense at load."""
    stamp_mos(matrix, s, gate, first, devices["m1"])
    stamp_mos(matrix, s, None, first, devices["m3"])
    stamp_mos(matrix, s, first, out, devices["m14"])
    stamp_mos(matrix, s, None, out, devices["m11"])
    stamp(matrix, first, None, 1.0 / devices["Rcm"] + s * devices["Ccm"])
    stamp_nulling(matrix, s, devices, first, zero, middle)
    stamp(matrix, zero, out, s * devices["Cc"])
    stamp(matrix, load, None, 1.0 / devices["Rfb"] + s * (devices["Cfb"] + devices["Cfb_end"]))


# ---------------------------------------------------------------------------
# loop gains
# ---------------------------------------------------------------------------

def crossing(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        return float("nan"), float("nan")
    i = below[0]
    x0, x1 = math.log(freq[i - 1]), math.log(freq[i])
    y0, y1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    fu = math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))
    phase = np.unwrap(np.angle(gain))
    phase_u = np.interp(math.log(fu), np.log(freq), phase)
    return fu, 180.0 + math.degrees(phase_u)


def filter_matrix(network, devices, extra=0, cut=None):
    """Network admittance with every active op-amp stamped by its own devices, and the index of every node."""
    freq, ports = network["freq"], network["ports"]
    s = 1j * TWO_PI * freq
    active = [int(name[1:]) for name in ports if name.startswith("g")]
    index = {name: i for i, name in enumerate(ports)}
    for k in active:
        for node in "nzw":
            index[f"{node}{k}"] = len(index)
    index["drive"] = len(index)
    size = len(index) + extra
    matrix = np.zeros((freq.size, size, size), dtype=complex)
    count = len(ports)
    matrix[:, :count, :count] += network["Y"]
    for k in active:
        out = index["drive"] if k == cut else index[f"o{k}"]
        stamp_opamp(matrix, s, devices[k], index[f"g{k}"], index[f"n{k}"], index[f"z{k}"], out, index[f"o{k}"],
                    index[f"w{k}"])
    if cut is None:
        stamp(matrix, index["drive"], None, 1.0)
    return matrix, index, active


def loop_gain(network, devices, opamp):
    """Return ratio of one op-amp in its filter, cut at its outputs as the loop bench cuts it."""
    freq = network["freq"]
    matrix, index, _ = filter_matrix(network, devices, extra=1, cut=opamp)
    drive, probe = index["drive"], matrix.shape[1] - 1

    # Tian probe from the load side (the network) to the op-amp side
    load = index[f"o{opamp}"]
    matrix[:, load, probe] += 1.0
    matrix[:, drive, probe] -= 1.0
    matrix[:, probe, load] += 1.0
    matrix[:, probe, drive] -= 1.0
    rhs = np.zeros((freq.size, matrix.shape[1], 2), dtype=complex)
    rhs[:, probe, 0] = 1.0
    rhs[:, drive, 1] = 1.0
    solved = np.linalg.solve(matrix, rhs)
    return freq, measure.tian_loop_gain(solved[:, drive, 0], solved[:, probe, 1])


def transimpedance(network, devices, node, opamp, probe):
    """Voltage at op-amp probe's output for 1 A into one internal node of op-amp opamp, every loop closed."""
    matrix, index, _ = filter_matrix(network, devices)
    rhs = np.zeros((network["freq"].size, matrix.shape[1]), dtype=complex)
    rhs[:, index[f"{node}{opamp}"]] = 1.0
    return np.linalg.solve(matrix, rhs[..., None])[:, index[f"o{probe}"], 0]


def open_loop_gain(network, devices, opamp):
    """Op-amp gain from its input pins to its outputs, loaded by the network with the other pins held."""
    freq = network["freq"]
    s = 1j * TWO_PI * freq
    o = network["ports"].index(f"o{opamp}")
    matrix = np.zeros((freq.size, 5, 5), dtype=complex)
    stamp_opamp(matrix, s, devices, 0, 1, 2, 3, 3, 4)
    matrix[:, 3, 3] += network["Y"][:, o, o]
    matrix[:, 0, :] = 0.0
    matrix[:, 0, 0] = 1.0
    rhs = np.zeros((freq.size, 5), dtype=complex)
    rhs[:, 0] = 1.0
    return freq, np.linalg.solve(matrix, rhs[..., None])[:, 3, 0]


def mode_of(tag):
    return tag.split("_")[0]


def corner_loops(design, data, modes=("wcdma", "gsm")):
    """Differential margin and crossover of every loop of the loop bench at one corner, each at its mode's point."""
    rows = []
    for mode in modes:
        devices = section_devices(design, data, mode)
        for tag, network in data["networks"].items():
            if mode_of(tag) != mode:
                continue
            for k in network["loops"]:
                freq, gain = loop_gain(network, devices, k)
                margin, crossover = measure.phase_margin(freq, gain)
                freq, open_gain = open_loop_gain(network, devices[k], k)
                fu_open, _ = crossing(freq, open_gain)
                rows.append({"tag": tag, "opamp": k, "pm": margin, "fu": crossover, "fu_open": fu_open,
                             "corner": data["corner"], "mode": mode})
    return rows
