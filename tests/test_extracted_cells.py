"""Tests of the check that a bench simulates its drawn cells extracted"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

EXTRACTED = """* The cells of bench thd
* opamp, extracted by Magic
.subckt opamp VDD VSS
X0 a b c d sg13_hv_nmos w=1u l=1u
.ends
* real_pole_net, extracted by the project
* real_pole_net
.subckt real_pole_net IP IN
.ends
* tgate
.subckt tgate A B EN ENB VDD VSS wn=10u wp=20u
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_extracted_cells_pass(tmp_path):
    print("the op-amp and a network from their extractions pass")
    measure.require_extracted(write(tmp_path, EXTRACTED), ["opamp", "real_pole_net"])


def test_schematic_cell_fails(tmp_path):
    print("a cell from its schematic fails, and so does a schematic copy ahead of the extraction")
    with pytest.raises(measure.MeasureError, match="tgate is not extracted"):
        measure.require_extracted(write(tmp_path, EXTRACTED), ["tgate"])
    ahead = "* opamp\n.subckt opamp VDD VSS\n.ends\n" + EXTRACTED
    with pytest.raises(measure.MeasureError, match="opamp is not extracted"):
        measure.require_extracted(write(tmp_path, ahead), ["opamp"])


def test_missing_cell_or_file_fails(tmp_path):
    print("a cell that is not there, or no netlist at all, fails")
    with pytest.raises(measure.MeasureError, match="biquad_low_q_net is not in"):
        measure.require_extracted(write(tmp_path, EXTRACTED), ["biquad_low_q_net"])
    with pytest.raises(measure.MeasureError, match="no cells netlist"):
        measure.require_extracted(str(tmp_path / "none.spice"), ["opamp"])


def run_check(tmp_path, *cells):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "extracted_cells.py"), *cells], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_script(tmp_path):
    print("the deck benches' post step passes on extracted cells, and fails on a schematic one or on none named")
    write(tmp_path, EXTRACTED)
    assert run_check(tmp_path, "opamp", "real_pole_net").returncode == 0
    failed = run_check(tmp_path, "opamp", "tgate")
    assert failed.returncode != 0
    assert "tgate is not extracted" in failed.stderr
    assert run_check(tmp_path).returncode != 0
