#!/usr/bin/env python3
"""Write the README's results table from a signoff run's spec/values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def limits(paths):
    rows = {}
    specs = [spec for path in paths for spec in tomllib.loads(Path(path).read_text()).get("spec", [])]
    if not specs:
        raise SystemExit(f"results_table: no [[spec]] rows in {', '.join(paths)}")
    for spec in specs:
        bound = []
        if "min" in spec:
            bound.append(f"at least {spec['min']:g}")
        if "max" in spec:
            bound.append(f"at most {spec['max']:g}")
        rows[spec["name"]] = {"bound": " and ".join(bound), "figure": spec["figure"], "unit": spec.get("unit", ""),
                              "min": spec.get("min"), "max": spec.get("max"),
                              "stretch": spec.get("stretch", False), "lower_is_worse": "min" in spec}
    return rows


def drawn_cells(config):
    """Cells of the configuration that are simulated from a layout."""
    settings = tomllib.loads(Path(config).read_text())
    library = settings.get("library", {})
    own = {cell["name"]: cell for cell in settings.get("cell", [])}
    return [name for name in library.get("cells", [])
            if own.get(name, {}).get("layout", library.get("layout", ""))]


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise SystemExit(f"results_table: unknown corner in {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"results_table: {record['row']} at {record['where']} has no number")
            values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record))
    return values


def cell(entries, lower_is_worse):
    if not entries:
        return ""
    numbers = [value for value, _ in entries]
    worst = min(numbers) if lower_is_worse else max(numbers)
    text = f"{worst:.4g}"
    if len(numbers) > 1:
        text += f" (worst of {len(numbers)})"
    return text


def status(row, measured):
    numbers = [value for entries in measured.values() for value, _ in entries]
    if not numbers:
        return "not measured"
    low = row["min"] is not None and min(numbers) < row["min"]
    high = row["max"] is not None and max(numbers) > row["max"]
    return "missed" if low or high else "met"


def netlist(row, measured, drawn):
    """Whether the row's figures came from the extracted core or from schematics alone."""
    kinds = {record["netlist"] for entries in measured.values() for _, record in entries}
    if not kinds:
        return ""
    if row["figure"].split(".")[0] == "model":
        return "model, fitted on the extracted core"
    return "extracted core" if drawn else "schematic"


def table(limit_rows, values, drawn):
    lines = ["| row | figure | limit | netlist | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in limit_rows.items():
        measured = values.get(name, {})
        cells = [cell(measured.get(corner, []), row["lower_is_worse"]) for corner in CORNERS]
        label = name + (" (stretch)" if row["stretch"] else "")
        limit = f"{row['bound']} {row['unit']}".strip()
        lines.append(f"| {label} | {row['figure']} | {limit} | {netlist(row, measured, drawn)} | "
                     + " | ".join(cells) + f" | {status(row, measured)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", nargs="+",
                        default=["signoff/lagoon_stagger.limits.toml", "signoff/lagoon_stagger.toml"])
    parser.add_argument("--run", required=True, help="words naming the run, printed above the table")
    parser.add_argument("--readme", help="replace the table between the markers in this file")
    args = parser.parse_args()

    limit_rows = limits(args.limits)
    values = read_values(args.values)
    drawn = drawn_cells(args.limits[-1])
    source = (f"the extracted layouts of {', '.join(drawn)} (Magic's extraction with fingers and stripes "
              "merged by layout/reduce.py), with every other block from its schematic") if drawn else "the schematics"
    text = (f"Results of {args.run}, from {source}. "
            "Where a row runs several times at a corner (ramps, mismatch samples), the worst value is shown. "
            "cb_base runs at each corner's process at 2.8 V and -40 C, cb_base_hot at 2.8 V and 125 C. "
            "Both are driven with 0 dBm available at 32 GHz from the 100 ohm differential source, "
            "which saturates the output. More input drive overdrives stage 1, and its CB base then moves "
            "more than 50 mV.\n\n"
            + table(limit_rows, values, drawn))

    if not args.readme:
        print(text)
        return 0
    readme = Path(args.readme).read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        raise SystemExit(f"results_table: {args.readme} has no {BEGIN} ... {END} markers")
    block = f"{BEGIN}\n<!-- generated by tools/results_table.py; edits here are overwritten -->\n{text}\n{END}"
    Path(args.readme).write_text(pattern.sub(lambda _: block, readme))
    return 0


if __name__ == "__main__":
    sys.exit(main())
