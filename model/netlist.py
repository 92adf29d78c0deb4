"""The passive networks of cells/ls_amp.spice, found by instance name and checked against their nodes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "ls_amp.spice"
SIDES = ("p", "n")
PASSIVES = ("ls_ind", "cap_cmim", "cparasitic", "rsil")


class NetlistError(Exception):
    """A top level that the model can't read or whose networks are not the expected ones."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self, nodes, suffix=""):
        """The instance again, on other nodes; a three-terminal rsil keeps its bulk on the second node."""
        if self.model == "rsil":
            nodes = [*nodes, nodes[1]]
        words = [self.name + suffix, *nodes, self.model, *(f"{key}={value}" for key, value in self.params.items())]
        return " ".join(words)


def read_subckt(path=TOP, name="ls_amp"):
    """The instances of one subcircuit, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    elements, inside, closed = {}, False, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0] == ".ends" and inside:
            inside, closed = False, True
            continue
        if not inside or not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 3:
            raise NetlistError(f"{path}: '{line}' is not an instance")
        elements[words[0]] = Element(words[0], positional[:-1], positional[-1], params)
    if not closed:
        raise NetlistError(f"{path}: no complete .subckt {name}")
    return elements


# Each network is a list of (role, instance, first node, second node). Instance names and nodes
# take the side for {s}; a node in capitals is a symbol that must bind to one net throughout.
INPUT = [
    ("shunt", "xlsh{s}", "PAD", "vss"),
    ("block", "xcin{s}", "PAD", "M"),
    ("block_bottom", "xbpin{s}", "M", "vss"),
    ("series", "xlin{s}", "M", "I"),
    ("wire", "xwb1{s}", "I", "vss"),
    ("lead", "xllb1{s}", "I", "B"),
]
EMITTER = [
    ("lead", "xlle1{s}", "E", "L"),
    ("le", "xle1{s}", "L", "TAIL"),
]
INTERSTAGE = [
    ("collector_lead", "xllc{k}{s}", "C", "A"),
    ("pad", "xcpad{k}{s}", "A", "vss"),
    ("collector_wire", "xwc{k}{s}", "A", "vss"),
    ("l1", "xls{k}{s}", "A", "F"),
    ("l2", "xlf{k}{s}", "F", "vcc"),
    ("c1", "xcs{k}{s}", "F", "G"),
    ("c1_bottom", "xbps{k}{s}", "G", "vss"),
    ("l3", "xlb{k}{s}", "G", "I"),
    ("base_wire", "xwb{j}{s}", "I", "vss"),
    ("base_lead", "xllb{j}{s}", "I", "B"),
]
OUTPUT = [
    ("collector_lead", "xllc3{s}", "C", "A"),
    ("pad", "xcpad3{s}", "A", "vss"),
    ("collector_wire", "xwc3{s}", "A", "vss"),
    ("feed", "xlf3{s}", "A", "CENTRE"),
    ("block", "xco{s}", "A", "O"),
    ("block_bottom", "xbpo{s}", "O", "vss"),
    ("lead", "xlo{s}", "O", "OUT"),
    ("wire", "xwout{s}", "OUT", "vss"),
]


def bind(elements, network, **names):
    """The network's elements by role, after checking that they connect as the network says."""
    bound, found = {}, {}
    for role, pattern, *ends in network:
        name = pattern.format(**names)
        element = elements.get(name)
        if element is None:
            raise NetlistError(f"{TOP.name} has no {name} ({role})")
        if element.model not in PASSIVES:
            raise NetlistError(f"{name} is a {element.model}, not a passive")
        for end, node in zip(ends, element.nodes[:2]):
            end = end.format(**names)
            if end.islower():
                if node != end:
                    raise NetlistError(f"{name} ({role}) is on {node}, not {end}")
            elif bound.setdefault(end, node) != node:
                raise NetlistError(f"{name} ({role}) is on {node}, where the network has {bound[end]}")
        found[role] = element
    return found, bound


def networks(path=TOP):
    """Every network of the model, for each side: {side: {network name: {role: Element}}}. Each network's
    ends must be the stage ports that the model puts there."""
    elements = read_subckt(path)
    ports = {number: mapping for number, (_, mapping) in stage_ports(path).items()}
    result = {}
    for side in SIDES:
        plan = {"input": (INPUT, {}, {"B": ports[1][f"b{side}"]}),
                "emitter": (EMITTER, {}, {"E": ports[1][f"e{side}"]}),
                "interstage1": (INTERSTAGE, {"k": 1, "j": 2}, {"C": ports[1][f"c{side}"], "B": ports[2][f"b{side}"]}),
                "interstage2": (INTERSTAGE, {"k": 2, "j": 3}, {"C": ports[2][f"c{side}"], "B": ports[3][f"b{side}"]}),
                "output": (OUTPUT, {}, {"C": ports[3][f"c{side}"], "OUT": f"out{side}"})}
        result[side] = {}
        for name, (network, numbers, ends) in plan.items():
            found, bound = bind(elements, network, s=side, **numbers)
            for symbol, net in ends.items():
                if bound[symbol] != net:
                    raise NetlistError(f"{name} ({side}) ends on {bound[symbol]}, not on {net}")
            result[side][name] = found
    return result


def emitter_network(stage, path=TOP):
    """The inductors and resistors that return a stage's emitters to ground in ls_amp."""
    elements = read_subckt(path)
    instance, mapping = stage_ports(path)[stage]
    todo = [net for port, net in mapping.items() if port.startswith("e")]
    reached, found = set(todo), []
    while todo:
        net = todo.pop()
        for element in elements.values():
            if element in found or element.model not in ("ls_ind", "rsil") or net not in element.nodes[:2]:
                continue
            found.append(element)
            for other in element.nodes[:2]:
                if other not in reached and other not in ("vss", "vcc"):
                    reached.add(other)
                    todo.append(other)
    if not any("vss" in element.nodes[:2] for element in found):
        raise NetlistError(f"the emitters of {instance} do not return to vss through inductors or resistors")
    return found


def stage_ports(path=TOP):
    """Each stage instance's port nets in ls_amp, by the stage cell's port names."""
    elements = read_subckt(path)
    ports = {}
    for number in (1, 2, 3):
        cell = f"ls_stage{number}"
        instance = [element for element in elements.values() if element.model == cell]
        if len(instance) != 1:
            raise NetlistError(f"{TOP.name} has {len(instance)} instances of {cell}")
        names = read_ports(ROOT / "cells" / f"{cell}.spice", cell)
        if len(names) != len(instance[0].nodes):
            raise NetlistError(f"{instance[0].name} has {len(instance[0].nodes)} nodes, {cell} has {len(names)} ports")
        ports[number] = (instance[0].name, dict(zip(names, instance[0].nodes)))
    return ports


def read_ports(path, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", Path(path).read_text())
    if not match:
        raise NetlistError(f"{path}: no .subckt {name}")
    return match[1].lower().split()
