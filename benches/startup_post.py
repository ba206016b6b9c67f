#!/usr/bin/env python3
"""Power-down input current, start-up, mode-change settling, output common mode and GSM power"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# DAC's open-circuit differential voltage, passed at 0 dB in both modes
EXPECTED_V = 0.100
# A settled output must lie within 40 mV of it. Corner gain (1 dB) and offset
# stay well inside, while a dead op-amp (0 V) or a swapped sign can't.
FINAL_BAND_V = 0.040
DIFFERENTIAL_BAND_V = 0.010
COMMON_MODE_V = 1.4
COMMON_MODE_BAND_V = 0.050
FINAL_SPAN = 1e-6
PD_RISES = 0.5e-6
PD_FALLS = 4e-6
TO_GSM = 16e-6
TO_WCDMA = 28e-6
WINDOW_END = {PD_FALLS: TO_GSM, TO_GSM: TO_WCDMA, TO_WCDMA: 40e-6}
SETTLED_SPAN = 2e-6
# power-down windows, GSM first, then WCDMA until PD falls
PD_WINDOWS = {"gsm": (PD_RISES, 2e-6), "wcdma": (2e-6, PD_FALLS)}
PD_SPAN = 0.5e-6


def window(time, values, start, end):
    inside = (time >= start) & (time <= end)
    return time[inside], values[inside]


def final_value(time, values, end):
    """Mean over the window's last microsecond, or None if the output still moves by more than the band there."""
    t, v = window(time, values, end - FINAL_SPAN, end)
    if len(t) < 10:
        raise measure.MeasureError(f"too few samples before {end * 1e6:g} us")
    final = float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))
    if np.max(np.abs(v - final)) > DIFFERENTIAL_BAND_V:
        return None
    return final


def settling(time, differential, common, start):
    """Time from start until the differential output stays within 10 mV of its own final value
    and the common mode within 1.4 V +- 50 mV.

    The final value is judged apart, against 100 mV +- 40 mV. An output that still moves at
    the end of the window, or settles outside that band, is reported as the whole window,
    which fails every limit, rather than as a missing figure.
    """
    end = WINDOW_END[start]
    # take one sample before start, so the window covers start itself
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    t, d = window(time[first:], differential[first:], time[first], end)
    _, c = window(time[first:], common[first:], time[first], end)
    final = final_value(time, differential, end)
    if final is None:
        print(f"the differential output still moves at {end * 1e6:g} us")
        return end - start
    if abs(final - EXPECTED_V) > FINAL_BAND_V:
        print(f"the differential output settled at {final * 1e3:.2f} mV after {start * 1e6:g} us, "
              f"outside {EXPECTED_V * 1e3:g} +- {FINAL_BAND_V * 1e3:g} mV")
        return end - start
    if abs(c[-1] - COMMON_MODE_V) > COMMON_MODE_BAND_V:
        print(f"the common-mode output never settled after {start * 1e6:g} us: {c[-1]:.4f} V")
        return end - start
    return max(measure.settling_time(t, d, final, DIFFERENTIAL_BAND_V, start),
               measure.settling_time(t, c, COMMON_MODE_V, COMMON_MODE_BAND_V, start))


def mean_over(time, values, start, end):
    t, v = window(time, values, start, end)
    if len(t) < 10:
        raise measure.MeasureError(f"too few samples from {start} to {end}")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def pin_current(time, first, second, start, end):
    """The larger magnitude of two pins' mean currents from start to end."""
    return max(abs(mean_over(time, first, start, end)), abs(mean_over(time, second, start, end)))


def main():
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(os.path.join(folder, "startup_out"))
    time = table["time"]
    differential = table["v(outp)"] - table["v(outn)"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2

    # power-down currents at the end of each mode's window
    # The supply current includes the 10 uA reference that the bench still forces.
    supply, inputs = [], {}
    for name, (_, end) in PD_WINDOWS.items():
        supply.append(-mean_over(time, table["i(vsup)"], end - PD_SPAN, end))
        inputs[name] = pin_current(time, table["i(vdp)"], table["i(vdn)"], end - PD_SPAN, end)
        print(f"pd_input_{name}_ua = {inputs[name] * 1e6:.6f}")
    print(f"pd_input_ua = {max(inputs.values()) * 1e6:.6f}")
    print(f"pd_current_ua = {max(supply) * 1e6:.3f}")

    # settle after PD falls and after each mode change
    print(f"settle_us = {settling(time, differential, common, PD_FALLS) * 1e6:.3f}")
    print(f"settle_to_gsm_us = {settling(time, differential, common, TO_GSM) * 1e6:.3f}")
    print(f"settle_to_wcdma_us = {settling(time, differential, common, TO_WCDMA) * 1e6:.3f}")

    # settled values at the end of each window
    for name, start in (("wcdma", PD_FALLS), ("gsm", TO_GSM), ("wcdma", TO_WCDMA)):
        end = WINDOW_END[start]
        print(f"vcm_{name}_v = {mean_over(time, common, end - SETTLED_SPAN, end):.4f}")
        print(f"vout_{name}_mv = {mean_over(time, differential, end - SETTLED_SPAN, end) * 1e3:.2f}")
        supply = -mean_over(time, table['i(vsup)'], end - SETTLED_SPAN, end)
        print(f"supply_{name}_ma = {supply * 1e3:.4f}")
        if name == "gsm":
            print(f"gsm_power_mw = {supply * vdd * 1e3:.4f}")


if __name__ == "__main__":
    measure.run_bench(main, "startup")
