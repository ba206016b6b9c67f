"""WCDMA bias of each op-amp"""

import math
import os

import numpy as np

from gsm_operating_point import CMFB_TAIL, GSM_BIAS_STEPS, bias_of, opamp_noise, peak_load_currents
from kit import LOOP_CORNERS
from loop_model import corner_loops, mode_of, section_devices, transimpedance
from opamp_sizing import FU_MIN, FU_MIN_SS, IREF, PM_DESIGN, bench_load_ugf, meets_targets

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Equation numbers refer to "A Power Optimization Method to Design Butterworth
# Filter on SiGe Process" (R. Tang, Y.-B. Kim, B. McDaniel), Section III.

# WCDMA bias by op-amp, in the GSM legs' 0.25 uA steps
WCDMA_BIAS_STEPS_MAX = 48
WCDMA_SWING_PPD = 1.2
# a full-scale tone anywhere in the signal band sets the peak load, and the noise band is the dynamic range's
WCDMA_SIGNAL_BAND = (10e3, 1.92e6)
WCDMA_NOISE_BAND = (10e3, 3.84e6)
WCDMA_TONE = 400e3
# Each second stage's floor comes from THD across the band, not at 400 kHz alone. A tone near
# 1 MHz keeps its third harmonic in the band, and THD peaks at 1.2 MHz. The thd bench's 1 MHz row
# and the same bench at 1.2 MHz hold -65 dBc in every sample at ff_hot with op-amp 2 at 0.92
# times its peak load (9.5 uA) and op-amp 3 at 1.4 times its own (10.5 uA): op-amp 3 at 9.5 uA
# gave -64.97 dBc at 1 MHz, and op-amp 2 at 9.25 uA -64.81 dBc at 1.2 MHz. Op-amp 1 stays at
# 0.7, where its loaded unity gain binds, because raising it leaves THD at 1 MHz unchanged
# (design notes, distortion near 1 MHz).
WCDMA_LOAD_MARGIN = {1: 0.7, 2: 0.92, 3: 1.4}
DR_FALL_MAX = 0.2
# trim bench with every op-amp at 10 uA (CI run of the GSM operating point, commit 0d0d52f):
# each op-amp's share of the output noise power in percent, at the trimmed code
NOISE_SHARES = {"tt": {1: 4.0, 2: 9.3, 3: 26.9}, "ss_cold": {1: 3.7, 2: 8.3, 3: 23.4},
                "ff_hot": {1: 4.1, 2: 10.3, 3: 30.5}}
OPAMPS = (1, 2, 3)
# mirror legs of circuits/bias.spice whose widths add up to each op-amp's WCDMA IBIAS
BIAS_LEGS = {"XM1G": 1, "XM1W": 1, "XM2": 2, "XM3G": 3, "XM3W": 3}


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
