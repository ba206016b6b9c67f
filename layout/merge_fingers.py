#!/usr/bin/env python3
"""Parallel MOS fingers of an extracted netlist merged into one device each"""

import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)([fpnum]?)$")
SUMMED = ("w", "as", "ad", "ps", "pd")


class MergeError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"'{text}' is no number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_mos(line):
    """Name, (drain, gate, source, bulk), model and parameters of one MOS card, or None."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unexpected word '{word}' in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    return words[0], tuple(words[1:5]), words[5], params


def merge(lines):
    """The netlist with every group of fingers on the same nets, model and length as one device."""
    out, groups, order = [], {}, []
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in Magic's netlist")
        card = parse_mos(line) if line.startswith("X") else None
        if card is None:
            if line.lower().startswith(".ends"):
                out += [emit(key, groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = card

        # orient every finger alike, so that swapped drain and source strips still merge
        flipped = source < drain
        if flipped:
            drain, source = source, drain
            params = dict(params, **{"as": params["ad"], "ad": params["as"], "ps": params["pd"], "pd": params["ps"]})
        key = (model, drain, gate, source, bulk, number(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "l": params["l"], "count": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for k in SUMMED:
            group[k] += number(params[k])
    if order:
        raise MergeError("a subcircuit has no .ends")
    return out


def emit(key, group):
    model, drain, gate, source, bulk, _ = key
    sizes = " ".join(f"{k}={group[k]:.6g}" for k in SUMMED)
    return f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} l={group['l']} ng={group['count']} pre_layout=0"


def main():
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as netlist:
        lines = netlist.read().splitlines()
    merged = merge(lines)
    before = sum(1 for line in lines if line.startswith("X") and parse_mos(line))
    after = sum(1 for line in merged if line.startswith("X") and parse_mos(line))
    if before == 0:
        raise MergeError(f"{source} has no MOS device")
    with open(target, "w") as out:
        out.write(f"* {source} with parallel MOS fingers merged by layout/merge_fingers.py\n")
        out.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {source}: {before} MOS fingers into {after} devices, written to {target}")


if __name__ == "__main__":
    try:
        main()
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
