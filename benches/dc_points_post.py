#!/usr/bin/env python3
"""Convergence and pin currents of the operating points in GSM and in power-down"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# operating points, each at codes 0000 and 1111, and what each prints
OP_POINTS = tuple(f"{tag}_{code}" for code in (0, 1) for tag in ("gsm", "pd_gsm", "pd_wcdma"))
OP_VALUES = ("op_outp", "op_outn", "op_input_p", "op_input_n", "op_supply")
# ngspice's last resort when Newton, gmin and source stepping fail
FALLBACK = "Transient op started"
# the bench's PGA input
PGA_V = 1.4
PGA_OHM = 20e3


def operating_points(log):
    """The values printed after each operating point, by its tag."""
    found, tag = {}, None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "op_point":
            tag = words[1]
            found[tag] = {}
        elif tag is not None and len(words) == 3 and words[1] == "=" and words[0] in OP_VALUES:
            found[tag][words[0]] = float(words[2])
    for tag in OP_POINTS:
        missing = [name for name in OP_VALUES if name not in found.get(tag, {})]
        if missing:
            raise measure.MeasureError(f"the {tag} operating point printed no {', '.join(missing)}")
    return found


def op_pin_currents(values):
    """Largest output pin current into the PGA model, and largest input pin current, at one operating point."""
    outputs = max(abs(PGA_V - values[name]) / PGA_OHM for name in ("op_outp", "op_outn"))
    inputs = max(abs(values[name]) for name in ("op_input_p", "op_input_n"))
    return outputs, inputs


def main():
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    points = operating_points(log)

    # count the transient fallbacks, which leave no DC solution behind
    fallbacks = log.count(FALLBACK)
    if fallbacks:
        print(f"ngspice fell back to a transient for {fallbacks} of the operating points")
    print(f"op_fallbacks = {fallbacks}")

    # pin currents in power-down, outputs into the PGA model and inputs from the DAC
    pins = []
    for tag in (name for name in OP_POINTS if name.startswith("pd_")):
        outputs, inputs = op_pin_currents(points[tag])
        print(f"{tag}_output_ua = {outputs * 1e6:.4g}")
        print(f"{tag}_input_ua = {inputs * 1e6:.4g}")
        pins += [outputs, inputs]
    print(f"pd_pin_ua = {max(pins) * 1e6:.4g}")
    print(f"pd_supply_ua = {-points['pd_gsm_1']['op_supply'] * 1e6:.3f}")
    print(f"gsm_op_power_mw = {max(-points[f'gsm_{code}']['op_supply'] for code in (0, 1)) * vdd * 1e3:.4f}")


if __name__ == "__main__":
    measure.run_bench(main, "dc_points", OSError)
