#!/usr/bin/env python3
"""Step errors of the trim arrays from the cap_step bench"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ARRAYS = ("real_pole", "low_q_c1", "low_q_c2", "high_q_c1", "high_q_c2")
LINE = re.compile(r"^array (\w+) code (\d+) (\S+)\s*$")


def read_log(path):
    """Capacitance in fF of each array at each code, from the deck's echo lines."""
    found = {name: {} for name in ARRAYS}
    with open(path) as log:
        for line in log:
            match = LINE.match(line)
            if not match:
                continue
            name, code, text = match.group(1), int(match.group(2)), match.group(3)
            if name not in found:
                raise measure.MeasureError(f"unknown array {name} in the log")
            try:
                found[name][code] = float(text)
            except ValueError:
                raise measure.MeasureError(f"{name} at code {code}: '{text}' is no number") from None
    return found


def main():
    folder = os.environ["SIGNOFF_DIR"]
    capacitance = read_log(os.path.join(folder, "run.log"))
    errors = {}
    for name in ARRAYS:
        values = capacitance[name]
        errors[name] = measure.trim_step_error_lsb(values)
        lsb = measure.trim_lsb(values)
        # C(0000) is 21 mean steps with no parasitic, and the switches' off capacitance adds to it
        print(f"{name}_c0000_pf = {values[0] / 1e3:.4f}")
        print(f"{name}_lsb_ff = {lsb:.2f}")
        print(f"{name}_c0000_lsb = {values[0] / lsb:.3f}")
        print(f"{name}_step_error_lsb = {errors[name]:.4f}")
    where, value = measure.worst(errors, lowest=False)
    print(f"worst array: {where}")
    print(f"step_error_lsb = {value:.4f}")


if __name__ == "__main__":
    measure.run_bench(main, "cap_step")
