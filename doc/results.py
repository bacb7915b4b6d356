#!/usr/bin/env python3
"""Rewrites the results table of README.md from the values of whole sign-off runs.

    python3 doc/results.py "RUN" build/signoff/galpeak/spec/values.csv build/signoff/preamp/spec/values.csv

RUN names the runs in the table's caption. Each values file belongs to the configuration named by its folder.
"""
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
START, END = "<!-- results start -->", "<!-- results end -->"


def rows(config):
    limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text()).get("spec", [])
    return limits + own


def pending_rows(config):
    path = ROOT / "signoff" / "pending"
    keys = set()
    for line in path.read_text().splitlines():
        match = re.match(rf"{re.escape(config)}:spec:(\S+)", line)
        if match:
            keys.add(match.group(1))
    return keys


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def worst(row, values):
    """The value nearest its limit, with where it was found."""
    def slack(value):
        candidates = []
        if "min" in row:
            candidates.append(value - row["min"])
        if "max" in row:
            candidates.append(row["max"] - value)
        return min(candidates)
    return min(values, key=lambda item: slack(item[1]))


def drawn_cells(config):
    """Cells that a configuration simulates from their extracted layout."""
    text = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    library = text.get("library", {})
    cells = [cell["name"] for cell in text.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        cells += [name for name in library.get("cells", []) if name not in cells]
    return cells


def netlist_text(netlist, drawn):
    """The netlist column of signoff names the whole run; a channel run with a drawn core says so."""
    if netlist == "schematic" and drawn:
        return f"schematic, {' and '.join(drawn)} extracted"
    if netlist == "layout":
        return "extracted layout"
    return netlist


def config_of(values_path):
    """Configuration name of a values file written under build/signoff/NAME/spec/."""
    return pathlib.Path(values_path).resolve().parents[1].name


def table(values_paths):
    lines = ["| row | limit | tt | worst (where) | status |", "|---|---|---|---|---|"]
    for values_path in values_paths:
        lines.extend(config_rows(config_of(values_path), values_path))
    return "\n".join(lines)


def config_rows(config, values_path):
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"]),
                                                         record["netlist"]))
    pending = pending_rows(config)
    drawn = drawn_cells(config)
    lines = []
    for row in rows(config):
        name, unit = row["name"], row.get("unit", "")
        found = values.get(name)
        if not found:
            lines.append(f"| {name} | {limit_text(row)} {unit} | not run | not run | pending |")
            continue
        typical = [value for where, value, _ in found if where == "tt"]
        where, value, netlist = worst(row, [(w, v, n) for w, v, n in found])
        met = all((("min" not in row) or v >= row["min"]) and (("max" not in row) or v <= row["max"])
                  for _, v, _ in found)
        if row.get("stretch"):
            status = "stretch, met" if met else "stretch, not met"
        else:
            status = "met" if met else ("pending" if name in pending else "missed")
        typical_text = f"{typical[0]:.4g}" if typical else "-"
        lines.append(f"| {name} | {limit_text(row)} {unit} | {typical_text} | {value:.4g} ({where}) | "
                     f"{status}, {netlist_text(netlist, drawn)} |")
    return lines


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    text = README.read_text()
    if START not in text or END not in text:
        sys.exit("README.md has no results markers")
    body = f"{START}\n{argv[1]}\n\n{table(argv[2:])}\n{END}"
    README.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: body, text, flags=re.S))


if __name__ == "__main__":
    main(sys.argv)
