"""Tests of the networks' ratio bench on networks of ideal parts"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
import network_ratios  # noqa: E402
from post_script import run_post  # noqa: E402

SWITCH = ".model swm sw vt=1.65 vh=0 ron=1e-3 roff=1e12"

# Ideal stand-ins with the networks' ports and nodes: each mode switch is an ideal switch at the
# same place, and the N half's feedback resistor is 1% above the P half's.
IDEAL = {
    "real_pole_net": """
RINP IP MIP 2000
SIP MIP VN WC 0 swm
RGIP MIP GIP 18000
SGIP GIP VN GS 0 swm
RFP OP MFP 2600
SFP MFP VN WC 0 swm
RGFP MFP VN 20000
CFP OP VN 10p
RINN IN MIN 2000
SIN MIN VP WC 0 swm
RGIN MIN GIN 18000
SGIN GIN VP GS 0 swm
RFN ON MFN 2626
SFN MFN VP WC 0 swm
RGFN MFN VP 20000
CFN ON VP 10p
""",
    "biquad_low_q_net": """
R1P IP R1P 2700
S1P R1P XA WC 0 swm
R2P XA VN 1350
R3P OP XA 2700
C2P OP VN 9p
R1N IN R1N 2700
S1N R1N XB WC 0 swm
R2N XB VP 1350
R3N ON XB 2700
C2N ON VP 9p
C1A XA XB 15p
C1B XB XA 15p
""",
    "biquad_high_q_net": """
R1P IP R1P 1300
S1P R1P XA WC 0 swm
RGP GP G1P 5400
SGP G1P XA GS 0 swm
R2P OP M2P 1300
RG2P M2P XA 4100
S2P M2P XA WC 0 swm
R3P XA M3P 910
RG3P M3P VN 19630
S3P M3P VN WC 0 swm
C2P OP VN 6p
R1N IN R1N 1300
S1N R1N XB WC 0 swm
RGN GN G1N 5400
SGN G1N XB GS 0 swm
R2N ON M2N 1300
RG2N M2N XB 4100
S2N M2N XB WC 0 swm
R3N XB M3N 910
RG3N M3N VP 19630
S3N M3N VP WC 0 swm
C2N ON VP 6p
C1A XA XB 40p
C1B XB XA 40p
""",
}


def cells_text(header="extracted by the project", drop=None):
    parts = [SWITCH]
    for cell, body in IDEAL.items():
        if cell == drop:
            body = body.replace("XA", "XQ")
        parts += [f"* {cell}, {header}", f".subckt {cell} {network_ratios.PORTS[cell]}", body.strip(), ".ends"]
    return "\n".join(parts) + "\n"


def run_bench(tmp_path, text):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(text)
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_VDD": "3.3"}
    return run_post("network_ratios.py", tmp_path, **environment)


def test_known_ratios(tmp_path):
    print("ideal networks: every ratio as drawn, the N feedback resistor 1% high")
    result, figures = run_bench(tmp_path, cells_text())
    assert result.returncode == 0, result.stderr
    expected = {
        "rp_rf_rin_wcdma": (2600 / 2000 + 2626 / 2000) / 2,
        "rp_rf_rin_gsm": (22600 / 20000 + 22626 / 20000) / 2,
        "lq_r3_r2": 2.0,
        "lq_r1_r2": 2.0,
        "lq_c1_c2": 30 / 9,
        "hq_r3_r2_wcdma": 910 / 1300,
        "hq_r3_r2_gsm": 20540 / 5400,
        "hq_r1_r2_wcdma": 1.0,
        "hq_r1_r2_gsm": 1.0,
        "hq_c1_c2": 80 / 6,
        "cf_c2_low_q": 10 / 9,
        "cf_c2_high_q": 10 / 6,
        "pn_mismatch_pct": 100 * (1 - 2600 / 2626),
    }
    for name, number in expected.items():
        print(f"  {name}: {figures[name]:.5f} against {number:.5f}")
        assert figures[name] == pytest.approx(number, rel=2e-4), name
    assert figures["rp_cf_wcdma_p_pf"] == pytest.approx(10.0, rel=1e-4)
    assert figures["hq_r3_gsm_n_ohm"] == pytest.approx(20540, rel=1e-4)


def test_schematic_cells_fail(tmp_path):
    print("a network that is not extracted fails the bench")
    result, _ = run_bench(tmp_path, cells_text(header="schematic"))
    assert result.returncode != 0
    assert "not extracted" in result.stderr


def test_missing_node_x_fails(tmp_path):
    print("a biquad without its node XA fails")
    result, _ = run_bench(tmp_path, cells_text(drop="biquad_high_q_net"))
    assert result.returncode != 0
    assert "no net XA inside biquad_high_q_net" in result.stderr


def test_ports_added_after_continuation():
    print("the internal nets go after the last line of a continued .subckt line")
    text = ".subckt biquad_low_q_net IP IN\n+ OP ON\nR1 XA XB 1\n.ends\n"
    probed = network_ratios.with_ports(text, "biquad_low_q_net", ["XA", "XB"])
    assert probed.splitlines()[1] == "+ OP ON XA XB"


def test_garbled_netlists_fail():
    print("two definitions of a cell, or none, or no .ends, fail")
    one = ".subckt biquad_low_q_net IP\nR1 XA XB 1\n.ends\n"
    with pytest.raises(measure.MeasureError, match="2 definitions"):
        network_ratios.with_ports(one + one, "biquad_low_q_net", ["XA"])
    with pytest.raises(measure.MeasureError, match="0 definitions"):
        network_ratios.with_ports(one, "biquad_high_q_net", ["XA"])
    with pytest.raises(measure.MeasureError, match="no .ends"):
        network_ratios.with_ports(".subckt biquad_low_q_net IP\nR1 XA XB 1\n", "biquad_low_q_net", ["XA"])


def test_ratio_needs_both_elements():
    print("a ratio whose element was not measured fails")
    values = {("rp_rf_wcdma", "p"): 2.0, ("rp_rf_wcdma", "n"): 2.0}
    with pytest.raises(measure.MeasureError, match="rp_rin_wcdma"):
        network_ratios.ratios(values)
