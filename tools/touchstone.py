"""Write the single-ended 4-port of the extracted core at each locked corner as build/touchstone/ls_amp_CORNER.s4p."""

import argparse
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.files import MeasureError  # noqa: E402
from measure.sp import BAND, WIDE, covers  # noqa: E402
from measure.sparams import db20, differential, lowest, mixed_mode, read_smatrix  # noqa: E402
from tools import sweep  # noqa: E402

CONFIG = "signoff/lagoon_stagger.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CORE = ["ls_stage1", "ls_stage2", "ls_stage3", "ls_cbbias"]
PORTS = ["inp", "inn", "outp", "outn"]
Z0 = 50.0


class RunError(Exception):
    """A corner whose run or its files cannot give a Touchstone file."""


def corner_settings():
    """Process, vdd, temperature and kit corners of each locked corner, from the configuration."""
    project = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    settings = {corner["name"]: corner for corner in limits.get("corner", [])}
    missing = [name for name in CORNERS if name not in settings]
    if missing:
        raise RunError(f"{CONFIG} has no corner {', '.join(missing)}")
    return settings


def describe(corner):
    """One line for a corner, such as 'ss_hot: process ss, vdd 2.4 V, temp 125 C, res wcs, cap wcs, hbt wcs'."""
    words = [f"process {corner['process']}", f"vdd {corner['vdd']:g} V", f"temp {corner['temp']:g} C"]
    words += [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return f"{corner['name']}: " + ", ".join(words)


def merge(band, wide):
    """Both sweeps as one list in rising frequency; a point the band repeats is kept once."""
    freq = np.concatenate([band[0], wide[0]])
    s = np.concatenate([band[1], wide[1]])
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]
    keep = np.ones(len(freq), dtype=bool)
    keep[1:] = np.diff(freq) > freq[1:] * 1e-9
    return freq[keep], s[keep]


def write(path, freq, s, comments):
    """Write a 4-port in GHz, real and imaginary, ports in the order of s."""
    frequency = skrf.Frequency.from_f(np.asarray(freq) / 1e9, unit="ghz")
    network = skrf.Network(frequency=frequency, s=s, z0=Z0, comments=comments)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path), form="ri")
    if not path.is_file():
        raise RunError(f"{path} was not written")
    return path


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_folder(out, corner):
    """The folder in which signoff left the corner's own sp run (not its --at variants)."""
    found = sorted(out.glob(f"**/sp/{corner}/sp_band.txt"))
    if len(found) != 1:
        raise RunError(f"{len(found)} copies of sp_band.txt for {corner} under {shown(out)}")
    return found[0].parent


def check_run(folder, corner):
    """Refuse a run that did not simulate the extracted core at the corner's own settings."""
    cells = (folder / "cells.spice").read_text() if (folder / "cells.spice").is_file() else ""
    schematic = [cell for cell in CORE if f"* {cell}, extracted by the project" not in cells]
    if schematic:
        raise RunError(f"{', '.join(schematic)} not from the extracted layout in {shown(folder / 'cells.spice')}")
    deck = (folder / "run.sp").read_text().splitlines() if (folder / "run.sp").is_file() else []
    setting = corner_settings()[corner]
    expected = {f".temp {setting['temp']:g}", f".param vdd={setting['vdd']:g}"}
    if not expected <= {line.strip() for line in deck}:
        raise RunError(f"{shown(folder / 'run.sp')} does not hold {' and '.join(sorted(expected))}")


def simulate(corner, work, target):
    (target / f"ls_amp_{corner}.s4p").unlink(missing_ok=True)
    out = work / f"touchstone_{corner}"
    if out.exists():
        shutil.rmtree(out)
    started = datetime.now(timezone.utc)
    run = sweep.simulate(CONFIG, "sp", corner, out.relative_to(ROOT))
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(run.output)
    if run.error or "s21_min_db" not in run.figures:
        raise RunError(run.error or "signoff printed no s21_min_db")
    bench_s21 = run.figures["s21_min_db"]
    folder = run_folder(out, corner)
    check_run(folder, corner)

    band = read_smatrix(folder / "sp_band.txt")
    covers(band[0], BAND, folder / "sp_band.txt")
    wide = read_smatrix(folder / "sp_wide.txt")
    covers(wide[0], WIDE, folder / "sp_wide.txt")
    freq, s = merge(band, wide)

    comments = "\n".join([
        " Lagoon-Stagger ls_amp, single-ended 4-port, ports 1 to 4 are " + " ".join(PORTS) + f", {Z0:g} ohm each",
        " netlist: extracted core (" + " ".join(CORE) + " from build/reduced), ls_ref and the networks"
        " of cells/ls_amp.spice from their schematics",
        " corner " + describe(corner_settings()[corner]),
        " run: " + " ".join(run.command) + f", {started:%Y-%m-%d %H:%M} UTC",
        f" points: sp_band.txt ({len(band[0])}) and sp_wide.txt ({len(wide[0])}) of {shown(folder)},"
        f" merged, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz",
    ])
    path = write(target / f"ls_amp_{corner}.s4p", freq, s, comments)
    return path, bench_s21, run.missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, choices=range(1, 5), help="parallel runs, 4 at most")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS)
    parser.add_argument("--out", default=str(ROOT / "build" / "touchstone"))
    args = parser.parse_args()

    work = ROOT / "build" / "work"
    target = Path(args.out)

    def attempt(corner):
        try:
            return corner, simulate(corner, work, target), ""
        except (RunError, MeasureError, OSError) as error:
            return corner, None, str(error)

    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(attempt, args.corners))

    # lowest in-band Sdd21 read back from each file, beside the bench's own figure
    failed = []
    for corner, done, error in results:
        if error:
            failed.append(corner)
            print(f"touchstone {corner}: run failed: {error}")
            continue
        path, bench_s21, missed = done
        network = skrf.Network(str(path))
        sdd21 = db20(differential(mixed_mode(network.f, network.s))[:, 1, 0])
        value, at = lowest(network.f, sdd21, BAND)
        note = f" (signoff sim reported as missed: {', '.join(missed)})" if missed else ""
        print(f"touchstone {corner}: {shown(path)}, {len(network.f)} points,"
              f" Sdd21 min in band {value:.2f} dB at {at / 1e9:g} GHz, bench s21_min_db {bench_s21:.2f}{note}")
    if failed:
        print(f"touchstone: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
