#!/usr/bin/env python3
"""Merge the parallel fingers of a flat extracted netlist: merge_fingers.py IN OUT

Magic gives every finger its own instance, which the benches would simulate one by one.
"""
import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?[a-z]*$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z0-9_.:#\[\]<>/!-]+$")

# junction parameters that follow the drain and source, and are averaged over the fingers
JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
RESISTOR = re.compile(r"^(rppd|rsil|rhigh)$")


class NetlistError(ValueError):
    pass


def value_of(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def format_value(value):
    return f"{value:.6g}"


def logical_lines(text):
    """Lines with continuations joined and comments kept apart, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line.strip()))
    return lines


def split_instance(number, line):
    """Name, nodes, model and ordered parameters of an X line."""
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: garbled parameter {word!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"line {number}: {word!r} after the parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"line {number}: instance with no nodes or no model")
    nodes, model = positional[:-1], positional[-1]
    for node in nodes + [model]:
        if not NAME.match(node):
            raise NetlistError(f"line {number}: garbled name {node!r}")
    return words[0], nodes, model, params


def flipped(nodes, params):
    """A MOS with drain and source exchanged, its junction parameters with them."""
    nodes = [nodes[2], nodes[1], nodes[0], *nodes[3:]]
    return nodes, {JUNCTION.get(key, key): value for key, value in params.items()}


def device_key(nodes, model, params):
    """Key that parallel fingers share, and the finger's nodes and parameters in that key's order.

    MOS drain and source and resistor ends are interchangeable, so they are sorted, and
    a MOS's junction parameters follow its drain and source and stay out of the key.
    """
    nodes = list(nodes)
    params = dict(params)
    junction = ()
    if MOS.match(model):
        if len(nodes) != 4:
            raise NetlistError(f"{model} needs 4 nodes, has {len(nodes)}")
        if nodes[0] > nodes[2]:
            nodes, params = flipped(nodes, params)
        junction = tuple(JUNCTION)
    elif RESISTOR.match(model):
        if len(nodes) != 3:
            raise NetlistError(f"{model} needs 3 nodes, has {len(nodes)}")
        nodes[:2] = sorted(nodes[:2])
    size = tuple(sorted((key, value_of(value)) for key, value in params.items() if key not in junction and key != "m"))
    return (model, tuple(nodes), size), nodes, params, junction


def merge(text):
    """The merged netlist text, and counts of instances and capacitance before and after."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise NetlistError("no .ends in the netlist")

    header, footer, others = [], [], []
    groups = {}
    capacitors = {}
    counts = {"instances_in": 0, "instances_out": 0, "capacitance_in": 0.0, "capacitance_out": 0.0}
    state = "before"
    for number, line in lines:
        lower = line.lower()
        if line.startswith("*"):
            (header if state == "before" else others).append(line)
            continue
        if lower.startswith(".subckt"):
            if state != "before":
                raise NetlistError(f"line {number}: a second .subckt, the netlist must be flat")
            state = "inside"
            header.append(line)
            continue
        if lower.startswith(".ends"):
            if state != "inside":
                raise NetlistError(f"line {number}: .ends outside a .subckt")
            state = "after"
            footer.append(line)
            continue
        if state != "inside":
            raise NetlistError(f"line {number}: {line.split()[0]!r} outside the .subckt")
        letter = line[0].lower()
        if letter == "x":
            name, nodes, model, params = split_instance(number, line)
            counts["instances_in"] += 1
            try:
                key, sorted_nodes, params, junction = device_key(nodes, model, params)
            except NetlistError as error:
                raise NetlistError(f"line {number}: {error}") from None
            multiplier = value_of(params.get("m", "1"))
            group = groups.setdefault(key, {"name": name, "nodes": sorted_nodes, "model": model, "params": params,
                                            "fingers": 0.0, "junction": {}, "junction_count": {}, "instances": 0,
                                            "flip": bool(junction) and sorted_nodes != nodes})
            group["fingers"] += multiplier
            group["instances"] += 1
            for parameter in junction:
                if parameter in params:
                    total = group["junction"].get(parameter, 0.0)
                    group["junction"][parameter] = total + multiplier * value_of(params[parameter])
                    group["junction_count"][parameter] = group["junction_count"].get(parameter, 0) + 1
        elif letter == "c":
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nodes and a value")
            value = value_of(words[3])
            ends = tuple(sorted(words[1:3]))
            if ends[0] == ends[1]:
                raise NetlistError(f"line {number}: capacitor shorted on {ends[0]}")
            entry = capacitors.setdefault(ends, [words[0], 0.0])
            entry[1] += value
            counts["capacitance_in"] += value
        elif letter == "r":
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"line {number}: a resistor needs two nodes and a value")
            value_of(words[3])
            others.append(line)
        else:
            raise NetlistError(f"line {number}: unknown element {line.split()[0]!r}")
    if state != "after":
        raise NetlistError("the .subckt is not closed")

    body = []
    for group in groups.values():
        params = dict(group["params"])
        fingers = group["fingers"]
        for parameter, total in group["junction"].items():
            if group["junction_count"][parameter] != group["instances"]:
                raise NetlistError(f"{group['name']} and its parallel fingers do not all give {parameter}")
            params[parameter] = format_value(total / fingers)
        if group["instances"] > 1 or "m" in params:
            params["m"] = format_value(fingers)
        nodes = group["nodes"]
        if group["flip"]:
            nodes, params = flipped(nodes, params)
        words = [group["name"], *nodes, group["model"]]
        words += [f"{key}={value}" for key, value in params.items()]
        body.append(" ".join(words))
    counts["instances_out"] = len(body)
    for ends, (name, value) in capacitors.items():
        body.append(f"{name} {ends[0]} {ends[1]} {format_value(value)}")
        counts["capacitance_out"] += value
    text = "\n".join(header + body + others + footer) + "\n"
    return text, counts


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of a flat extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    source = Path(args.netlist)
    if not source.is_file():
        print(f"merge_fingers: no netlist {source}; run `signoff extract` first", file=sys.stderr)
        return 1
    try:
        text, counts = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* parallel fingers merged from {source} by scripts/merge_fingers.py (generated, do not edit)\n"
    Path(args.output).write_text(header + text)
    print(f"merge_fingers: {counts['instances_in']} instances to {counts['instances_out']}, "
          f"{counts['capacitance_in'] * 1e15:.1f} fF of capacitance kept, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
