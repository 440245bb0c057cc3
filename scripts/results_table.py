#!/usr/bin/env python3
"""Writes the results table of README.md from what `signoff run` left in build/signoff/NAME/spec."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results table: start -->"
END = "<!-- results table: end -->"


class TableError(Exception):
    """A configuration or run output that the table cannot be made from."""


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order, with its corners."""
    try:
        data = tomllib.loads((ROOT / config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    rows, corners = rows_of(data["include"]) if "include" in data else ([], [])
    return rows + data.get("spec", []), corners + [corner["name"] for corner in data.get("corner", [])]


def values_of(spec_folder):
    """Figures by row and corner from values.csv, and each row's status from table.md."""
    path = spec_folder / "values.csv"
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(f"no run output at {path} ({error.strerror})") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} is empty or has unexpected columns")
    values = {}
    for record in records:
        try:
            number = float(record["value"])
        except ValueError:
            raise TableError(f"{path}: {record['row']} at {record['where']} is not a number") from None
        corner = record["where"].replace(",", " ").split()[0]
        values.setdefault((record["row"], corner), []).append((number, record["netlist"]))
    status = []
    table = spec_folder / "table.md"
    try:
        lines = table.read_text().splitlines()
    except OSError as error:
        raise TableError(f"no {table} ({error.strerror})") from None
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{table}: unexpected line {line!r}")
        status.append((cells[0], cells[7]))
    return values, status


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def cell(found):
    if not found:
        return "no value"
    numbers = sorted(number for number, _ in found)
    return f"{numbers[0]:.4g}" if len(numbers) == 1 else f"{numbers[0]:.4g} to {numbers[-1]:.4g} ({len(numbers)} values)"


# a deck's own subcircuit files, and the tops that instantiate every block
INCLUDE = re.compile(r"^\s*\.include\s+\S*?spice/(\w+)\.spice\s*$", re.IGNORECASE | re.MULTILINE)
TOPS = {"pll_core", "pll_ring"}


def drawn_cells(config):
    """The configuration's cells that have a layout, and so are simulated as extracted, in its listed order."""
    data = tomllib.loads((ROOT / config).read_text())
    library = data.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    return [cell for cell in library if cell in drawn], library, benches


def bench_cells(bench, library):
    """The blocks that a bench simulates: its cell key, or the cells whose files its deck includes."""
    if "cell" in bench:
        return set([bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"])
    if "deck" not in bench:
        return set()
    try:
        text = (ROOT / bench["deck"]).read_text()
    except OSError as error:
        raise TableError(f"cannot read the deck {bench['deck']}: {error.strerror}") from None
    included = set(INCLUDE.findall(text))
    return set(library) if included & TOPS else included & set(library)


def source(row, found, drawn=(), library=(), benches=None):
    """Where a row's figures come from: the model, or the netlists that signoff simulated.

    signoff calls a netlist that mixes schematic blocks with extracted ones a schematic, so the drawn blocks that
    the row's bench simulates are named beside it."""
    if "(model)" in row.get("about", ""):
        return "model"
    kinds = sorted({netlist for _, netlist in found})
    if kinds == ["schematic"] and drawn:
        bench = (benches or {}).get(row["figure"].split(".")[0])
        if bench is None:
            raise TableError(f"row {row['name']} names bench {row['figure'].split('.')[0]}, which the configuration lacks")
        extracted = [cell for cell in drawn if cell in bench_cells(bench, library)]
        if extracted:
            return f"schematic, {' and '.join(extracted)} extracted"
    return ", ".join(kinds) if kinds else "-"


def table(config, spec_folder):
    rows, corners = rows_of(config)
    drawn, library, benches = drawn_cells(config)
    values, status = values_of(spec_folder)
    if len(status) != len(rows):
        raise TableError(f"table.md has {len(status)} rows and the configuration {len(rows)}")
    head = ["row", "limit", *corners, "unit", "from", "bench", "status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row, (label, state) in zip(rows, status):
        if label not in (row.get("about"), row["name"]):
            raise TableError(f"table.md row {label!r} is not the configuration's row {row['name']}")
        judged = row.get("corners", corners)
        found = [values.get((row["name"], corner), []) for corner in corners]
        figures = [cell(each) if corner in judged else "-" for corner, each in zip(corners, found)]
        lines.append("| " + " | ".join([row["name"], limit_text(row), *figures, row.get("unit", ""),
                                        source(row, sum(found, []), drawn, library, benches), row["figure"].split(".")[0],
                                        state]) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results_table.py")
    parser.add_argument("config", help="the configuration that signoff ran, e.g. signoff/pll.toml")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--spec-folder", help="default: build/signoff/NAME/spec of the configuration")
    arguments = parser.parse_args(argv)
    name = Path(arguments.config).stem
    spec_folder = Path(arguments.spec_folder or ROOT / "build" / "signoff" / name / "spec")
    try:
        lines = table(arguments.config, spec_folder)
        readme = Path(arguments.readme)
        text = readme.read_text()
        if text.count(START) != 1 or text.count(END) != 1:
            raise TableError(f"{readme} needs exactly one {START} and one {END}")
        note = (f"Generated by scripts/results_table.py from build/signoff/{name}/spec (values.csv and table.md),"
                f" as left by `signoff run {arguments.config}` (`make results`). Do not edit by hand.")
        block = "\n".join([START, "", note, "", *lines, "", END])
        head, rest = text.split(START)
        readme.write_text(head + block + rest.split(END, 1)[1])
    except (TableError, OSError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
