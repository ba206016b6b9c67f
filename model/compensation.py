#!/usr/bin/env python3
"""Op-amp compensation for minimum power"""

import argparse
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from kit import (CFB, CL, CMIM_DENSITY, CORNERS, LOOP_CORNERS, RC_WIDTH, RCM, RFB, TWO_PI, VCM,  # noqa: E402
                 corner_libs, run_ngspice, write_spiceinit)
from loop_model import (corner_loops, crossing, measure_networks, measure_passives, opamp_devices,  # noqa: E402
                        open_loop_gain, rc_length, rppd_length)

# Equation numbers refer to "A Power Optimization Method to Design Butterworth
# Filter on SiGe Process" (R. Tang, Y.-B. Kim, B. McDaniel), Section III.

# bias current
IREF = 10e-6

# device lengths
L1 = 0.5e-6
L14 = 1.0e-6
L11 = 0.5e-6
WREF = 40e-6

# input pair at gm/ID 15 S/A, a trade of Cgs against tail current
GM_ID_1 = 15.0

# floors of the minimisation
GM1_MIN = 2.24e-3
ID12_MIN = 1.2 * 311e-6
ID12_STEP = 5e-6

# bias and CMFB diodes that the sizes are ratios of
CMFB_DIODE_W = 4e-6
CMFB_DIODE_I = 20e-6
BIAS_DIODE_W = 5e-6

# targets
FU_MIN = 80e6
FU_MIN_SS = 60e6
BENCH_LOAD_R = 2.7e3
# loaded unity gain at tt that the section capacitors were tuned with (opamp bench)
FU_TUNED = 133e6
FU_TUNED_BAND = 0.05
PM_MIN = 55.0
# the loop bench agrees within a degree, and the drawn op-amp's wiring will take a few more
PM_DESIGN = 63.0
Q = 0.5

FREQ = np.logspace(5, 10, 1500)


# ---------------------------------------------------------------------------
# device parameters from ngspice
# ---------------------------------------------------------------------------

DEVICES = {
    # name: (model, length, vds, diode)
    "m1": ("pmos", L1, None, False),
    "m14": ("nmos", L14, 1.4, False),
    "m3": ("nmos", L14, None, True),
    "m11": ("pmos", L11, None, False),
}
FIELDS = ("ids", "gm", "gds", "cgs", "cgsol", "cgd", "cgdol", "cjd", "cds", "cdb")
# gate total, drain-from-gate transcapacitance and drain self-capacitance
EXTRA_FIELDS = ("cgg", "cdg", "cdd")
REF_FINGERS = 4


def spice_deck(corner, temps, folder):
    vdd = CORNERS[corner][3]
    write_spiceinit(folder)

    # input pair: source near its tail, drain at the first-stage output
    # second stage and its load at the output common mode
    w, ng = WREF, REF_FINGERS
    lines = ["* device parameters for model/compensation.py", *corner_libs(corner),
             ".option method=gear reltol=1e-4",
             f"vsp sp 0 {vdd - 1.2}",
             "vdp dp 0 0.93",
             f"vgp gp 0 {vdd - 2.2}",
             f"xm1 dp gp sp sp sg13_hv_pmos w={w} l={L1} ng={ng}",
             "vdn dn 0 1.4",
             "vgn gn 0 0.9",
             f"xm14 dn gn 0 0 sg13_hv_nmos w={w} l={L14} ng={ng}",
             "vgd gd 0 0.9",
             f"xm3 gd gd 0 0 sg13_hv_nmos w={w} l={L14} ng={ng}",
             f"vsl sl 0 {vdd}",
             f"vdl dl 0 {VCM}",
             f"vgl gl 0 {vdd - 1.0}",
             f"xm11 dl gl sl sl sg13_hv_pmos w={w} l={L11} ng={ng}",
             ".control",
             "set wr_singlescale"]
    sweeps = {
        "m1": f"dc vgp {vdd - 0.3} {vdd - 2.2} -5m",
        "m14": "dc vgn 0.3 2.0 5m",
        "m3": "dc vgd 0.3 2.0 5m",
        "m11": f"dc vgl {vdd - 0.3} {vdd - 2.2} -5m",
    }
    for temp in temps:
        lines.append(f"option temp={temp}")
        for name, (kind, _, _, _) in DEVICES.items():
            vectors = " ".join(f"@n.x{name}.nsg13_hv_{kind}[{f}]" for f in FIELDS + EXTRA_FIELDS)
            lines.append(f"save {vectors}")
            lines.append(sweeps[name])
            lines.append(f"wrdata {name}_{int(temp)}.dat {vectors}")
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    with open(os.path.join(folder, "devices.sp"), "w") as deck:
        deck.write("\n".join(lines))


class DeviceTable:
    """Per-width small-signal parameters against drain current density."""

    def __init__(self, data, width, length, fields=FIELDS):
        data = np.asarray(data, dtype=float)
        if data.ndim != 2 or data.shape[1] != len(fields) + 1 or data.shape[0] < 10:
            raise ValueError(f"device table needs {len(fields) + 1} columns and 10 rows")
        columns = dict(zip(fields, data.T[1:]))
        ids = np.abs(columns["ids"])
        keep = ids > 1e-9
        order = np.argsort(ids[keep])
        self.length = length
        self.density = ids[keep][order] / width
        self.sweep = data[:, 0][keep][order]
        self.per_width = {}
        self.per_width["gm"] = np.abs(columns["gm"][keep][order]) / width
        self.per_width["gds"] = np.abs(columns["gds"][keep][order]) / width
        self.per_width["cgs_int"] = columns["cgs"][keep][order] / width
        self.per_width["cgs"] = (columns["cgs"] + columns["cgsol"])[keep][order] / width
        self.per_width["cgd"] = (columns["cgd"] + columns["cgdol"])[keep][order] / width
        self.per_width["cdb"] = columns["cjd"][keep][order] / width
        for key in ("cgsol", "cgdol", "cjd") + tuple(f for f in fields if f in EXTRA_FIELDS):
            self.per_width[key] = columns[key][keep][order] / width
        self.per_width["cgd_int"] = columns["cgd"][keep][order] / width
        for key, value in self.per_width.items():
            if not np.all(np.isfinite(value)):
                raise ValueError(f"device parameter {key} is not finite")
        if np.any(np.diff(self.density) <= 0):
            raise ValueError("drain current does not rise along the sweep")

    def at(self, density):
        if not (np.isfinite(density) and self.density[0] <= density <= self.density[-1]):
            raise ValueError(f"current density {density:.3g} A/m outside the table")
        x = np.log(self.density)
        return {k: float(np.interp(math.log(density), x, v)) for k, v in self.per_width.items()}

    def density_for_gm_id(self, gm_id):
        ratio = self.per_width["gm"] / self.density
        # gm/ID falls with density, so search the reversed arrays
        return float(np.exp(np.interp(gm_id, ratio[::-1], np.log(self.density)[::-1])))

    def sweep_at(self, density):
        """Swept gate voltage at a current density."""
        if not (np.isfinite(density) and self.density[0] <= density <= self.density[-1]):
            raise ValueError(f"current density {density:.3g} A/m outside the table")
        return float(np.interp(math.log(density), np.log(self.density), self.sweep))

    def density_at(self, sweep):
        """Current density at a swept gate voltage."""
        values = self.sweep if self.sweep[-1] > self.sweep[0] else self.sweep[::-1]
        densities = self.density if self.sweep[-1] > self.sweep[0] else self.density[::-1]
        if not (np.isfinite(sweep) and values[0] <= sweep <= values[-1]):
            raise ValueError(f"gate voltage {sweep:.3g} V outside the table")
        return float(np.exp(np.interp(sweep, values, np.log(densities))))


def measure_devices(corner, temps=(27.0,)):
    tables = {}
    with tempfile.TemporaryDirectory(prefix="compensation_") as folder:
        spice_deck(corner, temps, folder)
        run_ngspice(folder, "devices.sp", timeout=120)
        for temp in temps:
            for name, (_, length, _, _) in DEVICES.items():
                path = os.path.join(folder, f"{name}_{int(temp)}.dat")
                if not os.path.exists(path):
                    raise RuntimeError(f"ngspice wrote no data for {name} at {temp} C")
                data = np.loadtxt(path, ndmin=2)
                fields = FIELDS + EXTRA_FIELDS
                if data.shape[1] != len(fields) + 1 or data.shape[0] < 10:
                    raise RuntimeError(f"data for {name} at {temp} C is incomplete")
                tables[(name, temp)] = DeviceTable(data, WREF, length, fields)
    return tables


def effective_factors(params, length, density):
    """Cox from (28), Lov from (26), mu Cox from (25) and (27)."""
    cox = 1.5 * params["cgs_int"] / length
    mu_cox = params["gm"] ** 2 * length / (2.0 * density)
    lov = params["cgd"] / cox
    return {"cox": cox, "mu": mu_cox / cox, "mu_cox": mu_cox, "lov": lov}


# ---------------------------------------------------------------------------
# small-signal model, equations (1) to (13)
# ---------------------------------------------------------------------------

def impedances(s, m, yload=0.0):
    """Equations (9) to (12) at complex frequencies s."""
    z1 = m["R1"] / (m["R1"] * m["C1"] * s + 1.0)
    y2 = 1.0 / m["R2"] + m["C2"] * s + yload
    z2 = 1.0 / y2
    zc = (m["Rc"] * m["Cc"] * s + 1.0) / (m["Rc"] * m["Cc"] * m["Cgd2"] * s * s
                                           + (m["Cgd2"] + m["Cc"]) * s)
    zgd1 = 1.0 / (m["Cgd1"] * s)
    return z1, z2, zc, zgd1


def transfer_13(s, m, yload=0.0):
    """Equation (13), exact."""
    z1, z2, zc, zgd1 = impedances(s, m, yload)
    gm1, gm2 = m["gm1"], m["gm2"]
    num = gm1 * gm2 * z1 * z2 * (1.0 / (gm1 * zgd1) - 1.0) * (1.0 / gm2 - zc)
    den = z1 + z2 + zc + gm2 * z1 * z2 + (z2 + zc) * z1 / zgd1
    return num / den


def transfer_nodal(s, m, yload=0.0):
    """Nodal solution of the small-signal model of Fig. 3, for checks."""
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    y1 = 1.0 / m["R1"] + m["C1"] * s
    y2 = 1.0 / m["R2"] + m["C2"] * s + yload
    yc = m["Cc"] * s / (1.0 + m["Rc"] * m["Cc"] * s) + m["Cgd2"] * s
    ygd1 = m["Cgd1"] * s
    out = np.empty_like(s)
    for i in range(s.size):
        # unknowns V1 and Vout with Vin = 1
        yl = yload[i] if np.ndim(yload) else yload
        y2i = 1.0 / m["R2"] + m["C2"] * s[i] + yl
        matrix = np.array([[y1[i] + ygd1[i] + yc[i], -yc[i]],
                           [m["gm2"] - yc[i], y2i + yc[i]]])
        rhs = np.array([ygd1[i] - m["gm1"], 0.0])
        out[i] = np.linalg.solve(matrix, rhs)[1]
    return out


def rational_13(m):
    """Equation (13) times D1 D2 Dc, as numpy polynomials in s."""
    poly = np.poly1d
    m = {key: float(value) for key, value in m.items()}
    d1 = poly([m["R1"] * m["C1"], 1.0])
    d2 = poly([m["R2"] * m["C2"], 1.0])
    nc = poly([m["Rc"] * m["Cc"], 1.0])
    dc = poly([m["Rc"] * m["Cc"] * m["Cgd2"], m["Cgd2"] + m["Cc"], 0.0])
    sgd1 = poly([m["Cgd1"], 0.0])
    r1, r2, gm1, gm2 = m["R1"], m["R2"], m["gm1"], m["gm2"]
    num = gm1 * gm2 * r1 * r2 * (sgd1 / gm1 - 1.0) * (dc / gm2 - nc)
    den = r1 * d2 * dc + r2 * d1 * dc + nc * d1 * d2 + gm2 * r1 * r2 * dc + (r2 * dc + nc * d2) * r1 * sgd1
    return num, den


def poles_zeros(m):
    num, den = rational_13(m)
    return np.sort_complex(num.roots), np.sort_complex(den.roots)


# ---------------------------------------------------------------------------
# small-signal values of a sized op-amp
# ---------------------------------------------------------------------------

def small_signal(design, tables, temp=27.0, res=1.0, cap=1.0, load_c=CL):
    """Equations (1) to (4) from the device tables at one temperature."""
    id1 = design["ID5"] / 2.0
    id12 = design["ID12"]
    p1 = tables[("m1", temp)].at(id1 / design["W1"])
    p14 = tables[("m14", temp)].at(id12 / design["W14"])
    p3 = tables[("m3", temp)].at(id1 / design["W3"])
    p11 = tables[("m11", temp)].at(id12 / design["W11"])
    w1, w14, w3, w11 = design["W1"], design["W14"], design["W3"], design["W11"]
    m = {
        "gm1": p1["gm"] * w1,
        "gm2": p14["gm"] * w14,
        "R1": 1.0 / (p1["gds"] * w1 + p3["gds"] * w3 + 1.0 / (RCM * res)),
        "C1": p1["cdb"] * w1 + p3["cdb"] * w3 + p3["cgd"] * w3 + p14["cgs"] * w14,
        "R2": 1.0 / (p14["gds"] * w14 + p11["gds"] * w11 + 1.0 / (RFB * res)),
        "C2": p14["cdb"] * w14 + p11["cdb"] * w11 + p11["cgd"] * w11 + CFB * cap + load_c,
        "Cgd1": p1["cgd"] * w1,
        "Cgd2": p14["cgd"] * w14,
        "Cin": (p1["cgs"] + p1["cgd"]) * w1,
        "Rc": design["Rc"] * res,
        "Cc": design["Cc"] * cap,
    }
    for key, value in m.items():
        if not (np.isfinite(value) and value > 0.0):
            raise ValueError(f"small-signal value {key} = {value} is not usable")
    return m


def fixed_resistors():
    return {"rcm": (1e-6, rppd_length(RCM, 1e-6)), "rfb": (1e-6, rppd_length(RFB, 1e-6))}


def measure_corner(corner, progress=print):
    """Device tables, passives and networks of one corner."""
    temp = CORNERS[corner][4]
    progress(f"  {corner}: devices, passives and filter networks in ngspice at {temp:g} C")
    return {"corner": corner, "temp": temp, "tables": measure_devices(corner, temps=(temp,)),
            "passives": measure_passives(corner, fixed_resistors()), "networks": measure_networks(corner)}


# ---------------------------------------------------------------------------
# power minimisation, equations (24) to (38)
# ---------------------------------------------------------------------------

def power_optimum(k0, k1, k2, k3, id5_min=0.0, id12_min=0.0, vcc=3.3, tail_legs=2):
    """Minimise (38) over Cc with floors on ID5 and ID12.

    tail_legs is 2 in the paper's (24) (M5 and M10) and 1 here, where the
    CMFB has its own fixed tail.
    """
    for name, value in (("k0", k0), ("k1", k1), ("k2", k2), ("k3", k3)):
        if not (np.isfinite(value) and value > 0.0):
            raise ValueError(f"{name} = {value} is not usable")

    # unconstrained minimum of (38)
    cc_free = math.sqrt(2.0 * k2 * k0 / (tail_legs * k1))

    # Cc where each law meets its floor
    cc_id5 = id5_min / k1
    cc_id12 = k2 * k0 / (id12_min - k3) if id12_min > k3 else math.inf

    # P(Cc) is convex, so clip the free minimum between the two breakpoints
    low, high = min(cc_id5, cc_id12), max(cc_id5, cc_id12)
    cc = min(max(cc_free, low), high)
    id5 = max(k1 * cc, id5_min)
    id12 = max(k3 + k2 * k0 / cc, id12_min)
    binds = []
    if k1 * cc < id5_min * (1.0 + 1e-9) and id5_min > 0.0:
        binds.append("ID5 floor (gm1 for noise)")
    if k3 + k2 * k0 / cc < id12_min * (1.0 + 1e-9) and id12_min > 0.0:
        binds.append("ID12 floor (peak load current)")
    power = vcc * (tail_legs * id5 + 2.0 * id12)
    return {"Cc": cc, "ID5": id5, "ID12": id12, "P": power,
            "binds": binds or ["none (power minimum of (38))"], "Cc_free": cc_free}


def k_factors(wu, ratio_z1, ratio_p0, c2, p1, density1, p14, density14, dc_gain):
    """Pole-zero placement and k0 to k3."""
    f1 = effective_factors(p1, L1, density1)
    f14 = effective_factors(p14, L14, density14)

    # placement: (23), (14) near the unity-gain frequency, (18) with Q near 0.5
    wz1 = ratio_z1 * wu
    wp0 = ratio_p0 * wz1
    wp1 = wu / dc_gain
    wz3 = -p1["gm"] / p1["cgd"]

    # (31) from (16), (23), (25), (26)
    k1 = -wz3 * wp1 * L1 * f1["lov"] * dc_gain / f1["mu"]

    # (22) and (35) give gm2 = wp0 Q C2 and C1 Rc = Q / wp0
    # (27) and (28) give C1 = L14^2 gm2^2 / (3 mun ID12), so (36) ID12 = k0 Rc
    gm2 = wp0 * Q * c2
    k0 = wp0 ** 3 * Q * c2 ** 2 * L14 ** 2 / (3.0 * f14["mu"])
    k2 = 1.0 / wz1
    k3 = k0 / gm2
    return {"k0": k0, "k1": k1, "k2": k2, "k3": k3, "wz1": wz1, "wp0": wp0,
            "wp1": wp1, "wz3": wz3, "gm2": gm2, "mu_n": f14["mu"], "mu_p": f1["mu"],
            "lov": f1["lov"], "cox_n": f14["cox"], "cox_p": f1["cox"]}


def mirror_width(tables, temp, id1, density14):
    """Width of M3 that mirrors id1 into M13 at density14, each at its own drain voltage."""
    vgs = tables[("m14", temp)].sweep_at(density14)
    return id1 / tables[("m3", temp)].density_at(vgs)


def design_point(tables, wu, ratio_z1, ratio_p0, vcc, temp=27.0):
    """Sections (b) and (e) for one placement; iterate the densities."""
    t1 = tables[("m1", temp)]
    t14 = tables[("m14", temp)]
    density1 = t1.density_for_gm_id(GM_ID_1)
    p1 = t1.at(density1)
    id5_min = 2.0 * GM1_MIN / GM_ID_1
    density14 = 5.0
    c2 = CL + CFB
    dc_gain = 1000.0
    for _ in range(6):
        p14 = t14.at(density14)
        k = k_factors(wu, ratio_z1, ratio_p0, c2, p1, density1, p14, density14, dc_gain)
        opt = power_optimum(k["k0"], k["k1"], k["k2"], k["k3"], id5_min, ID12_MIN, vcc, tail_legs=1)
        id5 = IREF * math.ceil(opt["ID5"] / IREF - 1e-6)
        id12 = ID12_STEP * math.ceil(opt["ID12"] / ID12_STEP - 1e-6)

        # (14) for Rc, so the zero stays where it was placed, and (27) for W14
        rc = k["k2"] / opt["Cc"] + 1.0 / k["gm2"]
        mu_cox_n = effective_factors(p14, L14, density14)["mu_cox"]
        w14 = k["gm2"] ** 2 * L14 / (2.0 * mu_cox_n * opt["ID12"])
        density14 = id12 / w14
        design = {
            "ID5": id5, "ID12": id12, "Cc": opt["Cc"], "Rc": rc,
            "W1": (id5 / 2.0) / density1, "W14": w14,
            "W3": mirror_width(tables, temp, id5 / 2.0, id12 / w14),
            "W11": CMFB_DIODE_W * id12 / CMFB_DIODE_I,
        }
        m = small_signal(design, tables, temp)
        c2 = m["C2"]
        dc_gain = m["gm1"] * m["R1"] * m["gm2"] * m["R2"]
    design.update(k=k, opt=opt, P=vcc * (id5 + 2.0 * id12 + 40e-6 + 2.0 * IREF))
    return design


def bench_load_ugf(design, data):
    """Open-loop unity gain with 2.7 kOhm and 2 pF a side, as the opamp bench loads it."""
    devices = opamp_devices(design, data["tables"], data["temp"], data["passives"])
    s = 1j * TWO_PI * FREQ
    load = np.zeros((FREQ.size, 2, 2), dtype=complex)
    load[:, 1, 1] = 1.0 / BENCH_LOAD_R + s * CL
    freq, gain = open_loop_gain({"freq": FREQ, "ports": ["g1", "o1"], "Y": load}, devices, 1)
    return crossing(freq, gain)[0]


def evaluate(design, corners):
    """Loops of the loop bench and the loaded unity gain at every corner."""
    rows, ugf = [], {}
    for corner, data in corners.items():
        rows += corner_loops(design, data)
        ugf[corner] = bench_load_ugf(design, data)
    return rows, ugf


def meets_targets(ugf):
    return ugf["tt"] >= FU_MIN and min(ugf.values()) >= FU_MIN_SS


def search(tables, passives, corners, vcc, progress=print):
    """Placement ratios with the least power that meet the exact targets.

    Where floors bind, many placements cost the same power. The section
    capacitors are pre-distorted for the op-amps' bandwidth, so among them
    the placements that hold the loaded unity gain at tt within
    FU_TUNED_BAND of FU_TUNED come first, and of those the one with the
    widest first-stage loads, which sets the offset, is taken.
    """
    found = []
    for ratio_u in np.arange(1.0, 2.01, 0.1):
        for ratio_p0 in np.arange(1.5, 4.01, 0.25):
            wu = TWO_PI * FU_MIN * ratio_u
            try:
                design = design_point(tables, wu, 1.0, ratio_p0, vcc)
                design["Rc_length"] = rc_length(passives, design["Rc"])
                rows, ugf = evaluate(design, corners)
            except (ValueError, measure.MeasureError):
                continue
            worst = min(r["pm"] for r in rows)
            if meets_targets(ugf) and worst >= PM_DESIGN:
                tuned = abs(ugf["tt"] / FU_TUNED - 1.0) <= FU_TUNED_BAND
                found.append((design["P"], not tuned, -design["W3"], ratio_u, ratio_p0, design))
    if not found:
        raise RuntimeError("no placement meets the unity-gain and phase-margin targets")
    least = min(f[0] for f in found)
    _, _, ratio_u, ratio_p0, design = min(f[1:5] + (f[5],) for f in found if f[0] <= 1.001 * least)
    progress(f"  {len(found)} placements meet the targets, least power {least * 1e3:.2f} mW")
    return design, ratio_u, ratio_p0


def derivation(design_corner, compare=None):
    """Print the derivation at the design corner; compare, if given, prints the benches beside it after the loops."""
    vcc, temp = CORNERS[design_corner][3], CORNERS[design_corner][4]

    # (a) device parameters
    print(f"(a) measuring devices, passives and the filter networks in ngspice at {', '.join(LOOP_CORNERS)}")
    corners = {corner: measure_corner(corner) for corner in dict.fromkeys((design_corner,) + LOOP_CORNERS)}
    tables = corners[design_corner]["tables"]
    t1, t14 = tables[("m1", temp)], tables[("m14", temp)]
    density1 = t1.density_for_gm_id(GM_ID_1)
    p1 = t1.at(density1)
    f1 = effective_factors(p1, L1, density1)
    print(f"  M1  L {L1 * 1e6:.2f} um at {density1:.3f} A/m: gm/ID {p1['gm'] / density1:.2f} S/A, "
          f"gds/ID {p1['gds'] / density1:.4f} 1/V, Cgs {p1['cgs'] * 1e9:.3f} fF/um, "
          f"Cgd {p1['cgd'] * 1e9:.3f} fF/um, Cdb {p1['cdb'] * 1e9:.3f} fF/um")
    print(f"      (25) mup Cox {f1['mu_cox'] * 1e6:.1f} uA/V2, (28) Cox {f1['cox'] * 1e3:.2f} fF/um2, "
          f"(26) Lov {f1['lov'] * 1e9:.1f} nm")
    passives = corners[design_corner]["passives"]
    print(f"  rppd {RC_WIDTH * 1e6:g} um wide: {passives['rc_per_m'] * 1e-6:.1f} Ohm/um and "
          f"{passives['rc_heads']:.1f} Ohm of heads; cap_cmim {passives['cmim_area'] * 1e3:.3f} fF/um2 and "
          f"{passives['cmim_edge'] * 1e12:.1f} aF/um")

    # (b) placement and minimum power
    print("(b) placement and power minimum, searching placement ratios")
    design, ratio_u, ratio_p0 = search(tables, passives, corners, vcc)
    k, opt = design["k"], design["opt"]
    density14 = design["ID12"] / design["W14"]
    p14 = t14.at(density14)
    f14 = effective_factors(p14, L14, density14)
    print(f"  M14 L {L14 * 1e6:.2f} um at {density14:.3f} A/m: gm/ID {p14['gm'] / density14:.2f} S/A, "
          f"gds/ID {p14['gds'] / density14:.4f} 1/V, Cgs {p14['cgs'] * 1e9:.3f} fF/um, "
          f"Cgd {p14['cgd'] * 1e9:.3f} fF/um, Cdb {p14['cdb'] * 1e9:.3f} fF/um")
    print(f"      (27) mun Cox {f14['mu_cox'] * 1e6:.1f} uA/V2, (28) Cox {f14['cox'] * 1e3:.2f} fF/um2")
    print(f"  placement: wu = {ratio_u:.1f} x 2pi {FU_MIN / 1e6:.0f} MHz, wz1 = wu, "
          f"wp0 = {ratio_p0:.2f} wz1, Q = {Q}")
    print(f"  (14) wz1 2pi {k['wz1'] / TWO_PI / 1e6:.1f} MHz, (19) wp0 2pi {k['wp0'] / TWO_PI / 1e6:.1f} MHz, "
          f"(23) wp1 2pi {k['wp1'] / TWO_PI / 1e3:.2f} kHz, (16) wz3 2pi {k['wz3'] / TWO_PI / 1e9:.2f} GHz")
    print(f"  k0 {k['k0']:.4e}  k1 {k['k1']:.4e}  k2 {k['k2']:.4e}  k3 {k['k3']:.4e}")
    print(f"  (38) free minimum Cc {opt['Cc_free'] * 1e15:.0f} fF")
    print(f"  Cc {design['Cc'] * 1e12:.3f} pF, Rc {design['Rc']:.0f} Ohm")
    print(f"  ID5 (tail) {design['ID5'] * 1e6:.0f} uA, ID12 (second stage, a side) {design['ID12'] * 1e6:.0f} uA "
          f"(law {opt['ID5'] * 1e6:.1f} and {opt['ID12'] * 1e6:.1f} uA)")
    print(f"  (24) power {design['P'] * 1e3:.2f} mW with CMFB and bias, binding: {'; '.join(opt['binds'])}")

    # (c) exact transfer function
    print(f"(c) equation (13), exact, {design_corner}")
    m = small_signal(design, tables, temp)
    print("  gm1 {:.3f} mS, gm2 {:.3f} mS, R1 {:.1f} kOhm, R2 {:.2f} kOhm, C1 {:.3f} pF, C2 {:.3f} pF, "
          "Cgd1 {:.1f} fF, Cgd2 {:.1f} fF".format(m["gm1"] * 1e3, m["gm2"] * 1e3, m["R1"] / 1e3, m["R2"] / 1e3,
                                                   m["C1"] * 1e12, m["C2"] * 1e12, m["Cgd1"] * 1e15,
                                                   m["Cgd2"] * 1e15))
    gain = transfer_13(1j * TWO_PI * FREQ, m)
    fu, pm = crossing(FREQ, gain)
    zeros, poles = poles_zeros(m)
    print(f"  2 pF load: DC gain {20 * math.log10(abs(transfer_13(1e-3j, m))):.1f} dB, "
          f"unity gain {fu / 1e6:.1f} MHz, phase margin {pm:.1f} deg")
    print("  poles (MHz): " + ", ".join(f"{p / TWO_PI / 1e6:.4g}" for p in poles))
    print("  zeros (MHz): " + ", ".join(f"{z / TWO_PI / 1e6:.4g}" for z in zeros))

    # (d) loops of the filter at every corner
    rows, ugf = evaluate(design, corners)
    print("(d) loop model: the filter networks as built, every op-amp of the half circuit live, "
          "each loop cut at its op-amp's outputs")
    for corner in LOOP_CORNERS:
        devices = opamp_devices(design, corners[corner]["tables"], corners[corner]["temp"],
                                corners[corner]["passives"])
        print(f"  {corner}: second stage {devices['ID12'] * 1e6:.0f} uA by the M3 mirror, "
              f"open-loop unity gain with 2.7 kOhm and 2 pF {ugf[corner] / 1e6:.1f} MHz")
        for row in (r for r in rows if r["corner"] == corner):
            print(f"    {row['tag']:10s} op{row['opamp']}: phase margin {row['pm']:.2f} deg "
                  f"at {row['fu'] / 1e6:.2f} MHz")
    worst = min(rows, key=lambda r: r["pm"])
    print(f"  worst differential margin {worst['pm']:.2f} deg, {worst['tag']} op{worst['opamp']} "
          f"at {worst['corner']} (design target {PM_DESIGN:g} deg)")
    if worst["pm"] < PM_MIN:
        print(f"FAIL: phase margin below {PM_MIN} deg")
        return 1
    status = 0
    if compare:
        status = compare(design, corners, rows)

    # (e) sizes, whose finger counts are the layout's
    print("(e) sizes")
    w5 = BIAS_DIODE_W * design["ID5"] / IREF
    print(f"  M5 tail     w={w5 * 1e6:.0f}u l=1u  ({design['ID5'] / IREF:.0f} x 10 uA)")
    print(f"  M1/M2       w={design['W1'] * 1e6:.0f}u l={L1 * 1e6:g}u  "
          f"(gm1 {m['gm1'] * 1e3:.2f} mS at {design['ID5'] / 2e-6:.0f} uA)")
    print(f"  M13/M14     w={design['W14'] * 1e6:.1f}u l={L14 * 1e6:g}u  "
          f"(gm2 {m['gm2'] * 1e3:.2f} mS at {design['ID12'] * 1e6:.0f} uA)")
    print(f"  M3/M4       w={design['W3'] * 1e6:.1f}u l=1u  (M14 density)")
    print(f"  M11/M12     w={design['W11'] * 1e6:.0f}u l={L11 * 1e6:g}u  "
          f"({design['ID12'] / CMFB_DIODE_I:.4g} x the {CMFB_DIODE_W * 1e6:g} um CMFB diode at {CMFB_DIODE_I * 1e6:.0f} uA)")
    side = math.sqrt(design["Cc"] / CMIM_DENSITY)
    print(f"  Cc cap_cmim w={side * 1e6:.1f}u l={side * 1e6:.1f}u  ({design['Cc'] * 1e12:.3f} pF)")
    print(f"  Rc rppd w={RC_WIDTH * 1e6:g}u l={design['Rc_length'] * 1e6:.2f}u  ({design['Rc']:.0f} Ohm)")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the design point")
    args = parser.parse_args()
    return derivation(args.corner)


if __name__ == "__main__":
    sys.exit(main())
