#!/usr/bin/env python3
"""Op-amp compensation for minimum power"""

import argparse
import math
import sys

from gsm_operating_point import GSM_BIAS_STEPS, GSM_OPAMPS, bias_of, gsm_search, print_gsm
from kit import CMIM_DENSITY, CORNERS, LOOP_CORNERS, RC_WIDTH, TWO_PI
from loop_model import crossing, opamp_devices, section_devices
from opamp_model import FREQ, L1, L11, L14, effective_factors, measure_corner, poles_zeros, small_signal, transfer_13
from opamp_sizing import (BIAS_DIODE_W, BIAS_REF_W, CMFB_DIODE_I, CMFB_DIODE_W, FU_MIN, GM_ID_1, IREF, PM_DESIGN,
                          PM_MIN, Q, evaluate, search)
from wcdma_bias import OPAMPS, bias_legs_as_drawn, print_wcdma, wcdma_search, with_wcdma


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
