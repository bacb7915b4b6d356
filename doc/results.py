#!/usr/bin/env python3
"""Rewrites the results table of README.md, or with --datasheet that of doc/datasheet.rst, from the values of
whole sign-off runs.

    python3 doc/results.py [--datasheet] "RUN" build/signoff/galpeak/spec/values.csv \
        build/signoff/galpeak_rc/spec/values.csv build/signoff/preamp/spec/values.csv

RUN names the runs in the table's caption. Each values file belongs to the configuration named by its folder, and
a configuration NAME_rc is the view of NAME with the drawn core's wiring resistance, whose values stand beside
those of NAME.
"""
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
START, END = "<!-- results start -->", "<!-- results end -->"
DATASHEET = ROOT / "doc" / "datasheet.rst"
DATASHEET_START, DATASHEET_END = ".. results start", ".. results end"


def parts(config):
    """The configuration and every file that it includes, included files first."""
    text = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    included = text.get("include", [])
    included = [included] if isinstance(included, str) else included
    return [tomllib.loads((ROOT / path).read_text()) for path in included] + [text]


def rows(config):
    return [row for part in parts(config) for row in part.get("spec", [])]


RC_SUFFIX = "_rc"


def resistance_view(config):
    """True where the configuration extracts a drawn cell with its wiring resistance."""
    text = parts(config)[-1]
    cells = text.get("cell", []) + [text.get("library", {})]
    return any(cell.get("parasitics") == "rc" and cell.get("layout") for cell in cells)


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


def library_cells(config):
    return tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text()).get("library", {}).get("cells", [])


def plain_cells(config):
    """Drawn cells that a view with resistance still extracts with capacitance only."""
    if not resistance_view(config):
        return []
    text = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    return [cell["name"] for cell in text.get("cell", []) if cell.get("layout") and cell.get("parasitics") == "c"]


def netlist_text(netlist, drawn, resistance=False, leaves=None, plain=()):
    """The netlist column of signoff names the whole run; a channel run with drawn cells says which, or that every
    leaf is drawn."""
    extracted = "extracted with wiring resistance" if resistance else "extracted"
    # signoff calls the run "configured" where a drawn cell's netlist is the project's own, its merged extraction
    if netlist in ("schematic", "configured") and drawn:
        if leaves and set(leaves) <= set(drawn):
            text = f"every leaf {extracted}"
            return f"{text} ({' and '.join(plain)} with capacitance only)" if resistance and plain else text
        return f"schematic, {' and '.join(drawn)} {extracted}"
    if netlist == "layout":
        return f"{extracted} layout" if not resistance else "extracted layout with wiring resistance"
    return netlist


def source_text(row, netlist, drawn, resistance=False, leaves=None, plain=()):
    """The netlist a figure comes from; a figure of the model bench comes from the model, built from block
    simulations on that netlist."""
    text = netlist_text(netlist, drawn, resistance, leaves, plain)
    return f"model from {text}" if row["figure"].startswith("model.") else text


def config_of(values_path):
    """Configuration name of a values file written under build/signoff/NAME/spec/."""
    return pathlib.Path(values_path).resolve().parents[1].name


def views(values_paths):
    """(configuration, its values file, the values file of its view with resistance or None), in the given order."""
    named = {config_of(path): path for path in values_paths}
    if len(named) != len(values_paths):
        raise ValueError("two values files belong to one configuration")
    listed = []
    for config, path in named.items():
        if config.endswith(RC_SUFFIX):
            if config[:-len(RC_SUFFIX)] not in named:
                raise ValueError(f"{config} is given without {config[:-len(RC_SUFFIX)]}")
            continue
        listed.append((config, path, named.get(config + RC_SUFFIX)))
    return listed


def table(values_paths):
    lines = ["| row | limit | tt | worst (where) | tt, with resistance | worst, with resistance (where) | status |",
             "|---|---|---|---|---|---|---|"]
    for config, path, rc_path in views(values_paths):
        lines.extend(config_rows(config, path, rc_path))
    return "\n".join(lines)


def read_values(values_path):
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{values_path}: row {record.get('row')} at {record.get('where')} has no value") \
                    from None
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def status_of(row, found, pending):
    met = all((("min" not in row) or v >= row["min"]) and (("max" not in row) or v <= row["max"])
              for _, v, _ in found)
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, not met"
    return "met" if met else ("pending" if row["name"] in pending else "missed")


def view_cells(row, found):
    """The typical value and the worst value with its place, as table text."""
    typical = [value for where, value, _ in found if where == "tt"]
    where, value, _ = worst(row, found)
    return (f"{typical[0]:.4g}" if typical else "-"), f"{value:.4g} ({where})"


def second_view(rc_config, rc_path):
    """Rows and values of the view with resistance, or nothing where there is none."""
    if rc_path is None:
        return {}, {}, set()
    return {row["name"]: row for row in rows(rc_config)}, read_values(rc_path), pending_rows(rc_config)


def rc_status_text(row, rc_rows, rc_values, rc_pending):
    if row["name"] not in rc_rows:
        return ""
    found = rc_values.get(row["name"])
    if not found:
        return "; with resistance not run"
    return f"; with resistance {status_of(rc_rows[row['name']], found, rc_pending)}"


def config_rows(config, values_path, rc_path=None):
    values = read_values(values_path)
    pending = pending_rows(config)
    drawn = drawn_cells(config)
    resistance = resistance_view(config)
    rc_rows, rc_values, rc_pending = second_view(config + RC_SUFFIX, rc_path)
    lines = []
    for row in rows(config):
        name, unit = row["name"], row.get("unit", "")
        found = values.get(name)
        rc_found = rc_values.get(name) if name in rc_rows else None
        rc_typical, rc_worst = view_cells(rc_rows[name], rc_found) if rc_found else ("-", "-")
        if not found:
            lines.append(f"| {name} | {limit_text(row)} {unit} | not run | not run | {rc_typical} | {rc_worst} | "
                         f"pending |")
            continue
        typical, worst_text = view_cells(row, found)
        netlist = worst(row, found)[2]
        status = status_of(row, found, pending)
        source = source_text(row, netlist, drawn, resistance, library_cells(config), plain_cells(config))
        lines.append(f"| {name} | {limit_text(row)} {unit} | {typical} | {worst_text} | {rc_typical} | {rc_worst} | "
                     f"{status}, {source}"
                     f"{rc_status_text(row, rc_rows, rc_values, rc_pending)} |")
    return lines


# DATASHEET

def corner_names(config):
    return [corner["name"] for part in parts(config) for corner in part.get("corner", [])]


def sample_of(where):
    """Corner and sample number of a mismatch value's place, such as 'slow_cold sample 8'."""
    match = re.fullmatch(r"(\S+) sample (\d+)", where)
    return (match.group(1), int(match.group(2))) if match else None


def datasheet_rows(config, values_path, rc_path=None):
    """One list of cells a row: name, limit, unit, a value at each corner (capacitance-only view / view with
    resistance, where there is one), the worst mismatch sample, status."""
    values = read_values(values_path)
    pending = pending_rows(config)
    drawn = drawn_cells(config)
    resistance = resistance_view(config)
    corners = corner_names(config)
    rc_rows, rc_values, rc_pending = second_view(config + RC_SUFFIX, rc_path)
    table = []
    for row in rows(config):
        name = row["name"]
        found = values.get(name)
        cells = [name, limit_text(row), row.get("unit", "")]
        if not found:
            table.append(cells + ["not run"] * len(corners) + ["not run", "pending, not run"])
            continue
        nominal = {where: value for where, value, _ in found if sample_of(where) is None}
        rc_nominal = {where: value for where, value, _ in rc_values.get(name, []) if sample_of(where) is None} \
            if name in rc_rows else {}
        for corner in corners:
            text = f"{nominal[corner]:.4g}" if corner in nominal else ""
            if corner in rc_nominal:
                text = f"{text} / {rc_nominal[corner]:.4g}"
            cells.append(text)
        samples = [(where, value, netlist) for where, value, netlist in found if sample_of(where)]
        if samples:
            where, value, _ = worst(row, samples)
            corner, number = sample_of(where)
            count = sum(1 for place, _, _ in samples if sample_of(place)[0] == corner)
            cells.append(f"{value:.4g} ({corner}, sample {number} of {count})")
        else:
            cells.append("")
        netlist = worst(row, found)[2]
        source = source_text(row, netlist, drawn, resistance, library_cells(config), plain_cells(config))
        cells.append(f"{status_of(row, found, pending)}, {source}"
                     f"{rc_status_text(row, rc_rows, rc_values, rc_pending)}")
        table.append(cells)
    return table


def datasheet_table(values_paths):
    listed = views(values_paths)
    corners = corner_names(listed[0][0])
    for config, _, _ in listed[1:]:
        if corner_names(config) != corners:
            raise ValueError(f"{config} has other corners than {listed[0][0]}")
    header = ["Row", "Limit", "Unit"] + corners + ["Mismatch, worst", "Status, netlist"]
    body = [cells for config, path, rc_path in listed for cells in datasheet_rows(config, path, rc_path)]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return "\n".join(lines)


def replace_between(text, start, end, body):
    if start not in text or end not in text:
        raise ValueError(f"the file has no {start!r} and {end!r} markers")
    return re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: f"{start}\n\n{body}\n\n{end}", text,
                  flags=re.S)


def main(argv):
    datasheet = len(argv) > 1 and argv[1] == "--datasheet"
    if datasheet:
        argv = argv[:1] + argv[2:]
    if len(argv) < 3:
        sys.exit(__doc__)
    try:
        if datasheet:
            body = f"{argv[1]}\n\n{datasheet_table(argv[2:])}"
            DATASHEET.write_text(replace_between(DATASHEET.read_text(), DATASHEET_START, DATASHEET_END, body))
            return
        text = README.read_text()
        if START not in text or END not in text:
            sys.exit("README.md has no results markers")
    except (OSError, ValueError) as error:
        sys.exit(f"results: {error}")
    body = f"{START}\n{argv[1]}\n\n{table(argv[2:])}\n{END}"
    README.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: body, text, flags=re.S))


if __name__ == "__main__":
    main(sys.argv)
