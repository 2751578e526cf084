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


# ------------------------------------------------------------------------------
# View of a bench: which drawn blocks it places
# ------------------------------------------------------------------------------

def placed_cells(deck, seen=None):
    """Subcircuit names instantiated by a deck and the files it includes from
    its own folder (the cells folder is left out, so the top cell's wiring
    counts as one instance of meltot_channel)."""
    deck = Path(deck)
    seen = seen if seen is not None else set()
    if deck in seen:
        return set()
    seen.add(deck)
    names = set()
    for line in deck.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            included = deck.parent / words[1].strip("'\"")
            if included.parent.resolve() == deck.parent.resolve() and included.exists():
                names |= placed_cells(included, seen)
        elif words[0][0] in "xX":
            names.add(next((word for word in reversed(words[1:]) if "=" not in word), ""))
    return names


def views(config):
    """Bench name to 'extracted core' where it places a drawn block, else
    'schematic'. The top cell meltot_channel holds every block; a command
    bench places the blocks that its cell key lists."""
    settings = tomllib.loads(Path(config).read_text())
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    root = Path(config).resolve().parent.parent
    found = {}
    for entry in settings.get("bench", []):
        if "command" in entry:
            listed = entry.get("cell", [])
            listed = {listed} if isinstance(listed, str) else set(listed)
            found[entry["name"]] = "extracted core" if listed & drawn else "schematic"
            continue
        if not drawn or "deck" not in entry:
            found[entry["name"]] = "schematic"
            continue
        placed = placed_cells(root / entry["deck"])
        if "meltot_channel" in placed or placed & drawn:
            found[entry["name"]] = "extracted core"
        else:
            found[entry["name"]] = "schematic"
    return found


def read_values(values):
    """Values of a run by row: (where, value, netlist) for each line."""
    measured = defaultdict(list)
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            measured[entry["row"]].append((entry["where"], float(entry["value"]), entry.get("netlist", "")))
    return measured


def figures(config, values):
    """Each row of a configuration with its figure at tt, its worst figure and
    where, the view of its bench and its status; the figures of a row without
    values are None."""
    known = benches(config)
    view_of = views(config)
    measured = read_values(values)
    found_rows = []
    for row in rows(config):
        name, bench = row["name"], row["figure"].split(".")[0]
        entry = {"name": name, "limit": limit(row), "bench": bench, "typical": None, "worst": None, "where": "", "view": ""}
        found = measured.get(name, [])
        if not found:
            entry["status"] = "not in the run's values (a run gave no value)" if bench in known else "not built"
            found_rows.append(entry)
            continue

        def margin(value):
            bars = [value - row["min"]] if "min" in row else []
            return min(bars + ([row["max"] - value] if "max" in row else []))

        where, worst, netlist = min(found, key=lambda item: margin(item[1]))
        typical = [value for place, value, _ in found if place == "tt"]
        entry.update(typical=min(typical, key=margin) if typical else None, worst=worst, where=where,
                     view="extracted" if netlist == "layout" else view_of.get(bench, "schematic"))
        entry["status"] = "met" if margin(worst) >= 0 else "missed"
        if row.get("stretch"):
            entry["status"] += " (stretch)"
        found_rows.append(entry)
    return found_rows


def table(config, values):
    lines = ["| Row | Limit | tt | Worst (where) | View | Bench | Status |", "|---|---|---|---|---|---|---|"]
    for entry in figures(config, values):
        if entry["worst"] is None:
            lines.append(f"| {entry['name']} | {entry['limit']} | | | | {entry['bench']} | {entry['status']} |")
            continue
        typical_text = f"{entry['typical']:.4g}" if entry["typical"] is not None else ""
        lines.append(f"| {entry['name']} | {entry['limit']} | {typical_text} | {entry['worst']:.4g} ({entry['where']}) "
                     f"| {entry['view']} | {entry['bench']} | {entry['status']} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meltot.report CONFIG VALUES_CSV", file=sys.stderr)
        return 2
    print(table(*argv))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
