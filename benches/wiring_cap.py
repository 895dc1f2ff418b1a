#!/usr/bin/env python3
"""Wiring capacitance of nets in a flat extracted SPICE netlist (signoff extract)."""

import re
import sys

SCALES = {
    "a": 1e-18,
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
}

# "meg" must be tried before "m", and a trailing f after a scale letter is the unit
VALUE = re.compile(
    r"^(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
    r"(?:(?P<scale>meg|[afpnumk])f?)?$",
    re.IGNORECASE,
)

DEVICE_LETTERS = "xmdq"


class NetlistError(Exception):
    pass


def parse_value(text):
    match = VALUE.match(text)
    if match is None:
        raise ValueError(text)
    number = float(match.group("number"))
    scale = match.group("scale")
    return number * SCALES[scale.lower()] if scale else number


def strip_comment(line):
    # ngspice takes "$" after white space and ";" anywhere as the start of a comment
    line = re.split(r"\s\$|;", line, maxsplit=1)[0]
    return line.strip()


def statements(path):
    """Joined statements of the file as (line number, text)."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not UTF-8 text") from None

    joined = []
    for number, raw in enumerate(lines, start=1):
        text = strip_comment(raw)
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined or joined[-1][1].lower().startswith(".end"):
                raise NetlistError(
                    f"{path}:{number}: continuation line with no statement to continue")
            start, previous = joined[-1]
            joined[-1] = (start, previous + " " + text[1:].strip())
            continue
        joined.append((number, text))
    return joined


def read_subckt(path, name):
    """Nodes, resistor pairs and capacitors of one subcircuit."""
    ports = None
    resistors = []
    capacitors = []
    nodes = set()
    depth = 0
    closed = False

    for number, text in statements(path):
        fields = text.split()
        keyword = fields[0].lower()

        if ports is None or closed:
            if keyword == ".subckt" and len(fields) >= 2 and fields[1].lower() == name.lower():
                if ports is not None:
                    raise NetlistError(f"{path}:{number}: subcircuit {name} is defined twice")
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                nodes.update(ports)
                depth = 1
                closed = False
            continue

        where = f"{path}:{number}"
        if keyword == ".subckt":
            depth += 1
            continue
        if keyword == ".ends":
            depth -= 1
            closed = depth == 0
            continue
        if depth > 1:
            continue
        if keyword.startswith("."):
            raise NetlistError(f"{where}: cannot parse '{text}' inside {name}")

        letter = keyword[0]
        if letter in DEVICE_LETTERS:
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
            nodes.update(field.lower() for field in terminals)
            continue
        if letter not in "rc":
            raise NetlistError(f"{where}: cannot parse '{text}': element {fields[0]} is not R, C or a device")
        if len(fields) != 4:
            raise NetlistError(
                f"{where}: cannot parse '{text}': expected name, two nodes and a value")
        first, second = fields[1].lower(), fields[2].lower()
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise NetlistError(f"{where}: cannot parse value '{fields[3]}' of {fields[0]}") from None
        nodes.update((first, second))
        if letter == "r":
            resistors.append((first, second))
        else:
            capacitors.append((first, second, value))

    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    if not closed:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    return nodes, resistors, capacitors


def groups(nodes, resistors):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in resistors:
        parent[root(first)] = root(second)
    return {node: root(node) for node in nodes}


def wiring_cap(path, subckt, nets):
    """Capacitance in farads of each net, in the order given.

    A net is the named node with every node joined to it through R elements,
    as Magic splits a net when it extracts resistance. Each C element with
    exactly one end on the net counts in full.
    """
    nodes, resistors, capacitors = read_subckt(path, subckt)
    group_of = groups(nodes, resistors)

    figures = []
    for net in nets:
        key = net.lower()
        if key not in nodes:
            raise NetlistError(f"{path}: net {net} is not in subcircuit {subckt}")
        group = group_of[key]
        total = 0.0
        for first, second, value in capacitors:
            inside = (group_of[first] == group) + (group_of[second] == group)
            if inside == 1:
                total += value
        figures.append(total)
    return figures


def main(argv):
    if len(argv) < 4:
        print("usage: wiring_cap.py NETLIST SUBCKT NET [NET ...]", file=sys.stderr)
        return 2
    path, subckt, nets = argv[1], argv[2], argv[3:]
    try:
        figures = wiring_cap(path, subckt, nets)
    except NetlistError as error:
        print(f"wiring_cap: {error}", file=sys.stderr)
        return 1
    for net, farads in zip(nets, figures):
        print(f"{net} {farads * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
