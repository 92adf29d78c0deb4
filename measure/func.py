"""Figures of the func bench: quiescent power, the DC stack, the kicks and the tone gains."""

import sys

import numpy as np

from .files import MeasureError, entry, read_plan, read_wave, report, run_file
from .signals import mean, peak_to_peak, tones

PLAN = ["tquiet", "tkick", "tslot", "tfft", "fbase", "nperiods"]
STAGES = (1, 2, 3)
SIDES = ("p", "n")
# top-level nets: CB collectors and CE emitters (stage 1 has one emitter a side)
COLLECTORS = {(stage, side): f"v(xamp.c{stage}{side})" for stage in STAGES for side in SIDES}
EMITTERS = {(1, "p"): "v(xamp.e1p)", (1, "n"): "v(xamp.e1n)",
            (2, "p"): "v(xamp.e2)", (2, "n"): "v(xamp.e2)",
            (3, "p"): "v(xamp.e3)", (3, "n"): "v(xamp.e3)"}
BASES = [f"v(xamp.xs{stage}.cbb{side})" for stage in STAGES for side in SIDES]
WAVES = (["v(vcc)", "vsup#branch", "v(outp)", "v(outn)", "v(srcp)", "v(srcn)"] + BASES
         + [f"v(xamp.xs{stage}.mid{side})" for stage in STAGES for side in SIDES]
         + [COLLECTORS[(stage, side)] for stage in STAGES for side in SIDES]
         + ["v(xamp.e1p)", "v(xamp.e1n)", "v(xamp.e2)", "v(xamp.e3)"]
         + [f"@r.xamp.xlf{stage}{side}.rs[i]" for stage in STAGES for side in SIDES])
KICKS = ["differential, 50 ohm to ground", "common mode, 50 ohm to ground",
         "differential, floating 100 ohm", "common mode, floating 100 ohm"]
HARMONICS = (3, 4, 5)

# A kick has died out when the late peak to peak is a tenth of the early one. Below
# the floor the early swing counts as the floor, so a signal that barely moved can't
# fail on noise.
DECAY_RATIO = 0.1
DECAY_FLOOR = 0.5e-3
SUPPLY_DRIFT = 0.01


def quiescent(t, waves, start, stop):
    half = 0.5 * (start + stop)
    current = -waves["vsup#branch"]
    early, late = mean(t, current, start, half), mean(t, current, half, stop)
    if early <= 0 or abs(late - early) > SUPPLY_DRIFT * early:
        raise MeasureError(f"supply current {early * 1e3:.3f} mA then {late * 1e3:.3f} mA: bias has not settled")

    figures = {"pdc_mw": 1e3 * mean(t, waves["v(vcc)"] * current, start, stop)}
    # The feed inductor may sit either way round, so its current counts by magnitude.
    for stage in STAGES:
        feeds = [abs(mean(t, waves[f"@r.xamp.xlf{stage}{side}.rs[i]"], start, stop)) for side in SIDES]
        figures[f"stage{stage}_ma"] = 1e3 * float(np.mean(feeds))
    for stage in STAGES:
        ce = [mean(t, waves[f"v(xamp.xs{stage}.mid{side})"] - waves[EMITTERS[(stage, side)]], start, stop)
              for side in SIDES]
        figures[f"vce_ce{stage}_v"] = min(ce)
    for stage in STAGES:
        cb = [mean(t, waves[COLLECTORS[(stage, side)]] - waves[f"v(xamp.xs{stage}.mid{side})"], start, stop)
              for side in SIDES]
        figures[f"vce_cb{stage}_v"] = min(cb)
    return figures


def kicks(t, waves, plan):
    """Largest late-to-early ratio over the kicks; prints it, and raises when a response has not died out."""
    watched = {"output, differential": waves["v(outp)"] - waves["v(outn)"],
               "output, common mode": 0.5 * (waves["v(outp)"] + waves["v(outn)"])}
    watched.update({name: waves[name] for name in BASES})
    slot = plan["tslot"]
    failures = []
    largest = 0.0
    for index, kick in enumerate(KICKS):
        start = plan["tkick"] + index * slot
        worst, worst_name = 0.0, ""
        for name, wave in watched.items():
            early = peak_to_peak(t, wave, start, start + 1e-9)
            late = peak_to_peak(t, wave, start + slot - 1.6e-9, start + slot - 0.6e-9)
            ratio = late / max(early, DECAY_FLOOR)
            if ratio > DECAY_RATIO:
                failures.append(f"{kick}: {name} still moves {late * 1e3:.3f} mV peak to peak "
                                f"({early * 1e3:.3f} mV after the kick)")
            if ratio >= worst:
                worst, worst_name = ratio, name
        largest = max(largest, worst)
        print(f"kick {index + 1} ({kick}): largest late to early ratio {worst:.3g} ({worst_name})")
    report({"kick_ratio_max": largest})
    if failures:
        raise MeasureError("a kick did not die out, so no gain is given: " + "; ".join(failures))
    return largest


def gains(t, waves, plan):
    out = tones(t, waves["v(outp)"] - waves["v(outn)"], plan["fbase"], HARMONICS, plan["tfft"], plan["nperiods"])
    source = tones(t, waves["v(srcp)"] - waves["v(srcn)"], plan["fbase"], HARMONICS, plan["tfft"], plan["nperiods"])
    if np.any(np.abs(source) == 0):
        raise MeasureError("no tone at the source")
    # output power into 100 ohm over the power available from 100 ohm: |out|^2/200 over |source|^2/800
    gain = 20 * np.log10(np.abs(out) / np.abs(source)) + 10 * np.log10(4)
    for harmonic, value in zip(HARMONICS, gain):
        print(f"tone {harmonic * plan['fbase'] / 1e9:g} GHz: gain {value:.3f} dB")
    return float(np.min(gain))


def measure(folder_file=run_file):
    plan = read_plan(folder_file("func_plan.txt"), PLAN)
    t, waves = read_wave(folder_file("func_wave.txt"), WAVES)
    # the DC figures stand even when a kick rings on, the gain does not
    report(quiescent(t, waves, plan["tquiet"], plan["tkick"]))
    kicks(t, waves, plan)
    return {"gain_min_db": gains(t, waves, plan)}


def main():
    return entry("func", measure)


if __name__ == "__main__":
    sys.exit(main())
