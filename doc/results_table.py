#!/usr/bin/env python3
# ==============================================================================
# results_table.py      datasheet results table from sign-off output
# ==============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "fs_hot"]
CONFIGURATIONS = [
    ("cirhold", ["signoff/cirhold.limits.toml", "signoff/cirhold.toml"]),
    ("cirhold_tile", ["signoff/cirhold_tile.limits.toml", "signoff/cirhold_tile.toml"]),
    ("cirhold_sense", ["signoff/cirhold_sense.limits.toml", "signoff/cirhold_sense.toml"]),
    ("cirhold_column_io", ["signoff/cirhold_column_io.limits.toml", "signoff/cirhold_column_io.toml"]),
]
SOURCE = {"schematic": "schematic", "layout": "extracted", "configured": "logic or flow"}

# Benches of the macro's configuration that hold the drawn column as
# extracted, with the decoder, timer and buffers still schematic. All hold
# the tiles and the column I/O, and all but leakage the sense amplifier.
EXTRACTED_COLUMN = {"column", "sense_offset", "leakage", "supply", "macro", "macro_unique", "model"}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def rows_of(files):
    """Row name to (about, limit text, unit), in the order of the files."""
    rows = {}
    for name in files:
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if "min" in spec:
                limit = f"{spec['min']:g} min"
            elif "max" in spec:
                limit = f"{spec['max']:g}"
            else:
                limit = ""
            bench = spec.get("figure", "").split(".")[0]
            rows[spec["name"]] = (spec.get("about", spec["name"]), limit, spec.get("unit", ""), bench)
    return rows


def statuses(table_path):
    """Row description to its status, from the table that signoff wrote."""
    found = {}
    for line in Path(table_path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"unreadable line in {table_path}: {line}")
        found[cells[0]] = cells[7]
    return found


def values(csv_path):
    """Row name to [(corner, mode, value, source)], in the file's order."""
    found = {}
    with open(csv_path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            corner = where[0].rstrip(",")
            mode = next((word for word in where[1:] if word.startswith("robust=")), "")
            sample = "sample" in where
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{csv_path}: value {record['value']!r} of {record['row']}") from None
            found.setdefault(record["row"], []).append((corner, mode, sample, value, record["netlist"]))
    if not found:
        raise TableError(f"{csv_path} holds no values")
    return found


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def shown(value):
    return f"{value:.4g}"


def cells_of(records):
    if any(sample for _, _, sample, _, _ in records):
        least = min(value for *_, value, _ in records)
        greatest = max(value for *_, value, _ in records)
        corners = sorted({corner for corner, *_ in records}, key=CORNERS.index)
        modes = {mode for _, mode, *_ in records}
        both = ", both modes" if len(modes) > 1 else ""
        text = f"{shown(least)} to {shown(greatest)} over {len(records)} samples at {' and '.join(corners)}{both}"
        return [text] + [""] * (len(CORNERS) - 1), True
    if not any(corner in CORNERS for corner, *_ in records):
        return [" / ".join(shown(value) for *_, value, _ in records)] + [""] * (len(CORNERS) - 1), False
    cells = []
    for corner in CORNERS:
        here = [(mode, value) for name, mode, _, value, _ in records if name == corner]
        cells.append(" / ".join(shown(value) for _, value in sorted(here)))
    return cells, False


def table(run, folder):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - From", "     - Status"]
    for configuration, files in CONFIGURATIONS:
        spec = Path(folder, configuration, "spec")
        rows = rows_of(files)
        status = statuses(spec / "table.md")
        found = values(spec / "values.csv")
        for name, records in found.items():
            if name not in rows:
                raise TableError(f"row {name} of {configuration} has no entry in its limits")
            about, limit, unit, bench = rows[name]
            if about not in status:
                raise TableError(f"row {name} is missing from {spec / 'table.md'}")
            cells, sampled = cells_of(records)
            shown_about = f"{about} ({bench})" if bench.startswith("cirhold_") else about
            if configuration == "cirhold" and bench in EXTRACTED_COLUMN:
                source = "extracted column"
                if name.startswith("model"):
                    source = "model against extracted column"
            elif name.startswith("model"):
                source = "model against schematic"
            else:
                source = " and ".join(sorted({SOURCE.get(netlist, netlist) for *_, netlist in records}))
            if sampled:
                lines += [f"   * - {shown_about}", f"     - {limit}", f"     - {unit}",
                          f"     - {cells[0]}"] + ["     -"] * (len(CORNERS) - 1)
            else:
                lines += [f"   * - {shown_about}", f"     - {limit}", f"     - {unit}"]
                lines += [f"     - {cell}" if cell else "     -" for cell in cells]
            lines += [f"     - {source}", f"     - {re.sub(r' on the (schematic|layout)', '', status[about])}"]
    header = [".. Generated by doc/results_table.py from the sign-off output of",
              f".. {run}; edit the script, not this file.", ""]
    return "\n".join(header + lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", required=True, help="build/signoff of a sign-off run")
    parser.add_argument("--run", required=True, help="the run named in the table's header")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.rst"))
    arguments = parser.parse_args()
    Path(arguments.out).write_text(table(arguments.run, arguments.folder))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results table failed: {error}", file=sys.stderr)
        sys.exit(1)
