# ==============================================================================
# report.py  Results table of a sign-off run, for the README
# ==============================================================================

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path


def rows(config):
    """The [[spec]] rows of a configuration and the files it includes."""
    found = []
    settings = tomllib.loads(Path(config).read_text())
    for name in [settings.get("include")] if isinstance(settings.get("include"), str) else settings.get("include", []):
        found += rows(name)
    return found + settings.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return " ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def benches(config):
    settings = tomllib.loads(Path(config).read_text())
    return {entry["name"] for entry in settings.get("bench", [])}


def table(config, values):
    known = benches(config)
    measured = defaultdict(list)
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            measured[entry["row"]].append((entry["where"], float(entry["value"]), entry["netlist"]))

    lines = ["| Row | Limit | tt | Worst (where) | View | Bench | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        name, bench = row["name"], row["figure"].split(".")[0]
        found = measured.get(name, [])
        if not found:
            status = "no value at every corner" if bench in known else "not built"
            lines.append(f"| {name} | {limit(row)} | | | | {bench} | {status} |")
            continue

        def margin(value):
            bars = [value - row["min"]] if "min" in row else []
            return min(bars + ([row["max"] - value] if "max" in row else []))

        where, worst, view = min(found, key=lambda entry: margin(entry[1]))
        typical = [value for place, value, _ in found if place == "tt"]
        typical_text = f"{min(typical, key=margin):.4g}" if typical else ""
        status = "met" if margin(worst) >= 0 else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {limit(row)} | {typical_text} | {worst:.4g} ({where}) | {view} | {bench} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meltot.report CONFIG VALUES_CSV", file=sys.stderr)
        return 2
    print(table(*argv))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
