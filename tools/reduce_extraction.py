#!/usr/bin/env python3
"""Reduce magic's extraction of a cell to what the whole-core benches need.

Fingers that magic writes one by one become one instance with m. They share
model, size, gate, bulk and drain-source pair, and keep the mean of their
junction areas and perimeters, so the totals stay as extracted. Conductors that
touch nothing but capacitors are taken out by the star-mesh transform, which is
exact for a network of capacitors.

usage: reduce_extraction.py EXTRACTED.spice REDUCED.spice
"""

import itertools
import sys
from collections import OrderedDict, defaultdict

JUNCTION = ("ad", "as", "pd", "ps")
FLOATING_OHM = 1e12


class NetlistError(Exception):
    pass


def parse_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale[suffix]
    return float(lower)


def split_device(line):
    tokens = line.split()
    nodes = [t for t in tokens[1:] if "=" not in t]
    params = OrderedDict(t.split("=", 1) for t in tokens[1:] if "=" in t)
    if len(nodes) < 2:
        raise NetlistError(f"device line without model: {line}")
    return tokens[0], nodes[:-1], nodes[-1], params


def is_mos(model):
    return "mos" in model


def reduce_netlist(lines):
    out = []
    body = None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if body is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt")
            out.append(line)
            ports = stripped.split()[2:]
            body = []
        elif lower.startswith(".ends"):
            if body is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            out.extend(reduce_cell(ports, body))
            out.append(line)
            body = None
        elif body is None:
            out.append(line)
        else:
            body.append((number, stripped))
    if body is not None:
        raise NetlistError("no .ends after the last .subckt")
    return out


def reduce_cell(ports, body):
    kept, transistors, capacitors, resistors = [], [], [], []
    for number, line in body:
        first = line[:1].upper()
        if first == "X" and is_mos(split_device(line)[2]):
            transistors.append((number, line))
        elif first == "C":
            capacitors.append((number, line))
        elif first == "R":
            resistors.append((number, line))
        else:
            kept.append(line)

    touched = defaultdict(set)
    for _, line in body:
        first = line[:1].upper()
        if first.isalpha() and first not in "CR":
            name, nodes, _, _ = split_device(line)
            for node in nodes:
                touched[node].add(name)
    leaks = {}
    for number, line in resistors:
        tokens = line.split()
        if len(tokens) != 4:
            raise NetlistError(f"line {number}: resistor is not read: {line}")
        if parse_number(tokens[3]) >= FLOATING_OHM and "0" in tokens[1:3]:
            leaks[tokens[1] if tokens[2] == "0" else tokens[2]] = line
        else:
            kept.append(line)
            for node in tokens[1:3]:
                touched[node].add(tokens[0])

    network = defaultdict(float)
    for number, line in capacitors:
        tokens = line.split()
        if len(tokens) != 4:
            raise NetlistError(f"line {number}: capacitor is not read: {line}")
        a, b = tokens[1], tokens[2]
        if a != b:
            network[tuple(sorted((a, b)))] += parse_number(tokens[3])

    nodes_of_caps = {n for pair in network for n in pair}
    floating = sorted(n for n in nodes_of_caps if n not in touched and n not in ports and n != "0")
    for node in floating:
        star = {}
        for pair in [p for p in network if node in p]:
            other = pair[0] if pair[1] == node else pair[1]
            star[other] = network.pop(pair)
        total = sum(star.values())
        for (x, cx), (y, cy) in itertools.combinations(sorted(star.items()), 2):
            network[tuple(sorted((x, y)))] += cx * cy / total
    for node, line in leaks.items():
        if node not in floating:
            kept.append(line)

    kept.extend(merge_fingers(transistors))
    kept.extend(f"C{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(network.items()))
    return kept


def merge_fingers(transistors):
    groups = OrderedDict()
    for number, line in transistors:
        name, nodes, model, params = split_device(line)
        if len(nodes) != 4:
            raise NetlistError(f"line {number}: transistor {name} has {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        if len({drain, gate, source, bulk}) == 1:
            continue
        for key in ("w", "l", *JUNCTION):
            if key not in params:
                raise NetlistError(f"line {number}: transistor {name} has no {key}")
        if "m" in params or "ng" in params:
            raise NetlistError(f"line {number}: transistor {name} is already merged")
        flipped = source < drain
        if flipped:
            drain, source = source, drain
        junction = {k: parse_number(params[k]) for k in JUNCTION}
        if flipped:
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        groups.setdefault(key, {"name": name, "params": params, "junction": []})["junction"].append(junction)

    lines = []
    for (model, drain, gate, source, bulk, _, _), group in groups.items():
        count = len(group["junction"])
        params = OrderedDict(group["params"])
        for k in JUNCTION:
            params[k] = f"{sum(j[k] for j in group['junction']) / count:.6g}"
        params["m"] = str(count)
        text = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {text}")
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    try:
        reduced = reduce_netlist(lines)
    except NetlistError as error:
        sys.exit(f"reduce_extraction: {argv[1]}: {error}")
    with open(argv[2], "w") as handle:
        handle.write("\n".join(reduced) + "\n")


if __name__ == "__main__":
    main(sys.argv)
