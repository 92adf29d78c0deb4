import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import reduce  # noqa: E402


def devices_of(text):
    _, _, devices, capacitors, _ = reduce.parse(text)
    return {device.name: device for device in devices}, capacitors


@pytest.fixture
def reduced(cases):
    return devices_of(reduce.reduce((cases / "extracted_cell.spice").read_text()))


def test_stripes_become_one_bent_resistor(reduced):
    devices, _ = reduced
    chain = devices["X0"]
    assert sorted(chain.nets[:2]) == ["a", "b"]
    assert chain.params["b"] == "2"
    # three 10 um stripes: each joint adds two heads (2 x 9 ohm at 0.5 um) less one bend of the model
    head = 2 * 9.0 * 0.51e-6 / 7.0
    bend = 2 / 1.85 * 0.51e-6 + 0.18e-6
    assert reduce.number(chain.params["l"]) == pytest.approx((30e-6 + 2 * (head - bend)) / 3, rel=1e-4)
    assert "X1" not in devices and "X2" not in devices


def test_a_tapped_chain_is_kept(reduced):
    devices, _ = reduced
    assert devices["X5"].nets[:2] == ["c", "t"] and devices["X6"].nets[:2] == ["t", "vss"]
    assert "b" not in devices["X5"].params


def test_fingers_merge_in_either_orientation(reduced):
    devices, _ = reduced
    pmos = devices["X3"]
    assert "X4" not in devices
    assert reduce.number(pmos.params["w"]) == pytest.approx(20e-6)
    assert pmos.params["ng"] == "2"
    assert reduce.number(pmos.params["ad"]) == pytest.approx(3.8e-12)
    assert reduce.number(pmos.params["ps"]) == pytest.approx(20.76e-6)


def test_parallel_resistors_add_width(reduced):
    devices, _ = reduced
    assert reduce.number(devices["X8"].params["w"]) == pytest.approx(20e-6)
    assert "X9" not in devices


def test_capacitance_moves_to_the_chain_ends(reduced):
    _, capacitors = reduced
    total = {tuple(sorted(pair[:2])): pair[2] for pair in capacitors}
    # m1 to vss (0.4 fF) and m2 to c (0.2 fF) end up split between a and b; m1 to m2 lies inside the chain
    assert total[("a", "vss")] == pytest.approx(0.2e-15)
    assert total[("b", "vss")] == pytest.approx(0.2e-15)
    assert total[("a", "c")] == pytest.approx(0.3e-15 + 0.1e-15)
    assert total[("b", "c")] == pytest.approx(0.1e-15)
    assert sum(pair[2] for pair in capacitors) == pytest.approx(1.0e-15 - 0.1e-15)


def test_ports_are_never_removed(cases):
    text = (cases / "extracted_cell.spice").read_text().replace(".subckt cell a b c g vcc vss",
                                                                ".subckt cell a b c g m1 vcc vss")
    devices, _ = devices_of(reduce.reduce(text))
    assert devices["X0"].nets[:2] == ["a", "m1"]


@pytest.mark.parametrize("line", ["X9 a b", "Qbad a b c npn", "Cw9 a b"])
def test_garbled_lines_fail(cases, line):
    text = (cases / "extracted_cell.spice").read_text().replace(".ends cell", line + "\n.ends cell")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text)


def test_missing_file_fails(tmp_path, capsys):
    sys.argv = ["reduce", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]
    assert reduce.main() == 1
    assert "none.spice" in capsys.readouterr().err
