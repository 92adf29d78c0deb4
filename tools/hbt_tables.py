#!/usr/bin/env python3
"""Sweep npn13G2 from the IHP SG13G2 kit with ngspice and write the HBT sizing tables.

For every corner and collector-emitter voltage the device is biased at a list of
collector current densities. At each point two small-signal runs at 32 GHz give
the full Y matrix, from which we take fT (|h21| extrapolated at 20 dB/decade),
fmax (Mason's U) and the input admittance Y11. gm is the real part of Y21 at 1 GHz.

Usage: python3 tools/hbt_tables.py doc/hbt_tables.md
"""

import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import tempfile

NX = 8
FREQUENCY = 32e9
VCE_LIST = [0.3, 0.45, 0.6, 0.9, 1.2]
DENSITIES = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.0, 1.2, 1.5, 2.0]

# name, HBT library section, temperature in C
CORNERS = [
    ("tt", "hbt_typ", 27),
    ("ss_cold", "hbt_wcs", -40),
    ("ss_hot", "hbt_wcs", 125),
    ("ff_cold", "hbt_bcs", -40),
]

WORKERS = 2
RUN_TIMEOUT = 240


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(path):
        raise RuntimeError(f"kit not found at {path}")
    return path


def make_deck(library, temperature, vce):
    lines = [
        f"* npn13G2 Nx={NX} sweep, {library}, {temperature} C, VCE {vce} V",
        f".lib cornerHBT.lib {library}",
        f".temp {temperature}",
        f"vb b 0 dc 0.8 ac 1",
        f"vc c 0 dc {vce} ac 0",
        f"xq c b 0 0 npn13G2 Nx={NX}",
        ".control",
        "set num_threads=1",
    ]
    for index, density in enumerate(DENSITIES):
        target = density * NX * 1e-3
        lines += [
            "",
            f"* point {index}",
            "destroy all",
            "dc vb 0.5 1.25 1m",
            "let ic = -i(vc)",
            f"meas dc vbe_point when ic={target:.6e}",
            "set vbe_value = $&vbe_point",
            "alter vb dc = $vbe_value",
            "op",
            "let ic_point = -i(vc)",
            "set ic_value = $&ic_point",
            "alter vb acmag = 1",
            "alter vc acmag = 0",
            "ac lin 1 1g 1g",
            "let gm_point = real(-i(vc))",
            "set gm_value = $&gm_point",
            f"ac lin 1 {FREQUENCY:.4e} {FREQUENCY:.4e}",
            "let yb = -i(vb)",
            "let yc = -i(vc)",
            "let g11 = real(yb)",
            "let b11 = imag(yb)",
            "let g21 = real(yc)",
            "let b21 = imag(yc)",
            "set y11_value = \"$&g11 $&b11\"",
            "set y21_value = \"$&g21 $&b21\"",
            "alter vb acmag = 0",
            "alter vc acmag = 1",
            f"ac lin 1 {FREQUENCY:.4e} {FREQUENCY:.4e}",
            "let yb = -i(vb)",
            "let yc = -i(vc)",
            "let g12 = real(yb)",
            "let b12 = imag(yb)",
            "let g22 = real(yc)",
            "let b22 = imag(yc)",
            "set y12_value = \"$&g12 $&b12\"",
            "set y22_value = \"$&g22 $&b22\"",
            f'echo "ROW {index} $vbe_value $ic_value $gm_value '
            '$y11_value $y12_value $y21_value $y22_value"',
            "alter vb acmag = 0",
            "alter vc acmag = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def derive(vbe, ic, gm, y11, y12, y21, y22):
    h21 = y21 / y11
    ft = abs(h21) * FREQUENCY
    det = 4 * (y11.real * y22.real - y12.real * y21.real)
    if det <= 0:
        raise ValueError("Mason's U undefined (non-positive denominator)")
    gain_u = abs(y21 - y12) ** 2 / det
    fmax = math.sqrt(gain_u) * FREQUENCY
    c11 = y11.imag / (2 * math.pi * FREQUENCY)
    return {
        "vbe": vbe,
        "ic": ic,
        "ft": ft,
        "fmax": fmax,
        "gm": gm,
        "g11": y11.real,
        "c11": c11,
    }


def parse(output):
    rows = {}
    for line in output.splitlines():
        if not line.startswith("ROW "):
            continue
        fields = line.split()
        if len(fields) != 13:
            raise ValueError(f"garbled row: {line!r}")
        index = int(fields[1])
        values = [float(text) for text in fields[2:]]
        vbe, ic, gm, g11, b11, g12, b12, g21, b21, g22, b22 = values
        rows[index] = derive(vbe, ic, gm, complex(g11, b11), complex(g12, b12),
                             complex(g21, b21), complex(g22, b22))
    return rows


def run_point(job):
    corner, library, temperature, vce = job
    kit = kit_root()
    with tempfile.TemporaryDirectory(prefix="hbt_tables_") as folder:
        shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"),
                    os.path.join(folder, ".spiceinit"))
        deck = os.path.join(folder, "sweep.sp")
        with open(deck, "w") as handle:
            handle.write(make_deck(library, temperature, vce))
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({corner}, VCE {vce} V), exit {result.returncode}:\n"
                           + output[-2000:])
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "measure" in lowered and "failed" in lowered:
            raise RuntimeError(f"ngspice reported a problem ({corner}, VCE {vce} V): {line}")
    rows = parse(output)
    missing = [index for index in range(len(DENSITIES)) if index not in rows]
    if missing:
        raise RuntimeError(f"no result for points {missing} ({corner}, VCE {vce} V)")
    for index, row in rows.items():
        target = DENSITIES[index] * NX * 1e-3
        if abs(row["ic"] - target) > 0.03 * target:
            raise RuntimeError(f"bias missed at point {index} ({corner}, VCE {vce} V): "
                               f"{row['ic']:.4e} A against {target:.4e} A")
    return job, rows


def format_tables(results):
    emitter_area = 0.07 * 0.90
    lines = [
        "Generated by `make tables` (python3 tools/hbt_tables.py doc/hbt_tables.md); "
        "edits here are overwritten.",
        "",
        "# npn13G2 sizing tables",
        "",
        f"Model figures (schematic) of one npn13G2 with Nx = {NX}, emitter grounded, base and "
        "collector held by voltage sources, self-heating on as in the kit. Density is the "
        f"collector current per Nx (one Nx is a {emitter_area:.3f} um2 emitter). "
        "fT is |h21| at 32 GHz times 32 GHz, fmax is the square root of Mason's U at 32 GHz "
        "times 32 GHz, gm is the real part of Y21 at 1 GHz (it includes the emitter resistance). "
        "gm, Re Y11 and C11 (Im Y11 over omega) are given per Nx, so a device of size N has N "
        "times these values.",
        "",
        "| corner | process | temperature | HBT library |",
        "|---|---|---|---|",
    ]
    process = {"tt": "tt", "ss_cold": "ss", "ss_hot": "ss", "ff_cold": "ff"}
    for corner, library, temperature in CORNERS:
        lines.append(f"| {corner} | {process[corner]} | {temperature} C | {library} |")
    for corner, library, temperature in CORNERS:
        lines += ["", f"## {corner}"]
        for vce in VCE_LIST:
            rows = results[(corner, vce)]
            lines += [
                "",
                f"### {corner}, VCE {vce} V",
                "",
                "| mA/Nx | mA/um2 | VBE (V) | fT (GHz) | fmax (GHz) | gm (mS/Nx) "
                "| Re Y11 at 32 GHz (mS/Nx) | C11 at 32 GHz (fF/Nx) |",
                "|---|---|---|---|---|---|---|---|",
            ]
            for index, density in enumerate(DENSITIES):
                row = rows[index]
                lines.append(
                    f"| {density:.2f} | {density / emitter_area:.1f} | {row['vbe']:.3f} "
                    f"| {row['ft'] / 1e9:.0f} | {row['fmax'] / 1e9:.0f} "
                    f"| {row['gm'] * 1e3 / NX:.1f} | {row['g11'] * 1e3 / NX:.2f} "
                    f"| {row['c11'] * 1e15 / NX:.2f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: hbt_tables.py OUTPUT.md", file=sys.stderr)
        return 2
    jobs = [(corner, library, temperature, vce)
            for corner, library, temperature in CORNERS for vce in VCE_LIST]
    results = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
            for job, rows in pool.map(run_point, jobs):
                results[(job[0], job[3])] = rows
    except Exception as error:  # any failed run or unreadable value fails the whole table
        print(f"hbt_tables: {error}", file=sys.stderr)
        return 1
    text = format_tables(results)
    with open(argv[1], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
