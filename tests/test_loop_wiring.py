"""The loop bench's copy of the top-level wiring"""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cards(text):
    """Element lines with their continuations joined, comments and control blocks left out."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".control"):
            control = True
        if control:
            control = not line.lower().startswith(".endc")
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def top_level(text):
    """Instances and wire estimates of the txfilter subcircuit, nodes in lower case, VSS as 0."""
    inside, found = False, {}
    for line in cards(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "txfilter":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XC":
            found[words[0].upper()] = ["0" if word.lower() == "vss" else word.lower() for word in words[1:]]
    return found


def loop_wiring(text):
    """The same elements in the loop bench, with each probe's driver-side node mapped back to its load side."""
    probes, found = {}, {}
    elements = [line.split() for line in cards(text)]
    for words in elements:
        if re.fullmatch(r"vl\d[ab]", words[0].lower()):
            probes[words[2].lower()] = words[1].lower()
    for words in elements:
        name = words[0].upper()
        if name.startswith("XOP") or name.startswith("XNET") or name in ("XCTRL", "XBIAS", "XVCM") or name.startswith("CW"):
            nodes = [probes.get(word.lower(), word.lower()) for word in words[1:]]
            found[name] = ["vdd" if node == "vdd2" else node for node in nodes]
    return found


def read(*path):
    with open(os.path.join(ROOT, *path)) as source:
        return source.read()


def test_loop_bench_wires_the_filter_as_the_top_level():
    print("comparing benches/loop.sp with circuits/txfilter.spice")
    top, loop = top_level(read("circuits", "txfilter.spice")), loop_wiring(read("benches", "loop.sp"))
    assert top, "no instance read from txfilter.spice"
    assert sorted(top) == sorted(loop)
    for name in top:
        print(f"  {name}: {' '.join(loop[name])}")
        assert top[name] == loop[name], name


def test_a_swapped_node_is_seen():
    print("a loop deck with two nodes swapped must differ")
    text = read("benches", "loop.sp").replace("XNET2 o1p o1n", "XNET2 o1n o1p")
    assert loop_wiring(text)["XNET2"] != top_level(read("circuits", "txfilter.spice"))["XNET2"]


def opamp_ports():
    for line in cards(read("circuits", "opamp.spice")):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "opamp":
            return words[2:]
    raise AssertionError("no opamp subcircuit in circuits/opamp.spice")


def test_the_loop_model_knows_the_opamp_ports():
    import sys
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import loop_model
    print(f"op-amp ports: {' '.join(opamp_ports())}")
    assert tuple(opamp_ports()) == loop_model.OPAMP_PORTS


def test_every_opamp_instance_fills_every_port():
    count = len(opamp_ports())
    for name, text in (("txfilter.spice", read("circuits", "txfilter.spice")), ("loop.sp", read("benches", "loop.sp"))):
        found = top_level(text) if name == "txfilter.spice" else loop_wiring(text)
        for instance in ("XOP1", "XOP2", "XOP3"):
            print(f"  {name} {instance}: {len(found[instance]) - 1} nodes")
            assert len(found[instance]) - 1 == count, (name, instance)


def test_the_nulling_switch_follows_the_mode():
    print("op-amps 1 and 3 take RCW from WC, op-amp 2 runs in WCDMA only and ties it to VDD")
    ports = opamp_ports()
    top = top_level(read("circuits", "txfilter.spice"))
    rcw = {name: dict(zip(ports, top[name]))["RCW"] for name in ("XOP1", "XOP2", "XOP3")}
    print(f"  RCW: {rcw}")
    assert rcw == {"XOP1": "wc", "XOP2": "vdd", "XOP3": "wc"}
