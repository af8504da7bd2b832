#!/usr/bin/env python3
# ==============================================================================
# model_params.py -- amplifier model parameters from block runs
# ==============================================================================
"""Runs the macro's operating point and trim decks through the sign-off header
and netlist of one corner, and reads the Verilog-A model's parameters off them.

Device quantities are the operating point of the transfer phase (the offset
bench), so every gm, gds and capacitance is the one that the settling step sees.
"""

import math
import os
import re
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import netlist

ROOT = Path(__file__).resolve().parent.parent
TOP_NETLIST = ROOT / "netlist" / "luzora.spice"
TOP_INCLUDE = "../../netlist/luzora.spice"
OSDI = ROOT / "build" / "model" / "luzora_ota.osdi"

OP_PARAMS = ("gm", "gmbs", "gds", "id", "vds", "vdsat", "cdd", "css", "cgg", "cgso", "cgdo",
             "capbd", "capbs")
NODE_PORTS = ("n1a", "n1b", "n2a", "n2b", "n3a", "n3b")
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUPPLIES = ("0", "vdd", "vss")

# A channel whose gds exceeds its gm this many times is a closed switch.
SWITCH_RATIO = 10.0
SWITCH_GDS = 1e-6


class ModelError(RuntimeError):
    """A block run that failed, or a circuit that the parameter reader cannot map."""


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
@dataclass
class Corner:
    header: Path
    cells: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise ModelError("not run by signoff: " + ", ".join(missing) + " unset")
        corner = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.cells):
            if not path.is_file():
                raise ModelError(f"{path} does not exist")
        return corner


def top_text():
    """The macro's top level without the includes of its leaves, which the netlist holds."""
    lines = TOP_NETLIST.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def deck(corner, bench, replace=None, preamble=""):
    """A bench deck of the project, inlined, on the corner's header and netlist."""
    bench = Path(bench)
    mapping = {TOP_INCLUDE: top_text()}
    mapping.update(replace or {})
    body = netlist.expand(bench, mapping).split("\n", 1)
    title = body[0] if body[0].strip() else bench.stem
    rest = body[1] if len(body) > 1 else ""
    return "\n".join([title, preamble, f".include {corner.header}", f".include {corner.cells}",
                      rest])


def osdi_preamble():
    if not OSDI.is_file():
        raise ModelError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    return f".control\npre_osdi {OSDI}\n.endc"


def run(text, folder, name, timeout=1800):
    """Runs one deck with ngspice in its own folder and returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode} (see {folder}/{name}.log)")
    for pattern in ("simulation(s) aborted", "could not be simulated", "Timestep too small",
                    "no such vector", "failed!", "unrecognized parameter", "unknown parameter"):
        if pattern.lower() in log.lower():
            raise ModelError(f"{name}: '{pattern}' in {folder}/{name}.log")
    return log


def printed(log, names):
    """Values that ngspice printed as 'name = value', for each of names."""
    found = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+|-?nan|-?inf)\s*$", log, re.MULTILINE):
        found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise ModelError(f"ngspice printed no {name}")
        value = float(found[key])
        if not math.isfinite(value):
            raise ModelError(f"ngspice printed {name} = {found[key]}")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# Circuit map
# ------------------------------------------------------------------------------
def is_mos(leaf):
    return leaf.model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet"))


def op_vector(leaf, quantity):
    if is_mos(leaf):
        return f"@m.{leaf.path}.m{leaf.model}[{quantity}]"
    if leaf.model == MIM:
        return f"@c.{leaf.path}.c1[capacitance]"
    raise ModelError(f"{leaf.path}: no operating-point quantity for {leaf.model}")


@dataclass
class Circuit:
    leaves: list
    instances: dict
    macro: str          # instance path of the macro, xdut
    core: dict          # core port name to flattened net

    @classmethod
    def read(cls, text, core_name="ota_core"):
        subckts, top = netlist.parse(text)
        instances = {}
        leaves = netlist.flatten(subckts, top, instances)
        cores = [(path, ports) for path, (name, ports) in instances.items() if name == core_name]
        if len(cores) != 1:
            raise ModelError(f"expected one instance of {core_name}, found {len(cores)}")
        path, ports = cores[0]
        macro = path.rsplit(".", 1)[0] if "." in path else ""
        return cls(leaves, instances, macro, ports)

    def inside(self, leaf):
        return not self.macro or leaf.path.startswith(self.macro + ".")

    def queries(self):
        names = [f"v({self.core[name]})" for name in NODE_PORTS if self.core[name] != "0"]
        for leaf in self.leaves:
            if is_mos(leaf) and self.inside(leaf):
                names += [op_vector(leaf, quantity) for quantity in OP_PARAMS]
            elif leaf.model == MIM:
                names.append(op_vector(leaf, "capacitance"))
        return names


def control_block(names):
    lines = [".control"]
    lines += [f"print {name}" for name in names]
    lines.append(".endc")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass
class Group:
    """Sums over the fingers of one device role, and their largest Vdsat."""
    gm: float = 0.0
    gmbs: float = 0.0
    current: float = 0.0
    gds: float = 0.0
    vdsat: float = 0.0

    def add(self, op):
        self.gm += op["gm"]
        self.gmbs += op["gmbs"]
        self.current += abs(op["id"])
        self.gds += op["gds"]
        self.vdsat = max(self.vdsat, abs(op["vdsat"]))

    @property
    def gm_source(self):
        """Transconductance seen from the source, as a cascode is driven."""
        return self.gm + self.gmbs


def _group():
    return field(default_factory=Group)


@dataclass
class Side:
    pair: Group = _group()
    m2: Group = _group()
    m3: Group = _group()
    m4: Group = _group()
    m5: Group = _group()
    m6: Group = _group()
    m7: Group = _group()
    n2_up: float = 0.0
    n2_down: float = 0.0
    g: dict = field(default_factory=lambda: defaultdict(float))
    c: dict = field(default_factory=lambda: defaultdict(float))
    ca: float = 0.0
    cs: float = 0.0


def device_caps(leaf, op):
    """Capacitance of each terminal net to everything else, intrinsic in the
    operating frame (a reversed channel swaps drain and source), junctions and
    overlaps in the netlist's."""
    d, g, s, _ = leaf.nodes
    drain, source = (s, d) if op["vds"] < 0 else (d, s)
    caps = defaultdict(float)
    caps[drain] += op["cdd"] + op["cgdo"]
    caps[source] += op["css"] + op["cgso"]
    caps[d] += op["capbd"]
    caps[s] += op["capbs"]
    caps[g] += op["cgg"] + op["cgso"] + op["cgdo"]
    return caps


def extract(circuit, values):
    """Model parameters from the flattened circuit and its operating point."""
    ops = {}
    for leaf in circuit.leaves:
        if is_mos(leaf) and circuit.inside(leaf):
            ops[leaf.path] = {quantity: _value(values, op_vector(leaf, quantity))
                              for quantity in OP_PARAMS}

    # closed switches and zero-volt probes join nets
    nets = netlist.Nets(circuit.leaves)
    for leaf in circuit.leaves:
        op = ops.get(leaf.path)
        if op and op["gds"] > SWITCH_GDS and op["gds"] > SWITCH_RATIO * abs(op["gm"]):
            nets.join(leaf.nodes[0], leaf.nodes[2])
    find = nets.find

    def port(name):
        if name not in circuit.core:
            raise ModelError(f"the core has no port {name}")
        return find(circuit.core[name])

    nodes = {}
    for side, letter, other in (("a", "p", "b"), ("b", "n", "a")):
        nodes[side] = {"in": port(f"in{letter}"), "n1": port(f"n1{side}"), "n2": port(f"n2{side}"),
                       "n3": port(f"n3{side}"), "out": port(f"out{letter}")}
    vdd, vss = port("vdd"), port("vss")
    supplies = {find(name) for name in SUPPLIES} | {vdd, vss}
    sides = {"a": Side(), "b": Side()}

    # mirror nets: a PMOS gated by the other side's N2 that drains into no output
    core_leaves = [leaf for leaf in circuit.leaves if leaf.path.startswith(_core_path(circuit))]
    for side, other in (("a", "b"), ("b", "a")):
        for leaf in core_leaves:
            if not is_mos(leaf):
                continue
            d, g, s, _ = (find(node) for node in leaf.nodes)
            channel = {d, s}
            if g == nodes[other]["n2"] and vdd in channel:
                rest = (channel - {vdd}).pop() if len(channel) > 1 else None
                if rest and rest not in (nodes[side]["out"], nodes[other]["out"]):
                    nodes[side]["mirror"] = rest
        if "mirror" not in nodes[side]:
            raise ModelError(f"no active-mirror net found for side {side}")

    where = {}
    for side in sides:
        for role, net in nodes[side].items():
            where[net] = (side, role)

    # the tail: the pair's common source, one node for both sides
    tails = set()
    for leaf in core_leaves:
        if is_mos(leaf) and find(leaf.nodes[1]) in (nodes["a"]["in"], nodes["b"]["in"]):
            tails |= {find(leaf.nodes[0]), find(leaf.nodes[2])} - {nodes["a"]["n1"], nodes["b"]["n1"]}
    if len(tails) != 1:
        raise ModelError(f"the input pair has {len(tails)} common-source nets, not one")
    tail = tails.pop()
    where[tail] = ("a", "tail")

    # transconductances and conductances
    for leaf in circuit.leaves:
        op = ops.get(leaf.path)
        if op is None:
            continue
        if op["gds"] > abs(op["gm"]):
            continue
        d, g, s, _ = (find(node) for node in leaf.nodes)
        channel = {d, s}
        gds = op["gds"]
        for side, node in nodes.items():
            part = sides[side]
            other = nodes["b" if side == "a" else "a"]
            if g == node["in"]:
                part.pair.add(op)
            if channel == {node["n1"], node["n2"]}:
                part.m2.add(op)
                continue
            if channel == {node["n3"], node["n2"]}:
                part.m3.add(op)
                continue
            if g == node["n2"] and node["out"] in channel:
                part.m5.add(op)
            if g == node["mirror"] and g in channel:
                part.m7.add(op)
            elif g == node["mirror"] and node["out"] in channel:
                part.m4.add(op)
            if g == other["n2"] and node["mirror"] in channel:
                part.m6.add(op)
        # The tail is a common-mode node, so a channel to it is a conductance
        # to ground for the differential signal.
        for net in channel:
            others = channel - {net}
            if net not in where or not others:
                continue
            other = next(iter(others))
            if other in where and (net == tail or other != tail):
                continue
            side, role = where[net]
            sides[side].g[role] += gds

    # capacitances of the macro
    for leaf in circuit.leaves:
        if not circuit.inside(leaf):
            continue
        if leaf.path in ops:
            for net, value in device_caps(leaf, ops[leaf.path]).items():
                net = find(net)
                if net in where:
                    side, role = where[net]
                    sides[side].c[role] += value
            continue
        value = _capacitance(leaf, values)
        if value is None:
            continue
        first, second = (find(node) for node in leaf.nodes[:2])
        _place(first, second, value, where, sides)

    # N2 swing to the triode edge of M2 below and of M3 above
    for side, part in sides.items():
        volts = {role: _value(values, f"v({circuit.core[role + side]})") for role in ("n1", "n2", "n3")}
        part.n2_down = volts["n2"] - volts["n1"] - part.m2.vdsat
        part.n2_up = volts["n3"] - part.m3.vdsat - volts["n2"]
        if part.n2_down <= 0 or part.n2_up <= 0:
            raise ModelError(f"side {side}: a cascode at N2 is out of saturation "
                             f"(swing {part.n2_down:.3f} V down, {part.n2_up:.3f} V up)")
    params = _summarise(sides, nodes, circuit, values, find)
    params["gcmfb"] = _cmfb_gain(circuit, ops, values, nodes, find)
    return params


def _cmfb_gain(circuit, ops, values, nodes, find, cell="cmfb"):
    """Current into one N3 per volt of output common mode.

    The sense node follows the outputs through Cc (and Cr, while it is switched
    onto them) against its own capacitance, drives the NMOS of the CMFB, and a
    PMOS mirror copies that current into each N3.
    """
    found = [(path, ports) for path, (name, ports) in circuit.instances.items() if name == cell]
    if len(found) != 1:
        raise ModelError(f"expected one instance of {cell}, found {len(found)}")
    path, ports = found[0]
    sense = find(ports["cmc"])
    outs = {nodes["a"]["out"], nodes["b"]["out"]}
    mos = [leaf for leaf in circuit.leaves if leaf.path.startswith(path + ".") and leaf.path in ops]

    coupling = ground = 0.0
    for leaf in circuit.leaves:
        if not circuit.inside(leaf):
            continue
        if leaf.path in ops:
            for net, value in device_caps(leaf, ops[leaf.path]).items():
                if find(net) == sense:
                    ground += value
            continue
        value = _capacitance(leaf, values)
        if value is None:
            continue
        pair = [find(node) for node in leaf.nodes[:2]]
        if sense in pair:
            other = pair[1] if pair[0] == sense else pair[0]
            if other in outs:
                coupling += value
            elif other != sense:
                ground += value
    if coupling <= 0:
        raise ModelError("no sense capacitor between the outputs and the CMFB sense node")

    def channel(leaf):
        return {find(leaf.nodes[0]), find(leaf.nodes[2])}

    gm_sense = sum(ops[leaf.path]["gm"] for leaf in mos if find(leaf.nodes[1]) == sense)
    diodes = [leaf for leaf in mos if find(leaf.nodes[1]) in channel(leaf)
              and find(leaf.nodes[1]) != sense]
    if not gm_sense or not diodes:
        raise ModelError("the CMFB has no sense transistor or no mirror diode")
    copies = {side: 0.0 for side in nodes}
    gm_diode = 0.0
    for diode in diodes:
        gate = find(diode.nodes[1])
        gm_diode += ops[diode.path]["gm"]
        for leaf in mos:
            if find(leaf.nodes[1]) != gate or leaf is diode:
                continue
            for side, node in nodes.items():
                if node["n3"] in channel(leaf):
                    copies[side] += ops[leaf.path]["gm"]
    if not all(copies.values()):
        raise ModelError("the CMFB mirror reaches no N3")
    share = coupling / (coupling + ground)
    return gm_sense * share * 0.5 * (copies["a"] + copies["b"]) / gm_diode


def _core_path(circuit):
    for path, (name, ports) in circuit.instances.items():
        if ports is circuit.core:
            return path + "."
    raise ModelError("core instance lost")


def _value(values, name):
    try:
        return values[name.lower()]
    except KeyError:
        raise ModelError(f"the operating point lacks {name}") from None


def _capacitance(leaf, values):
    if leaf.model == MIM:
        return _value(values, op_vector(leaf, "capacitance"))
    if leaf.model == "c":
        try:
            return netlist.spice_number(leaf.value)
        except netlist.NetlistError as error:
            raise ModelError(f"{leaf.path}: {error}") from None
    return None


def _place(first, second, value, where, sides):
    """Adds a two-terminal capacitor to Ca, Cs or the nodes' capacitance to ground."""
    a, b = where.get(first), where.get(second)
    if a and b:
        if a[0] == b[0] and {a[1], b[1]} == {"n1", "out"}:
            sides[a[0]].ca += value
            return
        if a[0] == b[0] and {a[1], b[1]} == {"n3", "out"}:
            sides[a[0]].cs += value
            return
        # between the two sides a differential signal sees twice the capacitance
        scale = 2.0 if a[0] != b[0] and a[1] == b[1] else 1.0
        sides[a[0]].c[a[1]] += scale * value
        sides[b[0]].c[b[1]] += scale * value
    elif a:
        sides[a[0]].c[a[1]] += value
    elif b:
        sides[b[0]].c[b[1]] += value


def _summarise(sides, nodes, circuit, values, find):
    def mean(getter):
        return 0.5 * (getter(sides["a"]) + getter(sides["b"]))

    required = {"gm1": ("pair", "gm"), "gm2": ("m2", "gm"), "gm3": ("m3", "gm"),
                "gm5": ("m5", "gm"), "gm6": ("m6", "gm"), "gm7": ("m7", "gm"),
                "islew": ("pair", "current"), "i2": ("m2", "current"),
                "i3": ("m3", "current"), "i5": ("m5", "current"), "i4": ("m4", "current")}
    for side, part in sides.items():
        for name, (group, quantity) in required.items():
            if getattr(getattr(part, group), quantity) <= 0:
                raise ModelError(f"side {side}: no device found for {name}")

    def gm4(part):
        return part.m6.gm * part.m4.gm / part.m7.gm

    def pole(part):
        return (part.m7.gm + part.g["mirror"]) / part.c["mirror"]

    params = {
        "gm1": mean(lambda p: p.pair.gm), "gm2": mean(lambda p: p.m2.gm_source),
        "gm3": mean(lambda p: p.m3.gm_source), "gm4": mean(gm4), "gm5": mean(lambda p: p.m5.gm),
        "c1": mean(lambda p: p.c["n1"]), "c2": mean(lambda p: p.c["n2"]),
        "c3": mean(lambda p: p.c["n3"]), "ca": mean(lambda p: p.ca), "cs": mean(lambda p: p.cs),
        "co": mean(lambda p: p.c["out"]), "cin": mean(lambda p: p.c["in"]),
        "g1": mean(lambda p: p.g["n1"]), "g2": mean(lambda p: p.g["n2"]),
        "g3": mean(lambda p: p.g["n3"]), "gds2": mean(lambda p: p.m2.gds),
        "gds3": mean(lambda p: p.m3.gds), "go": mean(lambda p: p.g["out"]),
        "islew": mean(lambda p: p.pair.current), "mirror_pole": mean(pole),
        "i5": mean(lambda p: p.m5.current), "i4": mean(lambda p: p.m4.current),
        "n2_up": mean(lambda p: p.n2_up), "n2_down": mean(lambda p: p.n2_down),
        "i2": mean(lambda p: p.m2.current), "i3": mean(lambda p: p.m3.current),
        "n1": mean(lambda p: 1.0 + p.pair.gmbs / p.pair.gm),
        "ctail": sides["a"].c["tail"], "gtail": sides["a"].g["tail"],
        "vdsat4": mean(lambda p: p.m4.vdsat), "vdsat5": mean(lambda p: p.m5.vdsat),
    }
    for name in ("c1", "c2", "c3", "ca", "cs", "co", "cin", "ctail"):
        if params[name] <= 0:
            raise ModelError(f"no capacitance found for {name}")
    for name in ("gtail", "vdsat4", "vdsat5"):
        if params[name] <= 0:
            raise ModelError(f"no device found for {name}")
    params.update(_bench_loads(circuit, values, nodes, find))
    return params


def _bench_loads(circuit, values, nodes, find):
    """Integrating, sampling and load capacitors of the bench, for the solver."""
    ci = csample = cload = 0.0
    outs = {nodes["a"]["out"], nodes["b"]["out"]}
    ins = {nodes["a"]["in"], nodes["b"]["in"]}
    for leaf in circuit.leaves:
        if circuit.inside(leaf) or leaf.model != MIM:
            continue
        value = _value(values, op_vector(leaf, "capacitance"))
        pair = {find(node) for node in leaf.nodes[:2]}
        # the sampling capacitors reach the inputs through their switches
        if pair & ins and pair & outs:
            ci += value
        elif pair & outs:
            cload += value
        else:
            csample += value
    if not (ci and csample and cload):
        raise ModelError("the operating-point deck lacks its integrating, sampling or load capacitors")
    return {"bench_ci": ci / 2, "bench_cs": csample / 2, "bench_cl": cload / 2}


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def operating_point(corner):
    """Device quantities of the transfer phase, from the offset bench's network."""
    bench = ROOT / "bench" / "offset.sp"
    text = deck(corner, bench)
    circuit = Circuit.read(corner.cells.read_text() + "\n" + text)
    names = circuit.queries()
    log = run(text + "\n" + control_block(names), corner.folder / "model_op", "op")
    values = printed(log, names)
    return circuit, {name.lower(): value for name, value in values.items()}


def trim(corner):
    """Input offset at the DAC's zero-current code and the trim step, from the trim bench."""
    log = run(deck(corner, ROOT / "bench" / "trim_span.sp"), corner.folder / "model_trim", "trim")
    figures = printed(log, ("vos_code0_mv", "vos_code63_mv"))
    step = (figures["vos_code0_mv"] - figures["vos_code63_mv"]) / 63 * 1e-3
    if step <= 0:
        raise ModelError(f"trim step {step * 1e3:.3f} mV: a higher code must lower the offset")
    return {"vos": 0.5 * (figures["vos_code0_mv"] + figures["vos_code63_mv"]) * 1e-3,
            "trim_step": step}


MODEL_PARAMS = ("gm1", "gm2", "gm3", "gm4", "gm5", "c1", "c2", "c3", "ca", "cs", "co", "cin",
                "g1", "g2", "g3", "gds2", "gds3", "go", "islew", "mirror_pole", "i5", "i4",
                "i2", "i3", "n1", "ctail", "gtail", "vdsat4", "vdsat5", "n2_up", "n2_down", "gcmfb", "vos", "trim_step")


def parameters(corner):
    circuit, values = operating_point(corner)
    params = extract(circuit, values)
    params.update(trim(corner))
    return params


def model_card(params, name="luzora_amp"):
    fields = " ".join(f"{key}={params[key]:.6g}" for key in MODEL_PARAMS)
    return f".model {name} luzora_ota {fields}"
