"""The kit's spacing rules for wide lines, M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5, on the top cell of each
GDS file given; make layout runs it on every drawn leaf and on the channel.

    klayout -zz -rd files="build/gds/preamp.gds build/gds/channel.gds" -r layout/wide_spacing.py

The kit's KLayout deck, as signoff runs it, measures these rules between a metal and its own wide part, and finds
no fault where two lines 0.21 um apart are both wide; this script measures the space between the lines of the
merged metal and keeps the pairs of which one edge lies on a wide line. The values are the deck's own, from
sg13g2_tech_default.json under $PDK_ROOT. Prints one line a fault, and exits 1 on any fault or on anything it
can't read.
"""
import json
import os
import sys

import pya

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def rules(values):
    """(name, layer, space, width over which a line is wide, parallel run over which the space holds), in um."""
    found = []
    for metal, layer in METALS.items():
        key = "M1" if metal == "M1" else "Mn"
        for letter in "ef":
            name = f"{key}_{letter}"
            found.append((f"{metal}.{letter}", layer, float(values[name]), float(values[f"{name}_w"]),
                          float(values[f"{name}_cr"])))
    return found


def faults(layout, cell, rule):
    """Edge pairs closer than the rule's space, projected over more than its run, one edge on a wide line."""
    name, layer, space, width, run = rule
    unit = layout.dbu
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    half = round(width / 2 / unit)
    wide = metal.sized(-half).sized(half).sized(1)  # parts wider than width, grown by one unit to hold their edges
    limit = round(run / unit)
    pairs = metal.space_check(round(space / unit), False, pya.Region.Projection, None, limit + 1, None)
    found = []
    for pair in pairs:
        if any(pya.Edges([edge]).inside_part(wide).length() > limit for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            found.append((name, centre.x * unit, centre.y * unit, pair.distance() * unit,
                          max(pair.first.length(), pair.second.length()) * unit))
    return found


def check(path, values):
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = pya.Layout()
    layout.read(path)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    cell = layout.cell(tops[0])
    found = [fault for rule in rules(values) for fault in faults(layout, cell, rule)]
    for name, x, y, space, run in found:
        print(f"{path}: {cell.name}: {name} at ({x:.3f}, {y:.3f}): {space:.3f} um over {run:.3f} um")
    print(f"{path}: {cell.name}: {len(found)} faults of M1.e to M5.f")
    return len(found)


def main():
    values = json.load(open(os.path.join(os.environ["PDK_ROOT"], DECK)))["drc_rules"]
    paths = files.split()  # noqa: F821, set by klayout -rd
    if not paths:
        raise ValueError("no GDS file given")
    total = sum(check(path, values) for path in paths)
    sys.exit(1 if total else 0)


main()
