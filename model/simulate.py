"""ngspice runs behind the model: the whole amplifier, each stage alone, and the network's passives."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.files import MeasureError, read_table

from . import netlist

# model grid: the band, as the sp bench samples it
BAND = (24e9, 40e9, 65)
# fit grid: wider than the band, so the fit sees the slopes at the band edges
FIT = (16e9, 48e9, 33)
SIDES = netlist.SIDES

# AC chokes and blocks for the stage runs, ideal, far from the band
CHOKE = "1u"
BLOCK = "1n"


class SimulationError(MeasureError):
    """An ngspice run that failed or left its output incomplete."""


# gmin stepping reports a singular matrix on its way to an operating point, which is no failure
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|is not available or has zero length|unable to open|undefined parameter|too (few|many) parameters")


def run(deck_text, folder, name):
    """Run one deck in batch mode; returns what it printed. ngspice's notes go to stderr unbuffered and
    would split the printed lines, so the two streams are kept apart and both searched for errors."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    deck.write_text(deck_text)
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    problem = FATAL.search(text) or FATAL.search(notes.read_text(errors="replace"))
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit status {done.returncode}"
        raise SimulationError(f"ngspice {name}: {reason} (see {log} and {notes})")
    return text


def op_values(text, names):
    """The 'name = value' lines that a print after op leaves, for each of names."""
    values = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not match:
            raise SimulationError(f"the operating point has no {name}")
        try:
            values[name] = float(match[1])
        except ValueError:
            raise SimulationError(f"{name} = {match[1]} is not a number") from None
    return values


def header_lines(header, cells):
    return [f'.include "{header}"', f'.include "{cells}"']


def probe_lines(elements):
    """A copy of each passive between its own probe node and ground, driven by 1 V AC."""
    lines = []
    for element in elements:
        node = f"pr_{element.name}"
        lines.append(f"vpr_{element.name} {node} 0 dc 0 ac 1")
        lines.append(element.line([node, "0"], "_probe"))
    return lines


def network_elements(nets, names=None):
    return [element for side in SIDES for name, network in nets[side].items() if names is None or name in names
            for element in network.values()]


def amp_deck(header, cells, nets, ports, extra=()):
    """The whole amplifier between 50 ohm ports, with every stage port's voltage and the extra vectors
    printed at the operating point. Returns the deck and the printed names."""
    stage_nets = sorted({net for _, mapping in ports.values() for port, net in mapping.items()
                         if port not in ("vcc", "vss")})
    inner = [f"{instance}.{node}" for instance, _ in ports.values() for node in ("cbbp", "cbbn")]
    names = [f"v(xamp.{net})" for net in stage_nets + inner] + sorted(set(extra))
    probes = [element.name for element in network_elements(nets)]
    return "\n".join([
        "* Lagoon-Stagger model bench, whole amplifier",
        *header_lines(header, cells),
        f'.include "{netlist.TOP}"',
        "vsup vcc 0 {vdd}",
        "xamp inp inn outp outn vcc 0 ls_amp",
        "vsrcp srcp 0 dc 0 ac 0.5",
        "vsrcn srcn 0 dc 0 ac 0.5 180",
        "rsrcp srcp inp 50",
        "rsrcn srcn inn 50",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
        *probe_lines(network_elements(nets)),
        ".control",
        "op",
        *(f"print {name}" for name in names),
        f"ac lin {BAND[2]} {BAND[0]:g} {BAND[1]:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata amp_ac.txt v(outp) v(outn)",
        "wrdata probes_ac.txt " + " ".join(f"i(vpr_{name})" for name in probes),
        ".endc",
        ".end",
        "",
    ]), names


def emitter_devices(cells, number, instance):
    """The CE devices of a stage, by side, as ngspice names their VBIC instance in the stage deck."""
    elements = netlist.read_subckt(cells, f"ls_stage{number}")
    devices = {side: [f"@q.{instance}.{element.name}.qnpn13g2" for element in elements.values()
                      if element.model == "npn13g2" and element.nodes[0] == f"mid{side}"] for side in SIDES}
    if not all(devices.values()):
        raise SimulationError(f"ls_stage{number} has no CE device on one side: {devices}")
    return devices


# operating-point quantities of each CE device
DEVICE_VALUES = ("gm", "gpi", "ib", "ic")


def stage_deck(header, cells, number, instance, mapping, bias, probes=()):
    """One stage cell alone, its RF ports on 50 ohm ports, its emitters returned as in the amplifier, and
    every other port held where the amplifier has it. ngspice's sp stalled with twelve ports in one circuit,
    so each stage has a deck of its own."""
    lines = [f"* Lagoon-Stagger model bench, stage {number} alone", *header_lines(header, cells), "vsup vcc 0 {vdd}"]
    local = {net: f"s_{port}" for port, net in mapping.items()} | {"vss": "0", "vcc": "vcc"}
    for element in netlist.emitter_network(number):
        lines.append(element.line([local.get(node, f"n_{node}") for node in element.nodes[:2]]))
    lines += probe_lines(probes)
    nodes, port_number = [], 0
    for port, net in mapping.items():
        if port in ("vcc", "vss", "gndb"):
            nodes.append("vcc" if port == "vcc" else "0")
            continue
        node = f"s_{port}"
        nodes.append(node)
        voltage = bias[f"v(xamp.{net})"]
        if port in RF_PORTS:
            port_number += 1
            lines.append(f"vport{port_number} rf{port_number} 0 dc 0 ac 1 portnum {port_number} z0 50")
            lines.append(f"cport{port_number} rf{port_number} {node} {BLOCK}")
        if port in ("cp", "cn"):
            lines.append(f"vhold_{port} hold_{port} 0 dc {voltage:.10g}")
            lines.append(f"lhold_{port} hold_{port} {node} {CHOKE}")
        if port in ("vcb", "ibias"):
            lines.append(f"vhold_{port} {node} 0 dc {voltage:.10g}")
    lines.append(f"{instance} {' '.join(nodes)} ls_stage{number}")
    columns = " ".join(f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
    lines += [
        ".control",
        "op",
        *(f"print i({source})" for source in HOLDS),
        *(f"print {device}[{value}]" for devices in emitter_devices(cells, number, instance).values()
          for device in devices for value in DEVICE_VALUES),
        f"sp lin {FIT[2]} {FIT[0]:g} {FIT[1]:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata stage{number}_sp.txt {columns}",
        *([f"ac lin {FIT[2]} {FIT[0]:g} {FIT[1]:g}",
           f"wrdata stage{number}_probes.txt " + " ".join(f"i(vpr_{element.name})" for element in probes)]
          if probes else []),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# the stage's 4-port, in this order
RF_PORTS = ("bp", "bn", "cp", "cn")
# the collector holding sources, whose currents are the stage's bias
HOLDS = ("vhold_cp", "vhold_cn")


def read_amp_ac(path):
    _, data = read_table(path, columns=["frequency", "v(outp)", "v(outp)", "v(outn)", "v(outn)"])
    outp = data[:, 1] + 1j * data[:, 2]
    outn = data[:, 3] + 1j * data[:, 4]
    # the differential source is 1 V, so each side's EMF is 0.5 V, and Sdd21 is 2 Vout/EMF of a side
    return data[:, 0], (outp - outn) / 0.5


def read_probes(path, names):
    columns = ["frequency"]
    for name in names:
        columns += [f"i(vpr_{name})"] * 2
    _, data = read_table(path, columns=columns)
    current = data[:, 1::2] + 1j * data[:, 2::2]
    # the source's current flows into its positive node, so the element's impedance is -1/i
    return data[:, 0], {name: -1 / current[:, index] for index, name in enumerate(names)}


def environment_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set")
    return Path(folder)
