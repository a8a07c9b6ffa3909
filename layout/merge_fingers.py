"""Merges the parallel fingers of each device in a netlist that Magic extracted, for simulation.

Magic writes every finger as an instance of its own, about five times as many as the schematic has, and the
buffer's benches run several times slower on them. Fingers with the same model, gate, body, length and width
between the same two nets become one instance of one finger with m and mult set to their count, and the mean of
their junction areas and perimeters on each side. m multiplies the finger in ngspice and mult scales the kit's
mismatch term, so the instance simulates as its fingers do; an instance of the total width with nf fingers would
not, because the kit's corner threshold shift depends on the instance's width. Dummies, whose terminals are all on
one net, are dropped, and every other line is kept as it is.
"""

import re
import sys

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$")
NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$", re.I)
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def parameters(text):
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        number = NUMBER.match(value)
        if not number:
            sys.exit(f"merge_fingers.py: {item} is no number that this script reads")
        values[name] = float(number[1]) * SCALES.get((number[2] or "").lower(), 1.0)
    return values


def merge(lines):
    """The lines of a merged netlist, each device where its first finger stood."""
    devices = {}
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source == body:
            continue
        unknown = set(values) - {"ad", "as", "pd", "ps", "w", "l"}
        if unknown:
            sys.exit(f"merge_fingers.py: {name} has parameters {sorted(unknown)}, which this script does not merge")
        key = (model, gate, body, frozenset((drain, source)), values["w"], values["l"])
        if key not in devices:
            devices[key] = {"nodes": f"{name} {drain} {gate} {source} {body} {model}", "drain": drain, "count": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        device = devices[key]
        if drain != device["drain"]:
            values["ad"], values["as"], values["pd"], values["ps"] = (values["as"], values["ad"], values["ps"],
                                                                      values["pd"])
        device["count"] += 1
        for side in ("ad", "as", "pd", "ps"):
            device[side] += values[side]
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        d, count = devices[item], devices[item]["count"]
        w, l = item[4], item[5]
        text.append(f"{d['nodes']} ad={d['ad'] / count:.6g} pd={d['pd'] / count:.6g} as={d['as'] / count:.6g} "
                    f"ps={d['ps'] / count:.6g} w={w:.6g} l={l:.6g} m={count} mult={count}")
    return text


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/merge_fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    merged = merge(lines)
    merged.insert(1, "* parallel fingers merged and dummies dropped by layout/merge_fingers.py")
    with open(sys.argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
