#!/usr/bin/env python3
"""Distortion across the WCDMA band at the trimmed code"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fixture  # noqa: E402
import measure  # noqa: E402
from ngshared import Ngspice, SimulationError  # noqa: E402
from trim import conditions, search, setting  # noqa: E402

TONES_HZ = (100e3, 200e3, 400e3, 600e3, 800e3, 1.0e6, 1.2e6, 1.4e6, 1.6e6, 1.9e6)
PEAK = 0.3
PERIODS = 4
# The filter settles from the tone's start within about 1.5 us, whatever the tone, so every
# run settles for 3 us, as the thd bench's 1 MHz run does (three periods).
SETTLE = 3e-6
POINTS_PER_PERIOD = 200

# two tones of 0.6 Vppd each, whose 2 f1 - f2 (1.2 MHz) stays in the band and 2 f2 - f1 (2.1 MHz) does not
TWO_TONES_HZ = (1.5e6, 1.8e6)
TWO_TONE_PEAK = 0.15
# two periods of the 300 kHz that both tones repeat in, at 1 ns, because the measurement's
# linear interpolation leaves a floor near -75 dBc at 2.5 ns
TWO_TONE_PERIODS = 2
TWO_TONE_TRANSIENT = "tran 1n 9.7u 0 1n"


def tone_run(spice, code, vdd, frequency):
    """THD, HD2 and HD3 of one 1.2 Vppd tone."""
    spice.command(f"alterparam f1={frequency:g}")
    spice.command(f"alterparam a1={PEAK}")
    spice.command("alterparam a2=0")
    setting(spice, code, 0, vdd)
    step = 1 / (POINTS_PER_PERIOD * frequency)
    spice.command(f"tran {step:.4g} {SETTLE + PERIODS / frequency:.4g} 0 {step:.4g}")
    time = np.real(spice.vector("time"))
    output = np.real(spice.vector("outp") - spice.vector("outn"))
    return (measure.thd_dbc(time, output, frequency, PERIODS),
            measure.harmonic_dbc(time, output, frequency, PERIODS, 2),
            measure.harmonic_dbc(time, output, frequency, PERIODS, 3))


def main():
    header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    spice = Ngspice(os.path.join(folder, "ngspice.log"))
    spice.circuit(fixture.netlist("thd across the band", header, cells, solver="klu", two_tones=True))

    # trim as the trim bench does
    code, _ = search(spice)
    print(f"trim_code = {code}")
    print(f"chosen code {code:04b}")

    # every tone at the corner's own supply and temperature
    setting(spice, code, 0, corner_vdd)
    vdd, temp, _ = conditions(spice, "band sweep")
    if abs(vdd - corner_vdd) > 1e-6 or abs(temp - corner_temp) > 1e-6:
        raise SimulationError("the sweep did not run at the corner's supply and temperature")
    spice.command("save outp outn")
    rows = []
    for frequency in TONES_HZ:
        thd, second, third = tone_run(spice, code, corner_vdd, frequency)
        rows.append((frequency, thd, second, third))
        name = f"tone_{frequency / 1e3:04.0f}k"
        print(f"{name}_thd_dbc = {thd:.2f}")
        print(f"{name}_hd2_dbc = {second:.2f}")
        print(f"{name}_hd3_dbc = {third:.2f}", flush=True)

    # keep the table for the plot
    np.savetxt(os.path.join(folder, "thd_band.csv"), np.array(rows), delimiter=",",
               header="frequency_hz,thd_dbc,hd2_dbc,hd3_dbc", comments="", fmt=["%.0f", "%.3f", "%.3f", "%.3f"])
    worst = max(rows, key=lambda row: row[1])
    print(f"worst tone {worst[0] / 1e6:g} MHz")
    print(f"worst_thd_dbc = {worst[1]:.2f}")

    # two tones, 0.6 Vppd each
    low, high = TWO_TONES_HZ
    for name, value in (("f1", low), ("a1", TWO_TONE_PEAK), ("f2", high), ("a2", TWO_TONE_PEAK)):
        spice.command(f"alterparam {name}={value:g}")
    setting(spice, code, 0, corner_vdd)
    spice.command(TWO_TONE_TRANSIENT)
    time = np.real(spice.vector("time"))
    output = np.real(spice.vector("outp") - spice.vector("outn"))
    in_band, out_of_band = measure.intermodulation_dbc(time, output, low, high, TWO_TONE_PERIODS)
    print(f"im3_1m2_dbc = {in_band:.2f}")
    print(f"im3_2m1_dbc = {out_of_band:.2f}")


if __name__ == "__main__":
    measure.run_bench(main, "thd_band", SimulationError)
