import numpy as np
import pytest

from conftest import write_smatrix
from measure import sp
from measure.files import MeasureError
from measure.sparams import common, differential, highest, lowest, mixed_mode, read_smatrix, ripple, rollett

# Hand-worked mixed-mode terms of the case at 24 GHz, ports inp inn outp outn:
# Sdd21 = (S31 - S32 - S41 + S42)/2 and so on.
SDD21 = 4.0 - 1.45j
SDD11 = -0.20 + 0.01j
SDD12 = 0.01 + 0.03j
SDD22 = 0.15 - 0.05j
SCC21 = 0.7 - 0.45j
SCD21 = 0.3 - 0.15j
SDC21 = 0.05j
SCALES = [1.0, 1.25, 0.8]


def check_terms(smm):
    assert smm[0, 1, 0] == pytest.approx(SDD21, abs=1e-9)
    assert smm[0, 0, 0] == pytest.approx(SDD11, abs=1e-9)
    assert smm[0, 0, 1] == pytest.approx(SDD12, abs=1e-9)
    assert smm[0, 1, 1] == pytest.approx(SDD22, abs=1e-9)
    assert smm[0, 3, 2] == pytest.approx(SCC21, abs=1e-9)
    assert smm[0, 3, 0] == pytest.approx(SCD21, abs=1e-9)
    assert smm[0, 1, 2] == pytest.approx(SDC21, abs=1e-9)
    for index, scale in enumerate(SCALES):
        assert smm[index, 1, 0] == pytest.approx(scale * SDD21, abs=1e-9)


def test_mixed_mode_bench_order(cases):
    freq, s = read_smatrix(cases / "asymmetric_4port.txt")
    check_terms(mixed_mode(freq, s))


def test_mixed_mode_other_order(cases, tmp_path):
    freq, s = read_smatrix(cases / "asymmetric_4port.txt")
    order = [0, 2, 1, 3]  # inp outp inn outn
    write_smatrix(tmp_path / "swapped.txt", freq, s[:, order][:, :, order])
    freq, swapped = read_smatrix(tmp_path / "swapped.txt")
    check_terms(mixed_mode(freq, swapped, pairs=((0, 2), (1, 3))))
    with pytest.raises(AssertionError):
        check_terms(mixed_mode(freq, swapped))


def test_mixed_mode_refuses_bad_pairs(cases):
    freq, s = read_smatrix(cases / "asymmetric_4port.txt")
    with pytest.raises(MeasureError):
        mixed_mode(freq, s, pairs=((0, 1), (1, 3)))


def test_rollett_hand_cases():
    # S11 0.5, S22 0.5, S12 0.1, S21 2: delta 0.05, K 0.5025/0.4
    # S11 0.6, S22 0.4j, S12 0.05, S21 4: delta -0.2+0.24j, K 0.5776/0.4
    s2 = np.array([[[0.5, 0.1], [2.0, 0.5]],
                   [[0.6, 0.05], [4.0, 0.4j]]], dtype=complex)
    k, delta = rollett(s2)
    assert k == pytest.approx([1.25625, 1.444], abs=1e-9)
    assert delta == pytest.approx([0.05, np.hypot(0.2, 0.24)], abs=1e-9)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_band_picks_both_orders(values):
    freq = np.array([24e9, 32e9, 40e9])
    low_at = freq[int(np.argmin(values))]
    high_at = freq[int(np.argmax(values))]
    assert lowest(freq, values, (24e9, 40e9)) == (1.0, low_at)
    assert highest(freq, values, (24e9, 40e9)) == (3.0, high_at)
    assert lowest(freq, values[::-1], (24e9, 40e9)) == (1.0, freq[::-1][int(np.argmin(values))])
    assert ripple(freq, values, (24e9, 40e9)) == 2.0


def test_band_limits_points():
    freq = np.array([20e9, 24e9, 40e9, 44e9])
    values = [-9.0, 1.0, 2.0, 9.0]
    assert lowest(freq, values, (24e9, 40e9)) == (1.0, 24e9)
    assert highest(freq, values, (24e9, 40e9)) == (2.0, 40e9)
    with pytest.raises(MeasureError):
        lowest(freq, values, (41e9, 43e9))


def two_port_set(k_first, k_second, swap):
    """A 4-port over two frequencies whose differential part is a chosen two-port at each."""
    freq = np.array([0.1e9, 120.2e9])
    s = np.zeros((2, 4, 4), dtype=complex)
    m = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    for index, dd in enumerate((k_first, k_second)):
        smm = np.zeros((4, 4), dtype=complex)
        smm[:2, :2] = dd
        smm[2, 2] = smm[3, 3] = 0.2
        smm[3, 2] = 0.1 * (2 - index if swap else index + 1)
        s[index] = np.linalg.inv(m) @ smm @ m
    return freq, s


@pytest.mark.parametrize("swap", [False, True])
def test_sp_figures_pick_worst_in_both_orders(tmp_path, swap):
    stable = np.array([[0.5, 0.1], [2.0, 0.5]])         # K 1.25625, |delta| 0.05
    marginal = np.array([[0.6, 0.05], [4.0, 0.4j]])     # K 1.444, |delta| 0.3124
    pair = (marginal, stable) if swap else (stable, marginal)
    freq, s = two_port_set(*pair, swap)
    write_smatrix(tmp_path / "wide.txt", freq, s)

    band = np.array([24e9, 32e9, 40e9])
    gains = [1.0, 1.25, 0.8][::-1] if swap else [1.0, 1.25, 0.8]
    sb = np.zeros((3, 4, 4), dtype=complex)
    m = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    for index, gain in enumerate(gains):
        match = 0.5 - 0.1 * index if swap else 0.3 + 0.1 * index
        output = [0.2, 0.35, 0.25][::-1][index] if swap else [0.2, 0.35, 0.25][index]
        smm = np.diag([match, output, 0.2, 0.2]).astype(complex)
        smm[1, 0] = 8.0 * gain
        smm[0, 1] = 0.01
        sb[index] = np.linalg.inv(m) @ smm @ m
    write_smatrix(tmp_path / "band.txt", band, sb)

    values = sp.figures(tmp_path / "band.txt", tmp_path / "wide.txt")
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(8.0 * 0.8), abs=1e-9)
    assert values["s21_ripple_db"] == pytest.approx(20 * np.log10(1.25 / 0.8), abs=1e-9)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert values["k_min"] == pytest.approx(1.25625, abs=1e-9)
    assert values["delta_max"] == pytest.approx(np.hypot(0.2, 0.24), abs=1e-9)
    assert values["cm_gain_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-9)
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(0.35), abs=1e-9)
    # the wide sweep's largest Sdd21 is the marginal two-port's 4.0, wherever it stands
    assert values["s21_peak_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-9)
    assert values["s21_peak_ghz"] == pytest.approx(120.2 if not swap else 0.1, abs=1e-9)


def test_sp_figures_refuse_short_sweep(tmp_path, cases):
    freq, s = read_smatrix(cases / "asymmetric_4port.txt")
    write_smatrix(tmp_path / "wide.txt", freq, s)
    with pytest.raises(MeasureError):
        sp.figures(cases / "asymmetric_4port.txt", tmp_path / "wide.txt")


def test_common_and_differential_blocks(cases):
    freq, s = read_smatrix(cases / "asymmetric_4port.txt")
    smm = mixed_mode(freq, s)
    assert differential(smm)[0, 1, 0] == pytest.approx(SDD21)
    assert common(smm)[0, 1, 0] == pytest.approx(SCC21)
