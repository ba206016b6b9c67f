"""Op-amp sizing for minimum power"""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from kit import CFB, CL, TWO_PI  # noqa: E402
from loop_model import corner_loops, crossing, opamp_devices, open_loop_gain, rc_length  # noqa: E402
from opamp_model import FREQ, L1, L14, effective_factors, small_signal  # noqa: E402

# Equation numbers refer to "A Power Optimization Method to Design Butterworth
# Filter on SiGe Process" (R. Tang, Y.-B. Kim, B. McDaniel), Section III.

# bias current
IREF = 10e-6

# input pair at gm/ID 15 S/A, a trade of Cgs against tail current
GM_ID_1 = 15.0

# floors of the minimisation, which size the one drawn op-amp; wcdma_bias.py then sets each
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


# every op-amp at the full 10 uA while the placements are searched
def wcdma_point():
    return {"bias": 1.0}
