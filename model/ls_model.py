"""Gain, noise figure and compression of Lagoon-Stagger, built on the CB transimpedance of its interstages.

The transimpedance of each four-reactance interstage is equation (1) of Section III of "Analysis and design of
a high-gain 100-180-GHz differential power amplifier in 130 nm SiGe BiCMOS", and its two poles are equations
(2) to (5). We work on one half circuit at a time; the differential gain is the mean of the two sides.
"""

from dataclasses import dataclass

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.optimize import brentq

from . import fit

SOURCE = 50.0
LOAD = 50.0
# IEEE reference temperature of the noise figure
REFERENCE = 290.0


def parallel(*impedances):
    return 1 / sum(1 / np.asarray(z) for z in impedances)


def transimpedance(zl1, zl2, zc1, zmu1, zl3, zpi2):
    """v_o/i_1 of the four-reactance interstage, equation (1): i_1 leaves node A, v_o is across Z_pi2."""
    numerator = zl2 * zmu1 * zpi2
    denominator = (zl2 * (zl3 + zmu1) + zl3 * zmu1 + zc1 * (zl1 + zl2 + zmu1)
                   + (zl2 + zmu1) * zpi2 + zl1 * (zl2 + zl3 + zpi2))
    return -numerator / denominator


def poles(l1, l2, l3, c1, cmu1, cpi2):
    """The two pole frequencies in hertz, equations (2) to (5), lossless and with r_pi2 left out."""
    a = c1 * cmu1 * cpi2 * (l1 * l2 + l1 * l3 + l2 * l3)
    b = cmu1 * l1 * (c1 + cpi2) + c1 * l2 * (cmu1 + cpi2) + cpi2 * (cmu1 * l2 + c1 * l3)
    c = c1 + cpi2
    root = np.sqrt(b * b - 4 * a * c)
    return tuple(np.sqrt((b + sign * root) / (2 * a)) / (2 * np.pi) for sign in (-1, 1))


# two-port ladders for the input and output networks

def series(z):
    z = np.asarray(z, dtype=complex)
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def shunt(z):
    z = np.asarray(z, dtype=complex)
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, zero], -1), np.stack([1 / z, one], -1)], -2)


def ladder(*sections):
    total = sections[0]
    for section in sections[1:]:
        total = total @ section
    return total


@dataclass
class Side:
    """One half circuit: the networks' element impedances on the model's frequency grid, by role."""
    omega: np.ndarray
    input: dict
    emitter: dict
    interstage1: dict
    interstage2: dict
    output: dict

    def emitter_impedance(self):
        return self.emitter["lead"] + self.emitter["le"]


def input_network(side):
    net = side.input
    return ladder(shunt(net["shunt"]), series(net["block"]), shunt(net["block_bottom"]), series(net["series"]),
                  shunt(net["wire"]), series(net["lead"]))


def output_network(side, stage):
    """From the stage-3 collector (its own output impedance first) to the 50 ohm load."""
    net, omega = side.output, side.omega
    # the feed inductors meet at a virtual ground for the differential signal
    return ladder(shunt(stage.zout(omega)), series(net["collector_lead"]),
                  shunt(parallel(net["pad"], net["collector_wire"], net["feed"])), series(net["block"]),
                  shunt(net["block_bottom"]), series(net["lead"]), shunt(net["wire"]))


def interstage(net, driver, driven, omega):
    """Equation (1) for one interstage. The collector lead joins L1, and the shunt loads at either end of
    C1 and L3 are counted with Z_mu1 and Z_pi2."""
    zmu1 = parallel(driver.zout(omega), net["pad"], net["collector_wire"])
    zpi2 = parallel(driven.zin(omega), net["c1_bottom"], net["base_wire"])
    return transimpedance(net["collector_lead"] + net["l1"], net["l2"], net["c1"], zmu1,
                          net["l3"] + net["base_lead"], zpi2)


def interstage_poles(net, driver, driven, omega):
    """The interstage's two poles in hertz, from the element values at omega (a scalar). Z_mu1 is the CB's
    output capacitance with the pad and wire, Z_pi2 the next base's capacitance with its shunt loads."""
    def henry(z):
        return float(np.imag(z) / omega)

    def farad(z):
        return float(-1 / (omega * np.imag(z)))

    cmu1 = driver.cout + farad(parallel(net["pad"], net["collector_wire"]))
    cpi2 = driven.cpi + driven.cmu + driven.cbase + farad(parallel(net["c1_bottom"], net["base_wire"]))
    return poles(henry(net["collector_lead"] + net["l1"]), henry(net["l2"]), henry(net["l3"] + net["base_lead"]),
                 farad(net["c1"]), cmu1, cpi2)


def first_collector(side, first):
    """Stage 1's collector current per volt of source EMF."""
    ze = side.emitter_impedance()
    zin1 = first.zin(side.omega, ze)
    t = input_network(side)
    base_current = 1 / (t[..., 0, 0] * zin1 + t[..., 0, 1] + SOURCE * (t[..., 1, 0] * zin1 + t[..., 1, 1]))
    return first.current_gain(side.omega, ze) * base_current


def side_gain(side, stages):
    """Sdd21 of one half circuit: base current of stage 1 from the source, times each stage's current gain
    or transconductance and each network's transimpedance."""
    first, middle, last = stages
    omega = side.omega
    collector1 = first_collector(side, first)
    base2 = interstage(side.interstage1, first, middle, omega) * collector1
    collector2 = middle.transconductance(omega) * base2
    base3 = interstage(side.interstage2, middle, last, omega) * collector2
    collector3 = last.transconductance(omega) * base3

    t = output_network(side, last)
    load = -collector3 * LOAD / (t[..., 1, 0] * LOAD + t[..., 1, 1])
    return 2 * load


def gain(sides, stages):
    """Differential Sdd21, the mean of the two half circuits."""
    return np.mean([side_gain(side, stages) for side in sides], axis=0)


def stage_noise(stage, omega, zs, ze, device, kelvin):
    """A stage's own noise at its shorted output, and the output's response to a unit current into its base.

    Each noise source is a current between two nodes of the hybrid-pi, with zs from the base to ground.
    The fitted rpi holds the bias feed resistor too; what its conductance has beyond the device's own gpi
    is the feed, which makes thermal noise. device holds gpi, ib and ic of one side's CE devices."""
    y = fit.admittance_matrix(stage, omega, ze, zs)
    nodes = [fit.BASE, fit.INNER_BASE, fit.INNER_EMITTER, fit.EMITTER]
    matrix = y[:, nodes][:, :, nodes]
    base, inner_base, inner_emitter, emitter = range(4)
    alpha = stage.alpha(omega)
    ze = np.broadcast_to(np.asarray(ze, dtype=complex), omega.shape)

    def output(into, out_of=None, direct=0.0):
        """Short-circuit output current for a unit current into one node and out of another."""
        injection = np.zeros((len(omega), 4), dtype=complex)
        injection[:, into] = 1
        if out_of is not None:
            injection[:, out_of] = -1
        voltage = np.linalg.solve(matrix, injection[..., None])[..., 0]
        inner = voltage[:, inner_base]
        return alpha * (stage.gm * (inner - voltage[:, inner_emitter]) - 1j * omega * stage.cmu * inner + direct)

    four_k = 4 * Boltzmann
    noise = four_k * kelvin / stage.rb * np.abs(output(base, inner_base)) ** 2
    noise += four_k * kelvin / stage.re * np.abs(output(inner_emitter, emitter)) ** 2
    if np.any(ze != 0):
        noise += four_k * kelvin * ze.real / np.abs(ze) ** 2 * np.abs(output(emitter)) ** 2
    feed = max(1 / stage.rpi - device["gpi"], 0.0)
    noise += (four_k * kelvin * feed + 2 * elementary_charge * device["ib"]) * np.abs(output(inner_base, inner_emitter)) ** 2
    # the CE's collector noise enters the inner emitter from its collector, and the CB passes it on
    noise += 2 * elementary_charge * device["ic"] * np.abs(output(inner_emitter, direct=1.0)) ** 2
    return noise, np.abs(output(base)) ** 2


def thevenin(t, load):
    """Output impedance and open-circuit voltage gain of a two-port ladder driven from load."""
    a, b, c, d = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    return (d * load + b) / (c * load + a), 1 / (a + c * load)


def noise_figure(side, stages, devices, kelvin):
    """Noise factor of the first two stages by Friis' formula.

    Stage 1 sees the source through the input network, whose loss comes in through the real part of its
    Thevenin impedance less the source's own share. Stage 2 sees stage 1's output through interstage 1,
    and counts after the available gain up to its base. Interstage 1's own loss and the stages after
    stage 2 are left out."""
    first, middle = stages[:2]
    omega = side.omega
    four_k = 4 * Boltzmann

    zs, open_circuit = thevenin(input_network(side), SOURCE)
    noise, response = stage_noise(first, omega, zs, side.emitter_impedance(), devices[0], kelvin)
    source_share = SOURCE * np.abs(open_circuit) ** 2
    source = four_k * REFERENCE * source_share * response / np.abs(zs) ** 2
    network = four_k * kelvin * (zs.real - source_share) * response / np.abs(zs) ** 2
    first_factor = 1 + (network + noise) / source

    # interstage 1 from stage 1's collector node, with its current source open
    net = side.interstage1
    t = ladder(series(net["collector_lead"]), shunt(parallel(net["pad"], net["collector_wire"])), series(net["l1"]),
               shunt(net["l2"]), series(net["c1"]), shunt(net["c1_bottom"]), series(net["l3"]),
               shunt(net["base_wire"]), series(net["base_lead"]))
    zs2, _ = thevenin(t, first.zout(omega))
    noise2, response2 = stage_noise(middle, omega, zs2, 0.0, devices[1], kelvin)
    second_factor = 1 + noise2 / (four_k * REFERENCE * zs2.real * response2 / np.abs(zs2) ** 2)

    # available gain from the source to stage 2's base, from the open-circuit voltage there
    driven = ladder(shunt(first.zout(omega)), t)
    opened = first_collector(side, first) / driven[..., 1, 0]
    gain = (np.abs(opened) ** 2 / (4 * zs2.real)) / (1 / (4 * SOURCE))
    return first_factor + (second_factor - 1) / gain


def clipped_fundamental(amplitude, low, high, points=4096):
    """Fundamental of a sine of the given amplitude clipped to [-low, high]."""
    phase = 2 * np.pi * np.arange(points) / points
    wave = np.clip(amplitude * np.sin(phase), -low, high)
    return 2 * np.abs(np.fft.rfft(wave)[1]) / points


def compression(side, last, collector_current, room):
    """Output 1 dB compression point in dBm, differential, at each frequency of the grid.

    The stage-3 collector current swings at most down to zero, and the collector voltage at most down to
    the CB base (room volts below its quiescent level). Both clip the current's sine, on opposite halves."""
    t = output_network(side, last)
    a, b, c, d = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    collector_impedance = np.abs((a * LOAD + b) / (c * LOAD + d))
    to_load = np.abs(LOAD / (c * LOAD + d))
    result = []
    for impedance, transfer in zip(np.atleast_1d(collector_impedance), np.atleast_1d(to_load)):
        high = room / impedance
        low = collector_current
        target = 10 ** (-1 / 20)
        start = min(low, high)
        amplitude = brentq(lambda x: clipped_fundamental(x, low, high) / x - target, start, 20 * max(low, high))
        current = clipped_fundamental(amplitude, low, high)
        # both sides deliver the same power
        watts = 2 * (current * transfer) ** 2 / (2 * LOAD)
        result.append(10 * np.log10(watts / 1e-3))
    return np.array(result)


def kelvin(celsius):
    return celsius + zero_Celsius
