#!/usr/bin/env python3
"""Rerun cbbase and sp with every unextracted lead and return inductance of ls_amp scaled."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sweep

ROOT = Path(__file__).resolve().parent.parent
AMP = Path("cells") / "ls_amp.spice"
CONFIG = "signoff/lagoon_stagger.toml"
COPIED = ["cells", "benches", "measure", "model", "signoff", "layout", "sweeps", "Makefile", "requirements.txt"]

# Inductances that extraction cannot see, estimated from the drawn geometry in ls_amp.spice.
# Everything else in ls_amp.spice (the network inductors, Le, Lt) is a designed value and stays.
ESTIMATES = ["xlgb1", "xlgb2", "xlgb3",
             "xlle1p", "xlle1n", "xllt2", "xllt3",
             "xllb1p", "xllb1n", "xllc1p", "xllc1n",
             "xllb2p", "xllb2n", "xllc2p", "xllc2n",
             "xllb3p", "xllb3n", "xllc3p", "xllc3n"]

# (bench, corner, --at settings)
RUNS = [("cbbase", "ff_cold", ["vdd=2.8", "temp=-40"]),
        ("cbbase", "ff_cold", ["vdd=2.8", "temp=125"]),
        ("sp", "tt", [])]


def scaled(text, factor):
    """ls_amp.spice with each estimate's l multiplied by factor; fails on a missing name."""
    found = set()

    def scale(match):
        found.add(match.group(1))
        value, unit = float(match.group(3)), match.group(4)
        return f"{match.group(1)}{match.group(2)}l={value * factor:.4g}{unit}"

    pattern = r"^(" + "|".join(ESTIMATES) + r")(\s.*?\sls_ind\s+)l=([\d.]+)([pn])\s*$"
    text = re.sub(pattern, scale, text, flags=re.M)
    missing = sorted(set(ESTIMATES) - found)
    if missing:
        raise SystemExit(f"returns: {AMP} has no estimate named {', '.join(missing)}")
    return text


def prepare(folder, factor):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    for built in ("gds", "reduced"):
        if not (ROOT / "build" / built).is_dir():
            raise SystemExit(f"returns: build/{built} is missing; run make layout first")
        shutil.copytree(ROOT / "build" / built, folder / "build" / built)
    (folder / AMP).write_text(scaled((ROOT / AMP).read_text(), factor))


def simulate(folder, bench, corner, at):
    tag = "_".join([bench, corner] + [item.replace("=", "") for item in at])
    run = sweep.simulate(CONFIG, bench, corner, f"build/work/{tag}", at, cwd=folder)
    if run.error:
        return f"{bench} {corner} {' '.join(at)}: run failed: {run.error}"
    return run.line + (f" (missed: {', '.join(run.missed)})" if run.missed else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--factors", default="0.5,1,2")
    parser.add_argument("-j", type=int, default=3, help="parallel runs")
    parser.add_argument("--out", default=str(ROOT / "build" / "returns"))
    args = parser.parse_args()

    factors = [float(item) for item in args.factors.split(",")]
    folders = {factor: Path(args.out) / f"x{factor:g}" for factor in factors}
    for factor, folder in folders.items():
        prepare(folder, factor)
    jobs = [(factor, run) for factor in factors for run in RUNS]
    with ThreadPoolExecutor(args.j) as pool:
        lines = list(pool.map(lambda job: simulate(folders[job[0]], *job[1]), jobs))

    failed = False
    for (factor, _), line in zip(jobs, lines):
        failed |= "run failed" in line
        print(f"x{factor:g}: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
