#!/usr/bin/env python3
"""Drawn area of each leaf and of the assembled channel, beside the device area of their schematics.

    python3 doc/area.py build/gds
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class AreaError(RuntimeError):
    pass


def length_um(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(f|p|n|u|m|)", text.strip().lower())
    if not match:
        raise AreaError(f"{text!r} is not a length")
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def instances(path):
    """Model name and parameters of every X line in a SPICE cell file, continuation lines joined."""
    path = pathlib.Path(path)
    if not path.exists():
        raise AreaError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path} starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        if not line[0] in "xX":
            continue
        words = line.split()
        names = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        found.append((words[0], names[-1], {key.lower(): value for key, value in parameters.items()}))
    return found


def device_area(path, folder=None, seen=()):
    """Sum of W*L in um2 by kit device over a cell and the project's own cells that it instantiates.

    MOS widths are total widths over their fingers, and a cap_cmim's W*L is its plate."""
    path = pathlib.Path(path)
    folder = pathlib.Path(folder) if folder else path.parent
    if path.stem in seen:
        raise AreaError(f"{path.stem} instantiates itself")
    totals = dict.fromkeys(KIT_DEVICES, 0.0)
    for name, model, parameters in instances(path):
        if model in KIT_DEVICES:
            if "w" not in parameters or "l" not in parameters:
                raise AreaError(f"{name} in {path} has no w or l")
            totals[model] += length_um(parameters["w"]) * length_um(parameters["l"])
        else:
            child = folder / f"{model}.spice"
            if not child.exists():
                raise AreaError(f"{name} in {path} is a {model}, which is neither a kit device nor a cell in {folder}")
            for device, value in device_area(child, folder, seen + (path.stem,)).items():
                totals[device] += value
    return totals


def drawn_size(gds):
    """Width and height in um of the bounding box of the one top cell of a GDS file."""
    import gdstk

    gds = pathlib.Path(gds)
    if not gds.exists():
        raise AreaError(f"{gds} is missing: run make layout")
    tops = gdstk.read_gds(str(gds)).top_level()
    if len(tops) != 1:
        raise AreaError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].bounding_box()
    if box is None:
        raise AreaError(f"{gds} is empty")
    (left, bottom), (right, top) = box
    return right - left, top - bottom


CELLS = ("bias", "preamp_bias", "preamp", "shaper_network", "ota", "follower", "channel")


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    folder = pathlib.Path(argv[1])
    try:
        for cell in CELLS:
            width, height = drawn_size(folder / f"{cell}.gds")
            devices = sum(device_area(ROOT / "cells" / f"{cell}.spice").values())
            print(f"{cell}: {width:.2f} x {height:.2f} um = {width * height:.0f} um2 drawn, {devices:.0f} um2 of "
                  f"devices, {width * height / devices:.2f} times")
    except AreaError as error:
        sys.exit(f"area: {error}")


if __name__ == "__main__":
    main(sys.argv)
