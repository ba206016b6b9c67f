#!/usr/bin/env python3
"""Real-number model against transistors"""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import fixture  # noqa: E402
import measure  # noqa: E402
import network  # noqa: E402
import opamp_post  # noqa: E402
import rational_fit  # noqa: E402
import sweep  # noqa: E402
from ngshared import Ngspice, SimulationError  # noqa: E402

SEARCH_TEMP = 27.0
SEARCH_VDD = 3.3
TARGET_HZ = 3.5e6
SOURCE_OHM = 500.0
ATTENUATION_HZ = {"5m4": 5.4e6, "7m2": 7.2e6, "10m": 10e6, "13m5": 13.5e6, "20m": 20e6}

# rppd probes at each width in the circuits, cap_cmim sides, and the unit tgate
RPPD_PROBES = {2e-6: (10e-6, 40e-6), 1e-6: (100e-6, 400e-6)}
CMIM_SIDES = (20e-6, 40e-6)
TGATE_WN = 10e-6
PROBE_HZ = 100e6

# each operating point's op-amp in the deck, its fit order and its printed prefix: op-amps 1 to 3
# at their own WCDMA bias, and op-amps 1 and 3 at their shared GSM point
OPAMPS = {"wcdma1": ("a", opamp_post.WCDMA, "opamp_"), "wcdma2": ("a2", opamp_post.WCDMA, "opamp2_"),
          "wcdma3": ("a3", opamp_post.WCDMA, "opamp3_"), "gsm": ("g", opamp_post.GSM, "gsm_opamp_")}


def open_loop(name, bias, rcw):
    """One op-amp open loop with 2 pF and its own CMFB sense, its DC set through 1 GOhm."""
    upper = name.upper()
    return [f"X{upper} vdd 0 {name}p {name}n {name}op {name}on {name}op {name}on vcm {bias} pd pdb {rcw} 0 opamp",
            f"R{upper}P {name}op {name}n 1e9", f"R{upper}N {name}on {name}p 1e9",
            f"C{upper}P ina {name}p 1", f"C{upper}N inb {name}n 1",
            f"CL{upper}P {name}op 0 2p", f"CL{upper}N {name}on 0 2p"]


def opamp_deck(header, cells):
    """Op-amps A, A2, A3 and G of the opamp bench, each at its operating point."""
    return ["model bench, op-amp open loop", f".include {header}", f".include {cells}",
            ".option method=gear reltol=1e-4 klu",
            "Vsup vdd 0 {vdd}", "Iref vdd iref 10u", "Vcm vcm 0 1.4", "Vpd pd 0 0", "Vpdb pdb 0 {vdd}",
            "XBIAS vdd 0 iref iba iba2 iba3 pd pdb pd pdb bias",
            "Irefg vdd irefg 10u", "XBIASG vdd 0 irefg ibg ibg2 ibg3 pd pdb vdd 0 bias",
            "Vparkg2 ibg2 vdd 0", "Vparkg3 ibg3 vdd 0",
            "Vin ina 0 dc 0 ac 0.5", "Einv inb 0 ina 0 -1",
            *open_loop("a", "iba", "vdd"), *open_loop("a2", "iba2", "vdd"), *open_loop("a3", "iba3", "vdd"),
            *open_loop("g", "ibg", "0"),
            "Btemp tsense 0 V=temper", "Rtemp tsense 0 1k", ".end"]


def probe_name(width, length):
    return f"r{round(width * 1e9)}_{round(length * 1e9)}"


def passive_deck(header, cells):
    """rppd, cap_cmim and a 10 um tgate, each alone."""
    lines = ["model bench, passives", f".include {header}", f".include {cells}",
             "Vsup vdd 0 {vdd}"]
    for width, lengths in RPPD_PROBES.items():
        for length in lengths:
            name = probe_name(width, length)
            lines += [f"v{name} a{name} 0 dc 1", f"x{name} a{name} 0 0 rppd w={width!r} l={length!r} b=0"]
    for side in CMIM_SIDES:
        name = f"c{round(side * 1e9)}"
        lines += [f"v{name} a{name} 0 dc 0 ac 1", f"x{name} a{name} 0 cap_cmim w={side!r} l={side!r}"]
    lines += ["vta ta 0 dc 1.41", "vtb tb 0 dc 1.39",
              f"xt ta tb vdd 0 vdd 0 tgate wn={TGATE_WN!r} wp={2 * TGATE_WN!r}",
              "Btemp tsense 0 V=temper", "Rtemp tsense 0 1k", ".end"]
    return lines


def at_conditions(spice, vdd, temp, what):
    """Set and check the supply and temperature."""
    spice.command(f"alterparam vdd={vdd}")
    spice.command("reset")
    spice.command(f"option temp={temp}")
    spice.command("op")
    seen_vdd, seen_temp = float(spice.vector("vdd")[0]), float(spice.vector("tsense")[0])
    if abs(seen_vdd - vdd) > 1e-6 or abs(seen_temp - temp) > 1e-6:
        raise SimulationError(f"{what} ran at {seen_vdd:.3f} V and {seen_temp:.1f} C, not {vdd} V and {temp} C")
    print(f"{what}: supply {seen_vdd:.3f} V, temperature {seen_temp:.1f} C", flush=True)


def measure_passives(spice, header, cells, vdd, temp, prefix):
    spice.circuit(passive_deck(header, cells))
    at_conditions(spice, vdd, temp, "passives")
    found = {"rppd": {}}
    for width, lengths in RPPD_PROBES.items():
        ohms = []
        for length in lengths:
            current = -float(spice.vector(f"v{probe_name(width, length)}#branch")[0])
            if not current > 0:
                raise SimulationError(f"rppd of {width * 1e6:g} um carries no current")
            ohms.append(1.0 / current)
        per_square = (ohms[1] - ohms[0]) / ((lengths[1] - lengths[0]) / width)
        heads = ohms[0] - per_square * lengths[0] / width
        found["rppd"][round(width * 1e9)] = (heads, per_square)
        print(f"{prefix}rppd_{round(width * 1e6)}u_ohm_sq = {per_square:.3f}")
        print(f"{prefix}rppd_{round(width * 1e6)}u_heads_ohm = {heads:.3f}")
    tgate_ohm = 0.02 / -float(spice.vector("vta#branch")[0])
    found["tgate_ohm_m"] = tgate_ohm * TGATE_WN
    print(f"{prefix}tgate_10u_ohm = {tgate_ohm:.2f}")

    spice.command(f"ac lin 1 {PROBE_HZ} {PROBE_HZ}")
    farads = [-float(np.imag(spice.vector(f"vc{round(side * 1e9)}#branch")[0])) / (2 * math.pi * PROBE_HZ)
              for side in CMIM_SIDES]
    # C = area density * side^2 + edge density * 4 side
    matrix = np.array([[side * side, 4 * side] for side in CMIM_SIDES])
    found["cmim_area"], found["cmim_edge"] = np.linalg.solve(matrix, farads)
    print(f"{prefix}cmim_ff_um2 = {found['cmim_area'] * 1e3:.5f}")
    print(f"{prefix}cmim_edge_af_um = {found['cmim_edge'] * 1e12:.3f}")
    return found


def fit_opamp(spice, header, cells, vdd, temp, prefix):
    """DC gain, dominant pole and non-dominant pair of the op-amp at each operating point, from its open-loop response."""
    spice.circuit(opamp_deck(header, cells))
    at_conditions(spice, vdd, temp, "op-amps")
    spice.command("ac dec 20 1 2e10")
    freq = np.real(spice.vector("frequency"))
    megahertz = 2e6 * math.pi
    found = {}
    for point, (name, order, label) in OPAMPS.items():
        output = spice.vector(f"{name}op") - spice.vector(f"{name}on")
        gain = output / (spice.vector(f"{name}p") - spice.vector(f"{name}n"))
        try:
            fit, roots = opamp_post.fit_response(freq, gain, order)
        except rational_fit.FitError as error:
            raise rational_fit.FitError(f"{point} op-amp: {error}") from None

        # the model keeps the DC gain, the dominant pole and the pair
        opamp = {"a0": abs(fit.dc_gain), "p1": -roots.dominant, "w0": roots.pair_w0, "q": roots.pair_q}
        print(f"{point} op-amp fit: A0 {20 * math.log10(opamp['a0']):.2f} dB, "
              f"p1 {opamp['p1'] / megahertz * 1e3:.2f} kHz, "
              f"pair {opamp['w0'] / megahertz:.1f} MHz Q {opamp['q']:.3f}, zero {-roots.zero / megahertz:.1f} MHz "
              f"(not in the model), worst error {fit.error_db:.3f} dB and {fit.error_deg:.2f} deg", flush=True)
        note = opamp_post.doublet_note(roots)
        if note is not None:
            print(f"{point} op-amp {note}", flush=True)
        for key, value in (("a0_db", 20 * math.log10(opamp["a0"])), ("p1_khz", opamp["p1"] / megahertz * 1e3),
                           ("pair_mhz", opamp["w0"] / megahertz), ("pair_q", opamp["q"])):
            print(f"{prefix}{label}{key} = {value:.4g}")
        found[point] = opamp
    return found


def transistor_response(spice, header, cells, code, vdd, temp):
    """The whole filter on transistors at one code, at the corner's supply and temperature, both modes."""
    spice.circuit(fixture.netlist("model bench, filter", header, cells, code=code, solver="klu"))
    found = {}
    for mode, name in sweep.MODES.items():
        spice.command(f"alterparam mode={mode}")
        spice.command(f"alterparam vdd={vdd}")
        spice.command("reset")
        spice.command("op")
        seen_vdd, seen_temp = float(spice.vector("vdd")[0]), float(spice.vector("tsense")[0])
        if abs(seen_vdd - vdd) > 1e-6 or abs(seen_temp - temp) > 1e-6:
            raise SimulationError(f"the filter ran at {seen_vdd:.3f} V and {seen_temp:.1f} C, not {vdd} V and {temp} C")
        print(f"filter in {name} at code {code:04b}: supply {seen_vdd:.3f} V, temperature {seen_temp:.1f} C",
              flush=True)
        spice.command("ac dec 50 1e3 3e7")
        freq = np.real(spice.vector("frequency"))
        gain = spice.vector("outp") - spice.vector("outn")
        found[f"{name}_fc"] = measure.cutoff_hz(freq, gain, ref_hz=10e3)
        reference = measure.gain_db_at(freq, gain, 10e3)
        points = ATTENUATION_HZ if mode == 0 else {"3m2": 3.2e6}
        for label, hz in points.items():
            found[f"{name}_att_{label}"] = reference - measure.gain_db_at(freq, gain, hz)
    return found


def model_at(spice, header, cells, vdd, temp, folder, name):
    """Write the model's values at one supply and temperature; returns their path and the fastest op-amp pair."""
    opamps = fit_opamp(spice, header, cells, vdd, temp, f"{name}_")
    passives = measure_passives(spice, header, cells, vdd, temp, f"{name}_")
    values = network.model_values(passives, opamps, SOURCE_OHM)
    path = os.path.join(folder, f"{name}_values.txt")
    network.write_values(values, path)
    return path, max(opamp["w0"] for opamp in opamps.values())


def main():
    header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    measure.require_extracted(cells, fixture.EXTRACTED)
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    spice = Ngspice(os.path.join(folder, "ngspice.log"))

    # search at 27 C and 3.3 V
    path, w0 = model_at(spice, header, cells, SEARCH_VDD, SEARCH_TEMP, folder, "search")
    with sweep.Model(path, w0=w0) as model:
        search = sweep.trim_sweep(model, modes=(0,))[0]
    for code, fc in search.items():
        print(f"search_code_{code:04b}_fc_mhz = {fc / 1e6:.4f}")
    code = measure.nearest_code(search, TARGET_HZ)
    print(f"trim_code = {code}")
    print(f"chosen code {code:04b}")

    # sweep at the corner's own supply and temperature
    path, w0 = model_at(spice, header, cells, corner_vdd, corner_temp, folder, "corner")
    with sweep.Model(path, w0=w0) as model:
        cutoffs = sweep.trim_sweep(model)
        attenuation = {name: sweep.attenuation_db(model, 0, code, hz) for name, hz in ATTENUATION_HZ.items()}
        gsm_attenuation = sweep.attenuation_db(model, 1, code, 3.2e6)
    for mode, name in sweep.MODES.items():
        for each, fc in cutoffs[mode].items():
            print(f"{name}_code_{each:04b}_fc_mhz = {fc / 1e6:.4f}")
    falls = {name: sweep.smallest_fall_pct(cutoffs[mode]) for mode, name in sweep.MODES.items()}
    falls["search"] = sweep.smallest_fall_pct(search)
    for name, fall in falls.items():
        print(f"{name}_smallest_fall_pct = {fall:.3f}")
    print(f"smallest_fall_pct = {min(falls.values()):.3f}")
    model_fc = cutoffs[0][code]
    print(f"wcdma_fc_mhz = {model_fc / 1e6:.4f}")
    print(f"gsm_fc_khz = {cutoffs[1][code] / 1e3:.3f}")
    for name, value in attenuation.items():
        print(f"wcdma_att_{name}_db = {value:.2f}")
    print(f"gsm_att_3m2_db = {gsm_attenuation:.2f}")

    # transistors at the same code
    transistor = transistor_response(spice, header, cells, code, corner_vdd, corner_temp)
    print(f"transistor_wcdma_fc_mhz = {transistor['wcdma_fc'] / 1e6:.4f}")
    print(f"transistor_gsm_fc_khz = {transistor['gsm_fc'] / 1e3:.3f}")
    for name in ATTENUATION_HZ:
        print(f"transistor_wcdma_att_{name}_db = {transistor[f'wcdma_att_{name}']:.2f}")
    print(f"transistor_gsm_att_3m2_db = {transistor['gsm_att_3m2']:.2f}")
    print(f"fc_error_pct = {100.0 * (model_fc - transistor['wcdma_fc']) / transistor['wcdma_fc']:.3f}")
    print(f"gsm_fc_error_pct = {100.0 * (cutoffs[1][code] - transistor['gsm_fc']) / transistor['gsm_fc']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, network.NetworkError, sweep.ModelError,
            rational_fit.FitError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
