"""Tone amplitudes, windows and the compression point."""

import numpy as np
from scipy.interpolate import CubicSpline

from .files import MeasureError

SAMPLES_PER_PERIOD = 256


def resample(t, v, start, stop, count):
    """Cubic-spline samples of v on count points from start, stop excluded."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    # ngspice repeats a time point at some breakpoints, which the spline cannot take
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, v = t[keep], v[keep]
    inside = np.flatnonzero((t >= start) & (t <= stop))
    if len(inside) < 4:
        raise MeasureError(f"too few time points between {start:.6g} and {stop:.6g} s")
    first, last = max(inside[0] - 2, 0), min(inside[-1] + 3, len(t))
    grid = start + (stop - start) * np.arange(count) / count
    return CubicSpline(t[first:last], v[first:last])(grid)


def tones(t, v, fbase, harmonics, start, periods):
    """Complex peak amplitudes of the given harmonics of fbase.

    The window holds a whole number of periods of fbase from start, so every
    harmonic falls on its own bin and the others leave it alone.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"window of {periods} periods is not a whole number")
    periods = int(periods)
    highest = max(harmonics)
    per_period = max(SAMPLES_PER_PERIOD, 8 * highest)
    count = periods * per_period
    samples = resample(t, v, start, start + periods / fbase, count)
    spectrum = np.fft.rfft(samples) * 2 / count
    return np.array([spectrum[harmonic * periods] for harmonic in harmonics])


def dbm(peak_volts, ohms):
    """Power in dBm of a sine of the given peak amplitude into ohms."""
    watts = np.abs(peak_volts) ** 2 / (2 * ohms)
    return 10 * np.log10(watts / 1e-3)


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    """Output and input power where the gain has fallen drop_db below that of the lowest level.

    Between the two levels that bracket the drop, the amplitude compression
    1 - 10**(-drop/20) is interpolated linearly against input power in watts,
    which is exact for a cubic characteristic.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pin_dbm.shape != pout_dbm.shape or len(pin_dbm) < 3:
        raise MeasureError("need at least three input levels with an output each")
    if not np.all(np.isfinite(pin_dbm)) or not np.all(np.isfinite(pout_dbm)):
        raise MeasureError("a power level is not finite")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasureError("input levels must rise")

    gain = pout_dbm - pin_dbm
    drop = gain[0] - gain
    over = np.flatnonzero(drop >= drop_db)
    if not len(over):
        raise MeasureError(f"gain fell only {np.max(drop):.2f} dB, short of {drop_db} dB")
    upper = over[0]
    if upper == 0:
        raise MeasureError("the lowest level is already compressed")
    lower = upper - 1

    squeeze = 1 - 10 ** (-drop / 20)
    target = 1 - 10 ** (-drop_db / 20)
    watts = 10 ** (pin_dbm / 10)
    fraction = (target - squeeze[lower]) / (squeeze[upper] - squeeze[lower])
    pin_point = 10 * np.log10(watts[lower] + fraction * (watts[upper] - watts[lower]))
    return pin_point + gain[0] - drop_db, pin_point


def peak_to_peak(t, v, start, stop):
    t = np.asarray(t)
    mask = (t >= start) & (t < stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"too few time points between {start:.6g} and {stop:.6g} s")
    window = np.asarray(v)[mask]
    return float(np.max(window) - np.min(window))


def mean(t, v, start, stop):
    """Time average of v from start to stop (trapezoidal, on the simulator's own points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"too few time points between {start:.6g} and {stop:.6g} s")
    return float(np.trapezoid(v[mask], t[mask]) / (t[mask][-1] - t[mask][0]))
