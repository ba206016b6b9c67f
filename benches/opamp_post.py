#!/usr/bin/env python3
"""Non-dominant pair and left-half-plane zero of op-amp A, from a rational fit of its open-loop response"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import rational_fit  # noqa: E402

TABLE = "opamp_a_open_loop"
VECTOR = "open_loop_a"
# The fit spans the bench's whole sweep, 1 Hz to 10 GHz. Besides the dominant
# pole, the pair near 250 MHz and the nulling resistor's zero near 100 MHz, the
# extracted op-amp shows two right-half-plane zeros at 1.3 to 2.3 GHz and a
# pole near 26 GHz that stands for all above the sweep. The two zeros turn the
# phase at the pair by 13 to 18 degrees, so 1 zero and 3 poles up to 300 or
# 500 MHz miss the data by 0.1 to 2.2 dB and put the zero up to 4 times too
# high, or in the right half-plane at ff_hot. 3 zeros and 4 poles over the
# whole sweep match within 0.04 dB and 0.5 degrees at tt, ss_cold and ff_hot.
# Over 1 Hz to 2 or 3 GHz they name the same roots within 4% (the zero at
# ff_hot, next to a real pole, moves most), but leave the far pole more than
# 10 times beyond the band. The schematic op-amp, without the wiring, has other
# roots above 10 GHz, and this order does not fit it.
TOP_HZ = 10e9
ZEROS, POLES = 3, 4
PARASITIC_ZEROS, PARASITIC_POLES = 2, 1


def _megahertz(root):
    """A root in MHz as a signed real or complex number."""
    root = root / (2e6 * np.pi)
    return f"{root.real:+.0f}" if root.imag == 0 else f"{root.real:+.0f}{root.imag:+.0f}j"


def fit_table(path):
    """Fit op-amp A's open-loop response in a wrdata table and name its roots."""
    table = measure.read_table(path)
    if VECTOR not in table:
        raise measure.MeasureError(f"{path}: no column {VECTOR!r}")
    frequency = table["frequency"]
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    try:
        fit = rational_fit.fit_rational(frequency, table[VECTOR], ZEROS, POLES, f_max_hz=TOP_HZ)
        return fit, rational_fit.opamp_roots(fit, PARASITIC_ZEROS, PARASITIC_POLES)
    except rational_fit.FitError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def main():
    fit, roots = fit_table(os.path.join(os.environ["SIGNOFF_DIR"], TABLE))
    megahertz = 2e6 * np.pi
    print(f"pole2_mhz = {roots.pair_w0 / megahertz:.2f}")
    print(f"pole2_q = {roots.pair_q:.3f}")
    print(f"zero_mhz = {-roots.zero / megahertz:.2f}")
    print(f"fit_error_db = {fit.error_db:.4f}")
    print(f"fit_error_deg = {fit.error_deg:.3f}")
    print("parasitic roots (MHz): zeros " + ", ".join(_megahertz(root) for root in roots.parasitic_zeros)
          + "; poles " + ", ".join(_megahertz(root) for root in roots.parasitic_poles))

if __name__ == "__main__":
    measure.run_bench(main, "opamp")
