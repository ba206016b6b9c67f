#!/usr/bin/env python3
"""Datasheet tables from a signoff run"""

import math
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 10
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def figures(path):
    found = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    if not found:
        raise ValueError(f"{path} holds no figures")
    return found


def bench(root, name, where, log="command.log"):
    path = os.path.join(root, "spec", name, where, log)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no {path}")
    return figures(path)


def samples(root, name, corner, log="command.log"):
    """Figures of every mismatch sample of a bench at a corner."""
    found = []
    for sample in range(1, SAMPLES + 1):
        found.append(bench(root, name, f"{corner}_sample_{sample}", log))
    return found


def table(header, rows):
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(str(cell) for cell in row) + " |")
    print()


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def trim_tables(root):
    print("### Trim codes (27 C, 3.3 V)\n")
    rows = []
    for corner in CORNERS:
        nominal = bench(root, "trim", corner)
        model = bench(root, "model", corner)
        codes = [f"{int(s['trim_code']):04b}" for s in samples(root, "trim", corner)]
        rows.append([corner, f"{int(nominal['trim_code']):04b}", f"{int(model['trim_code']):04b}", " ".join(codes)])
    table(["Corner", "Transistors, nominal", "Model", "Transistors, samples 1 to 10"], rows)

    print("### Cutoff at every code (MHz, 27 C, 3.3 V)\n")
    data = {c: (bench(root, "trim", c), bench(root, "model", c)) for c in CORNERS}
    rows = []
    for code in range(16):
        row = [f"{code:04b}"]
        for corner in CORNERS:
            transistor, model = data[corner]
            row += [f"{transistor[f'code_{code:04b}_fc_mhz']:.3f}", f"{model[f'search_code_{code:04b}_fc_mhz']:.3f}"]
        rows.append(row)
    table(["TRIM"] + [f"{c} {kind}" for c in CORNERS for kind in ("transistors", "model")], rows)

    print("### Untrimmed spread, code 1000 (MHz, 27 C, 3.3 V)\n")
    rows = []
    for corner in CORNERS:
        values = [s["wcdma_fc_mid_mhz"] for s in samples(root, "trim", corner)]
        nominal = bench(root, "trim", corner)["wcdma_fc_mid_mhz"]
        mean, sigma = spread(values)
        rows.append([corner, f"{nominal:.3f}", f"{min(values):.3f} to {max(values):.3f}", f"{sigma * 1e3:.1f} kHz",
                     " ".join(f"{v:.3f}" for v in values)])
    table(["Corner", "Nominal", "Samples", "Sigma", "Samples 1 to 10"], rows)


def offset_table(root):
    print("### Output offset, DAC at its common mode (mV)\n")
    rows = []
    for corner in CORNERS:
        for key, mode in (("output_offset_mv", "WCDMA"), ("gsm_output_offset_mv", "GSM")):
            values = [s[key] for s in samples(root, "trim", corner)]
            mean, sigma = spread(values)
            rows.append([corner, mode, f"{mean:+.2f}", f"{sigma:.2f}", f"{min(values):+.2f} to {max(values):+.2f}"])
    table(["Corner", "Mode", "Mean", "Sigma", "Range"], rows)


def power_table(root):
    print("### Supply power of each block (mW), DAC at its common mode\n")
    keys = [("opamp1", "op-amp 1"), ("opamp2", "op-amp 2"), ("opamp3", "op-amp 3"), ("bias", "bias, with the 10 uA reference"),
            ("total", "whole filter")]
    data = {c: bench(root, "power", c, "run.log") for c in CORNERS}
    rows = []
    for key, label in keys:
        rows.append([label] + [f"{data[c][f'{mode}_{key}_mw']:.3f}" for c in CORNERS for mode in ("wcdma", "gsm")])
    table(["Block"] + [f"{c} {m}" for c in CORNERS for m in ("WCDMA", "GSM")], rows)


def noise_table(root):
    print("### Output noise, WCDMA mode after trim\n")
    keys = [("real_pole", "first-order section, resistors and switches"), ("low_q", "low-Q biquad network"),
            ("high_q", "high-Q biquad network"), ("opamp1", "op-amp 1"), ("opamp2", "op-amp 2"), ("opamp3", "op-amp 3")]
    data = {c: bench(root, "trim", c) for c in CORNERS}
    rows = [[label] + [f"{data[c][f'noise_share_{key}_pct']:.1f}" for c in CORNERS] for key, label in keys]
    rows.append(["output noise, 10 kHz to 3.84 MHz (uV rms)"] + [f"{data[c]['output_noise_uv']:.1f}" for c in CORNERS])
    rows.append(["dynamic range at the output (dB)"] + [f"{data[c]['dr_db']:.2f}" for c in CORNERS])
    table(["Share of the output noise power (%)"] + list(CORNERS), rows)


def distortion_table(root):
    print("### Distortion at the extreme codes, 1.2 Vppd at 400 kHz, WCDMA (dBc)\n")
    rows = []
    for corner in CORNERS:
        nominal = bench(root, "thd", corner, "post.log")
        spread_of = samples(root, "thd", corner, "post.log")
        row = [corner]
        for key in ("code_0000_thd_dbc", "code_1111_thd_dbc", "hd2_dbc", "hd3_dbc"):
            values = [s[key] for s in spread_of]
            row.append(f"{nominal[key]:.2f}; {min(values):.2f} to {max(values):.2f}")
        low = min(s["vcm_low_v"] for s in spread_of + [nominal])
        high = max(s["vcm_high_v"] for s in spread_of + [nominal])
        row.append(f"{low:.4f} to {high:.4f}")
        rows.append(row)
    table(["Corner", "THD, code 0000", "THD, code 1111", "HD2, worse code", "HD3, worse code",
           "Output common mode under the tone (V)"], rows)


def dynamic_range_table(root):
    print("### Dynamic range, WCDMA after trim\n")
    data = {c: bench(root, "trim", c) for c in CORNERS}
    keys = [("wcdma_gain_400k_db", "gain at 400 kHz (dB)", "{:+.3f}"), ("output_swing_vppd", "output swing (Vppd)", "{:.4f}"),
            ("output_noise_uv", "output noise, 10 kHz to 3.84 MHz (uV rms)", "{:.1f}"),
            ("dr_input_db", "1.2 Vppd at the DAC against the output noise (dB)", "{:.2f}"),
            ("dr_db", "output swing against the output noise (dB)", "{:.2f}")]
    table(["Figure"] + list(CORNERS), [[label] + [form.format(data[c][key]) for c in CORNERS] for key, label, form in keys])


def loop_table(root):
    print("### Loop margins (deg) and crossovers (MHz), extracted op-amp, 2 pF\n")
    data = {c: bench(root, "loop", c, "post.log") for c in CORNERS}
    names = sorted({k[3:-7] for k in data["tt"] if k.startswith("pm_") and k.endswith("_dm_deg") and k != "pm_dm_deg"})
    rows = []
    for name in names:
        row = [name.replace("_op", " op-amp ").replace("_", " ")]
        for corner in CORNERS:
            figure = data[corner]
            row += [f"{figure[f'pm_{name}_dm_deg']:.1f} at {figure[f'fu_{name}_dm_mhz']:.1f}",
                    f"{figure[f'pm_{name}_cm_deg']:.1f} at {figure[f'fu_{name}_cm_mhz']:.1f}"]
        rows.append(row)
    table(["Loop"] + [f"{c} {k}" for c in CORNERS for k in ("differential", "common mode")], rows)


def model_table(root):
    print("### Model against transistors at the model's code, corner supply and temperature\n")
    data = {c: bench(root, "model", c) for c in CORNERS}
    rows = [["code"] + [f"{int(data[c]['trim_code']):04b}" for c in CORNERS for _ in (0, 1)]]
    rows.append(["WCDMA cutoff (MHz)"] + [f"{data[c][k]:.4f}" for c in CORNERS
                                          for k in ("wcdma_fc_mhz", "transistor_wcdma_fc_mhz")])
    rows.append(["GSM cutoff (kHz)"] + [f"{data[c][k]:.2f}" for c in CORNERS
                                        for k in ("gsm_fc_khz", "transistor_gsm_fc_khz")])
    for label, name in (("5.4", "5m4"), ("7.2", "7m2"), ("10", "10m"), ("13.5", "13m5"), ("20", "20m")):
        rows.append([f"WCDMA attenuation at {label} MHz (dB)"] +
                    [f"{data[c][k]:.2f}" for c in CORNERS for k in (f"wcdma_att_{name}_db", f"transistor_wcdma_att_{name}_db")])
    rows.append(["GSM attenuation at 3.2 MHz (dB)"] + [f"{data[c][k]:.2f}" for c in CORNERS
                                                       for k in ("gsm_att_3m2_db", "transistor_gsm_att_3m2_db")])
    table(["Figure"] + [f"{c} {k}" for c in CORNERS for k in ("model", "transistors")], rows)
    rows = [[c, f"{data[c]['fc_error_pct']:+.2f}", f"{data[c]['gsm_fc_error_pct']:+.3f}",
             f"{data[c]['smallest_fall_pct']:.2f}"] for c in CORNERS]
    table(["Corner", "WCDMA cutoff error (%)", "GSM cutoff error (%)", "Smallest fall a code step (%)"], rows)

    print("### The model's op-amp and passives, from ngspice at the corner\n")
    keys = []
    for number, label in ((1, "opamp"), (2, "opamp2"), (3, "opamp3")):
        keys += [(f"corner_{label}_a0_db", f"op-amp {number} DC gain, WCDMA (dB)", "{:.2f}"),
                 (f"corner_{label}_p1_khz", f"op-amp {number} dominant pole, WCDMA (kHz)", "{:.2f}"),
                 (f"corner_{label}_pair_mhz", f"op-amp {number} pair frequency, WCDMA (MHz)", "{:.1f}"),
                 (f"corner_{label}_pair_q", f"op-amp {number} pair Q, WCDMA", "{:.3f}")]
    keys += [("corner_gsm_opamp_a0_db", "op-amps 1 and 3 DC gain, GSM (dB)", "{:.2f}"),
             ("corner_gsm_opamp_p1_khz", "op-amps 1 and 3 dominant pole, GSM (kHz)", "{:.2f}"),
             ("corner_gsm_opamp_pair_mhz", "op-amps 1 and 3 pair frequency, GSM (MHz)", "{:.1f}"),
             ("corner_gsm_opamp_pair_q", "op-amps 1 and 3 pair Q, GSM", "{:.3f}"),
             ("corner_rppd_2u_ohm_sq", "rppd, 2 um (Ohm/sq)", "{:.2f}"),
             ("corner_cmim_ff_um2", "cap_cmim (fF/um2)", "{:.4f}"),
             ("corner_tgate_10u_ohm", "10 um tgate at 1.4 V (Ohm)", "{:.1f}")]
    table(["Figure"] + list(CORNERS), [[label] + [form.format(data[c][key]) for c in CORNERS] for key, label, form in keys])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_tables.py CI_RUN_FOLDER PLOTS_RUN_FOLDER")
    root, plots = sys.argv[1], sys.argv[2]
    print(f"<!-- tables printed by benches/datasheet_tables.py from {root}, power from {plots} -->\n")
    trim_tables(root)
    offset_table(root)
    power_table(plots)
    noise_table(root)
    distortion_table(root)
    dynamic_range_table(root)
    loop_table(root)
    model_table(root)


if __name__ == "__main__":
    main()
