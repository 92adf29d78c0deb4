"""Figures of the sp bench, from the single-ended 4-port in the run folder."""

import sys

import numpy as np

from .files import MeasureError, entry, run_file
from .sparams import common, db20, differential, highest, lowest, mixed_mode, read_smatrix, ripple, rollett

BAND = (24e9, 40e9)
WIDE = (0.1e9, 120e9)


def covers(freq, span, name):
    if freq[0] > span[0] * (1 + 1e-6) or freq[-1] < span[1] * (1 - 1e-6):
        raise MeasureError(f"{name} runs {freq[0]:g} to {freq[-1]:g} Hz, short of {span[0]:g} to {span[1]:g} Hz")


def figures(band_file, wide_file):
    freq, s = read_smatrix(band_file)
    covers(freq, BAND, band_file)
    dd = differential(mixed_mode(freq, s))
    s21 = db20(dd[:, 1, 0])
    s11 = db20(dd[:, 0, 0])
    s22 = db20(dd[:, 1, 1])

    wide_freq, wide_s = read_smatrix(wide_file)
    covers(wide_freq, WIDE, wide_file)
    # every point of the wide sweep counts, including the last one just past 120 GHz
    wide_mm = mixed_mode(wide_freq, wide_s)
    k, delta = rollett(differential(wide_mm))
    cm = common(wide_mm)
    cm_k, _ = rollett(cm)
    wide_s21 = db20(differential(wide_mm)[:, 1, 0])
    peak = int(np.argmax(wide_s21))

    return {
        "s21_min_db": lowest(freq, s21, BAND)[0],
        "s21_ripple_db": ripple(freq, s21, BAND),
        "s11_max_db": highest(freq, s11, BAND)[0],
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta)),
        "cm_gain_max_db": float(np.max(db20(cm[:, 1, 0]))),
        "cm_k_min": float(np.min(cm_k)),
        "s22_max_db": highest(freq, s22, BAND)[0],
        "s21_peak_db": float(wide_s21[peak]),
        "s21_peak_ghz": float(wide_freq[peak] / 1e9),
    }


def main():
    return entry("sp", lambda: figures(run_file("sp_band.txt"), run_file("sp_wide.txt")))


if __name__ == "__main__":
    sys.exit(main())
