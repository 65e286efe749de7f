#!/usr/bin/env python3
"""Datasheet table from a sign-off run."""
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(config):
    """[[spec]] rows of a configuration and everything it includes, in order."""
    with open(os.path.join(ROOT, config), "rb") as f:
        data = tomllib.load(f)
    out = rows(data["include"]) if "include" in data else []
    return out + data.get("spec", [])


def worst(row, values):
    """The worst of values against the row's limit (max: highest; min: lowest)."""
    return max(values) if "max" in row else min(values)


def table(values_csv, config="signoff/nanoharvest.toml"):
    figures = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            corner = rec["where"].split()[0]
            if corner not in CORNERS or rec["value"] == "":
                continue
            # a garbled figure raises ValueError here, never a silent skip
            value = float(rec["value"])
            if not math.isfinite(value):
                raise ValueError(f"{rec['row']} at {rec['where']}: {rec['value']}")
            figures.setdefault((rec["row"], corner), []).append(value)
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Unit |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        limit = " ".join(p for p in (f"min {row['min']}" if "min" in row else "",
                                     f"max {row['max']}" if "max" in row else "") if p)
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for c in CORNERS:
            v = figures.get((row["name"], c))
            cells.append(f"{worst(row, v):.4g}" if v else ("-" if row.get("corners") and c not in row["corners"]
                                                          else "not measured"))
        about = row["about"].replace("|", "\\|")
        lines.append(f"| {row['name']}: {about} | {limit} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet_table.py VALUES_CSV")
    print(table(sys.argv[1]))
