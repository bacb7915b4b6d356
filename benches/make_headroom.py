#!/usr/bin/env python3
"""Writes benches/headroom.sp: the channel with a 50 fC pulse and a bench replica of each watched device.

Each replica has the size of its device in the cell files and is driven at the device's terminal voltages by
unity voltage-controlled sources, so its PSP saturation voltage is that of the device. Only net voltages of the
channel are read, which an extracted netlist keeps.

    python3 benches/make_headroom.py            # rewrites benches/headroom.sp
    python3 benches/make_headroom.py --check    # fails if benches/headroom.sp is out of date
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "benches" / "headroom.sp"

# watched devices: name in the table, cell, instance in the cell, and whether it counts in margin_mv
DEVICES = [
    ("m1", "preamp", "xm1", True),
    ("m2", "preamp", "xm2", True),
    ("split", "preamp", "xmps", True),
    ("loadcascode", "preamp", "xmpc", True),
    ("load", "preamp", "xmpl", True),
    ("regulationinput", "preamp", "xma", True),
    ("regulationcascode", "preamp", "xmac", True),
    ("regulationload", "preamp", "xmpa", True),
    ("levelshift", "preamp", "xmls", True),
    ("levelshiftsource", "preamp", "xmpls", True),
    ("lift", "preamp", "xmnf", False),
    ("ota_tail", "ota", "xmpt", False),
    ("follower_source", "follower", "xmsource", False),
]

# where each cell sits below the bench's channel instance
PATHS = {
    "channel": ["xchannel"],
    "preamp": ["xchannel", "xpre"],
    "preamp_bias": ["xchannel", "xprebias"],
    "shaper": ["xchannel", "xshaper"],
    "shaper_network": ["xchannel", "xshaper", "xnetwork"],
    "ota": ["xchannel", "xshaper", "xota"],
    "follower": ["xchannel", "xfollower"],
    "bias": ["xchannel", "xbias"],
}
TOP_NETS = {"in": "pad", "out": "out", "vdd": "vdd", "vss": "0", "vssin": "0", "vddo": "vdd", "vsso": "0"}


def read_cells():
    """Subcircuits of the cell files: ports, instances and device lines, all lower case."""
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines = []
        for raw in path.read_text().lower().splitlines():
            text = raw.split(";")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.strip())
        name = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = {"ports": [w for w in words[2:] if "=" not in w], "lines": {}}
            elif words[0] == ".ends":
                name = None
            elif name:
                cells[name]["lines"][words[0]] = words
    return cells


def resolve(cells, cell, net):
    """Top-level name of a net of a cell, following the ports up to the bench."""
    path = PATHS[cell]
    depth = len(path)
    while True:
        ports = cells[cell]["ports"]
        if net not in ports:
            return ".".join(path[:depth] + [net])
        position = ports.index(net)
        if depth == 1:
            return TOP_NETS[net]
        caller = parent_cell(path[:depth - 1])
        words = cells[caller]["lines"].get(path[depth - 1])
        if words is None:
            raise SystemExit(f"{caller} has no instance {path[depth - 1]}")
        net, cell, depth = words[1 + position], caller, depth - 1


def parent_cell(path):
    for cell, cell_path in PATHS.items():
        if cell_path == path:
            return cell
    raise SystemExit(f"no cell sits at {'.'.join(path)}")


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def replica_lines(cells):
    lines, saves, columns = [], [], []
    for name, cell, instance, in_stack in DEVICES:
        if cell not in cells or instance not in cells[cell]["lines"]:
            raise SystemExit(f"cells/{cell}.spice has no device {instance}")
        words = cells[cell]["lines"][instance]
        model = next(word for word in words if word.startswith("sg13_lv_"))
        nets = words[1:5]
        params = " ".join(words[words.index(model) + 1:])
        top = [resolve(cells, cell, net) for net in nets]
        terminals = []
        for label, net in zip("dgsb", top):
            node = f"{name}_{label}"
            lines.append(f"E{name}_{label} {node} 0 {net} 0 1")
            terminals.append(node)
        lines.append(f"X{name} {' '.join(terminals)} {model} {params}")
        lines.append("")
        prefix = "stack_" if in_stack else ""
        saves.append(f"@n.x{name}.n{model}[vdss]")
        drain, source = (voltage(net) for net in (top[0], top[2]))
        columns.append((f"vds_{prefix}{name}", f"abs({drain} - {source})"))
        columns.append((f"vdsat_{prefix}{name}", f"@n.x{name}.n{model}[vdss]"))
        saves.extend(f"v({net})" for net in (top[0], top[2]) if net != "0")
    return lines, saves, columns


def deck(cells):
    lines, saves, columns = replica_lines(cells)
    saves = list(dict.fromkeys(saves + ["v(xchannel.replica)", "v(xchannel.preout)"]))
    let_lines = [f"let {column} = {expression}" for column, expression in columns]
    let_lines.append("let replica_offset = v(xchannel.replica) - v(xchannel.preout)")
    names = " ".join([column for column, _ in columns] + ["replica_offset"])
    return "\n".join([
        "galpeak headroom bench: Vds - Vdsat of the watched devices over a 50 fC pulse",
        "* generated by benches/make_headroom.py from the cell files; edit the generator, not this deck",
        "",
        ".include benches/sensor.spice",
        ".include cells/shaper.spice",
        ".include cells/channel.spice",
        "",
        "vdd vdd 0 {vdd}",
        "Xsensor pad 0 sensor",
        "Xsignal pad 0 charge q=50f start=50n",
        "Xchannel pad out vdd 0 0 vdd 0 channel",
        "Cload out 0 2p",
        "",
        "* DEVICE REPLICAS",
        *lines,
        ".options method=gear reltol=1e-4 noopiter klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        "tran 0.1n 300n 0 0.5n",
        *let_lines,
        f"wrdata headroom.txt {names}",
        ".endc",
        ".end",
        "",
    ])


def main(argv):
    text = deck(read_cells())
    if argv[1:] == ["--check"]:
        if not OUTPUT.exists() or OUTPUT.read_text() != text:
            sys.exit("benches/headroom.sp is out of date: run python3 benches/make_headroom.py")
        return
    OUTPUT.write_text(text)


if __name__ == "__main__":
    main(sys.argv)
