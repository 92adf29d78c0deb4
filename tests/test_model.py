import json
import os
import shutil
import subprocess
import sys
from dataclasses import asdict, replace

import numpy as np
import pytest
import skrf
from scipy.constants import Boltzmann, elementary_charge
from scipy.optimize import brentq

from measure.files import MeasureError
from model import fit, ls_model, netlist, simulate

ROOT = netlist.ROOT
FREQ = np.linspace(16e9, 48e9, 33)
BAND = np.linspace(24e9, 40e9, 65)
KNOWN = fit.Stage(rb=8.0, re=2.7, rpi=350.0, cpi=120e-15, cmu=18e-15, cbase=15e-15, gm=0.16, tau=0.5e-12,
                  cout=21e-15, r0=8500.0)


def stages(cases):
    values = json.loads((cases / "model_stages_tt.json").read_text())
    return [fit.Stage(**values[f"stage{number}"]) for number in (1, 2, 3)]


def four_port(half_y, freq):
    """Single-ended 4-port (bp, bn, cp, cn) of two equal half circuits."""
    y = np.zeros((len(freq), 4, 4), dtype=complex)
    for base, collector in ((0, 2), (1, 3)):
        for row, row_port in enumerate((base, collector)):
            for column, column_port in enumerate((base, collector)):
                y[:, row_port, column_port] = half_y[:, row, column]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), y=y, z0=50.0).s


# the fit

@pytest.mark.parametrize("ze", [0.0, 0.8 + 1j * 2 * np.pi * FREQ * 58e-12])
def test_fit_recovers_known_stage(ze):
    y = fit.two_port(KNOWN, FREQ, ze)
    held = {"gm": KNOWN.gm} if np.any(ze) else {"gm": KNOWN.gm, "cbase": KNOWN.cbase}
    found, error = fit.fit(FREQ, y, held, ze)
    assert error < 1e-4
    for name, value in asdict(KNOWN).items():
        assert getattr(found, name) == pytest.approx(value, rel=0.02), name


def test_half_circuit_of_a_differential_stage():
    y = fit.two_port(KNOWN, FREQ)
    assert fit.half_circuit(FREQ, four_port(y, FREQ)) == pytest.approx(y, rel=1e-9)
    # a half-circuit reading that forgot the factor of two would be caught here
    assert not np.allclose(fit.half_circuit(FREQ, four_port(2 * y, FREQ)), y, rtol=0.1)


def test_fit_refuses_garbled_two_port():
    y = fit.two_port(KNOWN, FREQ)
    y[5, 1, 0] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit(FREQ, y, {"gm": KNOWN.gm})
    with pytest.raises(fit.FitError):
        fit.fit(FREQ[:4], y[:4], {"gm": KNOWN.gm})


def test_fit_refuses_a_stage_out_of_range():
    # a tenfold output capacitance past its range: the fit pins at the bound and is refused
    y = fit.two_port(replace(KNOWN, cout=3e-12), FREQ)
    with pytest.raises(fit.FitError):
        fit.fit(FREQ, y, {"gm": KNOWN.gm})


def test_stage_closed_forms_agree_with_its_two_port():
    omega = 2 * np.pi * FREQ
    ze = 0.8 + 1j * omega * 58e-12
    y = fit.two_port(KNOWN, FREQ, ze)
    assert np.allclose(y[:, 0, 1], 0)
    assert KNOWN.zin(omega, ze) == pytest.approx(1 / y[:, 0, 0], rel=1e-9)
    assert KNOWN.transconductance(omega, ze) == pytest.approx(y[:, 1, 0], rel=1e-9)


# the interstage, equation (1) against a ladder of the same elements

def test_transimpedance_against_ladder():
    omega = 2 * np.pi * BAND
    zl1, zl2, zl3 = (3 + 1j * omega * 866e-12, 2 + 1j * omega * 192e-12, 0.5 + 1j * omega * 42e-12)
    zc1 = 0.05 + 1 / (1j * omega * 60e-15)
    zmu1 = ls_model.parallel(8500, 1 / (1j * omega * 40e-15))
    zpi2 = ls_model.parallel(200, 1 / (1j * omega * 150e-15))
    chain = ls_model.ladder(ls_model.shunt(zmu1), ls_model.series(zl1), ls_model.shunt(zl2),
                            ls_model.series(zc1), ls_model.series(zl3))
    # current into port 1, port 2 loaded by zpi2; the equation's sign is that of i_1 leaving node A
    across = zpi2 / (chain[:, 1, 0] * zpi2 + chain[:, 1, 1])
    assert ls_model.transimpedance(zl1, zl2, zc1, zmu1, zl3, zpi2) == pytest.approx(-across, rel=1e-9)


def test_poles_are_the_zeros_of_the_denominator():
    l1, l2, l3, c1, cmu1, cpi2 = 866e-12, 192e-12, 42e-12, 60e-15, 40e-15, 150e-15
    first, second = ls_model.poles(l1, l2, l3, c1, cmu1, cpi2)
    assert first < second

    def gain(hertz):
        s = 2j * np.pi * hertz
        return abs(ls_model.transimpedance(s * l1, s * l2, 1 / (s * c1), 1 / (s * cmu1), s * l3, 1 / (s * cpi2)))

    for pole in (first, second):
        assert gain(pole * (1 + 1e-7)) > 1e4 * gain(pole * 1.2)


# noise and compression, with networks that pass the signal untouched

OPEN, SHORT = 1e15, 1e-12


def plain_side(freq):
    flat = np.ones(len(freq), dtype=complex)
    roles = {name: [role for role, *_ in network] for name, network in
             (("input", netlist.INPUT), ("emitter", netlist.EMITTER), ("interstage1", netlist.INTERSTAGE),
              ("interstage2", netlist.INTERSTAGE), ("output", netlist.OUTPUT))}
    shunts = {"shunt", "block_bottom", "wire", "pad", "collector_wire", "feed", "c1_bottom", "base_wire", "l2"}
    side = ls_model.Side(2 * np.pi * freq, **{name: {role: flat * (OPEN if role in shunts else SHORT) for role in
                                                      role_list} for name, role_list in roles.items()})
    # a milliohm in the emitter: the hybrid-pi takes anything under a micro-ohm as a short
    side.emitter = {role: flat * 0.5e-3 for role in side.emitter}
    return side


def test_noise_figure_of_series_resistances_and_collector_shot():
    freq = np.array([32e9])
    stage = fit.Stage(rb=10.0, re=3.0, rpi=1e12, cpi=1e-21, cmu=0.0, cbase=0.0, gm=0.2, tau=0.0, cout=1e-18,
                      r0=1e12)
    kelvin = 300.0
    quiet = {"gpi": 1 / stage.rpi, "ib": 0.0, "ic": 0.0}
    # a second stage without noise of its own, so that Friis' formula leaves stage 1 alone
    silent = replace(stage, rb=1e-9, re=1e-9)

    def noise_figure(device):
        return ls_model.noise_figure(plain_side(freq), [stage, silent], [device, quiet], kelvin)

    factor = noise_figure(quiet)
    resistors = (stage.rb + stage.re) * kelvin / (ls_model.REFERENCE * ls_model.SOURCE)
    assert factor[0] == pytest.approx(1 + resistors, rel=1e-4)

    shot = {"gpi": 1 / stage.rpi, "ib": 0.0, "ic": 5e-3}
    factor = noise_figure(shot)
    collector = 2 * elementary_charge * 5e-3 / stage.gm ** 2 / (4 * Boltzmann * ls_model.REFERENCE * ls_model.SOURCE)
    assert factor[0] == pytest.approx(1 + resistors + collector, rel=1e-4)


def test_clipped_fundamental():
    assert ls_model.clipped_fundamental(0.5, 1.0, 1.0) == pytest.approx(0.5, rel=1e-6)
    # a sine clipped on both sides at u times its amplitude keeps (2/pi)(asin u + u sqrt(1 - u^2))
    u = 0.6
    expected = 2 / np.pi * (np.arcsin(u) + u * np.sqrt(1 - u * u))
    assert ls_model.clipped_fundamental(1.0, u, u) == pytest.approx(expected, rel=1e-3)
    # clipped on one side only, it keeps half of that shortfall
    assert ls_model.clipped_fundamental(1.0, u, 5.0) == pytest.approx(0.5 + expected / 2, rel=1e-3)
    assert ls_model.clipped_fundamental(1.0, 5.0, u) == pytest.approx(0.5 + expected / 2, rel=1e-3)


@pytest.mark.parametrize("current, room", [(10e-3, 2.0), (10e-3, 0.3)])
def test_compression_of_a_resistive_load(current, room):
    freq = np.array([32e9])
    stage = fit.Stage(rb=5.0, re=1.0, rpi=100.0, cpi=100e-15, cmu=0.0, cbase=0.0, gm=0.4, tau=0.0, cout=1e-21,
                      r0=1e12)
    found = ls_model.compression(plain_side(freq), stage, current, room)[0]

    # current clips at -current, voltage at room/50 ohm; solve the closed form of one or both clips
    low, high = current, room / ls_model.LOAD

    def fundamental(amplitude):
        total = amplitude
        for level in (low, high):
            if level < amplitude:
                u = level / amplitude
                total -= amplitude * (0.5 - (np.arcsin(u) + u * np.sqrt(1 - u * u)) / np.pi)
        return total

    amplitude = brentq(lambda x: fundamental(x) / x - 10 ** -0.05, min(low, high), 20 * max(low, high))
    watts = 2 * fundamental(amplitude) ** 2 * ls_model.LOAD / 2
    assert found == pytest.approx(10 * np.log10(watts / 1e-3), abs=0.02)


# the netlist and the simulator's output

def test_networks_read_both_sides():
    nets = netlist.networks()
    assert nets["p"]["interstage2"]["c1"].name == "xcs2p"
    assert nets["n"]["interstage2"]["c1"].params["w"] == "22.75u"
    assert {element.name for element in netlist.emitter_network(1)} == {"xlle1p", "xle1p", "xlt1", "xle1n", "xlle1n"}


@pytest.mark.parametrize("old, new", [("xlb2n g2n i3n ls_ind", "xlb2n g2p i3n ls_ind"),
                                      ("xllb2p i2p b2p ls_ind", "xllb2p i2p b3p ls_ind")])
def test_networks_refuse_a_miswired_network(tmp_path, old, new):
    text = netlist.TOP.read_text()
    assert old in text
    (tmp_path / "ls_amp.spice").write_text(text.replace(old, new))
    with pytest.raises(netlist.NetlistError):
        netlist.networks(tmp_path / "ls_amp.spice")
    with pytest.raises(netlist.NetlistError):
        netlist.networks(tmp_path / "absent.spice")


def test_operating_point_values():
    text = "v(xamp.c1p) = 2.530088553e+00\nv(xamp.c1n) = 2.5e+00\n"
    assert simulate.op_values(text, ["v(xamp.c1p)"]) == {"v(xamp.c1p)": 2.530088553}
    with pytest.raises(MeasureError):
        simulate.op_values(text, ["v(xamp.c3p)"])
    with pytest.raises(MeasureError):
        simulate.op_values("v(xamp.c1p) = oops\n", ["v(xamp.c1p)"])


def test_probe_and_ac_tables_refuse_garbage(tmp_path):
    with pytest.raises(MeasureError):
        simulate.read_probes(tmp_path / "absent.txt", ["xlshp"])
    (tmp_path / "amp_ac.txt").write_text(" frequency v(outp) v(outp) v(outn) v(outn)\n 2.4e10 1 0 -1 0\n 2.5e10 1 x -1 0\n")
    with pytest.raises(MeasureError):
        simulate.read_amp_ac(tmp_path / "amp_ac.txt")


def test_amplifier_gain_is_the_mean_of_its_sides(cases):
    nets = netlist.networks()
    first, other = (sides_from_values(nets, scale) for scale in (1.0, 1.3))
    gains = [ls_model.side_gain(side, stages(cases)) for side in (first[0], other[1])]
    both = ls_model.gain([first[0], other[1]], stages(cases))
    assert both == pytest.approx((gains[0] + gains[1]) / 2)
    assert both == pytest.approx(ls_model.gain([other[1], first[0]], stages(cases)))


# a stand-in for the kit's passive models, good enough to show that the model reads the netlist

def impedance(element, omega):
    if element.model == "ls_ind":
        henry = float(element.params["l"].rstrip("p")) * 1e-12
        return 2 * np.pi * 32e9 * henry / 15 + 1j * omega * henry
    if element.model == "cap_cmim":
        area = float(element.params["w"].rstrip("u")) * float(element.params["l"].rstrip("u"))
        return 1 / (1j * omega * 1.5e-15 * area)
    return 1 / (1j * omega * float(element.params["c"].rstrip("f")) * 1e-15)


def sides_from_values(nets, scale=1.0):
    omega = 2 * np.pi * BAND
    return [ls_model.Side(omega, **{name: {role: scale * impedance(element, omega) if role == "c1" else
                                           impedance(element, omega) for role, element in network.items()}
                                    for name, network in nets[side].items()}) for side in netlist.SIDES]


def test_interstage_fault_moves_the_model(cases, tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "interstage_cap.patch")],
                   cwd=tmp_path, check=True)
    nominal = 20 * np.log10(np.abs(ls_model.gain(sides_from_values(netlist.networks()), stages(cases))))
    faulty = ls_model.gain(sides_from_values(netlist.networks(tmp_path / "cells" / "ls_amp.spice")), stages(cases))
    faulty = 20 * np.log10(np.abs(faulty))
    assert np.min(nominal) == pytest.approx(24.5, abs=1.0)
    assert np.min(faulty) < np.min(nominal) - 6
    assert np.ptp(faulty) > np.ptp(nominal) + 8


# the bench as signoff calls it

def test_run_refuses_a_failing_deck(tmp_path):
    deck = "* broken deck\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, tmp_path, "broken")


@pytest.mark.parametrize("settings", [{}, {"SIGNOFF_DIR": "{tmp}"},
                                      {"SIGNOFF_DIR": "{tmp}", "SIGNOFF_HEADER": "{tmp}/absent.spice",
                                       "SIGNOFF_NETLIST": "{tmp}/absent.spice", "SIGNOFF_TEMP": "27"},
                                      {"SIGNOFF_DIR": "{tmp}", "SIGNOFF_HEADER": "{tmp}/header.spice",
                                       "SIGNOFF_NETLIST": "{tmp}/header.spice", "SIGNOFF_TEMP": "27"}])
def test_bench_fails_without_its_inputs(tmp_path, settings):
    (tmp_path / "header.spice").write_text("* a header with no cells in it\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {key: value.format(tmp=tmp_path) for key, value in settings.items()}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert "model:" in done.stderr
