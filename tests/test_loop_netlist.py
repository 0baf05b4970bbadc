"""Benches that copy the top netlist by hand must match spice/scora.spice apart from their breaks."""

import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "scora.spice"
BENCH = ROOT / "benches" / "loop.sp"

# Benches that copy the top, and for each cell the ports that each one breaks out to a net of its own
COPIES = {
    "benches/loop.sp": {"scora_opamp": {"out": "go"}, "scora_filter": {"pd": "hold"}},
    "benches/blocks/opamp.sp": {"scora_opamp": {"out": "go", "bias": "vba"}},
    "benches/core.sp": {"scora_mirror": {"va": "ma", "vb": "mb"}},
}
SPICE = ROOT / "spice"

# Nodes of primitive elements by their first letter; a subcircuit (x) has its own before its name
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4, "q": 3}
TOKEN = re.compile(r"(?:[^\s{]|\{[^}]*\})+")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
SCALE = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def statements(text):
    """Lines of a SPICE text with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r";|\s\$\s", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(text):
    match = NUMBER.fullmatch(text)
    return float(match[1]) * SCALE[match[2]] if match else text


def same(a, b):
    a, b = value(a), value(b)
    if isinstance(a, float) and isinstance(b, float):
        return math.isclose(a, b, rel_tol=1e-9)
    return a == b


def element(line):
    """Name, ordered nodes, subcircuit or model and value words, and parameters of one element line."""
    words = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
    name, rest = words[0], words[1:]
    params = dict(word.split("=", 1) for word in rest if "=" in word)
    plain = [word for word in rest if "=" not in word]
    if name[0] == "x":
        return name, plain[:-1], plain[-1:], params
    count = NODES.get(name[0], len(plain))
    return name, plain[:count], plain[count:], params


def subckt(text, name):
    """Ports and elements of one .subckt."""
    lines = statements(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports = [word for word in words[2:] if "=" not in word]
            end = next(n for n in range(start, len(lines)) if lines[n].split()[0] == ".ends")
            return ports, [element(line) for line in lines[start + 1:end] if not line.startswith(".")]
    raise AssertionError(f"no .subckt {name}")


def deck_elements(text):
    """Elements at the top level of a deck: the title line, control block and subcircuits left out."""
    elements, skip = [], None
    for line in statements("\n".join(text.splitlines()[1:])):
        first = line.split()[0]
        if skip:
            skip = None if first == skip else skip
        elif first in (".control", ".subckt"):
            skip = {".control": ".endc", ".subckt": ".ends"}[first]
        elif not first.startswith("."):
            elements.append(element(line))
    return elements


def bench_net(net):
    """The bench's name of a net of the top: VSS is ground, IOUTk is ok."""
    if net == "vss":
        return "0"
    return re.sub(r"^iout(\d+)$", r"o\1", net)


def ports(cell):
    return subckt((SPICE / f"{cell}.spice").read_text(), cell)[0]


def differences(top_text, bench_text, breaks):
    """Every way in which the bench's copy of the top differs from it, apart from the breaks."""
    _, top = subckt(top_text, "scora")
    bench = {item[0]: item for item in deck_elements(bench_text)}
    found = []
    for name, nodes, kind, params in top:
        expected = [bench_net(node) for node in nodes]
        for port, net in breaks.get(kind[0], {}).items():
            expected[ports(kind[0]).index(port)] = net
        if name not in bench:
            found.append(f"{name} is missing from the bench")
            continue
        _, bench_nodes, bench_kind, bench_params = bench[name]
        if bench_nodes != expected:
            found.append(f"{name} connects {' '.join(bench_nodes)}, the top {' '.join(expected)} after renaming")
        if len(bench_kind) != len(kind) or not all(map(same, bench_kind, kind)):
            found.append(f"{name} is {' '.join(bench_kind)} in the bench, {' '.join(kind)} in the top")
        if bench_params.keys() != params.keys() or not all(same(bench_params[key], params[key]) for key in params):
            found.append(f"{name} has parameters {bench_params} in the bench, {params} in the top")
    names = {item[0] for item in top}
    found += [f"{name} is in the bench only" for name in bench if name.startswith("x") and name not in names]
    return found


@pytest.mark.parametrize("path", sorted(COPIES))
def test_bench_copies_the_top(path):
    top_text, bench_text = TOP.read_text(), (ROOT / path).read_text()
    assert subckt(top_text, "scora")[1], "no elements read from the top"
    assert differences(top_text, bench_text, COPIES[path]) == []


def test_comparison_sees_a_changed_instance():
    top_text, bench_text = TOP.read_text(), BENCH.read_text()
    _, top = subckt(top_text, "scora")
    for name, nodes, kind, params in top:
        for old, new in [(nodes[-1], nodes[-1] + "_moved"), (kind[0], kind[0] + "_other")] + \
                        [(f"{key}={value}", f"{key}=2{value}") for key, value in params.items()]:
            changed = re.sub(rf"(?im)^({re.escape(name)}\b.*)\b{re.escape(old)}\b", rf"\g<1>{new}", top_text, count=1)
            assert changed != top_text, (name, old)
            assert differences(changed, bench_text, COPIES["benches/loop.sp"]), f"{name}: {old} -> {new} not seen"
