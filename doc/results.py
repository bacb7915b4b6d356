#!/usr/bin/env python3
"""Rewrites the results table of README.md from the values of a whole sign-off run.

    python3 doc/results.py build/signoff/galpeak/spec/values.csv "RUN"    # RUN names the run in the table's caption
"""
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
START, END = "<!-- results start -->", "<!-- results end -->"


def rows():
    limits = tomllib.loads((ROOT / "signoff" / "galpeak.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / "galpeak.toml").read_text()).get("spec", [])
    return limits + own


def pending_rows():
    path = ROOT / "signoff" / "pending"
    keys = set()
    for line in path.read_text().splitlines():
        match = re.match(r"galpeak:spec:(\S+)", line)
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


def table(values_path):
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"]),
                                                         record["netlist"]))
    pending = pending_rows()
    lines = ["| row | limit | tt | worst (where) | status |", "|---|---|---|---|---|"]
    for row in rows():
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
                     f"{status}, {netlist} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    text = README.read_text()
    if START not in text or END not in text:
        sys.exit("README.md has no results markers")
    body = f"{START}\n{argv[2]}\n\n{table(argv[1])}\n{END}"
    README.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: body, text, flags=re.S))


if __name__ == "__main__":
    main(sys.argv)
