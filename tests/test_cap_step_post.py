"""Tests of the cap_step bench's post script on ngspice's echo lines"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "cap_step_post.py")
ARRAYS = ("real_pole", "low_q_c1", "low_q_c2", "high_q_c1", "high_q_c2")


def write_log(folder, units=None, text=None):
    """A run.log as the deck echoes it, 21 fixed units and binary bits unless given."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code in range(16):
        for name in ARRAYS:
            fixed, *bits = (units or {}).get(name, (21, 1, 2, 4, 8))
            count = fixed + sum(bits[j] for j in range(4) if (code >> j) & 1)
            lines.append(f"array {name} code {code} {count * 500.0:.6E}")
    if text is not None:
        lines.append(text)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            found[name] = float(number)
    return found


def test_binary_arrays(tmp_path):
    print("binary arrays of 500 fF units read no step error")
    write_log(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["step_error_lsb"] == 0
    assert found["high_q_c1_lsb_ff"] == 500.0
    assert found["real_pole_c0000_pf"] == 10.5
    assert found["low_q_c2_c0000_lsb"] == 21.0


def test_slip_in_one_array(tmp_path):
    print("bit 1 of the low-Q C2 array with three units is the worst, 0.8125 LSB at code 0010")
    write_log(tmp_path, {"low_q_c2": (21, 1, 3, 4, 8)})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["step_error_lsb"] == 0.8125
    assert found["low_q_c2_step_error_lsb"] == 0.8125
    assert found["high_q_c2_step_error_lsb"] == 0
    assert "worst array: low_q_c2" in done.stdout


def test_garbled_and_missing(tmp_path):
    print("a garbled value, an unknown array and a missing log each fail")
    write_log(tmp_path, text="array high_q_c1 code 3 nan(ind)")
    assert run(tmp_path).returncode != 0
    write_log(tmp_path, text="array big_c code 3 1.0E+03")
    assert run(tmp_path).returncode != 0
    (tmp_path / "run.log").unlink()
    assert run(tmp_path).returncode != 0


def test_missing_code(tmp_path):
    print("a log that stops before code 15 fails")
    write_log(tmp_path)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.split("array real_pole code 15")[0])
    assert run(tmp_path).returncode != 0
