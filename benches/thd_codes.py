#!/usr/bin/env python3
"""Distortion at every trim code"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fixture  # noqa: E402
import measure  # noqa: E402
from ngshared import Ngspice, SimulationError  # noqa: E402
from trim import setting  # noqa: E402

TONE_HZ = 400e3
PERIODS = 4
# four periods to settle, four to measure, 200 points a period, as in the thd bench
TRANSIENT = "tran 12.5n 20u 0 12.5n"


def main():
    header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice = Ngspice(os.path.join(folder, "ngspice.log"))
    spice.circuit(fixture.netlist("thd at every code", header, cells, solver="klu", tone_hz=TONE_HZ))

    # one transient a code, WCDMA, at the corner's own supply and temperature
    spice.command("save outp outn")
    rows = []
    for code in range(16):
        setting(spice, code, 0, vdd)
        spice.command(TRANSIENT)
        time = np.real(spice.vector("time"))
        output = np.real(spice.vector("outp") - spice.vector("outn"))
        thd = measure.thd_dbc(time, output, TONE_HZ, PERIODS)
        second = measure.harmonic_dbc(time, output, TONE_HZ, PERIODS, 2)
        third = measure.harmonic_dbc(time, output, TONE_HZ, PERIODS, 3)
        rows.append((code, thd, second, third))
        print(f"code_{code:04b}_thd_dbc = {thd:.2f}")
        print(f"code_{code:04b}_hd2_dbc = {second:.2f}")
        print(f"code_{code:04b}_hd3_dbc = {third:.2f}", flush=True)

    # keep the table for the datasheet plot
    np.savetxt(os.path.join(folder, "thd_codes.csv"), np.array(rows), delimiter=",",
               header="code,thd_dbc,hd2_dbc,hd3_dbc", comments="", fmt=["%d", "%.3f", "%.3f", "%.3f"])
    worst = max(rows, key=lambda row: row[1])
    extremes = max(rows[0][1], rows[15][1])
    print(f"worst code {worst[0]:04b}")
    print(f"worst_thd_dbc = {worst[1]:.2f}")
    print(f"extreme_codes_thd_dbc = {extremes:.2f}")
    print(f"inner_codes_margin_db = {extremes - max(row[1] for row in rows[1:15]):.2f}")


if __name__ == "__main__":
    measure.run_bench(main, "thd_codes", SimulationError)
