import numpy as np
import pytest

from measure.files import MeasureError
from measure.signals import compression_point, dbm, mean, peak_to_peak, tones


def uneven_time(stop, step, seed=7):
    """Time points with the uneven spacing of a transient run, and some repeated."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.sort(np.concatenate((t, t[::97])))


def test_fundamental_with_harmonics():
    f = 32e9
    t = uneven_time(3e-9, 1e-12)
    v = 0.2 + 0.3 * np.sin(2 * np.pi * f * t + 0.4) + 0.1 * np.cos(2 * np.pi * 2 * f * t) + 0.05 * np.sin(2 * np.pi * 3 * f * t)
    amplitudes = tones(t, v, f, [1, 2, 3], 1e-9, 32)
    assert np.abs(amplitudes) == pytest.approx([0.3, 0.1, 0.05], rel=1e-4)
    assert np.angle(amplitudes[0]) == pytest.approx(0.4 - np.pi / 2, abs=1e-3)


def test_three_tones_on_an_8_ghz_grid():
    t = uneven_time(4e-9, 1e-12)
    v = sum(a * np.sin(2 * np.pi * h * 8e9 * t + h) for a, h in ((0.02, 3), (0.01, 4), (0.005, 5)))
    v += 0.03 * np.sin(2 * np.pi * 64e9 * t)
    amplitudes = tones(t, v, 8e9, [3, 4, 5], 1.9e-9, 16)
    assert np.abs(amplitudes) == pytest.approx([0.02, 0.01, 0.005], rel=1e-3)


def test_tone_window_must_fit():
    t = uneven_time(1e-9, 1e-12)
    v = np.sin(2 * np.pi * 32e9 * t)
    with pytest.raises(MeasureError):
        tones(t, v, 32e9, [1], 0.5e-9, 32)
    with pytest.raises(MeasureError):
        tones(t, v, 32e9, [1], 0.1e-9, 2.5)


def test_dbm():
    # 1 V peak into 50 ohm is 10 mW
    assert dbm(1.0, 50) == pytest.approx(10.0)
    assert dbm(np.sqrt(0.8) * 10 ** (-30 / 20), 4 * 100) == pytest.approx(-30.0)


def rapp(pin_dbm, gain_db, psat_dbm, smoothness):
    amplitude = np.sqrt(10 ** ((pin_dbm + gain_db) / 10))
    saturation = np.sqrt(10 ** (psat_dbm / 10))
    out = amplitude / (1 + (amplitude / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return 10 * np.log10(out ** 2)


def rapp_op1db(psat_dbm, smoothness):
    x = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    return psat_dbm + 20 * np.log10(x) - 1


@pytest.mark.parametrize("smoothness", [1.0, 2.0, 3.0])
@pytest.mark.parametrize("step", [1.0, 1.5])
def test_compression_rapp(smoothness, step):
    # the lowest level sits far enough down to be the small-signal gain within 0.001 dB
    pin = np.concatenate(([-70.0, -60.0, -50.0, -40.0], np.arange(-30.0, 5.0, step)))
    op1db, ip1db = compression_point(pin, rapp(pin, 20.0, 8.0, smoothness))
    assert op1db == pytest.approx(rapp_op1db(8.0, smoothness), abs=0.05)
    assert ip1db == pytest.approx(op1db - 19.0, abs=0.001)


def test_compression_cubic_exact():
    # y = x - c x^3 gives a fundamental A (1 - 3/4 c A^2). Against the gain g0 at the lowest
    # level, 1 dB falls where 1 - 3/4 c A^2 = g0 10^-0.05.
    c = 0.2
    power = np.linspace(0.01, 1.2, 9)
    amplitude = np.sqrt(power)
    out = amplitude * (1 - 0.75 * c * power)
    pin, pout = 10 * np.log10(power), 20 * np.log10(out)
    reference = 1 - 0.75 * c * power[0]
    expected_in = 10 * np.log10((1 - reference * 10 ** -0.05) / (0.75 * c))
    op1db, ip1db = compression_point(pin, pout)
    assert ip1db == pytest.approx(expected_in, abs=1e-9)
    assert op1db == pytest.approx(expected_in + 20 * np.log10(reference) - 1, abs=1e-9)


def test_compression_not_reached():
    pin = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(MeasureError):
        compression_point(pin, rapp(pin, 20.0, 20.0, 2.0))


def test_compression_needs_rising_levels():
    pin = np.array([-10.0, -20.0, -5.0, 0.0])
    with pytest.raises(MeasureError):
        compression_point(pin, pin + 10)


def test_window_helpers():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, 1.0, 3.0)
    assert mean(t, v, 0.6e-9, 0.9e-9) == pytest.approx(3.0)
    assert peak_to_peak(t, v, 0.4e-9, 0.6e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        mean(t, v, 2e-9, 3e-9)
