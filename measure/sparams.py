"""Mixed-mode S-parameters, Rollett stability and band worst cases."""

import numpy as np
import skrf

from .files import MeasureError, read_table

PORTS = 4


def read_smatrix(path):
    """Read the single-ended 4-port that the sp bench writes (s_i_j, real and imaginary)."""
    columns = ["frequency"]
    for row in range(1, PORTS + 1):
        for column in range(1, PORTS + 1):
            columns += [f"s_{row}_{column}"] * 2
    _, data = read_table(path, columns=columns)
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], values.reshape(len(data), PORTS, PORTS)


def mixed_mode(freq, s, pairs=((0, 1), (2, 3)), z0=50.0):
    """Convert a single-ended 4-port to mixed mode.

    pairs gives the (positive, negative) port indices of the input and the
    output. The result is ordered d1, d2, c1, c2, so Sdd21 is [:, 1, 0] and
    Scc21 is [:, 3, 2].
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (PORTS, PORTS) or len(freq) != len(s):
        raise MeasureError(f"expected a 4-port over {len(freq)} points, got {s.shape}")
    order = [pairs[0][0], pairs[0][1], pairs[1][0], pairs[1][1]]
    if sorted(order) != list(range(PORTS)):
        raise MeasureError(f"port pairs {pairs} do not name each port once")
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq), unit="hz"),
                           s=s[:, order][:, :, order], z0=z0)
    network.se2gmm(p=2)
    return network.s


def differential(smm):
    return smm[:, 0:2, 0:2]


def common(smm):
    return smm[:, 2:4, 2:4]


def rollett(s2):
    """Rollett K and |delta| of a two-port given as [f, 2, 2]."""
    s2 = np.asarray(s2, dtype=complex)
    delta = s2[:, 0, 0] * s2[:, 1, 1] - s2[:, 0, 1] * s2[:, 1, 0]
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, len(s2) + 1), unit="hz"), s=s2)
    return network.stability, np.abs(delta)


def db20(values):
    return 20 * np.log10(np.abs(values))


def in_band(freq, values, band):
    mask = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if not np.any(mask):
        raise MeasureError(f"no point between {band[0]:g} and {band[1]:g} Hz")
    return freq[mask], np.asarray(values)[mask]


def lowest(freq, values, band):
    """Lowest value in the band and its frequency."""
    freq, values = in_band(freq, values, band)
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def highest(freq, values, band):
    """Highest value in the band and its frequency."""
    freq, values = in_band(freq, values, band)
    index = int(np.argmax(values))
    return float(values[index]), float(freq[index])


def ripple(freq, values, band):
    _, values = in_band(freq, values, band)
    return float(np.max(values) - np.min(values))
