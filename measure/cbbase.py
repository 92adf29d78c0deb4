"""CB base excursion and output power of the cbbase bench."""

import sys

import numpy as np

from .files import MeasureError, entry, read_plan, read_wave, run_file
from .signals import dbm, mean, tones

PLAN = ["fin", "ton", "tend", "periods"]
BASES = [f"v(xamp.xs{stage}.cbb{side})" for stage in (1, 2, 3) for side in ("p", "n")]
WAVES = ["v(outp)", "v(outn)"] + BASES
QUIET = 0.3e-9


def measure(folder_file=run_file):
    plan = read_plan(folder_file("cbbase_plan.txt"), PLAN)
    t, waves = read_wave(folder_file("cbbase_wave.txt"), WAVES)
    if plan["ton"] <= QUIET:
        raise MeasureError("no quiet window before the tone")
    toned = (t >= plan["ton"]) & (t < plan["tend"])
    if np.count_nonzero(toned) < 2:
        raise MeasureError("no time points while the tone is on")

    worst, worst_name = 0.0, ""
    for name in BASES:
        quiescent = mean(t, waves[name], plan["ton"] - QUIET, plan["ton"])
        excursion = float(np.max(np.abs(waves[name][toned] - quiescent)))
        print(f"{name}: quiescent {quiescent:.4f} V, largest excursion {excursion * 1e3:.2f} mV")
        if excursion >= worst:
            worst, worst_name = excursion, name

    start = plan["tend"] - plan["periods"] / plan["fin"]
    output = tones(t, waves["v(outp)"] - waves["v(outn)"], plan["fin"], [1], start, plan["periods"])[0]
    return {"dv_max_mv": 1e3 * worst, "pout_dbm": float(dbm(output, 100))}


def main():
    return entry("cbbase", measure)


if __name__ == "__main__":
    sys.exit(main())
