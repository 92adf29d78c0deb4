#!/usr/bin/env python3
"""Run each block's shortest bench at the crossed corners of sweeps/crossed_corners.toml."""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sweep

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "sweeps" / "crossed_corners.toml"

# bench and its --at settings: sp for the stages and networks, startup for ls_ref, cbbase for ls_cbbias
RUNS = [("sp", []), ("startup", ["tramp=10n"]), ("cbbase", [])]


def simulate(config, bench, corner, at, folder, schematic):
    run = sweep.simulate(config, bench, corner, folder / f"{bench}_{corner}", at, schematic)
    if not run.rows:
        return corner, bench, [], run.error or "no rows"
    return corner, bench, run.rows, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="parallel runs")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossed"))
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    config = sweep.merged_config(folder, CORNERS.read_text(), "crossed")
    corners = [corner["name"] for corner in tomllib.loads(CORNERS.read_text())["corner"]]
    jobs = [(bench, corner, at) for bench, at in RUNS for corner in corners]
    with ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda job: simulate(config, job[0], job[1], job[2], folder, args.schematic), jobs))

    failed = False
    for corner, bench, rows, error in results:
        if error:
            failed = True
            print(f"{bench} {corner}: run failed: {error.splitlines()[-1]}")
        for row in rows:
            print(f"{bench} {corner}: {row}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
