#!/usr/bin/env python3
"""Datasheet plots"""

import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_post  # noqa: E402
import measure  # noqa: E402
from datasheet_tables import figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# WCDMA and GSM masks, attenuation in dB from the edge frequency up, as in Table III of
# "A Power Optimization Method to Design Butterworth Filter on SiGe Process"
MASKS = {
    "wcdma": [(5.4e6, 10), (7.2e6, 22), (10e6, 36), (13.5e6, 49), (20e6, 66)],
    "gsm": [(680e3, 10), (1.1e6, 22), (1.8e6, 35), (3.2e6, 50)],
}
NOTE = "extracted op-amp and trim arrays in the whole filter, signoff sim at tt, ss_cold and ff_hot (make plots); plotted by benches/plot_datasheet.py"


def run_folder(root, bench, corner):
    path = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(path):
        raise FileNotFoundError(f"no {bench} run at {corner} under {root}")
    return path


def finish(figure, path, note=NOTE):
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path}")


def code_axis(axis, label):
    """The 16 trim codes along x."""
    codes = np.arange(16)
    axis.set_xticks(codes)
    axis.set_xticklabels([f"{c:04b}" for c in codes], rotation=90, fontsize=7)
    axis.set_xlabel("TRIM")
    axis.set_ylabel(label)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)


def responses(root, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, mode in zip(axes, ("wcdma", "gsm")):
        for corner in CORNERS:
            table = os.path.join(run_folder(root, "trim", corner), f"{mode}_response.csv")
            frequency, gain = np.loadtxt(table, delimiter=",", skiprows=1, unpack=True)
            axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner, linewidth=1)
        for edge, attenuation in MASKS[mode]:
            axis.plot([edge, edge * 1.6], [-attenuation, -attenuation], color="black", linewidth=1.5)
        axis.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"{mode.upper()} mode after trim")
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-90, 5)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(fontsize=7)
    finish(figure, os.path.join(output, "response_modes.png"))


def cutoff_against_code(root, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    codes = np.arange(16)
    for corner in CORNERS:
        transistor = figures(os.path.join(run_folder(root, "trim", corner), "command.log"))
        model = figures(os.path.join(run_folder(root, "model", corner), "command.log"))
        axis.plot(codes, [transistor[f"code_{c:04b}_fc_mhz"] for c in codes], "o", color=COLOURS[corner],
                  markersize=4, label=f"{corner}, transistors")
        axis.plot(codes, [model[f"search_code_{c:04b}_fc_mhz"] for c in codes], "-", color=COLOURS[corner],
                  linewidth=1, label=f"{corner}, model")
    axis.axhspan(3.15, 3.85, color="grey", alpha=0.15)
    axis.axhline(3.5, color="grey", linewidth=0.6, linestyle=":")
    code_axis(axis, "WCDMA cutoff at 27 C, 3.3 V (MHz)")
    finish(figure, os.path.join(output, "cutoff_code.png"))


def worst_loop(root, output):
    """The differential loop with the least margin over the three corners."""
    worst = None
    for corner in CORNERS:
        printed = figures(os.path.join(run_folder(root, "loop", corner), "post.log"))
        for name, value in printed.items():
            match = re.match(r"pm_(\w+)_op(\d)_dm_deg$", name)
            if match and (worst is None or value < worst[0]):
                worst = (value, corner, match.group(1), int(match.group(2)))
    if worst is None:
        raise ValueError("the loop bench printed no differential margins")
    margin, corner, tag, opamp = worst
    frequency, gain = loop_post.loop_gain(run_folder(root, "loop", corner), tag, opamp, "dm")
    frequency = frequency.real
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"worst loop: op-amp {opamp}, {tag.replace('_', ' code ')}, {corner}, margin {margin:.1f} deg",
                  fontsize=9)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color="tab:blue")
    bottom.axhline(-180 + 55, color="tab:red", linewidth=0.6, linestyle=":")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    finish(figure, os.path.join(output, "loop_gain.png"))


def noise_density(root, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        table = os.path.join(run_folder(root, "trim", corner), "noise_density.csv")
        frequency, density = np.loadtxt(table, delimiter=",", skiprows=1, unpack=True)
        total = measure.integrate_noise(frequency, density, 10e3, 3.84e6)
        axis.loglog(frequency, density * 1e9, color=COLOURS[corner], linewidth=1,
                    label=f"{corner}, {total * 1e6:.0f} uV rms in 10 kHz to 3.84 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output noise (nV/rtHz)")
    axis.set_title("WCDMA mode after trim, from .noise", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, os.path.join(output, "noise_density.png"))


def thd_against_code(root, output):
    """HD2 and HD3 at every code, from the thd_codes bench at tt and ff_hot."""
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    codes = np.arange(16)
    for corner in ("tt", "ff_hot"):
        table = np.loadtxt(os.path.join(run_folder(root, "thd_codes", corner), "thd_codes.csv"),
                           delimiter=",", skiprows=1)
        if table.shape != (16, 4) or list(table[:, 0]) != list(codes):
            raise ValueError(f"the thd_codes table at {corner} does not hold the 16 codes in order")
        axis.plot(codes, table[:, 1], "o-", color=COLOURS[corner], markersize=4, linewidth=1, label=f"{corner}, THD")
        axis.plot(codes, table[:, 2], "s:", color=COLOURS[corner], markersize=3, linewidth=0.8, label=f"{corner}, HD2")
        axis.plot(codes, table[:, 3], "^--", color=COLOURS[corner], markersize=3, linewidth=0.8, label=f"{corner}, HD3")
    axis.axhline(-55, color="tab:red", linewidth=0.8, linestyle=":")
    code_axis(axis, "dBc, 1.2 Vppd at 400 kHz, WCDMA")
    finish(figure, os.path.join(output, "thd_code.png"),
           "extracted op-amp in the whole filter, signoff sim thd_codes at tt and ff_hot (make thd-codes); "
           "plotted by benches/plot_datasheet.py")


def thd_against_tone(root, output):
    """THD across the band at each corner's trimmed code, from the thd_band bench."""
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        table = np.loadtxt(os.path.join(run_folder(root, "thd_band", corner), "thd_band.csv"),
                           delimiter=",", skiprows=1, ndmin=2)
        if table.shape[0] < 2 or table.shape[1] != 4 or np.any(np.diff(table[:, 0]) <= 0):
            raise ValueError(f"the thd_band table at {corner} does not hold rising tones")
        axis.plot(table[:, 0] / 1e6, table[:, 1], "o-", color=COLOURS[corner], markersize=4, linewidth=1, label=corner)
    axis.axhline(-65, color="tab:red", linewidth=0.8, linestyle=":", label="-65 dBc")
    axis.set_ylim(-90, -60)
    axis.set_xlabel("tone frequency (MHz)")
    axis.set_ylabel("THD (dBc), 1.2 Vppd, WCDMA")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, os.path.join(output, "thd_band.png"),
           "extracted op-amp in the whole filter, trimmed code, nominal (make thd-band); "
           "plotted by benches/plot_datasheet.py")


def main():
    if sys.argv[1] == "--thd-band":
        root, output = sys.argv[2], sys.argv[3]
        print(f"reading the thd_band runs under {root}")
        thd_against_tone(root, output)
        return
    if sys.argv[1] == "--thd-codes":
        root, output = sys.argv[2], sys.argv[3]
        print(f"reading the thd_codes runs under {root}")
        thd_against_code(root, output)
        return
    root, output = sys.argv[1], sys.argv[2]
    print(f"reading the runs under {root}")
    responses(root, output)
    cutoff_against_code(root, output)
    worst_loop(root, output)
    noise_density(root, output)


if __name__ == "__main__":
    main()
