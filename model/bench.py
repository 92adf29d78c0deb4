"""The model bench: block fits, the model's figures, and its gain against a transistor AC run of the amplifier."""

import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from measure.files import MeasureError, report
from measure.sparams import db20, read_smatrix as read_sparams, ripple

from . import fit, ls_model, netlist, simulate

CHECK = 32e9
SIGNAL_NODES = ("cp", "cn", "midp", "midn")
# the VBIC card's fitted range
VCE_LIMIT = 2.0
JUNCTION_LIMIT = 125.0


def signal_devices(cells_path, ports):
    """The HBTs of the three stages' signal paths, as (instance, collector, emitter), each named as the
    amplifier deck names it."""
    devices = []
    for number in (1, 2, 3):
        instance, mapping = ports[number]

        def node(name):
            return f"xamp.{mapping[name]}" if name in mapping else f"xamp.{instance}.{name}"

        elements = netlist.read_subckt(cells_path, f"ls_stage{number}")
        devices += [(f"xamp.{instance}.{element.name}", node(element.nodes[0]), node(element.nodes[2]))
                    for element in elements.values()
                    if element.model == "npn13g2" and element.nodes[0] in SIGNAL_NODES]
    if not devices:
        raise MeasureError(f"{cells_path}: no npn13g2 on a stage's signal path")
    return devices


def sides(freq, impedances, nets):
    omega = 2 * np.pi * freq
    return [ls_model.Side(omega, **{name: {role: impedances[element.name] for role, element in network.items()}
                                    for name, network in nets[side].items()})
            for side in netlist.SIDES]


def at(freq, values, where):
    index = int(np.argmin(np.abs(freq - where)))
    if abs(freq[index] - where) > 1e6:
        raise MeasureError(f"the grid has no point at {where / 1e9:g} GHz")
    return values[index]


def amplifier(folder, header, cells, nets, ports, devices):
    """Operating point and AC of the whole amplifier, and the network passives on the same grid."""
    extra = [f"v({device}.t)" for device, _, _ in devices] + [f"v({node})" for _, c, e in devices for node in (c, e)]
    deck, names = simulate.amp_deck(header, cells, nets, ports, extra)
    bias = simulate.op_values(simulate.run(deck, folder, "amp"), names)
    freq, sim = simulate.read_amp_ac(folder / "amp_ac.txt")
    probe_freq, impedances = simulate.read_probes(folder / "probes_ac.txt",
                                                  [element.name for element in simulate.network_elements(nets)])
    same_grid(probe_freq, freq, "the probes and the amplifier")
    return bias, freq, sim, impedances


def stage_alone(folder, header, cells, number, instance, mapping, bias, nets):
    """One stage's 4-port, its collector current and its CE devices' gm, gpi, ib and ic (a side's devices
    in parallel, the mean of the two sides), and for stage 1 the emitter impedance on the fit's grid."""
    probes = simulate.network_elements(nets, ["emitter"]) if number == 1 else []
    text = simulate.run(simulate.stage_deck(header, cells, number, instance, mapping, bias, probes), folder,
                        f"stage{number}")
    currents = simulate.op_values(text, [f"i({source})" for source in simulate.HOLDS])
    # the holding sources sink what the collectors draw
    collector = -float(np.mean(list(currents.values())))
    if collector <= 0:
        raise MeasureError(f"stage {number} carries no current")
    groups = simulate.emitter_devices(cells, number, instance).values()
    values = simulate.op_values(text, [f"{device}[{value}]" for group in groups for device in group
                                       for value in simulate.DEVICE_VALUES])
    device = {value: float(np.mean([sum(values[f"{name}[{value}]"] for name in group) for group in groups]))
              for value in simulate.DEVICE_VALUES}
    freq, sparams = read_sparams(folder / f"stage{number}_sp.txt")

    emitter = 0.0
    if probes:
        probe_freq, parts = simulate.read_probes(folder / f"stage{number}_probes.txt", [part.name for part in probes])
        same_grid(probe_freq, freq, "the emitter probes and the stage fit")
        emitter = np.mean([sum(parts[part.name] for part in nets[side]["emitter"].values()) for side in netlist.SIDES],
                          axis=0)
    return freq, sparams, collector, device, emitter


def same_grid(first, second, what):
    if len(first) != len(second) or np.any(np.abs(first - second) > 1):
        raise MeasureError(f"{what} ran on different grids")


def measure(folder, header, cells, celsius):
    nets = netlist.networks()
    ports = netlist.stage_ports()
    devices = signal_devices(cells, ports)
    bias, freq, sim, impedances = amplifier(folder, header, cells, nets, ports, devices)

    # Stage 1's emitters see Le, which tells Cpi, Cmu and cbase apart. The others' common emitter is a
    # virtual ground, where Cpi and cbase load the base alike, so cbase is held at zero and Cpi takes it.
    stages, errors, collector, operating = [], [], {}, {}
    for number, (instance, mapping) in ports.items():
        fit_freq, sparams, collector[number], operating[number], emitter = stage_alone(
            folder, header, cells, number, instance, mapping, bias, nets)
        held = {"gm": operating[number]["gm"]} | ({"cbase": 0.0} if number != 1 else {})
        stage, error = fit.fit(fit_freq, fit.half_circuit(fit_freq, sparams), held, emitter)
        stages.append(stage)
        errors.append(error)
        for name, value in asdict(stage).items():
            print(f"stage{number} {name} {value:.5g}")
        print(f"stage{number} fit error {100 * error:.2f} %, collector current {1e3 * collector[number]:.3f} mA a side")

    halves = sides(freq, impedances, nets)
    index = int(np.argmin(np.abs(freq - CHECK)))
    for number, driver, driven in ((1, stages[0], stages[1]), (2, stages[1], stages[2])):
        net = {role: value[index] for role, value in getattr(halves[0], f"interstage{number}").items()}
        low, high = ls_model.interstage_poles(net, driver, driven, 2 * np.pi * freq[index])
        print(f"interstage{number} poles {low / 1e9:.1f} GHz and {high / 1e9:.1f} GHz")
    model_db, sim_db = db20(ls_model.gain(halves, stages)), db20(sim)
    kelvin = ls_model.kelvin(celsius)
    factor = np.mean([ls_model.noise_figure(side, stages, [operating[1], operating[2]], kelvin) for side in halves],
                     axis=0)
    # the CB's room: its collector above its base
    rooms = [bias[f"v(xamp.{ports[3][1]['c' + side]})"] - bias[f"v(xamp.xs3.cbb{side})"] for side in netlist.SIDES]
    op1db = np.mean([ls_model.compression(side, stages[2], collector[3], room) for side, room in zip(halves, rooms)],
                    axis=0)

    vce = max(bias[f"v({c})"] - bias[f"v({e})"] for _, c, e in devices)
    # the VBIC thermal node's voltage is the junction's rise in kelvin
    junction = celsius + max(bias[f"v({device}.t)"] for device, _, _ in devices)
    gain_model = float(at(freq, model_db, CHECK))
    gain_sim = float(at(freq, sim_db, CHECK))
    return {
        "gain_err_db": abs(gain_model - gain_sim),
        "gain_model_db": gain_model,
        "gain_sim_db": gain_sim,
        "model_gain_min_db": float(np.min(model_db)),
        "model_ripple_db": ripple(freq, model_db, (freq[0], freq[-1])),
        "model_nf_db": float(10 * np.log10(at(freq, factor, CHECK))),
        "model_op1db_dbm": float(at(freq, op1db, CHECK)),
        "sim_gain_min_db": float(np.min(sim_db)),
        "fit_error_max_pct": 100 * max(errors),
        "vce_max_v": vce,
        "junction_max_c": junction,
        "in_vbic_range": float(vce <= VCE_LIMIT and junction <= JUNCTION_LIMIT),
    }


def main():
    try:
        folder = simulate.environment_folder()
        header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not cells or not Path(header).is_file() or not Path(cells).is_file():
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
        celsius = float(os.environ["SIGNOFF_TEMP"])
        report(measure(folder, header, cells, celsius))
    except (MeasureError, fit.FitError, netlist.NetlistError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
