#!/usr/bin/env python3
"""Run each block's shortest bench at the crossed corners of sweeps/crossed_corners.toml."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lagoon_stagger.toml"
CORNERS = ROOT / "sweeps" / "crossed_corners.toml"

# bench and its --at settings: sp for the stages and networks, startup for ls_ref, cbbase for ls_cbbias
RUNS = [("sp", []), ("startup", ["tramp=10n"]), ("cbbase", [])]


def merged_config(folder):
    """The project's configuration with the crossed corners added, as one file."""
    project = tomllib.loads(CONFIG.read_text())
    limits = (ROOT / project["include"]).read_text()
    body = CONFIG.read_text().replace(f'include = "{project["include"]}"\n', "")
    path = folder / "crossed.toml"
    path.write_text('name = "crossed"\n' + limits + "\n" + CORNERS.read_text() + "\n" + body)
    return path


def simulate(config, bench, corner, at, folder, schematic):
    out = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    command += [item for setting in at for item in ("--at", setting)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = [line[4:] for line in result.stdout.splitlines() if line.startswith("row ")]
    if not rows:
        return corner, bench, [], (result.stdout + result.stderr).strip()[-400:] or "no output"
    return corner, bench, rows, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="parallel runs")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossed"))
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    config = merged_config(folder)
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
