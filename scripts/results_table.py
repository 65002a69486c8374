#!/usr/bin/env python3
# ==========================================================================
# results_table.py - README results table from the sign-off report
# ==========================================================================
"""Rewrite the results table of README.md from sign-off reports.

Usage: results_table.py REPORT_DIR [REPORT_DIR ...] README

Each REPORT_DIR is the folder that `signoff run` leaves (build/signoff/plasd2),
holding report.json and spec/values.csv, and is named after its configuration
in signoff/.  One table per configuration lists every row with its worst
value, where it was found, the netlists it came from (the cells of that run
that were simulated from their extraction) and the verdict.  A
missing report, a row without a verdict or a garbled file stops the script
with an error.
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

LOGIC_KINDS = {"RTL": "RTL (Icarus)", "routed netlist": "routed netlist (OpenROAD flow)"}

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += rows_of(Path(other))
    return rows + data.get("spec", [])


def extracted_cells(report_dir, row, where):
    """The cells that the row's worst run simulated from their extraction.

    signoff writes the run's cells to spec/BENCH/WHERE/cells.spice, each
    under a comment '* NAME, extracted by the project' when it came from a
    layout; a run folder without that file stops the script.
    """
    bench = row["figure"].split(".", 1)[0]
    folder = where.replace(" ", "_").replace("=", "_")
    cells = report_dir / "spec" / bench / folder / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"results_table: row {row['name']} has no run folder {cells}")
    found = []
    for line in cells.read_text().splitlines():
        if line.startswith("* ") and line.endswith(", extracted by the project"):
            found.append(line[2:].split(",", 1)[0])
    return found


def kind_of(row):
    return row.get("about", "").split(":", 1)[0].strip()


def source_of(row, netlist, extracted):
    kind = kind_of(row)
    if kind in LOGIC_KINDS:
        return LOGIC_KINDS[kind]
    if kind.startswith("model"):
        blocks = f"{', '.join(extracted)} extracted, the rest schematic" if extracted else "schematic"
        return f"model, parameters from block decks ({blocks})"
    if netlist == "layout":
        return "extracted layout"
    source = "transistors"
    if kind.startswith("estimate"):
        source += ", estimate"
    if extracted:
        return f"{source} ({', '.join(extracted)} extracted, the rest schematic)"
    return f"{source} (schematic)"


def limit_of(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']} {unit}".strip())
    if "max" in row:
        parts.append(f"≤ {row['max']} {unit}".strip())
    return ", ".join(parts)


def worst_of(values, name, row):
    found = [entry for entry in values if entry["row"] == name]
    if not found:
        return None
    if "min" in row and "max" in row:
        def margin(entry):
            value = float(entry["value"])
            return min(value - row["min"], row["max"] - value)
        return min(found, key=margin)
    if "min" in row:
        return min(found, key=lambda entry: float(entry["value"]))
    return max(found, key=lambda entry: float(entry["value"]))


def status_of(row, item, notes):
    """The verdict that the report gives a row, as signoff words it."""
    if row.get("stretch"):
        prefix = f"stretch row {row['name']}, "
        for note in notes:
            if note.startswith(prefix):
                return "stretch, " + note[len(prefix):].split(":", 1)[0]
        raise SystemExit(f"results_table: stretch row {row['name']} has no note in the report")
    if item is None:
        raise SystemExit(f"results_table: row {row['name']} has no verdict in the report")
    if item.get("pending"):
        return f"{item['status']}, open"
    return item["status"]


def table(report_dir, config):
    report = json.loads((report_dir / "report.json").read_text())
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    with open(report_dir / "spec" / "values.csv", newline="") as stream:
        values = list(csv.DictReader(stream))

    lines = [f"Sign-off run of configuration {report['name']}, verdict {report['verdict']}.",
             "",
             "| row | limit | worst value | where | source | status |",
             "|---|---|---|---|---|---|"]
    for row in rows_of(config):
        name = row["name"]
        worst = worst_of(values, name, row)
        status = status_of(row, items.get(name), spec.get("notes", []))
        if worst is None:
            value, where, source = "not measured", "", ""
        else:
            value = f"{float(worst['value']):.4g} {row.get('unit', '')}".strip()
            where = worst["where"]
            logic = kind_of(row) in LOGIC_KINDS
            extracted = [] if logic or worst.get("netlist") == "layout" else extracted_cells(report_dir, row, where)
            source = source_of(row, worst.get("netlist", ""), extracted)
        lines.append(f"| {name} | {limit_of(row)} | {value} | {where} | {source} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    report_dirs, readme = [Path(name) for name in argv[1:-1]], Path(argv[-1])
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"results_table: {readme} has no results markers")
    body = "\n\n".join(table(folder, Path("signoff") / f"{folder.name}.toml") for folder in report_dirs)
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
