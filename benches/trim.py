#!/usr/bin/env python3
"""Trim search and after-trim figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fixture  # noqa: E402
import measure  # noqa: E402
from ngshared import Ngspice, SimulationError  # noqa: E402

SEARCH_TEMP = 27.0
SEARCH_VDD = 3.3
TARGET_HZ = 3.5e6
SWING_VPPD = 1.2
# the thd bench's tone, at which the output swing is taken
TONE_HZ = 400e3
NOISE_BAND = (10e3, 3.84e6)
# GSM's tone (the thd_gsm bench) and noise band
GSM_TONE_HZ = 100e3
GSM_NOISE_BAND = (10e3, 400e3)
NEGLIGIBLE = 1e-6
SECTIONS = {"real_pole": "xdut.xnet1", "low_q": "xdut.xnet2", "high_q": "xdut.xnet3",
            "opamp1": "xdut.xop1", "opamp2": "xdut.xop2", "opamp3": "xdut.xop3"}


def setting(spice, code, mode, vdd):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    for name, value in zip(("t3", "t2", "t1", "t0"), bits):
        spice.command(f"alterparam {name}={value}")
    spice.command(f"alterparam mode={mode}")
    spice.command(f"alterparam vdd={vdd}")
    spice.command("reset")


def conditions(spice, what):
    """Print the supply and temperature that the circuit really sees."""
    said = spice.command("op")
    if any("transient op" in line.lower() for line in said):
        print(f"{what}: note: the operating point converged only by the transient fallback")
    vdd = float(spice.vector("vdd")[0])
    temp = float(spice.vector("tsense")[0])
    common = float((spice.vector("outp")[0] + spice.vector("outn")[0]) / 2)
    offset = float(spice.vector("outp")[0] - spice.vector("outn")[0])
    print(f"{what}: supply {vdd:.3f} V, temperature {temp:.1f} C, output common mode {common:.4f} V", flush=True)
    return vdd, temp, offset


def response(spice, start, stop, points):
    spice.command(f"ac dec {points} {start} {stop}")
    frequency = np.real(spice.vector("frequency"))
    gain = spice.vector("outp") - spice.vector("outn")
    return frequency, gain


def search(spice):
    """The code whose WCDMA cutoff at 27 C and 3.3 V is nearest the target, and every code's cutoff."""
    cutoffs = {}
    setting(spice, 0, 0, SEARCH_VDD)
    spice.command(f"option temp={SEARCH_TEMP}")
    for code in range(16):
        # Step the TRIM sources in place: a reset for each code re-read the extracted
        # netlist, which took a fifth of the bench.
        for bit in range(4):
            spice.command(f"alter vt{bit} dc = {SEARCH_VDD * ((code >> bit) & 1):g}")
        # Check the supply, temperature and code at the first and last code only: every code
        # sets them alike, and an operating point for each code took a quarter of the bench.
        if code in (0, 15):
            vdd, temp, _ = conditions(spice, f"search code {code:04b}")
            if abs(vdd - SEARCH_VDD) > 1e-6 or abs(temp - SEARCH_TEMP) > 1e-6:
                raise SimulationError("the search did not run at 27 C and 3.3 V")
            pins = sum(1 << bit for bit in range(4) if spice.vector(f"trim{bit}")[0] > SEARCH_VDD / 2)
            if pins != code:
                raise SimulationError(f"the TRIM pins read {pins:04b} at search code {code:04b}")
        cutoffs[code] = measure.cutoff_hz(*response(spice, 1e5, 2e7, 50))
        print(f"code_{code:04b}_fc_mhz = {cutoffs[code] / 1e6:.4f}", flush=True)
    return measure.nearest_code(cutoffs, TARGET_HZ), cutoffs


def main():
    header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    spice = Ngspice(os.path.join(folder, "ngspice.log"))

    # KLU for the AC runs, which it factors several times faster with the extracted
    # op-amp. .noise needs the default solver, so a second copy is loaded for it,
    # after both modes' responses.
    spice.circuit(fixture.netlist("trim bench", header, cells, solver="klu"))

    # search every code at 27 C and 3.3 V
    code, cutoffs = search(spice)
    print(f"trim_code = {code}")
    print(f"chosen code {code:04b}")
    print(f"wcdma_fc_mid_mhz = {cutoffs[8] / 1e6:.4f}")
    print(f"wcdma_fc_search_mhz = {cutoffs[code] / 1e6:.4f}")

    # hold the code at the corner's own supply and temperature
    setting(spice, code, 0, corner_vdd)
    vdd, temp, offset = conditions(spice, "WCDMA measurement")
    if abs(vdd - corner_vdd) > 1e-6 or abs(temp - corner_temp) > 1e-6:
        raise SimulationError("the measurement did not run at the corner's supply and temperature")

    # output offset with the DAC at its common mode
    print(f"output_offset_mv = {offset * 1e3:.3f}")
    frequency, gain = response(spice, 1e3, 1e8, 40)
    save_response(folder, "wcdma", frequency, gain)
    reference = abs(measure.gain_db_at(frequency, gain, 10e3))
    print(f"wcdma_gain_10k_db = {measure.gain_db_at(frequency, gain, 10e3):.3f}")
    tone_gain_db = measure.gain_db_at(frequency, gain, TONE_HZ)
    print(f"wcdma_gain_400k_db = {tone_gain_db:.3f}")
    print(f"wcdma_fc_mhz = {measure.cutoff_hz(frequency, gain) / 1e6:.4f}")
    print(f"wcdma_passband_db = {measure.passband_deviation_db(frequency, gain, 10e3, 1.92e6):.3f}")
    for name, at_hz in (("5m4", 5.4e6), ("7m2", 7.2e6), ("10m", 10e6), ("13m5", 13.5e6), ("20m", 20e6)):
        attenuation = measure.gain_db_at(frequency, gain, 10e3) - measure.gain_db_at(frequency, gain, at_hz)
        print(f"wcdma_att_{name}_db = {attenuation:.2f}")

    # GSM with the same code
    setting(spice, code, 1, corner_vdd)
    _, _, gsm_offset = conditions(spice, "GSM measurement")
    print(f"gsm_output_offset_mv = {gsm_offset * 1e3:.3f}")
    frequency, gain = response(spice, 1e3, 1e7, 40)
    save_response(folder, "gsm", frequency, gain)
    gsm_tone_db = measure.gain_db_at(frequency, gain, GSM_TONE_HZ)
    print(f"gsm_gain_40k_db = {measure.gain_db_at(frequency, gain, 40e3):.3f}")
    print(f"gsm_fc_khz = {measure.cutoff_hz(frequency, gain) / 1e3:.3f}")
    print(f"gsm_passband_db = {measure.passband_deviation_db(frequency, gain, 10e3, 140e3):.3f}")
    print(f"gsm_att_3m2_db = {measure.gain_db_at(frequency, gain, 10e3) - measure.gain_db_at(frequency, gain, 3.2e6):.2f}")
    print(f"reference gain {reference:.4f}")

    # load the copy for noise, which must hold the same mismatch draw
    spice.circuit(fixture.netlist("trim bench, noise", header, cells))
    setting(spice, code, 0, corner_vdd)
    vdd, temp, again = conditions(spice, "WCDMA noise")
    if abs(vdd - corner_vdd) > 1e-6 or abs(temp - corner_temp) > 1e-6:
        raise SimulationError("the noise did not run at the corner's supply and temperature")
    if abs(again - offset) > 1e-6:
        raise SimulationError(f"the noise copy's output offset is {again * 1e3:.4f} mV against {offset * 1e3:.4f} mV, "
                              "so it holds another mismatch draw")

    # integrate the output noise over the band
    noise_frequency, density = noise_spectrum(spice, NOISE_BAND)
    np.savetxt(os.path.join(folder, "noise_density.csv"), np.column_stack([noise_frequency, density]),
               delimiter=",", header="frequency_hz,density_v_rthz", comments="")
    noise = measure.integrate_noise(noise_frequency, density, *NOISE_BAND)
    print(f"output_noise_uv = {noise * 1e6:.2f}")

    # take the swing at the output, where the passband gain has acted on the DAC's 1.2 Vppd
    swing = SWING_VPPD * 10 ** (tone_gain_db / 20)
    print(f"dr_input_db = {measure.dynamic_range_db(SWING_VPPD, noise):.2f}")
    print(f"output_swing_vppd = {swing:.4f}")
    print(f"dr_db = {measure.dynamic_range_db(swing, noise):.2f}")
    shares(spice, noise_frequency, noise)

    # GSM noise over its band, against the output swing at the GSM tone
    setting(spice, code, 1, corner_vdd)
    _, _, again = conditions(spice, "GSM noise")
    if abs(again - gsm_offset) > 1e-6:
        raise SimulationError(f"the noise copy's GSM output offset is {again * 1e3:.4f} mV against "
                              f"{gsm_offset * 1e3:.4f} mV, so it holds another mismatch draw")
    noise_frequency, density = noise_spectrum(spice, GSM_NOISE_BAND)
    np.savetxt(os.path.join(folder, "gsm_noise_density.csv"), np.column_stack([noise_frequency, density]),
               delimiter=",", header="frequency_hz,density_v_rthz", comments="")
    noise = measure.integrate_noise(noise_frequency, density, *GSM_NOISE_BAND)
    swing = SWING_VPPD * 10 ** (gsm_tone_db / 20)
    print(f"gsm_gain_100k_db = {gsm_tone_db:.3f}")
    print(f"gsm_output_noise_uv = {noise * 1e6:.2f}")
    print(f"gsm_output_swing_vppd = {swing:.4f}")
    print(f"gsm_dr_db = {measure.dynamic_range_db(swing, noise):.2f}")


def noise_spectrum(spice, band):
    """The output noise density over a band, from the spectrum plot of a fresh .noise run."""
    before = {plot for plot in spice.plots() if plot.startswith("noise")}
    spice.command(f"noise v(outp,outn) vdp dec 25 {band[0] * 0.9:g} {band[1] * 1.1:g} 1")
    fresh = sorted((plot for plot in spice.plots() if plot.startswith("noise") and plot not in before),
                   key=lambda plot: int(plot[len("noise"):]))
    if len(fresh) != 2:
        raise SimulationError(f"the noise run left the plots {fresh}, not a spectrum and its integral")
    print(f"noise plots {fresh}")
    spice.command(f"setplot {fresh[0]}")
    return np.real(spice.vector("frequency")), np.real(spice.vector("onoise_spectrum"))


def save_response(folder, mode, frequency, gain):
    """Keep the response in the run's own folder for the datasheet plots."""
    table = np.column_stack([frequency, 20 * np.log10(np.abs(gain))])
    np.savetxt(os.path.join(folder, f"{mode}_response.csv"), table, delimiter=",",
               header="frequency_hz,gain_db", comments="")


def shares(spice, frequency, total):
    """Each block's share of the output noise power, from ngspice's per-device spectra."""
    said = [line.split(":")[0].strip() for line in spice.command("display")]
    names = [name for name in said if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's parts (thermal, flicker) are named as the device plus a suffix
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    if not devices:
        raise SimulationError("ngspice gave no noise spectrum of any device")
    powers = dict.fromkeys(SECTIONS, 0.0)
    floor = NEGLIGIBLE * np.max(np.real(spice.vector("onoise_spectrum")))
    silent = 0
    for name in devices:
        density = np.real(spice.vector(name))
        # A dummy device with every terminal on one net gives a density of rounding
        # error, of either sign, so only a device that makes noise is checked.
        if np.max(np.abs(density)) < floor:
            silent += 1
            continue
        if density.min() <= 0:
            raise SimulationError(f"{name} has a negative or zero noise density, which ngspice gives some fully-on switches")
        power = measure.integrate_noise(frequency, density, *NOISE_BAND) ** 2
        for section, prefix in SECTIONS.items():
            if prefix + "." in name.lower():
                powers[section] += power
    print(f"{silent} of {len(devices)} devices make no noise above {NEGLIGIBLE:g} of the output's peak density")
    for section, power in powers.items():
        print(f"noise_share_{section}_pct = {100 * power / total ** 2:.1f}")
    print(f"noise_share_sum_pct = {100 * sum(powers.values()) / total ** 2:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
