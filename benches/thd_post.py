#!/usr/bin/env python3
"""THD, gain, power and output common mode from the thd benches"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIODS = 4
INPUT_PEAK = 0.6
CODES = ("0000", "1111")
# the WCDMA bench's second tone, whose third harmonic stays in the band
UPPER_TONE_HZ = 1e6


def mean_over_periods(time, values, frequency):
    """Mean of a vector over the measured periods."""
    start = time[-1] - PERIODS / frequency
    inside = time >= start
    if inside.sum() < 100:
        raise measure.MeasureError("too few samples in the last periods")
    samples, moments = values[inside], time[inside]
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(moments)) / (moments[-1] - moments[0]))


def distortion(table, frequency):
    """THD, HD2 and HD3 of one code's record."""
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    return {
        "thd_dbc": measure.thd_dbc(time, output, frequency, PERIODS),
        "hd2_dbc": measure.harmonic_dbc(time, output, frequency, PERIODS, 2),
        "hd3_dbc": measure.harmonic_dbc(time, output, frequency, PERIODS, 3),
    }


def code_figures(table, frequency, vdd):
    """Figures of one code's record."""
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    amplitude = measure.amplitude_at(time, output, frequency, PERIODS)
    inside = time >= time[-1] - PERIODS / frequency
    return {
        **distortion(table, frequency),
        "output_peak_v": amplitude,
        "gain_db": 20 * np.log10(amplitude / INPUT_PEAK),
        "vcm_low_v": float(common[inside].min()),
        "vcm_high_v": float(common[inside].max()),
        "power_mw": -mean_over_periods(time, table["i(vsup)"], frequency) * vdd * 1e3,
    }


def main():
    # the WCDMA bench at 400 kHz, or the GSM one at 100 kHz
    mode = sys.argv[1] if len(sys.argv) > 1 else "wcdma"
    frequency = {"wcdma": 400e3, "gsm": 100e3}[mode]
    prefix = "" if mode == "wcdma" else "gsm_"
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])

    # each extreme code
    figures = {}
    for code in CODES:
        table = measure.read_table(os.path.join(folder, f"{mode}_thd_{code}"))
        figures[code] = code_figures(table, frequency, vdd)
        for name, number in figures[code].items():
            print(f"{prefix}code_{code}_{name} = {number:.4f}")

    # worst of the two codes
    worst_code, thd = measure.worst({code: figures[code]["thd_dbc"] for code in CODES}, lowest=False)
    print(f"worst THD at code {worst_code}")
    print(f"{prefix}thd_dbc = {thd:.2f}")
    print(f"{prefix}hd2_dbc = {max(figures[code]['hd2_dbc'] for code in CODES):.2f}")
    print(f"{prefix}hd3_dbc = {max(figures[code]['hd3_dbc'] for code in CODES):.2f}")
    farthest = max(CODES, key=lambda code: abs(figures[code]["gain_db"]))
    print(f"{prefix}gain_db = {figures[farthest]['gain_db']:.3f}")
    print(f"{prefix}vcm_low_v = {min(figures[code]['vcm_low_v'] for code in CODES):.4f}")
    print(f"{prefix}vcm_high_v = {max(figures[code]['vcm_high_v'] for code in CODES):.4f}")
    print(f"{prefix}power_mw = {max(figures[code]['power_mw'] for code in CODES):.3f}")
    if mode == "wcdma":
        upper_tone(folder)


def upper_tone(folder):
    """Distortion of the 1 MHz tone at each extreme code, and the worse code's THD."""
    figures = {}
    for code in CODES:
        table = measure.read_table(os.path.join(folder, f"wcdma_thd_1m_{code}"))
        figures[code] = distortion(table, UPPER_TONE_HZ)
        for name, number in figures[code].items():
            print(f"code_{code}_1m_{name} = {number:.4f}")
    worst_code, thd = measure.worst({code: figures[code]["thd_dbc"] for code in CODES}, lowest=False)
    print(f"worst THD at 1 MHz at code {worst_code}")
    print(f"thd_1m_dbc = {thd:.2f}")
    print(f"hd3_1m_dbc = {max(figures[code]['hd3_dbc'] for code in CODES):.2f}")


if __name__ == "__main__":
    measure.run_bench(main, "thd")
