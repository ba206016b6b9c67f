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
from loop_model import (corner_loops, crossing, measure_networks, measure_passives, measure_switches,  # noqa: E402
                        mode_of, nulling_lengths, opamp_devices, open_loop_gain, rc_length, rppd_length, rppd_value,
                        section_devices, switch_at, switch_size, transimpedance)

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

# floors of the minimisation, which size the one drawn op-amp; section (e) then sets each
# op-amp's own bias from its own peak load
GM1_MIN = 2.24e-3
ID12_MIN = 1.2 * 311e-6
ID12_STEP = 5e-6

# bias and CMFB diodes that the sizes are ratios of
CMFB_DIODE_W = 4e-6
CMFB_DIODE_I = 20e-6
BIAS_DIODE_W = 5e-6
BIAS_REF_W = 10e-6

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

# GSM operating point: IBIAS in mirror legs of 0.25 uA, a fortieth of 10 uA
GSM_BIAS_STEPS = 40
# GSM zero over the GSM unity gain, searched as the WCDMA placement's ratios are; 1 is the WCDMA rule
# Never below 1, because a zero under the unity gain lifts the GSM crossover from about 25 MHz to about
# 80 MHz, among the higher poles, and at a ratio of 0.5 the margin falls to 58 deg.
GSM_ZERO_RATIOS = np.arange(1.0, 4.01, 0.25)
RC_GRID = 0.01e-6
GSM_DR_MIN = 75.0
GSM_SWING_PPD = 1.2
GSM_BAND = (10e3, 400e3)
# trim bench, GSM at full bias at tt, 78.1 dB (scratch run of the schematic op-amp)
GSM_NOISE_FULL = 52.8e-6
GSM_LOAD_MARGIN = 1.2
# channel noise factor of the input pair and its loads, strong inversion
NOISE_GAMMA = 2.0 / 3.0
BOLTZMANN = 1.380649e-23
CMFB_TAIL = 40e-6

# WCDMA bias by op-amp, in the GSM legs' 0.25 uA steps
WCDMA_BIAS_STEPS_MAX = 48
WCDMA_SWING_PPD = 1.2
# a full-scale tone anywhere in the signal band sets the peak load, and the noise band is the dynamic range's
WCDMA_SIGNAL_BAND = (10e3, 1.92e6)
WCDMA_NOISE_BAND = (10e3, 3.84e6)
WCDMA_TONE = 400e3
# The first two op-amps' floor is lowered from 1.2 to 0.7, the ratio at which op-amp 2 runs,
# because the thd bench with mismatch samples at every corner holds THD at -65 dBc or below
# there: the CMFB raises both loads as one side nears cut-off (design notes).
WCDMA_LOAD_MARGIN = {1: 0.7, 2: 0.7, 3: 1.2}
DR_FALL_MAX = 0.2
# trim bench with every op-amp at 10 uA (CI run of the GSM operating point, commit 0d0d52f):
# each op-amp's share of the output noise power in percent, at the trimmed code
NOISE_SHARES = {"tt": {1: 4.0, 2: 9.3, 3: 26.9}, "ss_cold": {1: 3.7, 2: 8.3, 3: 23.4},
                "ff_hot": {1: 4.1, 2: 10.3, 3: 30.5}}
OPAMPS = (1, 2, 3)
GSM_OPAMPS = (1, 3)
# mirror legs of circuits/bias.spice whose widths add up to each op-amp's WCDMA IBIAS
BIAS_LEGS = {"XM1G": 1, "XM1W": 1, "XM2": 2, "XM3G": 3, "XM3W": 3}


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
            "passives": measure_passives(corner, fixed_resistors()), "networks": measure_networks(corner),
            "switches": measure_switches(corner, switch_size())}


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


def bench_load_ugf(design, data, opamp=None):
    """Open-loop unity gain with 2.7 kOhm and 2 pF a side, as the opamp bench loads it."""
    devices = opamp_devices(design, data["tables"], data["temp"], data["passives"], data["switches"], "wcdma", opamp)
    s = 1j * TWO_PI * FREQ
    load = np.zeros((FREQ.size, 2, 2), dtype=complex)
    load[:, 1, 1] = 1.0 / BENCH_LOAD_R + s * CL
    freq, gain = open_loop_gain({"freq": FREQ, "ports": ["g1", "o1"], "Y": load}, devices, 1)
    return crossing(freq, gain)[0]


def evaluate(design, corners, modes=("wcdma",)):
    """Loops of the loop bench and the loaded unity gain at every corner."""
    rows, ugf = [], {}
    for corner, data in corners.items():
        rows += corner_loops(design, data, modes)
        ugf[corner] = bench_load_ugf(design, data, 1)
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
                design["points"] = {"wcdma": wcdma_point()}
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


# ---------------------------------------------------------------------------
# GSM operating point
# ---------------------------------------------------------------------------

def wcdma_point():
    return {"bias": 1.0}


def gsm_leg_as_drawn():
    """IBIAS of the GSM leg in circuits/bias.spice, from its width against the reference's."""
    widths = {}
    with open(os.path.join(ROOT, "circuits", "bias.spice")) as source:
        for line in source:
            words = line.split()
            if words and words[0].upper() in ("XM0", "XM1G"):
                widths[words[0].upper()] = float(next(w for w in words if w.startswith("w="))[2:].rstrip("u"))
    if set(widths) != {"XM0", "XM1G"}:
        raise RuntimeError("circuits/bias.spice has no XM0 and XM1G to read the GSM leg from")
    return IREF * widths["XM1G"] / widths["XM0"]


def bias_legs_as_drawn():
    """Each op-amp's WCDMA IBIAS in circuits/bias.spice, in steps of the 0.25 uA leg, from its legs' widths."""
    widths = {}
    with open(os.path.join(ROOT, "circuits", "bias.spice")) as source:
        for line in source:
            words = line.split()
            if words and words[0].upper() in BIAS_LEGS.keys() | {"XM0"}:
                widths[words[0].upper()] = float(next(w for w in words if w.startswith("w="))[2:].rstrip("u"))
    missing = (BIAS_LEGS.keys() | {"XM0"}) - widths.keys()
    if missing:
        raise RuntimeError(f"circuits/bias.spice has no {', '.join(sorted(missing))} to read the bias legs from")
    steps = {k: 0.0 for k in OPAMPS}
    for device, k in BIAS_LEGS.items():
        steps[k] += widths[device] / widths["XM0"] * GSM_BIAS_STEPS
    if any(abs(n - round(n)) > 1e-6 for n in steps.values()):
        raise RuntimeError(f"circuits/bias.spice holds a bias off the 0.25 uA steps: {steps}")
    return {k: round(n) for k, n in steps.items()}


def gsm_point(steps):
    """IBIAS in steps of the 0.25 uA leg."""
    return {"bias": steps / GSM_BIAS_STEPS}


def in_band(freq, band=GSM_BAND):
    return (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))


def peak_load_currents(network, devices, swing_peak, band=GSM_BAND):
    """Peak output current of each op-amp, a side, over a band, for a fixed input that gives swing_peak a side in the passband.

    The virtual grounds are held at zero. The first output is the input's
    image through the first feedback branch, whose input resistor is
    constant, and the other outputs follow from the virtual-ground rows of
    every op-amp after the first.
    """
    freq, ports, y = network["freq"], network["ports"], network["Y"]
    active = [int(name[1:]) for name in ports if name.startswith("g")]
    outputs = [ports.index(f"o{k}") for k in active]
    rows = [ports.index(f"g{k}") for k in active[1:]]
    keep = in_band(freq, band)
    y = y[keep]
    s = 1j * TWO_PI * freq[keep]
    volts = np.zeros((keep.sum(), len(active)), dtype=complex)
    volts[:, 0] = -1.0 / y[:, ports.index(f"g{active[0]}"), outputs[0]]
    if rows:
        inner = y[:, rows][:, :, outputs[1:]]
        known = y[:, rows][:, :, outputs[0]] * volts[:, :1]
        volts[:, 1:] = np.linalg.solve(inner, -known[..., None])[..., 0]
    volts *= swing_peak / abs(volts[0, -1])
    sense = 1.0 / devices["Rfb"] + s * (devices["Cfb"] + devices["Cfb_end"])
    peaks = {}
    for i, k in enumerate(active):
        current = np.einsum("fj,fj->f", y[:, outputs[i]][:, outputs], volts) + sense * volts[:, i]
        peaks[k] = float(np.max(np.abs(current)))
    return peaks


def opamp_noise(network, devices, temp, band=GSM_BAND):
    """Op-amp output noise (V rms, differential) over a band, each op-amp's noise-gain integral and its own noise.

    Each side's M1 and M3 drain noise and RCM inject at the first-stage
    output, and the two sides add in power.
    """
    freq = network["freq"]
    keep = in_band(freq, band)
    active = [int(name[1:]) for name in network["ports"] if name.startswith("g")]
    kt = BOLTZMANN * (temp + 273.15)
    power, gains, own = 0.0, {}, {}
    for k in active:
        one = devices[k]
        current = 4.0 * kt * (NOISE_GAMMA * (one["m1"]["gm"] + one["m3"]["gm"]) + 1.0 / one["Rcm"])
        z = transimpedance(network, devices, "n", k, active[-1])[keep]
        gains[k] = float(np.trapezoid(np.abs(one["m1"]["gm"] * z) ** 2, freq[keep]))
        own[k] = 2.0 * current * float(np.trapezoid(np.abs(z) ** 2, freq[keep]))
        power += own[k]
    return math.sqrt(power), gains, own


def gsm_power(design, devices, vcc, opamps):
    """(24) for the GSM op-amps at their point, with CMFB, bias legs and the 10 uA reference."""
    bias = design["points"]["gsm"]["bias"]
    per_opamp = bias * (design["ID5"] + CMFB_TAIL + 2.0 * IREF) + 2.0 * devices["ID12"]
    return vcc * (len(opamps) * per_opamp + IREF)


def gsm_floors(design, corners, full):
    """Load and noise floors of one GSM bias at every corner and code; full holds the op-amp noise at full bias."""
    swing_peak = GSM_SWING_PPD / 4.0
    noise_max = GSM_SWING_PPD / (2.0 * math.sqrt(2.0)) / 10 ** (GSM_DR_MIN / 20.0)
    found = []
    for corner, data in corners.items():
        devices = section_devices(design, data, "gsm")
        one = devices[1]
        gm1, gm3 = one["m1"]["gm"], one["m3"]["gm"]
        for tag, network in data["networks"].items():
            if not tag.startswith("gsm"):
                continue
            loads = peak_load_currents(network, one, swing_peak)

            # resistors' own noise from the trim bench at full bias, scaled by kT
            tt_temp = corners["tt"]["temp"]
            resistors = (GSM_NOISE_FULL ** 2 - full[tag] ** 2) * (data["temp"] + 273.15) / (tt_temp + 273.15)
            opamp_max = math.sqrt(noise_max ** 2 - resistors)
            noise, gains, _ = opamp_noise(network, devices, data["temp"])
            kt = BOLTZMANN * (data["temp"] + 273.15)
            gm1_min = (8.0 * kt * (NOISE_GAMMA * (1.0 + gm3 / gm1) + 1.0 / (gm1 * one["Rcm"]))
                       * sum(gains.values()) / opamp_max ** 2)
            total = math.sqrt(noise ** 2 + resistors)
            found.append({"corner": corner, "tag": tag, "ID12": one["ID12"], "loads": loads,
                          "load_ok": one["ID12"] >= GSM_LOAD_MARGIN * max(loads.values()),
                          "gm1": gm1, "gm1_min": gm1_min, "noise": noise, "opamp_max": opamp_max,
                          "dr": 20.0 * math.log10(GSM_SWING_PPD / (2.0 * math.sqrt(2.0)) / total)})
    return found


def full_bias_noise(design, corners):
    """Op-amp output noise at tt with the op-amps at full bias, by GSM code."""
    data = corners["tt"]
    full = dict(design, points=dict(design["points"], gsm=gsm_point(GSM_BIAS_STEPS)))
    devices = section_devices(full, data, "gsm")
    return {tag: opamp_noise(network, devices, data["temp"])[0]
            for tag, network in data["networks"].items() if tag.startswith("gsm")}


def on_grid(length):
    return RC_GRID * round(length / RC_GRID)


def on_grid_lengths(lengths):
    """XRC and XRW lengths in grid steps, to compare a netlist's with the search's."""
    return {role: round(length / RC_GRID) for role, length in lengths.items()}


def gsm_nulling(design, data, steps, ratio):
    """XRC and XRW lengths for the GSM zero at ratio times the GSM unity gain, at the design corner.

    With wu = gm1 / Cc, (14) gives Rc = 1/gm2 + 1/(ratio gm1) whatever
    Cc is, so ratio 1 is the rule of the WCDMA placement.
    XRW then follows, so that XRC with XRW and XMW's on-resistance gives
    the derived WCDMA Rc. None where XRC would not exceed the WCDMA Rc.
    """
    tables, temp, passives, switches = data["tables"], data["temp"], data["passives"], data["switches"]
    plain = {key: value for key, value in design.items() if key != "nulling"}
    gsm = dict(plain, points=dict(design["points"], gsm=gsm_point(steps)))
    devices = opamp_devices(gsm, tables, temp, passives, switches, "gsm")
    target = 1.0 / devices["m14"]["gm"] + 1.0 / (ratio * devices["m1"]["gm"])
    fixed = on_grid(rc_length(passives, target))
    wcdma = opamp_devices(plain, tables, temp, passives, switches, "wcdma")
    switch = switch_at(switches, "rc_switch_on", wcdma["V1"])
    if rppd_value(passives, fixed) <= design["Rc"]:
        return None
    branch = 1.0 / (1.0 / design["Rc"] - 1.0 / rppd_value(passives, fixed)) - 1.0 / switch["g"]
    switched = on_grid(rc_length(passives, branch))
    if switched <= 0.0:
        return None
    return {"ratio": float(ratio), "target": target, "lengths": {"fixed": fixed, "switched": switched}}


def placement_ratio(design, data, steps, lengths):
    """Ratio of the GSM zero to the GSM unity gain that an XRC length gives at the design corner."""
    gsm = dict(design, nulling=lengths, points=dict(design["points"], gsm=gsm_point(steps)))
    devices = opamp_devices(gsm, data["tables"], data["temp"], data["passives"], data["switches"], "gsm")
    return 1.0 / (devices["m1"]["gm"] * (devices["Rc"] - 1.0 / devices["m14"]["gm"]))


def gsm_margins(design, corners):
    """GSM loops at every corner and code, and whether (14) keeps its zero in the left half-plane at every corner."""
    rows, left = [], True
    for data in corners.values():
        devices = opamp_devices(design, data["tables"], data["temp"], data["passives"], data["switches"], "gsm")
        left = left and devices["Rc"] > 1.0 / devices["m14"]["gm"]
        rows += corner_loops(design, data, modes=("gsm",))
    return {"rows": rows, "worst": min(rows, key=lambda r: r["pm"]), "left": left}


def margin_search(design, corners, steps, design_corner):
    """GSM zero ratio with the widest worst margin at one bias, and whether it meets PM_DESIGN."""
    best = None
    for ratio in GSM_ZERO_RATIOS:
        place = gsm_nulling(design, corners[design_corner], steps, ratio)
        if place is None:
            continue
        trial = dict(design, nulling=place["lengths"], points=dict(design["points"], gsm=gsm_point(steps)))
        found = dict(gsm_margins(trial, corners), **place)
        found["met"] = found["left"] and found["worst"]["pm"] >= PM_DESIGN
        if best is None or (found["met"], found["worst"]["pm"]) > (best["met"], best["worst"]["pm"]):
            best = found
    return best


def gsm_search(design, corners, vcc, design_corner):
    """Least GSM power over the bias in 0.25 uA legs and the GSM Rc, under every floor.

    Power rises with the bias alone, so the first bias from below that
    meets the load and noise floors and, with some GSM Rc, the margin is
    the least. The step below is searched for its margin too, to tell
    which floor binds and whether a Miller segment could have helped.
    """
    full = full_bias_noise(design, corners)
    data = corners[design_corner]
    steps_found, chosen = [], None
    for steps in range(1, GSM_BIAS_STEPS + 1):
        trial = dict(design, points=dict(design["points"], gsm=gsm_point(steps)))
        try:
            floors = gsm_floors(trial, corners, full)
        except ValueError:
            continue
        devices = opamp_devices(trial, data["tables"], data["temp"], data["passives"], data["switches"], "gsm")
        found = {"steps": steps, "floors": floors, "margin": None,
                 "load_ok": all(f["load_ok"] for f in floors),
                 "noise_ok": all(f["gm1"] >= f["gm1_min"] for f in floors),
                 "P": gsm_power(trial, devices, vcc, (1, 3)), "ID12": devices["ID12"]}
        steps_found.append(found)
        if found["load_ok"] and found["noise_ok"]:
            found["margin"] = margin_search(design, corners, steps, design_corner)
            if found["margin"] and found["margin"]["met"]:
                chosen = found
                break
    if chosen is None:
        raise RuntimeError("no GSM bias meets the margin, noise and load floors")
    below = next((f for f in steps_found if f["steps"] == chosen["steps"] - 1), None)
    if below is not None and below["margin"] is None:
        below["margin"] = margin_search(design, corners, below["steps"], design_corner)
    chosen["full"] = full
    return chosen, steps_found


def load_summary(found):
    """Least ratio of second-stage current to peak load, by op-amp, with its loop and corner."""
    parts = []
    for k in sorted(found["floors"][0]["loads"]):
        worst = min(found["floors"], key=lambda x: x["ID12"] / x["loads"][k])
        parts.append(f"op{k} {worst['ID12'] / worst['loads'][k]:.2f} x {worst['loads'][k] * 1e6:.1f} uA "
                     f"({worst['tag']} at {worst['corner']})")
    return ", ".join(parts)


def binding_floor(chosen, steps_found):
    """What stops the next bias down."""
    below = next((f for f in steps_found if f["steps"] == chosen["steps"] - 1), None)
    if below is None:
        return "none, the least bias step meets every floor"
    reasons = []
    if not below["load_ok"]:
        reasons.append(f"second stage against {GSM_LOAD_MARGIN:g} x its peak load")
    if not below["noise_ok"]:
        reasons.append("gm1 floor from the GSM dynamic range")
    margin = below["margin"]
    if margin is None or not margin["met"]:
        reasons.append("phase margin at every GSM zero ratio")
    return "; ".join(reasons)


def bias_of(steps):
    return steps / GSM_BIAS_STEPS * IREF


def nulling_text(data, lengths):
    """XRC and XRW lengths with their resistances at a corner."""
    fixed, switched = (rppd_value(data["passives"], lengths[k]) for k in ("fixed", "switched"))
    return (f"XRC l={lengths['fixed'] * 1e6:.2f}u ({fixed:.0f} Ohm), "
            f"XRW l={lengths['switched'] * 1e6:.2f}u ({switched:.0f} Ohm)")


def margin_table(rows):
    """GSM margins by loop and corner."""
    loops = sorted({(r["tag"], r["opamp"]) for r in rows})
    print("  | Corner | " + " | ".join(f"{tag} op{k}, deg" for tag, k in loops) + " |")
    print("  |---|" + "---|" * len(loops))
    for corner in LOOP_CORNERS:
        cells = {(r["tag"], r["opamp"]): r["pm"] for r in rows if r["corner"] == corner}
        print(f"  | {corner} | " + " | ".join(f"{cells[loop]:.2f}" for loop in loops) + " |")


def segment_text(chosen, below):
    """Why the op-amp carries no switched Miller segment for GSM."""
    text = (f"  segment: none, since with Cc alone the worst GSM margin is {chosen['margin']['worst']['pm']:.2f} deg "
            f"at {bias_of(chosen['steps']) * 1e6:.2f} uA")
    if below is None:
        return text
    margin = below["margin"]
    if margin is None:
        return text + f", and at {bias_of(below['steps']) * 1e6:.2f} uA no GSM Rc exceeds the WCDMA Rc"
    text += (f" and {margin['worst']['pm']:.2f} deg at {bias_of(below['steps']) * 1e6:.2f} uA "
             f"({margin['worst']['tag']} op{margin['worst']['opamp']} at {margin['worst']['corner']}, "
             f"zero ratio {margin['ratio']:.2f})")
    if margin["met"]:
        return text + ". The step below needs no added Cc either, so a segment would buy no bias."
    return text + f". The step below misses {PM_DESIGN:g} deg with Cc alone."


def print_gsm(design, chosen, steps_found, corners, design_corner, vcc):
    """Section (d): the search table, the chosen point at the design corner, and the point that circuits/ hold."""
    data = corners[design_corner]
    print(f"  IBIAS in legs of {bias_of(1) * 1e6:g} uA, GSM Rc for its zero at {GSM_ZERO_RATIOS[0]:g} to "
          f"{GSM_ZERO_RATIOS[-1]:g} times the GSM unity gain gm1 / Cc, so XRC = 1/gm2 + 1/(ratio gm1) at "
          f"{design_corner}, and XRW for the WCDMA Rc of {design['Rc']:.0f} Ohm with XMW on")
    print(f"  GSM loops at {', '.join(LOOP_CORNERS)}, codes 0000 and 1111, each at least {PM_DESIGN:g} deg, "
          "with the zero of (14) in the left half-plane at every corner")
    noise_max = GSM_SWING_PPD / (2.0 * math.sqrt(2.0)) / 10 ** (GSM_DR_MIN / 20.0)
    print(f"  noise: {GSM_SWING_PPD:g} Vppd over {GSM_DR_MIN:g} dB allows {noise_max * 1e6:.1f} uV from "
          f"{GSM_BAND[0] / 1e3:.0f} to {GSM_BAND[1] / 1e3:.0f} kHz; the resistors' own is {GSM_NOISE_FULL * 1e6:.1f} uV "
          f"at full bias less the op-amps' share, scaled by kT")
    print(f"  | IBIAS, uA | ID12 {design_corner}, uA | Worst peak load x {GSM_LOAD_MARGIN:g}, uA | gm1 worst, uS "
          f"| gm1 floor, uS | Zero ratio | XRC, um | Worst PM, deg | Power {design_corner}, mW |")
    print("  |---|---|---|---|---|---|---|---|---|")
    for f in steps_found:
        load = GSM_LOAD_MARGIN * max(max(x["loads"].values()) for x in f["floors"])
        tight = min(f["floors"], key=lambda x: x["gm1"] / x["gm1_min"])
        margin = f["margin"]
        if margin is None:
            searched = "not searched | | "
        else:
            mark = "" if margin["met"] else " (misses, best)"
            searched = (f"{margin['ratio']:.2f} | {margin['lengths']['fixed'] * 1e6:.2f} | "
                        f"{margin['worst']['pm']:.2f}{mark}")
        print(f"  | {bias_of(f['steps']) * 1e6:.2f} | {f['ID12'] * 1e6:.1f} | {load * 1e6:.1f} | "
              f"{tight['gm1'] * 1e6:.0f} | {tight['gm1_min'] * 1e6:.0f} | {searched} | {f['P'] * 1e3:.2f} |")

    # chosen point at the design corner
    margin = chosen["margin"]
    point = gsm_point(chosen["steps"])
    design["points"]["gsm"] = point
    design["nulling"] = margin["lengths"]
    devices = opamp_devices(design, data["tables"], data["temp"], data["passives"], data["switches"], "gsm")
    wcdma = opamp_devices(design, data["tables"], data["temp"], data["passives"], data["switches"], "wcdma")
    gm2 = devices["m14"]["gm"]
    print(f"  chosen: IBIAS {point['bias'] * IREF * 1e6:.2f} uA ({chosen['steps']}/{GSM_BIAS_STEPS}), "
          f"no segment, zero at {margin['ratio']:.2f} x the GSM unity gain, "
          f"tail {point['bias'] * design['ID5'] * 1e6:.1f} uA, second stage {devices['ID12'] * 1e6:.1f} uA a side, "
          f"CMFB tail {point['bias'] * CMFB_TAIL * 1e6:.1f} uA")
    print(f"  gm1 {devices['m1']['gm'] * 1e3:.3f} mS, gm2 {gm2 * 1e3:.3f} mS, 1/gm2 {1.0 / gm2:.0f} Ohm, "
          f"GSM Rc target {margin['target']:.0f} Ohm")
    print(f"  nulling resistor at {design_corner}: {nulling_text(data, margin['lengths'])}, XMW on "
          f"{1.0 / wcdma['nulling']['g_switch']:.0f} Ohm, so Rc {wcdma['Rc']:.0f} Ohm in WCDMA and "
          f"{devices['Rc']:.0f} Ohm in GSM")
    gap = devices["Rc"] - 1.0 / gm2
    where = f"{1.0 / (TWO_PI * abs(gap) * devices['Cc']) / 1e6:.0f} MHz" if gap else "at infinity"
    print(f"  (14) zero {where}, {'left' if gap > 0 else 'right'} half-plane")
    print(f"  GSM unity gain gm1 / Cc {devices['m1']['gm'] / (TWO_PI * devices['Cc']) / 1e6:.1f} MHz")
    print(f"  (24) GSM power {chosen['P'] * 1e3:.2f} mW at {design_corner} (op-amps 1 and 3, CMFB, bias legs "
          f"and the reference), binding: {binding_floor(chosen, steps_found)}")
    below = next((f for f in steps_found if f["steps"] == chosen["steps"] - 1), None)
    print(segment_text(chosen, below))
    if below is not None:
        print(f"  at {bias_of(below['steps']) * 1e6:.2f} uA the second stage against its peak load: "
              f"{load_summary(below)}")
    worst_noise = max(chosen["floors"], key=lambda x: x["noise"] / x["opamp_max"])
    worst_dr = min(chosen["floors"], key=lambda x: x["dr"])
    print(f"  GSM op-amp noise {worst_noise['noise'] * 1e6:.1f} uV against {worst_noise['opamp_max'] * 1e6:.1f} uV "
          f"allowed ({worst_noise['tag']} at {worst_noise['corner']}), dynamic range at least {worst_dr['dr']:.1f} dB")
    full = max(chosen["full"].values())
    print(f"  op-amps' share at full bias {full * 1e6:.1f} uV at tt, so the resistors' own is "
          f"{math.sqrt(GSM_NOISE_FULL ** 2 - full ** 2) * 1e6:.1f} uV")
    print(f"  second stage against its peak load: {load_summary(chosen)}")
    print(f"  GSM margins at the chosen point, worst {margin['worst']['pm']:.2f} deg")
    margin_table(margin["rows"])

    # the point that circuits/ hold
    drawn_bias, drawn_lengths = gsm_leg_as_drawn(), nulling_lengths()
    drawn_steps = drawn_bias / IREF * GSM_BIAS_STEPS
    if abs(drawn_steps - round(drawn_steps)) > 1e-6:
        print(f"  circuits/ hold IBIAS {drawn_bias * 1e6:.2f} uA, which is no step of the search")
        return
    drawn_steps = round(drawn_steps)
    if drawn_steps == chosen["steps"] and on_grid_lengths(drawn_lengths) == on_grid_lengths(margin["lengths"]):
        print("  circuits/ hold the chosen point")
        return
    trial = dict(design, nulling=drawn_lengths, points=dict(design["points"], gsm=gsm_point(drawn_steps)))
    held = gsm_margins(trial, corners)
    found = next((f for f in steps_found if f["steps"] == drawn_steps), None)
    ratio = placement_ratio(design, data, drawn_steps, drawn_lengths)
    power = gsm_power(trial, opamp_devices(trial, data["tables"], data["temp"], data["passives"], data["switches"],
                                           "gsm"), vcc, (1, 3))
    print(f"  circuits/ hold IBIAS {drawn_bias * 1e6:.2f} uA, {nulling_text(data, drawn_lengths)} "
          f"(zero at {ratio:.2f} x the GSM unity gain): worst margin {held['worst']['pm']:.2f} deg "
          f"({held['worst']['tag']} op{held['worst']['opamp']} at {held['worst']['corner']}), zero of (14) in the "
          f"{'left' if held['left'] else 'right'} half-plane at every corner, {power * 1e3:.2f} mW"
          + (f", second stage against its peak load: {load_summary(found)}" if found else ""))
    margin_table(held["rows"])


# ---------------------------------------------------------------------------
# WCDMA bias by op-amp
# ---------------------------------------------------------------------------

def with_wcdma(design, steps):
    """The design with each op-amp's WCDMA bias in steps of the 0.25 uA leg."""
    point = {"bias": 1.0, "opamps": {k: n / GSM_BIAS_STEPS for k, n in steps.items()}}
    return dict(design, points=dict(design["points"], wcdma=point))


def wcdma_noise(design, corners):
    """Each op-amp's model output noise power over the WCDMA noise band and the gain at the tone, by corner and code.

    The gain is the transimpedance from the first virtual ground to the
    output, which the input resistor feeds, so its change is the change of
    the swing that the dynamic range is taken at.
    """
    found = {}
    for corner in LOOP_CORNERS:
        data = corners[corner]
        devices = section_devices(design, data, "wcdma")
        for tag, network in data["networks"].items():
            if mode_of(tag) != "wcdma":
                continue
            tone = int(np.argmin(np.abs(network["freq"] - WCDMA_TONE)))
            gain = abs(transimpedance(network, devices, "g", 1, OPAMPS[-1])[tone])
            found[(corner, tag)] = {"own": opamp_noise(network, devices, data["temp"], WCDMA_NOISE_BAND)[2],
                                    "gain": gain}
    return found


def dr_fall(noise, full):
    """Fall of the dynamic range in dB by corner, the worse code: the bench's op-amp noise shares at full bias
    scaled by the model's noise of each op-amp, and the fall of the gain at the tone."""
    falls = {}
    for (corner, tag), found in noise.items():
        before = full[(corner, tag)]
        added = sum(NOISE_SHARES[corner][k] / 100.0 * (found["own"][k] / before["own"][k] - 1.0) for k in found["own"])
        fall = 10.0 * math.log10(1.0 + added) + 20.0 * math.log10(before["gain"] / found["gain"])
        falls[corner] = max(falls.get(corner, -math.inf), fall)
    return falls


def peak_loads(design, corners):
    """Each op-amp's largest peak load over both codes, by loop corner."""
    peaks = {}
    for corner in LOOP_CORNERS:
        data = corners[corner]
        devices = section_devices(design, data, "wcdma")
        peaks[corner] = {k: 0.0 for k in OPAMPS}
        for tag, network in data["networks"].items():
            if mode_of(tag) == "wcdma":
                found = peak_load_currents(network, devices[1], WCDMA_SWING_PPD / 4.0, WCDMA_SIGNAL_BAND)
                peaks[corner] = {k: max(peaks[corner][k], found[k]) for k in OPAMPS}
    return peaks


def carries_load(design, corners, peaks, k, steps):
    """Whether op-amp k's second stage meets its load floor at every loop corner at a WCDMA bias."""
    trial = with_wcdma(design, {k: steps})
    return all(section_devices(trial, corners[c], "wcdma", (k,))[k]["ID12"] >= WCDMA_LOAD_MARGIN[k] * peaks[c][k]
               for c in LOOP_CORNERS)


def wcdma_floors(design, corners, full, steps):
    """Load, margin, unity-gain and noise figures of one set of WCDMA biases."""
    trial = with_wcdma(design, steps)
    loads, rows, ugf = {k: [] for k in OPAMPS}, [], {k: {} for k in OPAMPS}
    for corner in LOOP_CORNERS:
        data = corners[corner]
        devices = section_devices(trial, data, "wcdma")
        for tag, network in data["networks"].items():
            if mode_of(tag) != "wcdma":
                continue
            peaks = peak_load_currents(network, devices[1], WCDMA_SWING_PPD / 4.0, WCDMA_SIGNAL_BAND)
            for k in OPAMPS:
                loads[k].append({"corner": corner, "tag": tag, "peak": peaks[k], "ID12": devices[k]["ID12"],
                                 "ratio": devices[k]["ID12"] / peaks[k]})
        rows += corner_loops(trial, data, ("wcdma",))
        for k in OPAMPS:
            ugf[k][corner] = bench_load_ugf(trial, data, k)
    found = {"steps": dict(steps), "falls": dr_fall(wcdma_noise(trial, corners), full), "opamps": {}}
    for k in OPAMPS:
        own = [r for r in rows if r["opamp"] == k]
        tight = min(loads[k], key=lambda x: x["ratio"])
        found["opamps"][k] = {"load": tight, "load_ok": tight["ratio"] >= WCDMA_LOAD_MARGIN[k],
                              "worst": min(own, key=lambda r: r["pm"]), "ugf": ugf[k],
                              "margin_ok": min(r["pm"] for r in own) >= PM_DESIGN, "ugf_ok": meets_targets(ugf[k])}
    found["noise_ok"] = max(found["falls"].values()) <= DR_FALL_MAX
    return found


def wcdma_power(design, data, steps, vcc):
    """(24) for each op-amp at its WCDMA bias, with its CMFB and bias legs, by op-amp."""
    devices = section_devices(with_wcdma(design, steps), data, "wcdma")
    return {k: vcc * (n / GSM_BIAS_STEPS * (design["ID5"] + CMFB_TAIL + 2.0 * IREF) + 2.0 * devices[k]["ID12"])
            for k, n in steps.items()}


def own_floors_met(found, k):
    one = found["opamps"][k]
    return one["load_ok"] and one["margin_ok"] and one["ugf_ok"]


def wcdma_search(design, corners, vcc, design_corner):
    """Least WCDMA bias of each op-amp under its own floors, the others at 10 uA, then the noise of all together.

    Each op-amp's own floors (its loops' margin, its loaded unity gain and its
    second stage against its peak load) are searched alone. The dynamic range
    then takes every op-amp's added noise at once, and while it falls by more
    than DR_FALL_MAX the last op-amp, whose share of the noise is the largest,
    gets the next step.
    """
    full_steps = {k: GSM_BIAS_STEPS for k in OPAMPS}
    full = wcdma_noise(with_wcdma(design, full_steps), corners)
    peaks = peak_loads(design, corners)
    least, tables = {}, {}
    for k in OPAMPS:
        # the load floor alone first, since the peak loads do not move with the bias
        first = next((n for n in range(1, WCDMA_BIAS_STEPS_MAX + 1)
                      if carries_load(design, corners, peaks, k, n)), None)
        if first is None:
            raise RuntimeError(f"no WCDMA bias of op-amp {k} carries its peak load")
        tables[k] = [wcdma_floors(design, corners, full, {**full_steps, k: first - 1})] if first > 1 else []
        for n in range(first, WCDMA_BIAS_STEPS_MAX + 1):
            found = wcdma_floors(design, corners, full, {**full_steps, k: n})
            tables[k].append(found)
            if own_floors_met(found, k):
                least[k] = n
                break
        if k not in least:
            raise RuntimeError(f"no WCDMA bias of op-amp {k} meets its own floors")
    chosen = wcdma_floors(design, corners, full, least)
    raised = []
    while not chosen["noise_ok"]:
        if least[3] >= WCDMA_BIAS_STEPS_MAX:
            raise RuntimeError("the dynamic range falls too far at every bias of the last op-amp")
        least[3] += 1
        raised.append(least[3])
        chosen = wcdma_floors(design, corners, full, least)
    chosen["raised"] = raised
    chosen["power"] = wcdma_power(design, corners[design_corner], least, vcc)
    chosen["full_power"] = wcdma_power(design, corners[design_corner], full_steps, vcc)
    return chosen, tables


def wcdma_binding(found, k):
    """What stops op-amp k's next step down."""
    one = found["opamps"][k]
    reasons = []
    if not one["load_ok"]:
        reasons.append(f"second stage against {WCDMA_LOAD_MARGIN[k]:g} x its peak load")
    if not one["margin_ok"]:
        reasons.append(f"its loops' margin against {PM_DESIGN:g} deg")
    if not one["ugf_ok"]:
        reasons.append("its loaded unity gain")
    return "; ".join(reasons) or "none"


def print_wcdma(design, chosen, tables, corners, design_corner):
    """Section (e): each op-amp's search, the floor that binds it, and the noise of all together."""
    print(f"  IBIAS of each op-amp in steps of {bias_of(1) * 1e6:g} uA, the others at 10 uA; floors at "
          f"{', '.join(LOOP_CORNERS)} and codes 0000 and 1111: its loops at least {PM_DESIGN:g} deg, its unity "
          f"gain with 2.7 kOhm and 2 pF at least {FU_MIN / 1e6:g} MHz at tt and {FU_MIN_SS / 1e6:g} MHz at every "
          f"corner, its second stage at least the margin below times its peak load for "
          f"{WCDMA_SWING_PPD:g} Vppd from {WCDMA_SIGNAL_BAND[0] / 1e3:g} kHz to {WCDMA_SIGNAL_BAND[1] / 1e6:g} MHz")
    print(f"  noise: the dynamic range may fall by at most {DR_FALL_MAX:g} dB at any corner, from the trim "
          "bench's op-amp noise shares at 10 uA scaled by the model's noise of each op-amp over "
          f"{WCDMA_NOISE_BAND[0] / 1e3:g} kHz to {WCDMA_NOISE_BAND[1] / 1e6:g} MHz, and the fall of the gain at "
          f"{WCDMA_TONE / 1e3:g} kHz")
    for k in OPAMPS:
        print(f"  op-amp {k}, load margin {WCDMA_LOAD_MARGIN[k]:g}")
        print("  | IBIAS, uA | ID12 at the tightest, uA | Peak load, uA | ID12 / peak | Worst PM, deg "
              "| Unity gain tt / worst, MHz | Dynamic range fall, worst, dB |")
        print("  |---|---|---|---|---|---|---|")
        for found in tables[k][-4:]:
            one = found["opamps"][k]
            load = one["load"]
            print(f"  | {bias_of(found['steps'][k]) * 1e6:.2f} | {load['ID12'] * 1e6:.1f} ({load['tag']} at "
                  f"{load['corner']}) | {load['peak'] * 1e6:.1f} | {load['ratio']:.2f} | {one['worst']['pm']:.2f} "
                  f"({one['worst']['tag']} at {one['worst']['corner']}) | {one['ugf']['tt'] / 1e6:.1f} / "
                  f"{min(one['ugf'].values()) / 1e6:.1f} | {max(found['falls'].values()):.3f} |")
        below = tables[k][-2] if len(tables[k]) > 1 else None
        stop = wcdma_binding(below, k) if below else "none, the least step meets every floor"
        print(f"  op-amp {k}: least IBIAS {bias_of(tables[k][-1]['steps'][k]) * 1e6:.2f} uA, binding: {stop}")
    steps = chosen["steps"]
    if chosen["raised"]:
        print(f"  together the dynamic range fell too far, so op-amp 3 was raised to "
              f"{bias_of(steps[3]) * 1e6:.2f} uA")
    falls = ", ".join(f"{corner} {fall:.3f} dB" for corner, fall in chosen["falls"].items())
    print(f"  chosen in WCDMA: IBIAS {', '.join(f'{bias_of(n) * 1e6:.2f}' for n in steps.values())} uA for op-amps 1, 2 "
          f"and 3; dynamic range falls by {falls}")
    for k in OPAMPS:
        one = chosen["opamps"][k]
        print(f"    op-amp {k}: second stage {one['load']['ratio']:.2f} x its peak {one['load']['peak'] * 1e6:.1f} uA "
              f"({one['load']['tag']} at {one['load']['corner']}), worst loop {one['worst']['pm']:.2f} deg "
              f"({one['worst']['tag']} at {one['worst']['corner']}), unity gain {one['ugf']['tt'] / 1e6:.1f} MHz at tt, "
              f"{chosen['power'][k] * 1e3:.2f} mW at {design_corner} (from {chosen['full_power'][k] * 1e3:.2f})")
    saved = sum(chosen["full_power"].values()) - sum(chosen["power"].values())
    print(f"  (24) the op-amps draw {sum(chosen['power'].values()) * 1e3:.2f} mW at {design_corner} in WCDMA, "
          f"{saved * 1e3:.2f} mW less than at 10 uA each")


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

    # (d) GSM operating point
    print("(d) GSM operating point for op-amps 1 and 3, the sizes above fixed, searching bias and GSM Rc")
    chosen, steps_found = gsm_search(design, corners, vcc, design_corner)
    print_gsm(design, chosen, steps_found, corners, design_corner, vcc)

    # (e) WCDMA bias by op-amp
    print("(e) WCDMA bias of each op-amp, the sizes and the GSM point above fixed")
    chosen, tables = wcdma_search(design, corners, vcc, design_corner)
    print_wcdma(design, chosen, tables, corners, design_corner)
    design["points"]["wcdma"] = with_wcdma(design, chosen["steps"])["points"]["wcdma"]
    held = bias_legs_as_drawn()
    if held == chosen["steps"]:
        print("  circuits/ hold the chosen biases")
    else:
        print(f"  circuits/ hold IBIAS {', '.join(f'{bias_of(n) * 1e6:.2f}' for n in held.values())} uA, "
              "and the loops below are taken there")
        design["points"]["wcdma"] = with_wcdma(design, held)["points"]["wcdma"]

    # (f) loops of the filter at every corner
    rows, ugf = evaluate(design, corners, modes=("wcdma", "gsm"))
    print("(f) loop model: the filter networks as built, every op-amp of the half circuit live at its own bias, "
          "each loop cut at its op-amp's outputs, GSM loops at the GSM point")
    for corner in LOOP_CORNERS:
        data = corners[corner]
        wcdma = section_devices(design, data, "wcdma")
        gsm = section_devices(design, data, "gsm", (1,))[1]
        currents = ", ".join(f"{wcdma[k]['ID12'] * 1e6:.0f}" for k in OPAMPS)
        print(f"  {corner}: second stage {currents} uA "
              f"(WCDMA, op-amps 1 to 3) and {gsm['ID12'] * 1e6:.0f} uA (GSM) by the M3 mirror, op-amp 1's "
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

    # (h) sizes, whose finger counts are the layout's
    print("(h) sizes")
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
    data = corners[design_corner]
    wcdma = opamp_devices(design, data["tables"], data["temp"], data["passives"], data["switches"], "wcdma")
    nulling = wcdma["nulling"]
    print(f"  XRC rppd    w={RC_WIDTH * 1e6:g}u l={design['nulling']['fixed'] * 1e6:.2f}u  "
          f"({nulling['fixed']:.0f} Ohm, Rc in GSM)")
    print(f"  XRW rppd    w={RC_WIDTH * 1e6:g}u l={design['nulling']['switched'] * 1e6:.2f}u  "
          f"({nulling['switched']:.0f} Ohm, with XMW's {1.0 / nulling['g_switch']:.0f} Ohm and XRC "
          f"{wcdma['Rc']:.0f} Ohm in WCDMA)")
    point = design["points"]["gsm"]
    print(f"  GSM bias leg w={point['bias'] * BIAS_REF_W * 1e6:.3g}u l=2u  (IBIAS {point['bias'] * IREF * 1e6:.2f} uA "
          f"of the {BIAS_REF_W * 1e6:g} um reference's {IREF * 1e6:.0f} uA)")
    for k, n in chosen["steps"].items():
        leg = n / GSM_BIAS_STEPS - (point["bias"] if k in GSM_OPAMPS else 0.0)
        print(f"  WCDMA bias leg {k} w={leg * BIAS_REF_W * 1e6:.4g}u l=2u  (IBIAS {bias_of(n) * 1e6:.2f} uA in WCDMA"
              + (f" with the GSM leg)" if k in GSM_OPAMPS else ")"))
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the design point")
    args = parser.parse_args()
    return derivation(args.corner)


if __name__ == "__main__":
    sys.exit(main())
