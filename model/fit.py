"""Hybrid-pi fit of one cascode stage, from its differential two-port."""

from dataclasses import asdict, dataclass

import numpy as np
import skrf
from scipy.optimize import least_squares

from measure.sparams import differential, mixed_mode

# The stage as one compound transistor, half circuit. Behind rb the intrinsic base sees rpi and Cpi to the
# CE's emitter, Cmu to the CE's collector (the CB's emitter, an AC ground), and cbase to ground (the base net's
# wiring). The CB passes the CE's collector current on with a delay, Cmu's share included.
NAMES = ("rb", "re", "rpi", "cpi", "cmu", "cbase", "gm", "tau", "cout", "r0")

# plausible ranges for the npn13G2 cascodes of this amplifier; a fit outside is refused
RANGES = {
    "rb": (0.5, 300.0),
    "re": (0.05, 50.0),
    "rpi": (20.0, 1e5),
    "cpi": (1e-15, 2e-12),
    "cmu": (0.0, 200e-15),
    "cbase": (0.0, 200e-15),
    "gm": (1e-3, 5.0),
    "tau": (0.0, 5e-12),
    "cout": (1e-15, 500e-15),
    "r0": (50.0, 1e7),
}

# worst relative error of the fitted Y-parameters that is still accepted
MAX_ERROR = 0.05


class FitError(Exception):
    """A fit that did not converge, or whose parameters left their range."""


@dataclass
class Stage:
    rb: float
    re: float
    rpi: float
    cpi: float
    cmu: float
    cbase: float
    gm: float
    tau: float
    cout: float
    r0: float

    def alpha(self, omega):
        """The CB's current gain, a pure delay; its base takes the rest of the CE's collector current."""
        return np.exp(-1j * omega * self.tau)

    def zpi(self, omega):
        return 1 / (1 / self.rpi + 1j * omega * self.cpi)

    def zout(self, omega):
        return 1 / (1 / self.r0 + 1j * omega * self.cout)

    def junction(self, omega, ze=0.0):
        """Impedance from the intrinsic base through the junction and the emitter, whose current is the
        CE's base current plus its collector current."""
        return self.zpi(omega) + (self.re + ze) * (1 + self.gm * self.zpi(omega))

    def inner_admittance(self, omega, ze=0.0):
        return 1 / self.junction(omega, ze) + 1j * omega * (self.cmu + self.cbase)

    def zin(self, omega, ze=0.0):
        return self.rb + 1 / self.inner_admittance(omega, ze)

    def current_gain(self, omega, ze=0.0):
        """Output collector current over base current, falling as 1/f above the beta corner."""
        per_volt = self.gm * self.zpi(omega) / self.junction(omega, ze) - 1j * omega * self.cmu
        return self.alpha(omega) * per_volt / self.inner_admittance(omega, ze)

    def transconductance(self, omega, ze=0.0):
        """Output collector current over base voltage."""
        return self.current_gain(omega, ze) / self.zin(omega, ze)


# nodes of the hybrid-pi
BASE, COLLECTOR, INNER_BASE, INNER_EMITTER, EMITTER = range(5)


def admittance_matrix(stage, omega, ze=0.0, zs=None):
    """Nodal admittance matrix [f, 5, 5] of the stage's hybrid-pi, with ze in series with the emitter and,
    if given, zs from the base to ground."""
    omega = np.asarray(omega, dtype=float)
    ze = np.broadcast_to(np.asarray(ze, dtype=complex), omega.shape)
    y = np.zeros((len(omega), 5, 5), dtype=complex)

    def branch(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    branch(BASE, INNER_BASE, 1 / stage.rb)
    branch(INNER_BASE, INNER_EMITTER, 1 / stage.rpi + 1j * omega * stage.cpi)
    branch(INNER_BASE, None, 1j * omega * (stage.cmu + stage.cbase))
    branch(INNER_EMITTER, EMITTER, 1 / stage.re)
    # a short emitter is a large admittance, not an infinite one
    branch(EMITTER, None, 1 / np.where(np.abs(ze) > 1e-6, ze, 1e-6))
    branch(COLLECTOR, None, 1 / stage.r0 + 1j * omega * stage.cout)
    if zs is not None:
        branch(BASE, None, 1 / np.asarray(zs))

    # the CE's current leaves the inner emitter; the delayed part of it, with Cmu's, reaches the collector
    out = stage.gm * stage.alpha(omega)
    y[:, COLLECTOR, INNER_BASE] += out - stage.alpha(omega) * 1j * omega * stage.cmu
    y[:, COLLECTOR, INNER_EMITTER] -= out
    y[:, INNER_EMITTER, INNER_BASE] -= stage.gm
    y[:, INNER_EMITTER, INNER_EMITTER] += stage.gm
    return y


def two_port(stage, freq, ze=0.0):
    """Y-parameters [f, 2, 2] between base and collector, with the emitter's far end grounded."""
    y = admittance_matrix(stage, 2 * np.pi * np.asarray(freq, dtype=float), ze)
    outer, inner = [BASE, COLLECTOR], [INNER_BASE, INNER_EMITTER, EMITTER]
    yoo = y[:, outer][:, :, outer]
    yoi = y[:, outer][:, :, inner]
    yio = y[:, inner][:, :, outer]
    yii = y[:, inner][:, :, inner]
    return yoo - yoi @ np.linalg.solve(yii, yio)


def half_circuit(freq, s):
    """Half-circuit Y-parameters of a symmetric stage from its single-ended 4-port (bp, bn, cp, cn)."""
    dd = differential(mixed_mode(freq, s))
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq), unit="hz"), s=dd, z0=100.0)
    # differential voltage is vp - vn and differential current (ip - in)/2, so Ydd is half of Y
    return 2 * network.y


def first_guess(freq, y):
    omega = 2 * np.pi * np.asarray(freq)
    low = 0
    cout = max(float(np.median(y[:, 1, 1].imag / omega)), 2 * RANGES["cout"][0])
    r0 = float(np.clip(1 / max(y[low, 1, 1].real, 1e-7), *RANGES["r0"]))
    gm = float(np.clip(1.3 * abs(y[low, 1, 0]), 2 * RANGES["gm"][0], RANGES["gm"][1] / 2))
    return Stage(rb=10.0, re=2.0, rpi=200 / gm, cpi=gm / (2 * np.pi * 200e9), cmu=10e-15, cbase=10e-15, gm=gm,
                 tau=0.5e-12, cout=cout, r0=r0)


# these may be zero, so they are fitted on a linear scale in picoseconds and femtofarads
LINEAR = {"tau": 1e-12, "cmu": 1e-15, "cbase": 1e-15}


def _scaled(name, value):
    return value / LINEAR[name] if name in LINEAR else np.log(value)


def _pack(stage, free):
    return np.array([_scaled(name, getattr(stage, name)) for name in free])


def _unpack(vector, free, fixed):
    values = {name: value * LINEAR[name] if name in LINEAR else float(np.exp(value)) for name, value in zip(free, vector)}
    return Stage(**values, **fixed)


def _bounds(free):
    low = [_scaled(name, RANGES[name][0]) if RANGES[name][0] > 0 or name in LINEAR else -np.inf for name in free]
    high = [_scaled(name, RANGES[name][1]) for name in free]
    return np.array(low), np.array(high)


def scales(y):
    """Each Y-parameter's rms size. The cascode's Y12 is two to three decades below Y11 and does not follow a
    single feedback capacitance, so it is weighed against Y11: it matters only as far as it moves the input."""
    scale = np.sqrt(np.mean(np.abs(y) ** 2, axis=0))
    scale[0, 1] = scale[0, 0]
    return scale


def relative_error(stage, freq, y, ze=0.0):
    """Worst error of any Y-parameter against its scale."""
    return float(np.max(np.abs(two_port(stage, freq, ze) - y) / scales(y)))


def fit(freq, y, fixed=None, ze=0.0, guess=None):
    """The Stage whose two-port is closest to y [f, 2, 2] over freq, with the parameters in fixed held.

    From the terminals alone gm trades against re (both set the low-frequency transconductance), so the
    bench holds gm at the value that the device model reports at the operating point."""
    fixed = dict(fixed or {})
    free = [name for name in NAMES if name not in fixed]
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if y.ndim != 3 or y.shape[1:] != (2, 2) or len(freq) != len(y) or len(freq) < 6:
        raise FitError(f"expected a two-port over at least 6 frequencies, got {y.shape}")
    if not np.all(np.isfinite(y)):
        raise FitError("a Y-parameter is not finite")
    scale = scales(y)

    def residual(vector):
        error = (two_port(_unpack(vector, free, fixed), freq, ze) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    low, high = _bounds(free)
    start = guess or first_guess(freq, y)
    for name, value in fixed.items():
        setattr(start, name, value)
    start = np.clip(_pack(start, free), low + 1e-9, high - 1e-9)
    result = least_squares(residual, start, bounds=(low, high), x_scale="jac", xtol=1e-12, ftol=1e-12,
                           gtol=1e-12, max_nfev=20000)
    stage = _unpack(result.x, free, fixed)
    error = relative_error(stage, freq, y, ze)
    if not result.success or error > MAX_ERROR:
        raise FitError(f"the fit misses the two-port by {100 * error:.1f} % ({result.message})")
    check_ranges(stage)
    return stage, error


def check_ranges(stage):
    for name, value in asdict(stage).items():
        low, high = RANGES[name]
        # a parameter pinned at a bound is as doubtful as one outside it
        if not low <= value <= high or value >= 0.999 * high or (low > 0 and value <= 1.001 * low):
            raise FitError(f"{name} = {value:.4g} is outside its range {low:g} to {high:g}")
