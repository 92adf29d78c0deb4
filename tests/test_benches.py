import numpy as np
import pytest

from conftest import write_plan, write_table
from measure import cbbase, func, p1db, startup
from measure.files import MeasureError


def folder(path):
    return lambda name: path / name


# p1db: a stepped tone through y = x - c x^3 has an exact compression point

def test_p1db_from_stepped_cubic(tmp_path):
    fin, hold, c = 32e9, 2e-9, 40.0
    levels = np.array([-30.0, -20.0, -16.0, -14.0, -12.0, -10.0, -8.0])
    t = np.arange(0, len(levels) * hold + 0.1e-9, 0.5e-12)
    index = np.minimum((t // hold).astype(int), len(levels) - 1)
    source = np.sqrt(0.8) * 10 ** (levels[index] / 20) * np.sin(2 * np.pi * fin * t)
    at_input = source / 2
    output = 3 * (at_input - c * at_input ** 3)
    write_plan(tmp_path / "p1db_plan.txt", {"fin": fin, "hold": hold, "levels": len(levels), "periods": 32})
    write_table(tmp_path / "p1db_wave.txt", ["time"] + p1db.WAVES,
                [t, output / 2, -output / 2, source / 2, -source / 2])

    # fundamental 3 A (1 - 3/4 c A^2) at the input amplitude A, input power A^2/(2 x 100)
    small = (np.sqrt(0.8) * 10 ** (-30 / 20) / 2) ** 2
    reference = 1 - 0.75 * c * small
    amplitude_squared = (1 - reference * 10 ** -0.05) / (0.75 * c)
    expected = 10 * np.log10(amplitude_squared / 200 / 1e-3) + 20 * np.log10(3 * reference) - 1
    figures = p1db.measure(folder(tmp_path))
    assert figures["op1db_dbm"] == pytest.approx(expected, abs=0.02)


# startup: settling error, and refusal of a reference that never started

def write_startup(path, reference, op_reference, op_stage3, tramp=1e-6):
    t = np.linspace(0, tramp + 3e-6, 4001)
    write_plan(path / "startup_plan.txt", {"tramp": tramp, "tsettle": 2e-6})
    write_plan(path / "startup_op.txt", {"reference": op_reference, "stage3": op_stage3})
    write_table(path / "startup_wave.txt", ["time"] + startup.WAVES, [t, reference(t), np.zeros_like(t)])


def test_startup_error_of_a_known_decay(tmp_path):
    tramp, tau = 1e-6, 0.5e-6
    wave = lambda t: np.where(t < tramp, t / tramp, 1 + 0.2 * np.exp(-np.maximum(t - tramp, 0) / tau))
    write_startup(tmp_path, wave, 1.0, 28e-3, tramp)
    figures = startup.measure(folder(tmp_path))
    final = 1 + 0.2 * np.exp(-3e-6 / tau)
    assert figures["settle_err_pct"] == pytest.approx(100 * 0.2 * (np.exp(-4) - np.exp(-6)) / final, rel=0.01)
    assert figures["ref_overshoot_pct"] == pytest.approx(100 * (1.2 - final) / final, rel=0.01)
    assert figures["ref_sense_mv"] == pytest.approx(1e3 * final, rel=1e-3)


def test_startup_refuses_dead_reference(tmp_path):
    # a dead core reads about the same tiny value at 2 us and at the end, so its error is near zero
    write_startup(tmp_path, lambda t: np.full_like(t, 1e-9), 1.0, 28e-3)
    with pytest.raises(MeasureError):
        startup.measure(folder(tmp_path))


def test_startup_refuses_dead_operating_point(tmp_path):
    write_startup(tmp_path, lambda t: np.full_like(t, 1e-9), 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        startup.measure(folder(tmp_path))


@pytest.mark.parametrize("final, expected", [(1.01, 1.0), (0.985, 1.5)])
def test_startup_agreement_with_operating_point(tmp_path, capsys, final, expected):
    write_startup(tmp_path, lambda t: np.full_like(t, final), 1.0, 28e-3)
    startup.measure(folder(tmp_path))
    assert f"start_err_pct = {expected:.4f}" in capsys.readouterr().out


def test_startup_refuses_two_percent_off(tmp_path):
    write_startup(tmp_path, lambda t: np.full_like(t, 1.03), 1.0, 28e-3)
    with pytest.raises(MeasureError):
        startup.measure(folder(tmp_path))


# cbbase: the largest excursion of six bases, in either order

@pytest.mark.parametrize("worst", [0, 5])
def test_cbbase_picks_largest_excursion(tmp_path, worst):
    fin, ton, tend = 32e9, 0.5e-9, 3e-9
    t = np.arange(0, tend + 0.05e-9, 0.5e-12)
    on = t >= ton
    bases = []
    for index in range(6):
        swing = 0.030 if index == worst else 0.004 * (index + 1)
        bases.append(1.3 + 0.01 * index + on * swing * np.sin(2 * np.pi * fin * t))
    output = 0.6 * on * np.sin(2 * np.pi * fin * t)
    write_plan(tmp_path / "cbbase_plan.txt", {"fin": fin, "ton": ton, "tend": tend, "periods": 32})
    write_table(tmp_path / "cbbase_wave.txt", ["time"] + cbbase.WAVES, [t, output / 2, -output / 2] + bases)
    figures = cbbase.measure(folder(tmp_path))
    assert figures["dv_max_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(10 * np.log10(0.6 ** 2 / 200 / 1e-3), abs=0.01)


# func: the kicks must die out, and the lowest tone gain is the one given

def kick_waves(t, plan, ring):
    waves = {name: np.full_like(t, 1.3) for name in func.BASES}
    response = np.zeros_like(t)
    for index in range(4):
        start = plan["tkick"] + index * plan["tslot"]
        after = np.maximum(t - start, 0)
        response += (t >= start) * 0.01 * np.sin(2 * np.pi * 90e9 * after) * ring(after)
    waves["v(outp)"] = 0.5 * response
    waves["v(outn)"] = -0.5 * response
    return waves


PLAN = {"tkick": 1e-9, "tslot": 5e-9}


def test_kicks_that_die_out():
    t = np.arange(0, 21.5e-9, 0.5e-12)
    func.kicks(t, kick_waves(t, PLAN, lambda after: np.exp(-after / 0.2e-9)), PLAN)


def test_kick_ratio_of_a_known_decay():
    # the late window opens 3.4 ns after the kick, so the ratio is about exp(-3.4 ns / tau)
    tau = 1.2e-9
    t = np.arange(0, 21.5e-9, 0.5e-12)
    ratio = func.kicks(t, kick_waves(t, PLAN, lambda after: np.exp(-after / tau)), PLAN)
    assert ratio == pytest.approx(np.exp(-3.4e-9 / tau), rel=0.05)


@pytest.mark.parametrize("tau", [np.inf, 3e-9])
def test_kicks_that_ring_on(tau):
    t = np.arange(0, 21.5e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        func.kicks(t, kick_waves(t, PLAN, lambda after: np.exp(-after / tau)), PLAN)


@pytest.mark.parametrize("gains_db", [[20.0, 18.0, 19.0], [18.5, 19.0, 20.0], [21.0, 20.0, 17.5]])
def test_tone_gain_lowest(gains_db):
    plan = {"fbase": 8e9, "tfft": 1e-9, "nperiods": 16}
    t = np.arange(0, 3.2e-9, 0.5e-12)
    amplitude = np.sqrt(0.8) * 10 ** (-30 / 20)
    source = sum(amplitude * np.sin(2 * np.pi * h * 8e9 * t) for h in (3, 4, 5))
    # gain into 100 ohm against the power available from 100 ohm: |out| = |source| 10^(G/20) / 2
    output = sum(amplitude / 2 * 10 ** (g / 20) * np.sin(2 * np.pi * h * 8e9 * t + 1.0)
                 for g, h in zip(gains_db, (3, 4, 5)))
    waves = {"v(outp)": output / 2, "v(outn)": -output / 2, "v(srcp)": source / 2, "v(srcn)": -source / 2}
    assert func.gains(t, waves, plan) == pytest.approx(min(gains_db), abs=1e-3)


@pytest.mark.parametrize("low_side", ["p", "n"])
def test_quiescent_figures(low_side):
    t = np.linspace(0, 1e-7, 201)
    ones = np.ones_like(t)
    waves = {"v(vcc)": 2.6 * ones, "vsup#branch": -0.05 * ones}
    for stage in (1, 2, 3):
        for side in ("p", "n"):
            # the feed current reads negative when the inductor is drawn from collector to vcc
            waves[f"@r.xamp.xlf{stage}{side}.rs[i]"] = -(stage * 5e-3 + (1e-3 if side == "p" else -1e-3)) * ones
            waves[f"v(xamp.xs{stage}.mid{side})"] = (0.5 if side == low_side else 0.6) * ones
            waves[f"v(xamp.c{stage}{side})"] = 2.4 * ones
    for name in ("v(xamp.e1p)", "v(xamp.e1n)", "v(xamp.e2)", "v(xamp.e3)"):
        waves[name] = 0.04 * ones
    figures = func.quiescent(t, waves, 0, 1e-7)
    assert figures["pdc_mw"] == pytest.approx(130.0)
    assert figures["stage3_ma"] == pytest.approx(15.0)
    assert figures["vce_ce2_v"] == pytest.approx(0.46)
    assert figures["vce_cb2_v"] == pytest.approx(1.8)


def test_quiescent_refuses_drifting_supply():
    t = np.linspace(0, 1e-7, 201)
    waves = {"v(vcc)": 2.6 * np.ones_like(t), "vsup#branch": -0.05 * (1 + 0.1 * t / 1e-7)}
    with pytest.raises(MeasureError):
        func.quiescent(t, waves, 0, 1e-7)
