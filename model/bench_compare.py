#!/usr/bin/env python3
"""The compensation derivation beside the loop, opamp and opamp_roots benches"""

import argparse
import functools
import math
import os
import re
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
import compensation  # noqa: E402
from gsm_operating_point import gsm_leg_as_drawn, gsm_point, on_grid_lengths  # noqa: E402
from kit import CORNERS, LOOP_CORNERS, TWO_PI, corner_libs, run_ngspice, write_spiceinit  # noqa: E402
from loop_model import (crossing, mode_of, nulling_lengths, opamp_bias, opamp_devices,  # noqa: E402
                        printed_values)
from opamp_model import FREQ, poles_zeros, small_signal, transfer_13  # noqa: E402
from opamp_sizing import IREF, evaluate  # noqa: E402


# ---------------------------------------------------------------------------
# model against the loop bench
# ---------------------------------------------------------------------------

# largest margin difference (deg) the loop model may keep from the loop bench
LOOP_AGREEMENT = 3.0
FIGURE = re.compile(r"^(pm|fu)_(\w+)_op(\d+)_dm_(deg|mhz) = (\S+)$")


def read_loop_figures(text):
    """Differential margin (deg) and crossover (Hz) of each loop from the loop bench's printout."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        kind, tag, opamp, unit, value = match.groups()
        if (kind, unit) not in (("pm", "deg"), ("fu", "mhz")):
            raise ValueError(f"loop figure with the wrong unit: {line.strip()}")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"loop figure is not a number: {line.strip()}") from None
        if not math.isfinite(number):
            raise ValueError(f"loop figure is not finite: {line.strip()}")
        entry = found.setdefault((tag, int(opamp)), {})
        if kind in entry:
            raise ValueError(f"loop figure printed twice: {line.strip()}")
        entry[kind] = number if kind == "pm" else number * 1e6
    if not found:
        raise ValueError("no differential loop figures in the printout")
    for loop, entry in found.items():
        if set(entry) != {"pm", "fu"}:
            raise ValueError(f"loop {loop[0]} op{loop[1]} lacks its margin or its crossover")
    return found


def bench_printout(folder, corner):
    """The loop bench's printout at a corner from a signoff sim output folder."""
    for path in (os.path.join(folder, "spec", "loop", corner, "post.log"),
                 os.path.join(folder, "loop", corner, "post.log")):
        if os.path.isfile(path):
            with open(path) as log:
                return log.read()
    raise FileNotFoundError(f"no loop bench printout for {corner} under {folder}")


def compare_loops(model_rows, bench):
    """Model rows beside the bench figures, loop by loop; every loop must be in both."""
    model = {(r["tag"], r["opamp"]): r for r in model_rows}
    if set(model) != set(bench):
        missing = sorted(set(model) ^ set(bench))
        raise ValueError(f"the model and the bench hold different loops: {missing}")
    rows = []
    for loop in sorted(model):
        r, b = model[loop], bench[loop]
        rows.append({"tag": loop[0], "opamp": loop[1], "pm": r["pm"], "fu": r["fu"],
                     "bench_pm": b["pm"], "bench_fu": b["fu"], "error": r["pm"] - b["pm"]})
    return rows


def worst_disagreement(rows):
    if not rows:
        raise ValueError("no loops to compare")
    return max(rows, key=lambda r: abs(r["error"]))


# ---------------------------------------------------------------------------
# derivation against the opamp bench
# ---------------------------------------------------------------------------

# figures of the opamp bench and its fit, and where each is printed
OPAMP_FIGURES = {"dc_gain_db": ("opamp", "run.log"), "pole1_khz": ("opamp", "run.log"),
                 "ugf_mhz": ("opamp", "run.log"), "pm_deg": ("opamp", "run.log"),
                 "pole2_mhz": ("opamp_roots", "post.log"), "pole2_q": ("opamp_roots", "post.log"),
                 "zero_mhz": ("opamp_roots", "post.log")}
# a figure that differs by more than these is explained in the design notes
AGREEMENT_SHARE = 0.10
AGREEMENT_DEG = 3.0


def opamp_bench_figures(folder, corner):
    """The opamp bench's figures at a corner from a signoff sim output folder."""
    found = {}
    for name, (bench, log) in OPAMP_FIGURES.items():
        for path in (os.path.join(folder, "spec", bench, corner, log), os.path.join(folder, bench, corner, log)):
            if os.path.isfile(path):
                with open(path) as text:
                    value = printed_values(text.read()).get(name)
                if value is not None:
                    found[name] = value
                break
    missing = sorted(set(OPAMP_FIGURES) - set(found))
    if missing:
        raise FileNotFoundError(f"the opamp bench at {corner} under {folder} printed no {', '.join(missing)}")
    return found


def stage_currents(corner):
    """Tail and second-stage currents of op-amp A of the opamp bench, on the schematic.

    The extracted netlist renumbers its devices, and holds the same devices
    with capacitance only, so its DC currents are the schematic's.
    """
    vdd, temp = CORNERS[corner][3], CORNERS[corner][4]
    tail = "@n.xa.xm5.nsg13_hv_pmos[ids]"
    second = "@n.xa.xm13.nsg13_hv_nmos[ids]"
    lines = [f"* op-amp currents at {corner} for model/compensation.py", *corner_libs(corner),
             ".option method=gear reltol=1e-4", f".temp {temp}",
             f".include {os.path.join(ROOT, 'circuits', 'opamp.spice')}",
             f".include {os.path.join(ROOT, 'circuits', 'bias.spice')}",
             f"Vsup vdd 0 {vdd}", "Iref vdd iref 10u", "Vcm vcm 0 1.4", "Vpd pd 0 0", f"Vpdb pdb 0 {vdd}",
             "XBIAS vdd 0 iref iba ibb ibc pd pdb pd pdb bias", "Vparkb ibb vdd 0", "Vparkc ibc vdd 0",
             "XA vdd 0 ap an aop aon aop aon vcm iba pd pdb vdd 0 opamp",
             "RAP aop an 1e9", "RAN aon ap 1e9", "CLAP aop 0 2p", "CLAN aon 0 2p",
             ".control", "op", f"print {tail} {second}", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="compensation_") as folder:
        write_spiceinit(folder)
        with open(os.path.join(folder, "currents.sp"), "w") as deck:
            deck.write("\n".join(lines))
        values = printed_values(run_ngspice(folder, "currents.sp"))
    try:
        return abs(values[tail]), abs(values[second])
    except KeyError as missing:
        raise RuntimeError(f"ngspice printed no {missing} for the op-amp currents") from None


def derivation_at(design, data, opamp=1):
    """Equation (13) at a corner's devices, passives and currents of one op-amp's WCDMA bias, with 2 pF."""
    devices = opamp_devices(design, data["tables"], data["temp"], data["passives"], data["switches"], "wcdma", opamp)
    at_corner = dict(design, ID5=2.0 * devices["ID1"], ID12=devices["ID12"])
    m = small_signal(at_corner, data["tables"], data["temp"], res=devices["Rc"] / design["Rc"],
                     cap=devices["Cc"] / design["Cc"])
    zeros, poles = poles_zeros(m)
    poles = poles[np.argsort(np.abs(poles))]
    pair = poles[1:3]
    if abs(pair[0].imag) > 0:
        w0 = abs(pair[0])
        q = w0 / (2.0 * abs(pair[0].real))
    else:
        w0 = math.sqrt(pair[0].real * pair[1].real)
        q = w0 / abs(pair[0].real + pair[1].real)
    left = [z for z in zeros if z.real < 0 and abs(z.imag) <= 1e-9 * abs(z)]
    if len(left) != 1:
        raise ValueError(f"equation (13) gives {len(left)} left-half-plane zeros at {data['corner']}")
    fu, pm = crossing(FREQ, transfer_13(1j * TWO_PI * FREQ, m))
    return {"Cc": m["Cc"], "Rc": m["Rc"], "ID5": at_corner["ID5"], "ID12": devices["ID12"],
            "dc_gain_db": 20.0 * math.log10(abs(transfer_13(1e-3j, m))),
            "pole1_khz": abs(poles[0]) / TWO_PI / 1e3, "zero_mhz": abs(left[0]) / TWO_PI / 1e6,
            "pole2_mhz": w0 / TWO_PI / 1e6, "pole2_q": q, "ugf_mhz": fu / 1e6, "pm_deg": pm}


def derivation_table(design, corners, folder):
    """Print the derivation beside the extracted opamp bench at every corner; return the rows off by more than allowed."""
    rows = [("Cc (pF)", "Cc", 1e12, None), ("Rc (Ohm)", "Rc", 1.0, None),
            ("tail current (uA)", "ID5", 1e6, "tail"), ("second stage, a side (uA)", "ID12", 1e6, "second"),
            ("DC gain (dB)", "dc_gain_db", 1.0, "dc_gain_db"), ("dominant pole (kHz)", "pole1_khz", 1.0, "pole1_khz"),
            ("zero (MHz)", "zero_mhz", 1.0, "zero_mhz"), ("pair frequency (MHz)", "pole2_mhz", 1.0, "pole2_mhz"),
            ("pair Q", "pole2_q", 1.0, "pole2_q"), ("unity gain (MHz)", "ugf_mhz", 1.0, "ugf_mhz"),
            ("phase margin (deg)", "pm_deg", 1.0, "pm_deg")]
    derived, measured = {}, {}
    for corner in LOOP_CORNERS:
        derived[corner] = derivation_at(design, corners[corner])
        measured[corner] = opamp_bench_figures(folder, corner)
        measured[corner]["tail"], measured[corner]["second"] = stage_currents(corner)
    print(f"  op-amp A of the opamp bench (op-amp 1's WCDMA bias, 2 pF and its own CMFB sense) in {folder}; "
          "currents from the schematic, the rest extracted")
    print("  | Figure | " + " | ".join(f"{c} derivation | {c} ngspice" for c in LOOP_CORNERS) + " |")
    print("  |---|" + "---|---|" * len(LOOP_CORNERS))
    off = []
    for label, key, scale, bench in rows:
        cells = []
        for corner in LOOP_CORNERS:
            value = derived[corner][key]
            if bench is None:
                cells += [f"{value * scale:.4g}", "as built"]
                continue
            other = measured[corner][bench]
            other_scaled = other * (1e6 if bench in ("tail", "second") else 1.0)
            cells += [f"{value * scale:.4g}", f"{other_scaled:.4g}"]
            if key == "pm_deg":
                miss = abs(value - other) > AGREEMENT_DEG
            elif key == "dc_gain_db":
                miss = abs(10 ** ((value - other) / 20.0) - 1.0) > AGREEMENT_SHARE
            else:
                miss = abs(value * scale / other_scaled - 1.0) > AGREEMENT_SHARE
            if miss:
                off.append(f"{label} at {corner}")
        print(f"  | {label} | " + " | ".join(cells) + " |")
    print("  figures off by more than 10% (3 deg for the margin): " + ("; ".join(off) if off else "none"))
    return off


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def point_label(design, tag, opamp=None):
    mode = mode_of(tag)
    label = f"IBIAS {opamp_bias(design, mode, opamp) * IREF * 1e6:.2f} uA"
    lengths = design.get("nulling")
    if lengths:
        rc = f"XRC {lengths['fixed'] * 1e6:.2f}u"
        label += f", {rc} with XRW {lengths['switched'] * 1e6:.2f}u" if mode == "wcdma" else f", {rc} alone"
    return label


def bench_table(rows, folder, design):
    """Print the model beside the loop bench, loop by loop; non-zero if any margin is off by more than allowed."""
    print(f"  against the loop bench in {folder}")
    print("  | Corner | Loop | Op-amp point | Model margin, deg | Bench margin, deg | Error, deg "
          "| Model crossover, MHz | Bench crossover, MHz |")
    print("  |---|---|---|---|---|---|---|---|")
    compared = []
    for corner in LOOP_CORNERS:
        bench = read_loop_figures(bench_printout(folder, corner))
        for row in compare_loops([r for r in rows if r["corner"] == corner], bench):
            compared.append(dict(row, corner=corner))
            print(f"  | {corner} | {row['tag']} op{row['opamp']} | {point_label(design, row['tag'], row['opamp'])} | "
                  f"{row['pm']:.2f} | {row['bench_pm']:.2f} | {row['error']:+.2f} | {row['fu'] / 1e6:.2f} | "
                  f"{row['bench_fu'] / 1e6:.2f} |")
    for mode in ("wcdma", "gsm"):
        own = [r for r in compared if mode_of(r["tag"]) == mode]
        if own:
            worst = worst_disagreement(own)
            print(f"  {mode.upper()} loops: largest disagreement {worst['error']:+.2f} deg, {worst['tag']} "
                  f"op{worst['opamp']} at {worst['corner']}; worst margin {min(r['pm'] for r in own):.2f} deg "
                  f"in the model, {min(r['bench_pm'] for r in own):.2f} deg on the bench")
    worst = worst_disagreement(compared)
    print(f"  largest disagreement {worst['error']:+.2f} deg, {worst['tag']} op{worst['opamp']} at {worst['corner']}")
    if abs(worst["error"]) > LOOP_AGREEMENT:
        print(f"FAIL: the loop model is more than {LOOP_AGREEMENT:g} deg from the loop bench")
        return 1
    return 0


def compare(folder, design, corners, rows, loops_only=False):
    """Print the loop model and the derivation beside the benches; non-zero if a loop is off by more than allowed."""
    # The bench simulates the circuits, so every row is taken at the GSM point and the nulling resistor they hold.
    drawn = dict(gsm_point(0), bias=gsm_leg_as_drawn() / IREF)
    lengths = nulling_lengths()
    same = on_grid_lengths(lengths) == on_grid_lengths(design["nulling"])
    if not math.isclose(drawn["bias"], design["points"]["gsm"]["bias"], rel_tol=1e-9) or not same:
        held = dict(design, nulling=lengths, points=dict(design["points"], gsm=drawn))
        for mode in ("wcdma", "gsm"):
            print(f"  {mode.upper()} rows at the point that circuits/ hold ({point_label(held, mode)}), "
                  f"not the derivation's ({point_label(design, mode)})")
        design = held
        rows, _ = evaluate(design, corners, modes=("wcdma", "gsm"))
    status = bench_table(rows, folder, design)
    if loops_only:
        print("(g) derivation against the opamp bench: not run (--loops)")
        return status
    print(f"(g) derivation against the opamp bench at {', '.join(LOOP_CORNERS)}")
    derivation_table(design, corners, folder)
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                        help="corner of the design point")
    parser.add_argument("--bench", metavar="FOLDER", required=True,
                        help="signoff sim output folder of the loop bench at tt, ss_cold and ff_hot")
    parser.add_argument("--loops", action="store_true",
                        help="compare the loops only, for a folder without the opamp and opamp_roots benches")
    args = parser.parse_args()
    return compensation.derivation(args.corner, functools.partial(compare, args.bench, loops_only=args.loops))


if __name__ == "__main__":
    sys.exit(main())
