"""Filter networks as built, for the real-number model"""

import math
import os
import re

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?![\w(])", re.IGNORECASE)

# an open switch, so that every node keeps a path and the reduction stays regular
OPEN_S = 1e-15

# The control block buffers TRIM<j> to T<j> and its complement to TB<j>, and
# drives WC high in WCDMA and GS high in GSM.
MODES = {"wcdma": 0, "gsm": 1}
MODE_NETS = {0: {"WC": 1, "WCB": 0, "GS": 0, "GSB": 1}, 1: {"WC": 0, "WCB": 1, "GS": 1, "GSB": 0}}
COMPLEMENT = {"WC": "WCB", "GS": "GSB"}
TRIM_NETS = {f"T{j}": j for j in range(4)}
# the op-amp's DC gain, dominant pole and non-dominant pair at each operating point
OPAMP_VALUES = ("a0", "p1", "w0", "q")
# Each op-amp runs its own bias in WCDMA, and op-amps 1 and 3 share one point in GSM,
# where op-amp 2 is powered down.
OPAMP_POINTS = ("wcdma1", "wcdma2", "wcdma3", "gsm")
# The model's filter is powered up.
POWER_NETS = {"PDO": 0, "PDOB": 1}
# gate level that holds each device off
OFF_GATE = {"sg13_hv_nmos": 0, "sg13_hv_pmos": 1}
# cells whose MOS devices are trim switches, by name prefix
TRIM_CELL = "cap_trim"

# the half circuit of each section: the plus input reaches the minus virtual ground
SECTIONS = {
    "real_pole_net": {"in": "IP", "out": "OP", "vg": "VN"},
    "biquad_low_q_net": {"in": "IP", "out": "OP", "vg": "VN", "x": "XA", "x_other": "XB"},
    "biquad_high_q_net": {"in": "IP", "in_gsm": "GP", "out": "OP", "vg": "VN", "x": "XA", "x_other": "XB"},
}
MIRROR = {"IP": "IN", "OP": "ON", "VN": "VP", "XA": "XB", "GP": "GN"}


class NetworkError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# netlist reading
# ---------------------------------------------------------------------------

def value(text, params=None):
    """A SPICE number or a braced expression of the parameters in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    scope = {"sqrt": math.sqrt, "ceil": math.ceil, "max": max, "min": min, "abs": abs}
    scope.update(params or {})

    def scaled(match):
        return repr(float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0))

    try:
        return float(eval(NUMBER.sub(scaled, text), {"__builtins__": {}}, scope))
    except Exception as error:
        raise NetworkError(f"can't evaluate '{text}': {error}") from None


def spice_cards(text):
    """Lines of SPICE text with continuations joined and comments dropped."""
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            found.append(line)
    return found


def cards(path):
    with open(path) as source:
        return spice_cards(source.read())


class Subcircuit:
    def __init__(self, name, ports, defaults):
        self.name, self.ports, self.defaults = name, ports, defaults
        self.params = []
        self.instances = []


def words_of(card):
    """Whitespace-separated words, a braced expression kept whole and name = value joined."""
    found, depth, current = [], 0, ""
    for char in re.sub(r"\s*=\s*", "=", card):
        depth += (char == "{") - (char == "}")
        if char.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise NetworkError(f"unbalanced braces in: {card}")
    return found + ([current] if current else [])


def split_assignments(words):
    nodes, assignments = [], {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            assignments[key.lower()] = text
        else:
            nodes.append(word)
    return nodes, assignments


def read_library(folder=None):
    """Every subcircuit in the circuits folder, by name."""
    folder = folder or os.path.join(ROOT, "circuits")
    library = {}
    for entry in sorted(os.listdir(folder)):
        if not entry.endswith(".spice"):
            continue
        current = None
        for card in cards(os.path.join(folder, entry)):
            words = words_of(card)
            head = words[0].lower()
            if head == ".subckt":
                ports, defaults = split_assignments(words[2:])
                current = Subcircuit(words[1], ports, defaults)
                library[current.name] = current
            elif head == ".ends":
                current = None
            elif current is None:
                continue
            elif head == ".param":
                _, assignments = split_assignments(words[1:])
                current.params += list(assignments.items())
            elif head.startswith("x"):
                nodes, assignments = split_assignments(words[1:])
                current.instances.append((words[0], nodes[:-1], nodes[-1], assignments))
    return library


# ---------------------------------------------------------------------------
# flattening
# ---------------------------------------------------------------------------

def scope_of(cell, given, outer):
    """Parameters of one instance of cell: defaults, overrides, then its own .params."""
    params = {key.lower(): value(text, outer) for key, text in cell.defaults.items()}
    params.update({key: value(text, outer) for key, text in given.items()})
    for key, text in cell.params:
        params[key] = value(text, params)
    return params


def section_elements(library, instance_name):
    """The txfilter's instance of a network, flattened with the txfilter's own net names."""
    top = library["txfilter"]
    for instance, nodes, model, assignments in top.instances:
        if instance == instance_name:
            nets = dict(zip(library[model].ports, nodes))
            return model, nets, flatten(library, model, nets, assignments, f"{instance_name}.")
    raise NetworkError(f"txfilter has no instance {instance_name}")


def flatten(library, name, nets, given=None, prefix="", outer=None):
    """Elements of a subcircuit as (kind, nodes, sizes, name), each tgate and each trim cell's MOS kept as a switch."""
    cell = library[name]
    params = scope_of(cell, given or {}, outer or {})
    elements, switches = [], []
    for instance, nodes, model, assignments in cell.instances:
        mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
        sizes = {key: value(text, params) for key, text in assignments.items()}
        if model == "tgate":
            inner = scope_of(library["tgate"], assignments, params)
            elements.append(("tgate", mapped, inner, f"{prefix}{instance}"))
        elif model in library:
            inner = dict(zip(library[model].ports, mapped))
            elements += flatten(library, model, inner, assignments, f"{prefix}{instance}.", params)
        elif model == "cap_cmim" and mapped[0] == mapped[1]:
            # drop dummies, both plates on one net
            continue
        elif model in ("rppd", "cap_cmim"):
            elements.append((model, mapped, sizes, f"{prefix}{instance}"))
        elif model in OFF_GATE and name.startswith(TRIM_CELL):
            elements.append((model, mapped, sizes, f"{prefix}{instance}"))
        elif model in OFF_GATE and mapped[1].upper() in MODE_NETS[0]:
            switches.append((model, mapped, sizes, f"{prefix}{instance}"))
        elif model in OFF_GATE and is_open_in_operation(model, mapped[1]):
            continue
        else:
            raise NetworkError(f"{name} holds {instance} of {model}, which the model does not know")
    return elements + mode_switches(switches, name)


def mode_switches(devices, cell):
    """Mode switches drawn as their two devices, each pair as one tgate.

    The NMOS carries the pair's on-resistance, as the 10 um T-gate probe gives it, so its PMOS
    must stand beside it on the same nets, on the complement drive and at twice its width.
    """
    found = []
    pmos = [device for device in devices if device[0] == "sg13_hv_pmos"]
    for kind, pins, sizes, instance in devices:
        if kind != "sg13_hv_nmos":
            continue
        channel = {pins[0], pins[2]}
        partner = [device for device in pmos if {device[1][0], device[1][2]} == channel
                   and device[1][1].upper() == COMPLEMENT.get(pins[1].upper())]
        if len(partner) != 1 or abs(partner[0][2]["w"] - 2 * sizes["w"]) > 1e-9 * sizes["w"]:
            raise NetworkError(f"{cell}: switch {instance} has no PMOS of twice its width on its complement drive")
        pmos.remove(partner[0])
        found.append(("tgate", [pins[0], pins[2], pins[1], partner[0][1][1]],
                      {"wn": sizes["w"], "wp": partner[0][2]["w"]}, instance))
    if pmos:
        raise NetworkError(f"{cell}: switch {pmos[0][3]} has no NMOS beside it")
    return found


# ---------------------------------------------------------------------------
# values at a corner
# ---------------------------------------------------------------------------

def resistance(sizes, passives):
    """rppd from its length and width: the heads plus the sheet per square."""
    width, length = sizes["w"], sizes["l"]
    key = round(width * 1e9)
    if key not in passives["rppd"]:
        raise NetworkError(f"no rppd of width {width * 1e6:g} um was measured")
    heads, per_square = passives["rppd"][key]
    return heads + per_square * length / width


def capacitance(sizes, passives):
    """cap_cmim from its area and perimeter."""
    return passives["cmim_area"] * sizes["w"] * sizes["l"] + passives["cmim_edge"] * 2.0 * (sizes["w"] + sizes["l"])


def is_open_in_operation(model, gate):
    """A power-down device, whose gate holds it off while the filter runs."""
    level = POWER_NETS.get(gate.upper())
    return level is not None and level == OFF_GATE[model]


def switch_on(enable, mode, code):
    name = enable.upper()
    if name in POWER_NETS:
        return bool(POWER_NETS[name])
    if name in MODE_NETS[mode]:
        return bool(MODE_NETS[mode][name])
    if name in TRIM_NETS:
        return bool((code >> TRIM_NETS[name]) & 1)
    if name.startswith("TB") and "T" + name[2:] in TRIM_NETS:
        return not (code >> TRIM_NETS["T" + name[2:]]) & 1
    raise NetworkError(f"a switch is enabled by {enable}, which the model does not know")


def reduce(elements, terminals, mode, passives):
    """Conductance between every pair of terminals, inner nodes eliminated."""
    resistive = [e for e in elements if e[0] in ("rppd", "tgate")]
    nodes = sorted({n for _, pins, _, _ in resistive for n in pins[:2]} | set(terminals))
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))

    def stamp(a, b, conductance):
        i, j = index[a], index[b]
        matrix[i, i] += conductance
        matrix[j, j] += conductance
        matrix[i, j] -= conductance
        matrix[j, i] -= conductance

    for kind, pins, sizes, _ in resistive:
        if kind == "rppd":
            stamp(pins[0], pins[1], 1.0 / resistance(sizes, passives))
        else:
            # on-resistance from the 10 um probe, scaled by width
            on = switch_on(pins[2], mode, 0)
            stamp(pins[0], pins[1], sizes["wn"] / passives["tgate_ohm_m"] if on else OPEN_S)

    # Kron reduction onto the terminals
    keep = [index[t] for t in terminals]
    drop = [i for i in range(len(nodes)) if i not in keep]
    reduced = matrix[np.ix_(keep, keep)]
    if drop:
        inner = matrix[np.ix_(drop, drop)]
        reduced = reduced - matrix[np.ix_(keep, drop)] @ np.linalg.solve(inner, matrix[np.ix_(drop, keep)])
    return {(a, b): -reduced[i, j] for i, a in enumerate(terminals) for j, b in enumerate(terminals) if i != j}


def is_trim_switch(element):
    # flatten keeps MOS devices only inside trim cells, and they carry no resistive path between the plates
    return element[0] in OFF_GATE


def trim_switch_on(element, code):
    """NMOS conducts with its gate high, PMOS with its gate low."""
    kind, pins = element[0], element[1]
    return switch_on(pins[1], 0, code) != bool(OFF_GATE[kind])


def trim_capacitance(elements, a, b, code, passives):
    """Capacitance between nets a and b at a trim code, trim switches ideal."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    # join drain and source of every closed switch
    for element in elements:
        pins = element[1]
        if is_trim_switch(element) and trim_switch_on(element, code):
            parent[root(pins[0])] = root(pins[2])
    total = 0.0
    for kind, pins, sizes, _ in elements:
        if kind != "cap_cmim":
            continue
        ends = {root(pins[0]), root(pins[1])}
        if ends == {root(a), root(b)} and root(a) != root(b):
            total += capacitance(sizes, passives)
    return total


def trim_array(elements, a, b, passives):
    """Fixed capacitance and the capacitance that each TRIM bit adds; the array must add up."""
    fixed = trim_capacitance(elements, a, b, 0, passives)
    bits = [trim_capacitance(elements, a, b, 1 << j, passives) - fixed for j in range(4)]
    for j, bit in enumerate(bits):
        if not bit > 1e-9 * fixed:
            raise NetworkError(f"trim bit {j} of the array between {a} and {b} adds no capacitance")
    for code in range(16):
        expected = fixed + sum(bits[j] for j in range(4) if (code >> j) & 1)
        found = trim_capacitance(elements, a, b, code, passives)
        if abs(found - expected) > 1e-9 * expected:
            raise NetworkError(f"the trim array between {a} and {b} does not add up at code {code:04b}")
    return fixed, bits


# ---------------------------------------------------------------------------
# the model's values
# ---------------------------------------------------------------------------

def terminal_roles(kind, pins):
    """What each pin of an element is, for comparing the devices on two nets."""
    if kind == "cap_cmim":
        return {pins[0]: "top plate", pins[1]: "bottom plate"}
    if kind == "tgate":
        return {pins[0]: "channel", pins[1]: "channel"}
    if kind in OFF_GATE:
        return {pins[3]: "bulk", pins[1]: "gate", pins[0]: "channel", pins[2]: "channel"}
    return {pins[0]: "end", pins[1]: "end"}


def devices_on(elements, net):
    """Every device that touches a net, with its sizes and the pin that it touches by."""
    found = []
    for kind, pins, sizes, _ in elements:
        for pin, role in terminal_roles(kind, pins).items():
            if pin == net:
                shape = tuple(sorted((key, round(number, 18)) for key, number in sizes.items()
                                     if isinstance(number, float)))
                found.append((kind, role, shape))
    return sorted(found)


def check_mirror(elements, pairs, instance):
    """Both halves of a differential section must carry the same devices on each pair of nets."""
    for plus, minus in pairs:
        if devices_on(elements, plus) != devices_on(elements, minus):
            raise NetworkError(f"{instance}: {plus} and {minus} carry unequal devices, "
                               "so the halves see unequal parasitics")


def section_values(library, instance, passives, number):
    """Conductances and trim arrays of one section, from its plus half, checked against its minus half."""
    model, nets, elements = section_elements(library, instance)
    roles = SECTIONS.get(model)
    if roles is None:
        raise NetworkError(f"{instance} is a {model}, which the model does not know")

    # name the txfilter's nets by the section's ports, and its inner nodes by theirs
    def net(port):
        return nets.get(port, f"{instance}.{port}")

    role_nets = {role: net(port) for role, port in roles.items()}
    mirrored = {role: net(MIRROR[port]) for role, port in roles.items() if role != "x_other"}
    check_mirror(elements, [(net(port), net(other)) for port, other in MIRROR.items()
                            if port in library[model].ports or port in roles.values()], instance)
    terminals = sorted({n for n in list(role_nets.values()) + list(mirrored.values())})
    values = {}
    for mode_name, mode in MODES.items():
        plus_half = {role: name for role, name in role_nets.items() if role != "x_other"}
        for half, names in (("plus", plus_half), ("minus", mirrored)):
            g = reduce(elements, terminals, mode, passives)
            found = {}
            if "x" in roles:
                found["in"] = g[(names["in"], names["x"])]
                found["out_x"] = g[(names["out"], names["x"])]
                found["x_vg"] = g[(names["x"], names["vg"])]
                if "in_gsm" in roles:
                    found["in_gsm"] = g[(names["in_gsm"], names["x"])]
                expected = {(names[r], names["x"]) for r in ("in", "in_gsm", "out") if r in names}
                expected |= {(names["x"], names["vg"])}
            else:
                found["in"] = g[(names["in"], names["vg"])]
                found["fb"] = g[(names["out"], names["vg"])]
                expected = {(names["in"], names["vg"]), (names["out"], names["vg"])}

            # no other path may leave the half's nodes
            for (a, b), conductance in g.items():
                if a in names.values() and (a, b) not in expected and (b, a) not in expected \
                        and conductance > 1e-9:
                    raise NetworkError(f"{instance} has an unexpected path of {1 / conductance:.4g} Ohm "
                                       f"between {a} and {b} in {mode_name}")
            if half == "plus":
                for key, conductance in found.items():
                    values[f"g{number}_{key}_{mode_name}"] = conductance
            else:
                for key, conductance in found.items():
                    plus = values[f"g{number}_{key}_{mode_name}"]
                    if abs(conductance - plus) > 1e-6 * max(plus, 1e-9):
                        raise NetworkError(f"{instance}: the halves differ on {key} in {mode_name}")

    # capacitors: feedback from output to virtual ground, and the X capacitor between the X nodes
    fb_fixed, fb_bits = trim_array(elements, role_nets["out"], role_nets["vg"], passives)
    fb_check = trim_array(elements, mirrored["out"], mirrored["vg"], passives)
    if abs(fb_check[0] - fb_fixed) > 1e-9 * fb_fixed:
        raise NetworkError(f"{instance}: the halves' feedback capacitors differ")
    values[f"c{number}_fb_fixed"] = fb_fixed
    for j, bit in enumerate(fb_bits):
        values[f"c{number}_fb_bit{j}"] = bit
    if "x" in roles:
        # one capacitor between XA and XB is twice its value to ground in the half circuit
        x_fixed, x_bits = trim_array(elements, role_nets["x"], role_nets["x_other"], passives)
        values[f"c{number}_x_fixed"] = 2.0 * x_fixed
        for j, bit in enumerate(x_bits):
            values[f"c{number}_x_bit{j}"] = 2.0 * bit
    return values


def input_values(library, passives, source_ohm):
    """The source and the input common-mode sense, as a Thevenin gain and resistance at INP."""
    top = library["txfilter"]
    sense = [(nodes, model) for _, nodes, model, _ in top.instances if model == "vcm_sense"]
    if len(sense) != 1:
        raise NetworkError("txfilter must hold one vcm_sense")
    nodes, model = sense[0]
    nets = dict(zip(library[model].ports, nodes))
    elements = flatten(library, model, nets)
    g = reduce(elements, [nets["INP"], nets["VCM"]], 0, passives)
    to_ground = g[(nets["INP"], nets["VCM"])]
    gain = 1.0 / (1.0 + source_ohm * to_ground)
    return gain, source_ohm * gain


def model_values(passives, opamps, source_ohm, folder=None):
    """Every value that the SystemVerilog model reads, at one corner.

    opamps holds a0, p1, w0 and q by operating point: wcdma1, wcdma2 and wcdma3 for
    op-amps 1, 2 and 3 in WCDMA, and gsm for op-amps 1 and 3 in GSM.
    """
    library = read_library(folder)
    values = {}
    for point in OPAMP_POINTS:
        if point not in opamps:
            raise NetworkError(f"no op-amp values for {point}")
        for key in OPAMP_VALUES:
            if key not in opamps[point]:
                raise NetworkError(f"the op-amp values for {point} lack {key}")
            values[f"{key}_{point}"] = opamps[point][key]
    unknown = sorted(set(opamps) - set(OPAMP_POINTS))
    if unknown:
        raise NetworkError(f"op-amp values for {', '.join(unknown)}, which the model does not know")
    gain, thevenin = input_values(library, passives, source_ohm)
    values["input_gain"] = gain
    for number, instance in ((1, "XNET1"), (2, "XNET2"), (3, "XNET3")):
        values.update(section_values(library, instance, passives, number))

    # the source's resistance adds in series with section 1's input resistors
    for mode_name in MODES:
        key = f"g1_in_{mode_name}"
        values[key] = 1.0 / (1.0 / values[key] + thevenin)
    for key, number in values.items():
        if not math.isfinite(number):
            raise NetworkError(f"model value {key} is not finite")
    return values


def write_values(values, path):
    with open(path, "w") as out:
        for key in sorted(values):
            out.write(f"{key} {values[key]:.12e}\n")
