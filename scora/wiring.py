"""Wiring resistance of the core's resistor strings."""

import argparse
import pathlib
import sys

import numpy
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

# rppd body, 260 Ohm/sq, and the kit model's 35 Ohm um / w in each head
SHEET = 260.0
HEAD = 35.0

# Magic counts 15 Ohm for every 0.16 um cut, at 0.18 um spacing, in the contact row of each rppd head.
# The kit's model already holds that contact in its head term, so it is taken off the wiring.
CUT = 15.0
CUT_SIZE = 0.16
CUT_SPACE = 0.18
CUT_BORDER = 0.07

# String name, the port it starts at, the net it ends on, and its units
STRINGS = [("r1", "vb", "vb1", 5), ("r2a", "va", "vss", 19), ("r2b", "vb", "vss", 19)]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


class Unreadable(ValueError):
    """An extracted netlist that gives no figure."""


def number(text):
    """Read a SPICE number with an optional scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise Unreadable(f"'{text}' is no number") from None


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def read(path):
    """Read the wiring resistors, rppd units and MOS terminals of a flat extracted subcircuit."""
    wires, units, sources, ports = [], [], [], None
    for number_, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif name == ".ends":
            continue
        elif name.startswith("c"):
            continue
        elif name.startswith("r"):
            if len(words) < 4:
                raise Unreadable(f"{path}:{number_}: resistor with no value")
            value = number(words[3])
            if value < 0:
                raise Unreadable(f"{path}:{number_}: negative resistance {words[3]}")
            # Magic ties floating nodes to ground through 1e15 Ohm; they carry nothing
            if value < 1e9:
                wires.append((words[1].lower(), words[2].lower(), value))
        elif name.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise Unreadable(f"{path}:{number_}: instance with no model")
            model, terminals = nodes[-1], nodes[:-1]
            values = parameters(words[1:])
            if model == "rppd":
                if len(terminals) != 3 or "w" not in values or "l" not in values:
                    raise Unreadable(f"{path}:{number_}: rppd without three terminals, w and l")
                width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
                if width <= 2 * CUT_BORDER + CUT_SIZE or length <= 0:
                    raise Unreadable(f"{path}:{number_}: rppd of {width:g} x {length:g} um")
                units.append((terminals[0], terminals[1], SHEET * length / width + 2 * HEAD / width, width))
            elif "mos" in model:
                if len(terminals) != 4:
                    raise Unreadable(f"{path}:{number_}: MOS without four terminals")
                sources.extend(terminals)
        else:
            raise Unreadable(f"{path}:{number_}: cannot read '{line.strip()}'")
    if ports is None:
        raise Unreadable(f"{path}: no .subckt line")
    if not wires:
        raise Unreadable(f"{path}: no wiring resistors, so it was not extracted with parasitics rc")
    if not units:
        raise Unreadable(f"{path}: no rppd units")
    return ports, wires, units, sources


def head_contact(width):
    """Resistance that Magic gives the contact row of one head of an rppd unit."""
    cuts = int((width - 2 * CUT_BORDER + CUT_SPACE) / (CUT_SIZE + CUT_SPACE) + 1e-9)
    return CUT / cuts


def net_of(node):
    return node.split("__")[0]


def resistance(wires, shorts, start, ends):
    """Resistance from one node to a group of nodes tied together, with shorts across given pairs."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    # Tie the shorted pairs and the far end together
    for first, second in shorts:
        join(first, second)
    for node in ends[1:]:
        join(node, ends[0])
    resistors = []
    for first, second, value in wires:
        if value == 0:
            join(first, second)
        else:
            resistors.append((first, second, value))
    source, sink = find(start), find(ends[0])
    if source == sink:
        return 0.0

    # Keep the part of the network that the start reaches
    neighbours = {}
    for first, second, value in resistors:
        a, b = find(first), find(second)
        if a != b:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
    reached, frontier = {source}, [source]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if sink not in reached:
        return float("inf")

    # Solve the nodal equations with the far end grounded and 1 A into the start
    index = {node: k for k, node in enumerate(sorted(reached - {sink}))}
    rows, columns, entries = [], [], []
    for first, second, value in resistors:
        a, b = find(first), find(second)
        if a == b or a not in reached:
            continue
        for node, other in ((a, b), (b, a)):
            if node in index:
                rows.append(index[node])
                columns.append(index[node])
                entries.append(1.0 / value)
                if other in index:
                    rows.append(index[node])
                    columns.append(index[other])
                    entries.append(-1.0 / value)
    matrix = coo_matrix((entries, (rows, columns)), shape=(len(index), len(index))).tocsc()
    current = numpy.zeros(len(index))
    current[index[source]] = 1.0
    return float(numpy.atleast_1d(spsolve(matrix, current))[index[source]])


def strings(path):
    """Wiring and body resistance of every string of the extracted core."""
    ports, wires, units, terminals = read(path)
    figures = []
    for name, start, finish, count in STRINGS:
        if start not in ports:
            raise Unreadable(f"{path}: no port {start}")
        if finish in ports:
            ends = [finish]
        else:
            ends = sorted({node for node in terminals if net_of(node) == finish})
            if not ends:
                raise Unreadable(f"{path}: no device terminal on {finish}")

        # Short the bodies for the wiring alone, then count them in for the whole string
        between = resistance(wires, [(a, b) for a, b, _, _ in units], start, ends)
        whole = resistance(wires + [(a, b, value) for a, b, value, _ in units], [], start, ends)
        if not numpy.isfinite(between) or not numpy.isfinite(whole):
            raise Unreadable(f"{path}: {start} does not reach {finish}")
        body = whole - between
        unit, width = units[0][2], units[0][3]
        if abs(body / unit - count) > 0.01:
            raise Unreadable(f"{path}: {name} holds {body / unit:.2f} units between {start} and {finish}, "
                             f"not {count}")
        heads = 2 * count * head_contact(width)
        if between < heads:
            raise Unreadable(f"{path}: {name} has {between:.2f} Ohm between its units, less than the "
                             f"{heads:.2f} Ohm of its heads' contacts")
        figures.append({"name": name, "start": start, "finish": finish, "between": between, "heads": heads,
                        "wiring": between - heads, "body": body})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the core extracted with parasitics rc")
    arguments = parser.parse_args(argv)
    print(f"wiring: reading {arguments.netlist}", flush=True)
    try:
        figures = strings(arguments.netlist)
    except (OSError, Unreadable) as error:
        print(f"wiring: {error}", file=sys.stderr, flush=True)
        return 1
    for item in figures:
        print(f"wiring: {item['name']} {item['start']} to {item['finish']}: {item['between']:.2f} Ohm between "
              f"the units, {item['heads']:.2f} Ohm of it in the heads' contacts, {item['wiring']:.2f} Ohm of "
              f"wiring on {item['body'] / 1e3:.3f} kOhm, {100 * item['wiring'] / item['body']:.3f} %", flush=True)
    worst = max(figures, key=lambda item: item["wiring"] / item["body"])
    print(f"wiring: worst {worst['name']}, {100 * worst['wiring'] / worst['body']:.3f} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
