import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import datasheet_plots  # noqa: E402
import touchstone  # noqa: E402

from measure.sparams import read_smatrix  # noqa: E402

P1DB_LOG = """\
level  -30.00 dBm in,  -10.89 dBm out, gain  19.11 dB
level  -22.00 dBm in,   -2.99 dBm out, gain  19.01 dB
level  -19.00 dBm in,   -0.10 dBm out, gain  18.90 dB
level  -15.50 dBm in,    3.15 dBm out, gain  18.65 dB
level  -11.00 dBm in,    7.01 dBm out, gain  18.01 dB
level   -8.00 dBm in,    9.22 dBm out, gain  17.22 dB
input 1 dB compression -11.45 dBm
op1db_dbm = 6.6635
"""


# Touchstone writer

def test_touchstone_round_trip_keeps_values_and_port_order(cases, tmp_path):
    freq, s = read_smatrix(cases / "asymmetric_4port.txt")
    path = touchstone.write(tmp_path / "ls_amp_case.s4p", freq, s, " asymmetric case")
    network = skrf.Network(str(path))
    assert network.nports == 4
    assert network.f == pytest.approx(freq, rel=1e-12)
    np.testing.assert_allclose(network.s, s, rtol=0, atol=1e-12)
    # S31 (inp to outp) and S13 differ in the case, so a transposed or reordered file fails here
    assert network.s[0, 2, 0] == pytest.approx(2.5 - 1.0j)
    assert network.s[0, 0, 2] == pytest.approx(0.02 + 0.01j)
    assert np.all(network.z0 == 50)
    assert "asymmetric case" in network.comments


def test_merge_sorts_and_keeps_shared_points_once(cases):
    freq, s = read_smatrix(cases / "asymmetric_4port.txt")
    wide = (np.array([1e9, 32e9, 100e9]), np.stack([s[0] * 0, s[1], s[2] * 0]))
    merged_freq, merged = touchstone.merge((freq, s), wide)
    assert list(merged_freq) == [1e9, 24e9, 32e9, 40e9, 100e9]
    np.testing.assert_array_equal(merged[1:4], s)


# p1db log

def test_p1db_log_levels_and_compression():
    pin, pout = datasheet_plots.parse_p1db_log(P1DB_LOG)
    assert list(pin) == [-30.0, -22.0, -19.0, -15.5, -11.0, -8.0]
    assert list(pout) == [-10.89, -2.99, -0.10, 3.15, 7.01, 9.22]
    op1db, ip1db = datasheet_plots.bench_compression(P1DB_LOG, pin, pout)
    assert (op1db, ip1db) == (6.6635, -11.45)


def test_p1db_log_disagreeing_with_its_levels_is_refused():
    text = P1DB_LOG.replace("op1db_dbm = 6.6635", "op1db_dbm = 6.8000")
    pin, pout = datasheet_plots.parse_p1db_log(text)
    with pytest.raises(datasheet_plots.PlotError, match="the bench gives"):
        datasheet_plots.bench_compression(text, pin, pout)


def test_p1db_log_without_levels_is_refused():
    text = "\n".join(line for line in P1DB_LOG.splitlines() if not line.startswith("level"))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.parse_p1db_log(text)


def test_p1db_log_garbled_level_is_refused():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.parse_p1db_log(P1DB_LOG.replace("-19.00 dBm in", "-19.00 dB in"))


# grid CSV

def test_grids_example_reads(cases):
    rows = datasheet_plots.read_grids(cases / "grids_example.csv")
    assert len(rows) == 36
    assert {row["process"] for row in rows} == {"tt", "ss", "ff"}
    assert {row["in_range"] for row in rows} == {0.0, 1.0}


def edited(cases, tmp_path, change):
    lines = (cases / "grids_example.csv").read_text().splitlines()
    path = tmp_path / "grids.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_grids_missing_column_is_refused(cases, tmp_path):
    def drop_nf(lines):
        return [",".join(field for index, field in enumerate(line.split(",")) if index != 5) for line in lines]
    with pytest.raises(datasheet_plots.PlotError, match="nf_db"):
        datasheet_plots.read_grids(edited(cases, tmp_path, drop_nf))


@pytest.mark.parametrize("bad", ["x.5", "", "nan"])
def test_grids_garbled_value_is_refused(cases, tmp_path, bad):
    def garble(lines):
        fields = lines[3].split(",")
        fields[3] = bad
        return lines[:3] + [",".join(fields)] + lines[4:]
    with pytest.raises(datasheet_plots.PlotError, match=":4:"):
        datasheet_plots.read_grids(edited(cases, tmp_path, garble))


def test_grids_empty_body_is_refused(cases, tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="no rows"):
        datasheet_plots.read_grids(edited(cases, tmp_path, lambda lines: lines[:1]))


def test_grids_in_range_must_be_flag(cases, tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="in_range"):
        datasheet_plots.read_grids(edited(cases, tmp_path, lambda lines: lines[:1] + [lines[1][:-1] + "2"]))


def test_grids_refusal_exits_non_zero(cases, tmp_path, monkeypatch, capsys):
    path = edited(cases, tmp_path, lambda lines: lines[:1])
    monkeypatch.setattr(sys, "argv", ["datasheet_plots.py", "--only", "grids", "--grids", str(path),
                                      "--doc", str(tmp_path / "doc")])
    assert datasheet_plots.main() == 1
    assert "no rows" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "grids.png").exists()
