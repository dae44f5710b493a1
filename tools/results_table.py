"""Datasheet results table from a sign-off run"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIELDS = ["row", "where", "value", "unit", "netlist"]

# What each bench simulates, for the Source column
BENCH_SOURCES = {
    "adc_dc": "whole circuit, extracted MDAC",
    "mdac_settling": "extracted MDAC",
    "residue_transfer": "extracted MDAC",
    "comparator_circuit": "extracted MDAC",
    "ota_loop": "schematic",
    "comparator": "schematic",
    "bias_startup": "schematic",
    "caldac_levels": "schematic",
    "caldac_match": "schematic",
    "switch_ron": "schematic",
    "dac_timing": "schematic",
    "clockgen": "schematic, kit cells extracted",
    "model": "model, parameters from extracted MDAC and schematics",
    "lms": "model and RTL",
    "logic": "model, RTL and gates",
    "flow": "routed layout",
}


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


def sources(configuration):
    """Source of each row's figure, from the benches that the configuration's rows name."""
    configuration = Path(configuration)
    text = tomllib.loads(configuration.read_text())
    specs = list(text.get("spec", []))
    if "include" in text:
        specs += tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])
    result = {}
    for spec in specs:
        bench = spec["figure"].split(".", 1)[0]
        if bench not in BENCH_SOURCES:
            raise ValueError(f"{configuration}: row {spec['name']} reads bench {bench}, whose source is not known")
        result[spec["name"]] = BENCH_SOURCES[bench]
    return result


def cell(value):
    return f"{value:.4g}"


def table(rows, corners=CORNERS, origin=None):
    """Markdown lines: one column a corner, or the span of the samples of a mismatch row.

    With `origin`, a mapping from row to source, the last column gives each row's source instead
    of signoff's netlist label.
    """
    lines = ["| Row | " + " | ".join(corners) + " | Unit | " + ("Source" if origin else "Netlist") + " |",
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
        if origin is not None and name not in origin:
            raise ValueError(f"no source for row {name}")
        last = origin[name] if origin is not None else entry["netlist"]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {entry['unit']} | {last} |")
    return lines


def main(argv):
    if len(argv) not in (2, 3, 4):
        raise SystemExit("usage: results_table.py build/signoff/NAME/spec/values.csv [CORNER,CORNER,...] [signoff/NAME.toml]")
    path = Path(argv[1])
    if not path.is_file():
        raise SystemExit(f"results_table: no file {path}")
    corners = tuple(argv[2].split(",")) if len(argv) >= 3 and argv[2] else CORNERS
    origin = sources(argv[3]) if len(argv) == 4 else None
    print("\n".join(table(read(path), corners, origin)))


if __name__ == "__main__":
    main(sys.argv)
