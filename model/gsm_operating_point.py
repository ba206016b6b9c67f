"""GSM operating point of the op-amps"""

import math
import os

import numpy as np

from kit import LOOP_CORNERS, TWO_PI
from loop_model import (corner_loops, nulling_lengths, opamp_devices, rc_length, rppd_value, section_devices,
                        switch_at, transimpedance)
from opamp_sizing import IREF, PM_DESIGN

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Equation numbers refer to "A Power Optimization Method to Design Butterworth
# Filter on SiGe Process" (R. Tang, Y.-B. Kim, B. McDaniel), Section III.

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
# op-amps that run in GSM
GSM_OPAMPS = (1, 3)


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
