"""Readers for the tables that the benches write with ngspice's wrdata."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that is missing, garbled or does not allow the measurement."""


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def read_table(path, columns=None):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Returns the column names and an array with one column per name. A complex
    vector appears as two columns of the same name (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    if columns is not None and names != list(columns):
        raise MeasureError(f"{path}: columns {names}, expected {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return names, data


def read_vectors(path, names):
    """Read a real table whose first column is the scale; returns scale and a dict."""
    _, data = read_table(path, columns=list(names))
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


def read_plan(path, names):
    """Read the two-line plan a deck echoes: names, then their values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != list(names) or len(lines[1]) != len(names):
        raise MeasureError(f"{path}: expected the names {list(names)} and one value each")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def read_wave(path, names):
    """Read a transient table with the given vectors after time; returns time and a dict."""
    return read_vectors(path, ["time"] + list(names))


def report(figures):
    """Print figures as 'name = value'; refuses a value that is not finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def entry(bench, measure):
    """Run measure(), print its figures and return the exit status."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0
