"""Datasheet results table from a sign-off run"""

import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIELDS = ["row", "where", "value", "unit", "netlist"]


def read(path):
    """Rows of values.csv in their order, each with its values by corner or sample."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
        rows = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"],
                                                    "values": []})
            entry["values"].append((record["where"], value))
    if not rows:
        raise ValueError(f"{path}: no values")
    return rows


def cell(value):
    return f"{value:.4g}"


def table(rows, corners=CORNERS):
    """Markdown lines: one column a corner, or the span of the samples of a mismatch row."""
    lines = ["| Row | " + " | ".join(corners) + " | Unit | Netlist |",
             "|---|" + "---|" * len(corners) + "---|---|"]
    for name, entry in rows.items():
        values = entry["values"]
        samples = [value for where, value in values if re.search(r"\bsamples?\b", where)]
        statistic = [where for where, _ in values if "sigma" in where]
        if samples:
            places = sorted({where.split()[0].rstrip(",") for where, _ in values})
            label = f"{name}, {statistic[0]}" if statistic else f"{name}, {len(samples)} samples at {', '.join(places)}"
            cells = [f"{cell(min(samples))} to {cell(max(samples))}"] + [""] * (len(corners) - 1)
        else:
            label = name
            found = dict(values)
            cells = [cell(found[corner]) if corner in found else "" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {entry['unit']} | {entry['netlist']} |")
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: results_table.py build/signoff/NAME/spec/values.csv [CORNER,CORNER,...]")
    path = Path(argv[1])
    if not path.is_file():
        raise SystemExit(f"results_table: no file {path}")
    corners = tuple(argv[2].split(",")) if len(argv) == 3 else CORNERS
    print("\n".join(table(read(path), corners)))


if __name__ == "__main__":
    main(sys.argv)
