import csv
import sys
from pathlib import Path

CONFIGS = ("figxtal", "xo_tia", "xo_comp")
FIELDS = ["row", "where", "value", "unit", "netlist"]


class ResultsError(Exception):
    """A missing or garbled sign-off table."""


def read_values(path):
    """Rows of a sign-off values.csv as (row, where, value, unit, view)."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ResultsError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
        rows = []
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: value {record['value']!r} is not a number")
            if not record["row"] or not record["where"]:
                raise ResultsError(f"{path}:{number}: a row or corner is missing")
            rows.append((record["row"], record["where"], value, record["unit"], record["netlist"]))
    if not rows:
        raise ResultsError(f"{path}: no figures")
    return rows


def summary(rows):
    """Least, typical (tt) and greatest figure of each row, with its views and corners."""
    table = {}
    for row, where, value, unit, view in rows:
        entry = table.setdefault(row, {"unit": unit, "values": [], "typ": None, "views": set(), "where": []})
        entry["values"].append(value)
        entry["views"].add(view)
        entry["where"].append(where)
        if where == "tt":
            entry["typ"] = value
    return {row: {"unit": entry["unit"], "min": min(entry["values"]), "typ": entry["typ"],
                  "max": max(entry["values"]), "view": ", ".join(sorted(entry["views"])),
                  "runs": len(entry["values"]), "where": entry["where"]}
            for row, entry in table.items()}


def number(value):
    return "" if value is None else f"{value:.4g}"


def render(sections):
    lines = [
        "# Results",
        "",
        "This file is written by `make results` (tools/results.py) from build/signoff/NAME/spec/values.csv of the last",
        "`signoff run` of each configuration. Min and max are taken over every corner and mismatch sample that the run",
        "simulated, typ is the tt corner, and the view is the one that signoff reports: a whole-core run reads",
        "schematic while any of its blocks is a schematic, although the drawn blocks in it are extracted.",
    ]
    for name, table in sections:
        lines += ["", f"## {name}", "", "| row | unit | min | typ | max | runs | view |", "|---|---|---|---|---|---|---|"]
        for row, entry in table.items():
            lines.append(f"| {row} | {entry['unit']} | {number(entry['min'])} | {number(entry['typ'])} | "
                         f"{number(entry['max'])} | {entry['runs']} | {entry['view']} |")
    return "\n".join(lines) + "\n"


def main(root, output):
    sections = []
    for name in CONFIGS:
        sections.append((name, summary(read_values(Path(root) / "build/signoff" / name / "spec/values.csv"))))
    Path(output).write_text(render(sections))


if __name__ == "__main__":
    try:
        main(Path(__file__).resolve().parents[1], sys.argv[1] if len(sys.argv) > 1 else "doc/results.md")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
