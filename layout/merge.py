"""Merges the parallel fingers of Magic's extracted netlist into multiplied devices, keeping every parasitic.

    python3 layout/merge.py build/extracted/preamp.spice build/merged/preamp.spice
"""
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "pd", "as", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, None: 1.0}


class MergeError(ValueError):
    pass


def value(text):
    """A SPICE number with an SI suffix, in base units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    """Name, the four nets, model and parameters of one extracted transistor."""
    words = line.split()
    nets, parameters, model = [], {}, None
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            parameters[key.lower()] = text
        elif model is None and word in MOS:
            model = word
        elif model is None:
            nets.append(word)
        else:
            raise MergeError(f"a word after the model: {line}")
    if model is None or len(nets) != 4:
        raise MergeError(f"not a four-terminal transistor: {line}")
    missing = {"w", "l", *JUNCTIONS} - set(parameters)
    if missing:
        raise MergeError(f"{words[0]} lacks {', '.join(sorted(missing))}")
    return words[0], nets, model, parameters


def merge_devices(lines):
    """Transistor lines in, merged lines out.

    Fingers merge when they share model, gate, body, length and finger width and join the same two nets, in either
    orientation. The merged device is one finger multiplied by m, which the models scale exactly as m separate
    fingers, mismatch included. Each net keeps the junction area and perimeter that its fingers gave it, spread
    evenly over the m copies. A finger with no source area is left alone, because the model then computes all four
    junction values itself and a sum would lose them."""
    groups, order, kept = {}, [], []
    for line in lines:
        name, (drain, gate, source, body), model, parameters = parse_device(line)
        if value(parameters["as"]) <= 1e-50 or any(parameters.get(key, "1") != "1" for key in ("m", "ng")):
            kept.append(line)
            continue
        key = (model, gate, body, value(parameters["l"]), value(parameters["w"]), tuple(sorted((drain, source))))
        if key not in groups:
            others = {k: v for k, v in parameters.items() if k not in {"w", "l", *JUNCTIONS}}
            groups[key] = {"name": name, "ends": (drain, source), "count": 0, "others": others,
                           "junction": {drain: [0.0, 0.0], source: [0.0, 0.0]}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["junction"][net][0] += value(parameters[area])
            group["junction"][net][1] += value(parameters[perimeter])
    merged = []
    for key in order:
        model, gate, body, length, width, _ = key
        group = groups[key]
        drain, source = group["ends"]
        count = group["count"]
        if drain == source:  # both ends on one net: its area is shared evenly between the two terminals
            area, perimeter = (total / 2 for total in group["junction"][drain])
            junctions = (area, perimeter, area, perimeter)
        else:
            junctions = (*group["junction"][drain], *group["junction"][source])
        ad, pd, as_, ps = (total / count for total in junctions)
        others = "".join(f" {k}={v}" for k, v in group["others"].items())
        merged.append(f"{group['name']} {drain} {gate} {source} {body} {model} ad={ad:.9g} pd={pd:.9g} as={as_:.9g} "
                      f"ps={ps:.9g} w={width:.9g} l={length:.9g} m={count}{others}")
    return merged + kept


def merge_netlist(text):
    """The netlist with each subcircuit's transistors merged; every other line stays as it was."""
    output, devices, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            raise MergeError("a continued line, which this reader does not join")
        if words and words[0].lower() == ".subckt":
            if inside:
                raise MergeError("a subcircuit inside a subcircuit")
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            output.extend(merge_devices(devices))
            devices, inside = [], False
        elif inside and words and words[0][0] in "xX" and any(word in MOS for word in words):
            devices.append(line)
            continue
        output.append(line)
    if inside:
        raise MergeError("a subcircuit has no .ends")
    return "\n".join(output) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED MERGED")
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if ".subckt" not in text.lower():
        raise SystemExit(f"{source} holds no subcircuit")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge_netlist(text))


if __name__ == "__main__":
    main(sys.argv)
