"""Reference settling of the startup bench, checked against the started operating point."""

import sys

import numpy as np

from .files import MeasureError, entry, read_plan, read_wave, report, run_file

PLAN = ["tramp", "tsettle"]
OPERATING = ["reference", "stage3"]
WAVES = ["v(xamp.xref.sense_p)", "v(xamp.xref.sense_n)"]

# A started amplifier draws milliamperes in stage 3, a dead reference leaves it near zero.
STARTED_STAGE3 = 1e-3
AGREEMENT = 0.02
FINAL_SPAN = 50e-9


def measure(folder_file=run_file):
    plan = read_plan(folder_file("startup_plan.txt"), PLAN)
    operating = read_plan(folder_file("startup_op.txt"), OPERATING)
    t, waves = read_wave(folder_file("startup_wave.txt"), WAVES)
    reference = waves["v(xamp.xref.sense_p)"] - waves["v(xamp.xref.sense_n)"]

    if abs(operating["stage3"]) < STARTED_STAGE3 or operating["reference"] <= 0:
        raise MeasureError(f"the operating point is not started (stage 3 draws {abs(operating['stage3']) * 1e3:.4f} mA, "
                           f"reference reads {operating['reference']:.4g} V)")

    final_window = t >= t[-1] - FINAL_SPAN
    if np.count_nonzero(final_window) < 2:
        raise MeasureError("too few time points at the end of the run")
    final = float(np.mean(reference[final_window]))
    mismatch = abs(final - operating["reference"]) / operating["reference"]
    print(f"reference at the end {final:.6g} V, started operating point {operating['reference']:.6g} V")
    report({"start_err_pct": 100 * mismatch})
    if mismatch > AGREEMENT:
        raise MeasureError(f"the reference ends {100 * mismatch:.1f} % away from its started operating point")

    settle = plan["tramp"] + plan["tsettle"]
    window = t >= settle
    if np.count_nonzero(window) < 2 or t[-1] - settle < 2 * FINAL_SPAN:
        raise MeasureError(f"the run ends at {t[-1]:.4g} s, too soon after {settle:.4g} s")
    error = 100 * float(np.max(np.abs(reference[window] - final))) / final
    overshoot = 100 * max(0.0, float(np.max(reference) - final)) / final
    # sense_p to sense_n carries half the core current through rppd
    return {"settle_err_pct": error, "ref_overshoot_pct": overshoot, "ref_sense_mv": 1e3 * final}


def main():
    return entry("startup", measure)


if __name__ == "__main__":
    sys.exit(main())
