#!/usr/bin/env python3
# ==============================================================================
# netlist.py -- SPICE include expansion and hierarchy flattening
# ==============================================================================
"""Reads the ngspice netlists of the project and of Magic's extraction.

Only what the benches use is understood: .include, .subckt/.ends, X instances
of subcircuits, and two-terminal elements. Devices of the kit (any subcircuit
that the text does not define) are leaves. Names are folded to lower case, as
ngspice does.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
      "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """A netlist that cannot be read as the benches write them."""


def spice_number(text):
    """A SPICE number with its scale suffix (1.5p, 10meg, 2.2e-15, 3uF)."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


# ------------------------------------------------------------------------------
# Includes
# ------------------------------------------------------------------------------
def expand(path, replace=None, _depth=0):
    """Text of a deck with every .include inlined, paths taken from each file's folder.

    replace maps an include path, as written, to the text that stands in its place.
    """
    path = Path(path)
    if _depth > 20:
        raise NetlistError(f"includes nest too deep at {path}")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    replace = replace or {}
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        name = match.group(1).strip("'\"")
        if name in replace:
            out.append(replace[name])
        else:
            out.append(expand(path.parent / name, replace, _depth + 1))
    return "\n".join(out)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def control_free(text):
    """The text with its .control blocks removed."""
    return re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b[^\n]*", "", text)


# ------------------------------------------------------------------------------
# Subcircuits and elements
# ------------------------------------------------------------------------------
@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def _split_params(tokens):
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key] = value
        else:
            positional.append(token)
    return positional, params


def _element(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    name = tokens[0]
    kind = name[0]
    positional, params = _split_params(tokens[1:])
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"instance without nodes or subcircuit: {line!r}")
        return Element(name, positional[:-1], model=positional[-1], params=params)
    if kind in "crlvi":
        if len(positional) < 2:
            raise NetlistError(f"element without two nodes: {line!r}")
        value = positional[2] if len(positional) > 2 else params.get(
            {"c": "c", "r": "r", "l": "l"}.get(kind, ""), "")
        if kind == "v" and value == "dc" and len(positional) > 3:
            value = positional[3]
        return Element(name, positional[:2], value=value, params=params)
    if kind == "m":
        return Element(name, positional[:4], model=positional[4] if len(positional) > 4 else "",
                       params=params)
    return Element(name, positional, params=params)


def parse(text):
    """Subcircuits by name, and the top-level elements, of a deck without .control."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(control_free(text)):
        if line.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"nested .subckt {line!r} inside {current.name}")
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            if len(tokens) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            ports, _ = _split_params(tokens[2:])
            current = Subckt(tokens[1], ports)
        elif line.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif line.startswith("."):
            continue
        else:
            (current.elements if current is not None else top).append(_element(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subckts, top


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
@dataclass
class Leaf:
    path: str          # instance path as ngspice names it, xdut.xcore.x15
    model: str         # kit subcircuit or element letter
    nodes: list        # flattened net names
    value: str = ""
    params: dict = field(default_factory=dict)


def flatten(subckts, top, instances=None, _prefix="", _nets=None, _depth=0):
    """Every leaf of the hierarchy under top, with nets named from the top level.

    instances, a dict, receives each subcircuit instance's path with its
    subcircuit name and the flattened nets of its ports.
    """
    if _depth > 30:
        raise NetlistError("subcircuits nest too deep (a recursive instance?)")
    nets = _nets or {}

    def net(node):
        if node == "0" or node == "gnd":
            return "0"
        return nets.get(node, _prefix + node)

    leaves = []
    for element in top:
        path = _prefix + element.name
        if element.name[0] == "x" and element.model in subckts:
            child = subckts[element.model]
            if len(child.ports) != len(element.nodes):
                raise NetlistError(f"{path}: {len(element.nodes)} nodes for {child.name}, "
                                   f"which has {len(child.ports)} ports")
            mapping = {port: net(node) for port, node in zip(child.ports, element.nodes)}
            if instances is not None:
                instances[path] = (child.name, mapping)
            leaves += flatten(subckts, child.elements, instances, path + ".", mapping, _depth + 1)
        else:
            model = element.model if element.name[0] == "x" else element.name[0]
            leaves.append(Leaf(path, model, [net(node) for node in element.nodes],
                               element.value, element.params))
    return leaves


class Nets:
    """Union of nets joined by zero-volt sources, so a probe does not split a node."""

    def __init__(self, leaves):
        self.parent = {}
        for leaf in leaves:
            if leaf.model == "v" and _is_zero(leaf.value):
                self.join(*leaf.nodes)

    def find(self, name):
        root = name
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        return root

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def _is_zero(value):
    try:
        return spice_number(value) == 0.0
    except NetlistError:
        return False
