"""Write the datasheet's results table from the last signoff runs.

Reads spec/values.csv of each run folder and the [[spec]] rows of each
configuration with its included limits, and replaces the lines between the
two marker comments of doc/datasheet.md.
"""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results table: scripts/results_table.py writes the lines below -->"
END = "<!-- end of results table -->"
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_res_low", "fast_res_high"]
# How each value was simulated: by the bench that prints it, else by signoff's netlist column
SOURCES = {
    "model": "model, block parameters from the corner's benches",
    "logic": "RTL in Icarus",
    "flow": "routed netlist, timed in OpenROAD and simulated in Icarus",
}
NETLISTS = {
    "configured": "OTA and bias extracted",
    "extracted": "extracted",
    "layout": "extracted",
    "schematic": "OTA and bias extracted, other blocks schematic",
}


class TableError(Exception):
    pass


def spec_rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.extend(spec_rows(name))
    rows.extend(data.get("spec", []))
    return rows


def read_values(folder):
    """{row: {corner: [(value, netlist)]}} from a run folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no values; run signoff first")
    values = defaultdict(lambda: defaultdict(list))
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: unexpected header {reader.fieldnames}")
        for number, line in enumerate(reader, 2):
            corner = line["where"].split()[0] if line["where"] else ""
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value '{line['value']}' is not a number") from None
            values[line["row"]][corner].append((value, line["netlist"]))
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"{number(row['min'])}{unit} min"
    elif "max" in row:
        text = f"{number(row['max'])}{unit} max"
    else:
        text = "reported"
    return text + (", stretch" if row.get("stretch") else "")


def cell(entries):
    if not entries:
        return ""
    numbers = sorted(value for value, _ in entries)
    if numbers[0] == numbers[-1]:
        return number(numbers[0])
    return f"{number(numbers[0])} to {number(numbers[-1])}"


def table(runs):
    """Markdown lines of one table over every row of every run."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source | Configuration |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for config, folder in runs:
        values = read_values(folder)
        for row in spec_rows(config):
            found = values.get(row["name"])
            if not found:
                raise TableError(f"{folder}: no value for row {row['name']}")
            bench = row["figure"].split(".")[0]
            if bench in SOURCES:
                netlists = [SOURCES[bench]]
            else:
                netlists = sorted({NETLISTS.get(netlist, netlist) for entries in found.values()
                                   for _, netlist in entries})
            cells = [cell(found.get(corner, [])) for corner in CORNERS]
            about = row.get("about", row["name"]).replace("|", "\\|")
            lines.append(f"| {about} ({row['name']}) | {limit_text(row)} | "
                         + " | ".join(cells) + f" | {', '.join(netlists)} | {Path(config).name} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "FOLDER"), required=True,
                        help="a configuration and the folder of its last signoff run")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        lines = table(args.run)
        datasheet = Path(args.datasheet)
        text = datasheet.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise TableError(f"{datasheet}: markers missing or out of order")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        datasheet.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
    except (TableError, OSError) as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
