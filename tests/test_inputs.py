import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import write_plan
from measure.files import MeasureError, read_plan, read_table
from measure.sparams import read_smatrix

ROOT = Path(__file__).resolve().parent.parent
ENTRIES = ["sp", "p1db", "cbbase", "startup", "func"]


def garble(source, target, line, text):
    lines = source.read_text().splitlines()
    lines[line] = text
    target.write_text("\n".join(lines) + "\n")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_smatrix(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        read_smatrix(tmp_path / "empty.txt")


@pytest.mark.parametrize("line, text", [
    (2, " 3.2e10 0.1 nan" + " 0.1" * 30),
    (2, " 3.2e10 0.1 oops" + " 0.1" * 30),
    (2, " 3.2e10 0.1"),
    (0, " frequency s_1_1 s_1_1"),
    (1, " 5.0e10" + " 0.1" * 32),
])
def test_garbled_smatrix(cases, tmp_path, line, text):
    garble(cases / "asymmetric_4port.txt", tmp_path / "garbled.txt", line, text)
    with pytest.raises(MeasureError):
        read_smatrix(tmp_path / "garbled.txt")


def test_wrong_vector_names(tmp_path):
    (tmp_path / "wave.txt").write_text(" time v(outp)\n 0 1\n 1e-12 2\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "wave.txt", columns=["time", "v(outn)"])


def test_garbled_plan(tmp_path):
    write_plan(tmp_path / "plan.txt", {"fin": 32e9, "hold": 6e-9})
    assert read_plan(tmp_path / "plan.txt", ["fin", "hold"]) == {"fin": 32e9, "hold": 6e-9}
    with pytest.raises(MeasureError):
        read_plan(tmp_path / "plan.txt", ["fin", "hold", "levels"])
    (tmp_path / "plan.txt").write_text("fin hold\n32e9\n")
    with pytest.raises(MeasureError):
        read_plan(tmp_path / "plan.txt", ["fin", "hold"])


@pytest.mark.parametrize("name", ENTRIES)
def test_entry_fails_without_inputs(tmp_path, name):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", f"measure.{name}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("name", ENTRIES)
def test_entry_fails_without_run_folder(name):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", f"measure.{name}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
