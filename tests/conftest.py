from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_table(path, names, columns):
    """Write columns the way ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    data = np.column_stack(columns)
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in data:
            out.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def write_smatrix(path, freq, s):
    names, columns = ["frequency"], [np.asarray(freq, dtype=float)]
    for row in range(4):
        for column in range(4):
            names += [f"s_{row + 1}_{column + 1}"] * 2
            columns += [s[:, row, column].real, s[:, row, column].imag]
    write_table(path, names, columns)


def write_plan(path, values):
    with open(path, "w") as out:
        out.write(" ".join(values) + "\n")
        out.write(" ".join(f"{value:.10g}" for value in values.values()) + "\n")


@pytest.fixture
def cases():
    return CASES
