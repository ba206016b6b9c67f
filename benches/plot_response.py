#!/usr/bin/env python3
"""Datasheet plot of the filter's response"""

import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# WCDMA and GSM masks, attenuation in dB from the edge frequency up, as in Table III of
# "A Power Optimization Method to Design Butterworth Filter on SiGe Process"
MASKS = {
    "wcdma": [(5.4e6, 10), (7.2e6, 22), (10e6, 36), (13.5e6, 49), (20e6, 66)],
    "gsm": [(680e3, 10), (1.1e6, 22), (1.8e6, 35), (3.2e6, 50)],
}


def main():
    folder, output = sys.argv[1], sys.argv[2]
    print(f"reading the trim bench's responses in {folder}")
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, mode in zip(axes, ("wcdma", "gsm")):
        path = os.path.join(folder, f"{mode}_response.csv")
        frequency, gain = np.loadtxt(path, delimiter=",", skiprows=1, unpack=True)
        axis.semilogx(frequency, gain, color="tab:blue")
        for edge, attenuation in MASKS[mode]:
            axis.plot([edge, edge * 1.6], [-attenuation, -attenuation], color="tab:red")
        axis.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"{mode.upper()} mode, tt, after trim")
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-90, 5)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gain (dB)")
    figure.text(0.01, 0.01, "extracted op-amp in the whole filter, trim bench at tt (make plots); made by benches/plot_response.py", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
