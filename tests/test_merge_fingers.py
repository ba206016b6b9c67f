"""Tests of the finger merge on small extracted netlists"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B T TB VDD VSS
X0 B T n1 VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X1 n1 T B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 B T n1 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X3 B TB n1 VDD sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X4 A TB n1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X5 A T n1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X6 n1 A cap_cmim l=10u w=10u
C0 B n1 12.5f
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        card = merge_fingers.parse_mos(line) if line.startswith("X") else None
        if card:
            found[card[0]] = card
    return found


def test_fingers_merge_in_either_orientation():
    print("three NMOS fingers, two of them with drain and source swapped, become one of 30 um")
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    assert sorted(merged) == ["X0", "X3", "X4", "X5"]
    _, nets, model, params = merged["X0"]
    assert model == "sg13_hv_nmos"
    assert params["ng"] == "3"
    assert merge_fingers.number(params["w"]) == pytest.approx(30e-6, abs=0)
    assert merge_fingers.number(params["ad"]) + merge_fingers.number(params["as"]) == pytest.approx(14.4e-12, abs=0)
    assert merge_fingers.number(params["pd"]) + merge_fingers.number(params["ps"]) == pytest.approx(82.88e-6, abs=0)
    print("the drain holds the swapped fingers' sources: 3.4p + 1.9p + 1.9p on n1's side")
    drain_area = merge_fingers.number(params["ad"] if nets[0] == "n1" else params["as"])
    assert drain_area == pytest.approx(1.9e-12 + 1.9e-12 + 3.4e-12, abs=0)


def test_other_gate_length_or_model_stay_apart():
    print("a PMOS, a device on another gate and one of another length are kept")
    merged = devices(merge_fingers.merge(NETLIST.splitlines()))
    assert merged["X3"][2] == "sg13_hv_pmos"
    assert merged["X4"][1][1] == "TB"
    assert merge_fingers.number(merged["X5"][3]["l"]) == pytest.approx(1e-6, abs=0)


def test_passives_are_kept():
    lines = merge_fingers.merge(NETLIST.splitlines())
    assert "X6 n1 A cap_cmim l=10u w=10u" in lines
    assert "C0 B n1 12.5f" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_input_fails(tmp_path):
    print("a missing width, a word that is no parameter and a missing .ends each fail")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace(" w=10u l=0.4u", " l=0.4u").splitlines())
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("pre_layout=0\nX1", "extra\nX1").splitlines())
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace(".ends cell\n", "").splitlines())
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A B\nC0 A B 1f\n.ends cell\n")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no MOS device" in done.stderr
