#!/usr/bin/env python3
"""Non-dominant pair and left-half-plane zero of op-amps A, A2, A3 and G, from rational fits of their open-loop responses"""

import os
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import rational_fit  # noqa: E402


class Order(NamedTuple):
    """Counts of zeros and poles fitted from 1 Hz up to top_hz."""
    zeros: int
    poles: int
    top_hz: float


# op-amps A, A2 and A3, WCDMA
# The fit spans 1 Hz to 10 GHz of the sweep. Besides the dominant
# pole, the pair at 210 to 250 MHz and the nulling resistor's zero at 80 to
# 210 MHz, the extracted op-amp shows two right-half-plane zeros at 1.0 to
# 2.3 GHz and a pole near 26 GHz that stands for all above the band. The two zeros turn the
# phase at the pair by 13 to 18 degrees, so 1 zero and 3 poles up to 300 or
# 500 MHz miss the data by 0.1 to 2.2 dB and put the zero up to 4 times too
# high, or in the right half-plane at ff_hot. 3 zeros and 4 poles over the
# whole sweep match within 0.04 dB and 0.5 degrees at tt, ss_cold and ff_hot.
# Over 1 Hz to 2 or 3 GHz they name the same roots within 4% (the zero at
# ff_hot, next to a real pole, moves most), but leave the far pole more than
# 10 times beyond the band. The schematic op-amp, without the wiring, has other
# roots above 10 GHz, and this order does not fit it. At 10 uA and ss_hot the
# nulling zero (127 MHz) lay 4.4% below the pair's lower real pole (133 MHz); the
# data placed both within 7.1% (three standard errors), so the doublet is kept.
WCDMA = Order(3, 4, 10e9)

# op-amp G, GSM
# At the GSM bias with Rc raised, the extracted op-amp has the nulling zero at 32
# to 56 MHz, the pair near 108 MHz, two right-half-plane zeros at 0.8 to 1.3 GHz
# and a pole near 32 to 37 GHz for all above. With a sweep to 10 GHz that pole lies
# beyond four times the band's top at tt and ff_hot, so the bench sweeps to 20 GHz
# and G is fitted over the whole sweep at A's order. 4 zeros and 5 poles name a
# pole-zero doublet near 0.6 to 0.9 GHz that the data can't place.
GSM = Order(3, 4, 20e9)

# table, vector, order and figure prefix of each op-amp: A, A2 and A3 at op-amps 1, 2
# and 3's WCDMA bias, and G at the GSM point of op-amps 1 and 3
OPAMPS = (("opamp_a_open_loop", "open_loop_a", WCDMA, ""),
          ("opamp_a2_open_loop", "open_loop_a2", WCDMA, "a2_"),
          ("opamp_a3_open_loop", "open_loop_a3", WCDMA, "a3_"),
          ("opamp_g_open_loop", "open_loop_g", GSM, "gsm_"))
MEGAHERTZ = 2e6 * np.pi


def _megahertz(root):
    """A root in MHz as a signed real or complex number."""
    root = root / MEGAHERTZ
    return f"{root.real:+.0f}" if root.imag == 0 else f"{root.real:+.0f}{root.imag:+.0f}j"


def fit_response(frequency, response, order):
    """Fit an open-loop response at its order and name the roots of a two-stage op-amp."""
    fit = rational_fit.fit_rational(frequency, response, order.zeros, order.poles, f_max_hz=order.top_hz,
                                    keep_doublets=True)
    return fit, rational_fit.opamp_roots(fit, order.zeros - 1, order.poles - 3)


def doublet_note(roots):
    """How a doublet of the nulling zero and the pair was treated, or None without one."""
    if roots.doublet is None:
        return None
    zero, pole = abs(roots.doublet.zero) / MEGAHERTZ, abs(roots.doublet.pole) / MEGAHERTZ
    return (f"doublet: nulling zero at {zero:.1f} MHz and the pair's real pole at {pole:.1f} MHz, "
            f"{abs(pole - zero) / pole:.1%} apart, each placed within {roots.doublet.spread:.1%} "
            "(three standard errors); both kept, so the pair's w0 and Q include that pole "
            "and the zero is the nulling zero")


def fit_table(path, vector, order):
    """Fit one op-amp's open-loop response in a wrdata table."""
    table = measure.read_table(path)
    if vector not in table:
        raise measure.MeasureError(f"{path}: no column {vector!r}")
    frequency = table["frequency"]
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    try:
        return fit_response(frequency, table[vector], order)
    except rational_fit.FitError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def report(fit, roots, prefix):
    print(f"{prefix}pole2_mhz = {roots.pair_w0 / MEGAHERTZ:.2f}")
    print(f"{prefix}pole2_q = {roots.pair_q:.3f}")
    print(f"{prefix}zero_mhz = {-roots.zero / MEGAHERTZ:.2f}")
    print(f"{prefix}fit_error_db = {fit.error_db:.4f}")
    print(f"{prefix}fit_error_deg = {fit.error_deg:.3f}")
    print(f"{prefix.replace('_', ' ')}parasitic roots (MHz): zeros "
          + ", ".join(_megahertz(root) for root in roots.parasitic_zeros)
          + "; poles " + ", ".join(_megahertz(root) for root in roots.parasitic_poles))
    note = doublet_note(roots)
    if note is not None:
        print(f"{prefix.replace('_', ' ')}{note}")


def main():
    # One op-amp's failure still lets the other's figures print, and then fails the bench.
    failures = []
    for table, vector, order, prefix in OPAMPS:
        try:
            fit, roots = fit_table(os.path.join(os.environ["SIGNOFF_DIR"], table), vector, order)
        except measure.MeasureError as error:
            failures.append(str(error))
            continue
        report(fit, roots, prefix)
    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    measure.run_bench(main, "opamp")
