"""Output 1 dB compression from the stepped 32 GHz tone of the p1db bench."""

import sys

import numpy as np

from .files import MeasureError, entry, read_plan, read_wave, run_file
from .signals import compression_point, dbm, tones

PLAN = ["fin", "hold", "levels", "periods"]
WAVES = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)"]


def levels(t, waves, plan):
    """Available input power and output power in dBm, one pair for each level."""
    count = int(plan["levels"])
    if count != plan["levels"] or count < 3:
        raise MeasureError(f"{plan['levels']} levels")
    fin, periods = plan["fin"], plan["periods"]
    output = waves["v(outp)"] - waves["v(outn)"]
    source = waves["v(srcp)"] - waves["v(srcn)"]
    pin, pout = [], []
    for index in range(count):
        # the last whole periods before the next step
        start = (index + 1) * plan["hold"] - periods / fin
        pin.append(dbm(tones(t, source, fin, [1], start, periods)[0], 4 * 100))
        pout.append(dbm(tones(t, output, fin, [1], start, periods)[0], 100))
    return np.array(pin), np.array(pout)


def measure(folder_file=run_file):
    plan = read_plan(folder_file("p1db_plan.txt"), PLAN)
    t, waves = read_wave(folder_file("p1db_wave.txt"), WAVES)
    pin, pout = levels(t, waves, plan)
    for power_in, power_out in zip(pin, pout):
        print(f"level {power_in:7.2f} dBm in, {power_out:7.2f} dBm out, gain {power_out - power_in:6.2f} dB")
    op1db, ip1db = compression_point(pin, pout)
    print(f"input 1 dB compression {ip1db:.2f} dBm")
    return {"op1db_dbm": op1db}


def main():
    return entry("p1db", measure)


if __name__ == "__main__":
    sys.exit(main())
