#!/usr/bin/env python3
"""Merge the gate fingers and resistor stripes of a Magic extraction back into the schematic's devices."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
RESISTORS = {"rsil", "rppd", "rhigh"}
KEPT = {"npn13g2", "cap_cmim"}
SUMMED = ("w", "ad", "as", "pd", "ps")

# rsil as the kit models it: sheet resistance, head resistance (rzspec / w) and the length a bend adds
RSIL_SHEET = 7.0
RSIL_HEAD = 4.5e-6
BEND_LENGTH = 2 / 1.85
BEND_SPACE = 0.18e-6


class NetlistError(Exception):
    """A line of the extraction that this reduction does not understand."""


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def meters(value):
    return f"{value * 1e6:.6g}u"


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    def line(self):
        words = [self.name, *self.nets, self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


def parse(text):
    """Header, port names, devices, capacitors (a, b, farads) and the other lines of one .subckt."""
    header, ports, devices, capacitors, others = None, [], [], [], []
    for number_of_line, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            header, ports = line, words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if split < 3 or split == len(words) or words[split - 1].lower() not in MOS | RESISTORS | KEPT:
                raise NetlistError(f"line {number_of_line}: no device of the kit in {line!r}")
            params = dict(word.split("=", 1) for word in words[split:])
            devices.append(Device(words[0], words[1:split - 1], words[split - 1].lower(), params))
        elif head.startswith("c") and len(words) == 4:
            capacitors.append([words[1], words[2], number(words[3])])
        elif head.startswith("rfloat") and len(words) == 4:
            others.append(line)
        else:
            raise NetlistError(f"line {number_of_line}: not understood: {line!r}")
    if header is None:
        raise NetlistError("no .subckt line")
    return header, ports, devices, capacitors, others


def merge_fingers(devices):
    """Parallel MOS fingers and parallel resistor stripes of equal length become one device."""
    groups, merged = {}, []
    for device in devices:
        if device.model in MOS:
            drain, gate, source, bulk = device.nets
            key = (device.model, gate, bulk, frozenset((drain, source)),
                   tuple(sorted((k, v) for k, v in device.params.items() if k not in SUMMED + ("ng",))))
        elif device.model in RESISTORS:
            key = (device.model, device.nets[2], frozenset(device.nets[:2]),
                   tuple(sorted((k, v) for k, v in device.params.items() if k != "w")))
        else:
            merged.append(device)
            continue
        if key not in groups:
            groups[key] = device
            if device.model in MOS:
                device.params.setdefault("ng", "1")
            merged.append(device)
            continue
        first = groups[key]
        for name in SUMMED:
            if name in device.params:
                total = number(first.params[name]) + number(device.params[name])
                first.params[name] = f"{total * 1e12:.6g}p" if name in ("ad", "as") else meters(total)
        if device.model in MOS:
            first.params["ng"] = str(int(first.params["ng"]) + int(device.params.get("ng", "1")))
    return merged


def chain_length(lengths, width):
    """Length a segment of a bent rsil that has the resistance of these separate stripes in series.

    Each stripe has two heads of RSIL_HEAD / w, where a bend of the model has BEND_LENGTH w + BEND_SPACE.
    """
    count = len(lengths)
    effective_width = width + 0.01e-6
    head_length = 2 * (RSIL_HEAD / width) * effective_width / RSIL_SHEET
    bend = BEND_LENGTH * effective_width + BEND_SPACE
    return (sum(lengths) + (count - 1) * (head_length - bend)) / count


def merge_stripes(devices, capacitors, ports):
    """Resistor stripes in series through a net that nothing else uses become one bent resistor.

    The capacitance of each removed net is split evenly between the two ends of its joint.
    """
    stripes = {id(device): [number(device.params["l"])] for device in devices
               if device.model == "rsil" and "b" not in device.params}
    coupling = defaultdict(float)
    for a, b, value in capacitors:
        if a != b:
            coupling[tuple(sorted((a, b)))] += value
    while True:
        users = defaultdict(list)
        for device in devices:
            terminals = device.nets[:2] if device.model in RESISTORS else device.nets
            for net in terminals:
                users[net].append(device)
            if device.model in RESISTORS:
                users[device.nets[2]].append(None)
        joint = None
        for net, touching in users.items():
            if net in ports or len(touching) != 2 or None in touching:
                continue
            left, right = touching
            if left is right or id(left) not in stripes or id(right) not in stripes:
                continue
            if left.params.get("w") != right.params.get("w") or left.nets[2] != right.nets[2]:
                continue
            joint = net, left, right
            break
        if joint is None:
            break
        net, left, right = joint
        far_left = left.nets[0] if left.nets[1] == net else left.nets[1]
        far_right = right.nets[0] if right.nets[1] == net else right.nets[1]
        left.nets[:2] = [far_left, far_right]
        stripes[id(left)] += stripes.pop(id(right))
        devices.remove(right)
        for pair in [pair for pair in coupling if net in pair]:
            value = coupling.pop(pair)
            other = pair[0] if pair[1] == net else pair[1]
            for end in (far_left, far_right):
                if end != other:
                    coupling[tuple(sorted((end, other)))] += value / 2
    for device in devices:
        lengths = stripes.get(id(device), [])
        if len(lengths) > 1:
            width = number(device.params["w"])
            device.params["l"] = meters(chain_length(lengths, width))
            device.params["b"] = str(len(lengths) - 1)
    return devices, [[a, b, value] for (a, b), value in coupling.items()]


def reduce(text):
    header, ports, devices, capacitors, others = parse(text)
    devices = merge_fingers(devices)
    devices, capacitors = merge_stripes(devices, capacitors, set(ports))
    name = header.split()[1]
    lines = [f"* {name}, Magic's extraction with gate fingers and resistor stripes merged (layout/reduce.py)",
             header]
    lines += [device.line() for device in devices]
    lines += [f"Cw{index} {a} {b} {value:.6g}" for index, (a, b, value) in enumerate(capacitors)]
    lines += others
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="build/extracted/CELL.spice from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args()
    try:
        text = reduce(Path(args.source).read_text())
    except (NetlistError, OSError) as error:
        print(f"reduce: {args.source}: {error}", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
