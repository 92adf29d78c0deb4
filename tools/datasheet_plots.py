"""Draw the datasheet's plots: S-parameters and Pout against Pin of the extracted core, and the model grid."""

import argparse
import csv
import io
import re
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.files import MeasureError  # noqa: E402
from measure.signals import compression_point  # noqa: E402
from measure.sparams import db20, differential, mixed_mode  # noqa: E402
from tools import sweep  # noqa: E402
from tools.touchstone import BAND, CONFIG, CORNERS, corner_settings  # noqa: E402

PLOTS = ["sparams", "pout", "grids"]
P1DB_CORNER = "ss_hot"
P1DB_OUT = "build/work/plots_p1db"
GRID_COLUMNS = ["process", "vdd", "temp", "gain_min_db", "ripple_db", "nf_db", "op1db_dbm", "in_range"]
GRID_FIGURES = [("gain_min_db", "lowest in-band gain (dB)"), ("ripple_db", "in-band ripple (dB)"),
                ("nf_db", "noise figure (dB)"), ("op1db_dbm", "OP1dB (dBm)")]
PROCESSES = ["tt", "ss", "ff"]
OUTSIDE = "outside the VBIC card's fitted range"
CORNER_STYLES = {"tt": "-", "ss_hot": "--", "ss_cold": "-.", "ff_cold": ":"}
WIDTH_IN = 8.0
DPI = 100
PALETTE = 96
LEVEL = re.compile(r"^level\s+(\S+) dBm in,\s+(\S+) dBm out, gain\s+(\S+) dB$")


class PlotError(Exception):
    """An input that is missing or garbled, so its plot is not drawn."""


def save(figure, path):
    """Write the figure as an 8-bit palette PNG, which keeps a line plot well under 80 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    print(f"datasheet_plots: {shown(path)}, {path.stat().st_size / 1000:.0f} kB")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def corner_label(setting):
    return f"{setting['name']} ({setting['process']}, {setting['vdd']:g} V, {setting['temp']:g} °C)"


# S-parameters

def read_corners(folder):
    """Mixed-mode S-parameters of every locked corner from build/touchstone/ls_amp_CORNER.s4p."""
    networks = {}
    for corner in CORNERS:
        path = Path(folder) / f"ls_amp_{corner}.s4p"
        if not path.is_file():
            raise PlotError(f"{shown(path)} is missing; make touchstone writes it")
        network = skrf.Network(str(path))
        if network.nports != 4:
            raise PlotError(f"{shown(path)} has {network.nports} ports, expected 4")
        networks[corner] = (network.f, differential(mixed_mode(network.f, network.s)))
    return networks


def draw_sparams(folder, path):
    networks = read_corners(folder)
    settings = corner_settings()
    figure, (gain, match, wide) = plt.subplots(3, 1, figsize=(WIDTH_IN, 9.0),
                                               gridspec_kw={"height_ratios": [3, 3, 2]})
    terms = [("Sdd21", 1, 0, "tab:blue"), ("Sdd11", 0, 0, "tab:red"), ("Sdd22", 1, 1, "tab:green")]

    for corner, (freq, dd) in networks.items():
        ghz = freq / 1e9
        style = CORNER_STYLES[corner]
        for name, row, column, colour in terms:
            values = db20(dd[:, row, column])
            axes = gain if name == "Sdd21" else match
            axes.plot(ghz, values, style, color=colour, linewidth=1.4)
            if name == "Sdd21":
                wide.plot(ghz, values, style, color=colour, linewidth=1.2)

    for axes in (gain, match, wide):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="gold", alpha=0.2, linewidth=0)
        axes.grid(True, which="both", alpha=0.3)
    for axes in (gain, match):
        axes.set_xlim(0, 60)

    # The wide panel shows the low-frequency roll-off, so this one keeps to the top 35 dB of gain
    # and leaves room above for the legend.
    top = np.ceil(max(float(np.max(db20(dd[:, 1, 0]))) for _, dd in networks.values()) / 5) * 5
    gain.set_ylim(top - 35, top + 15)
    gain.set_ylabel("Sdd21 (dB)")
    match.set_ylabel("Sdd11, Sdd22 (dB)")
    wide.set_xscale("log")
    wide.set_xlim(0.1, 120)
    wide.set_ylabel("Sdd21 (dB)")
    wide.set_xlabel("frequency (GHz)")
    match.set_xlabel("frequency (GHz)")
    wide.set_title("Sdd21 over the whole sweep, 0.1 to 120 GHz", fontsize=10)

    corner_lines = [Line2D([], [], color="black", linestyle=CORNER_STYLES[corner], label=corner_label(settings[corner]))
                    for corner in CORNERS]
    band_patch = Patch(color="gold", alpha=0.3, label="band, 24 to 40 GHz")
    gain.legend(handles=corner_lines + [band_patch], fontsize=8, loc="upper center", ncol=3)
    term_lines = [Line2D([], [], color=colour, label=name) for name, _, _, colour in terms[1:]]
    match.legend(handles=term_lines, fontsize=8, loc="center right")

    figure.suptitle("Lagoon-Stagger differential S-parameters, extracted core\n"
                    f"signoff sim sp at {', '.join(CORNERS)}, 100 ohm differential ports", fontsize=11)
    figure.tight_layout()
    save(figure, path)


# Pout against Pin

def parse_p1db_log(text):
    """Input and output power in dBm of each level line that measure/p1db.py prints."""
    pin, pout = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("level"):
            continue
        match = LEVEL.match(line.strip())
        if not match:
            raise PlotError(f"line {number} of the p1db log is not a level line: {line.strip()}")
        power_in, power_out, gain = (float(value) for value in match.groups())
        # the three are printed to 0.01 dB, so their sum may be off by one count
        if abs(power_out - power_in - gain) > 0.015:
            raise PlotError(f"line {number} of the p1db log: gain {gain} is not {power_out} - {power_in}")
        pin.append(power_in)
        pout.append(power_out)
    if len(pin) < 3:
        raise PlotError(f"the p1db log has {len(pin)} level lines, at least 3 are needed")
    return np.array(pin), np.array(pout)


def bench_compression(text, pin, pout, log=None):
    """OP1dB and IP1dB as the bench printed them, checked against the level lines."""
    where = shown(log) if log else "the p1db log"
    try:
        op1db, ip1db = compression_point(pin, pout)
    except MeasureError as error:
        raise PlotError(f"{where}: {error}") from None
    printed_out = re.findall(r"^op1db_dbm = (\S+)$", text, flags=re.M)
    printed_in = re.findall(r"^input 1 dB compression (\S+) dBm$", text, flags=re.M)
    if len(printed_out) != 1 or len(printed_in) != 1:
        raise PlotError(f"{where}: expected one op1db_dbm line and one input 1 dB compression line")
    bench_out, bench_in = float(printed_out[0]), float(printed_in[0])

    # The bench works from the unrounded waves and the levels are printed to 0.01 dB, so the
    # two agree to a few hundredths. The plot marks the bench's own figure.
    if abs(bench_out - op1db) > 0.05 or abs(bench_in - ip1db) > 0.05:
        raise PlotError(f"{where}: the bench gives {bench_out} dBm out at {bench_in} dBm in,"
                        f" the level lines {op1db:.2f} dBm out at {ip1db:.2f} dBm in")
    return bench_out, bench_in


def p1db_log_from_run():
    out = ROOT / P1DB_OUT
    if out.exists():
        shutil.rmtree(out)
    print(f"datasheet_plots: signoff sim of p1db at {P1DB_CORNER} into {P1DB_OUT} (about 6 minutes)")
    run = sweep.simulate(CONFIG, "p1db", P1DB_CORNER, P1DB_OUT)
    if run.error:
        raise PlotError(f"signoff sim p1db failed: {run.error.splitlines()[-1]}")
    logs = sorted(out.glob(f"**/p1db/{P1DB_CORNER}/post.log"))
    if len(logs) != 1:
        raise PlotError(f"{len(logs)} p1db logs for {P1DB_CORNER} under {P1DB_OUT}")
    return logs[0]


def draw_pout(log, path):
    log = Path(log) if log else p1db_log_from_run()
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    text = log.read_text()
    pin, pout = parse_p1db_log(text)
    op1db, ip1db = bench_compression(text, pin, pout, log)
    setting = corner_settings()[P1DB_CORNER]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 5.2))
    linear = pin + (pout[0] - pin[0])
    axes.plot(pin, linear, "--", color="grey", linewidth=1.0, label="small-signal gain, extended")
    axes.plot(pin, pout, "o-", color="tab:blue", linewidth=1.6, markersize=5, label="output power")
    axes.plot([ip1db], [op1db], "D", color="tab:red", markersize=9,
              label=f"1 dB compression, {op1db:.2f} dBm out at {ip1db:.2f} dBm in")
    axes.annotate(f"OP1dB {op1db:.2f} dBm", (ip1db, op1db), xytext=(-130, 25), textcoords="offset points",
                  arrowprops={"arrowstyle": "->", "color": "tab:red"}, color="tab:red", fontsize=10)
    axes.set_xlabel("available input power, differential (dBm)")
    axes.set_ylabel("output power into 100 ohm (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9, loc="lower right")
    axes.set_title("Lagoon-Stagger Pout against Pin at 32 GHz, extracted core\n"
                   f"signoff sim p1db at {corner_label(setting)}", fontsize=11)
    figure.tight_layout()
    save(figure, path)
    return op1db, ip1db


# model grid

def read_grids(path):
    """Rows of the grid CSV with numbers checked; refuses a missing column, a garbled value or no rows."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        header = reader.fieldnames or []
        missing = [column for column in GRID_COLUMNS if column not in header]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows, seen = [], set()
        for number, raw in enumerate(reader, start=2):
            if None in raw or None in raw.values():
                raise PlotError(f"{path}:{number}: expected {len(header)} fields")
            row = {"process": raw["process"].strip()}
            if not row["process"]:
                raise PlotError(f"{path}:{number}: empty process")
            for column in GRID_COLUMNS[1:]:
                try:
                    row[column] = float(raw[column])
                except ValueError:
                    raise PlotError(f"{path}:{number}: {column} {raw[column]!r} is not a number") from None
                if not np.isfinite(row[column]):
                    raise PlotError(f"{path}:{number}: {column} is not finite")
            if row["in_range"] not in (0.0, 1.0):
                raise PlotError(f"{path}:{number}: in_range {raw['in_range']!r} is neither 1 nor 0")
            key = (row["process"], row["vdd"], row["temp"])
            if key in seen:
                raise PlotError(f"{path}:{number}: {key} appears twice")
            seen.add(key)
            rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def draw_grids(csv_path, path):
    rows = read_grids(csv_path)
    processes = [name for name in PROCESSES if any(row["process"] == name for row in rows)]
    processes += sorted({row["process"] for row in rows} - set(processes))
    supplies = sorted({row["vdd"] for row in rows})
    colours = plt.get_cmap("viridis")(np.linspace(0.1, 0.85, len(supplies)))

    figure, grid = plt.subplots(len(GRID_FIGURES), len(processes), figsize=(WIDTH_IN, 10.0),
                                sharex=True, sharey="row", squeeze=False)
    for column, process in enumerate(processes):
        grid[0, column].set_title(f"process {process}", fontsize=10)
        grid[-1, column].set_xlabel("temperature (°C)")
        grid[-1, column].set_xticks(sorted({row["temp"] for row in rows}))
        for line, (figure_name, label) in enumerate(GRID_FIGURES):
            axes = grid[line, column]
            for vdd, colour in zip(supplies, colours):
                points = sorted((row["temp"], row[figure_name], row["in_range"]) for row in rows
                                if row["process"] == process and row["vdd"] == vdd)
                if not points:
                    continue
                temp, value, inside = (np.array(item) for item in zip(*points))
                axes.plot(temp, value, "-", color=colour, linewidth=1.2)
                axes.plot(temp[inside == 1], value[inside == 1], "o", color=colour, markersize=5)
                axes.plot(temp[inside == 0], value[inside == 0], "o", markerfacecolor="white",
                          markeredgecolor=colour, markersize=6)
            axes.grid(True, alpha=0.3)
            if column == 0:
                axes.set_ylabel(label, fontsize=9)

    handles = [Line2D([], [], color=colour, marker="o", label=f"vdd {vdd:g} V") for vdd, colour in zip(supplies, colours)]
    handles.append(Line2D([], [], linestyle="none", marker="o", markerfacecolor="white", markeredgecolor="black",
                          label=OUTSIDE))
    figure.legend(handles=handles, loc="lower center", ncol=min(len(handles), 4), fontsize=9)
    figure.suptitle(f"Lagoon-Stagger over the model grid, from {Path(csv_path).name}", fontsize=11)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=PLOTS, help="draw one plot")
    parser.add_argument("--touchstone", default=str(ROOT / "build" / "touchstone"), help="folder of ls_amp_CORNER.s4p")
    parser.add_argument("--p1db-log", help="reuse this p1db post.log instead of simulating")
    parser.add_argument("--grids", default=str(ROOT / "build" / "grids" / "grids.csv"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the PNGs")
    args = parser.parse_args()

    doc = Path(args.doc)
    plots = {
        "sparams": lambda: draw_sparams(args.touchstone, doc / "sparams.png"),
        "pout": lambda: draw_pout(args.p1db_log, doc / "pout_pin.png"),
        "grids": lambda: draw_grids(args.grids, doc / "grids.png"),
    }
    failed = []
    for name in [args.only] if args.only else PLOTS:
        try:
            result = plots[name]()
        except (PlotError, MeasureError, OSError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        if name == "pout":
            print(f"datasheet_plots: OP1dB {result[0]:.2f} dBm at {result[1]:.2f} dBm in")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
