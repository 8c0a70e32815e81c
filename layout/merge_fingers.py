#!/usr/bin/env python3
"""Merges the parallel fingers of Magic's extracted MOS devices into one instance each.

Usage: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """Name, the four nets, the model and the parameters of an extracted MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep:
            raise NetlistError(f"a MOS parameter has no value: {line.strip()}")
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a MOS line lacks {key}: {line.strip()}")
    if parameters.get("ng", "1") != "1" or "m" in parameters:
        raise NetlistError(f"a MOS line is already a multiple: {line.strip()}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist's lines with parallel fingers merged; the first finger of a group keeps its place.

    Magic writes every finger as a MOS of its own, which multiplies the PSP instances of the followers
    about fivefold. Fingers with the same gate, bulk, length, model and pair of diffusion nets become one
    instance with ng set to their count and w summed. Junction areas and perimeters are summed by net,
    because neighbouring fingers are written with drain and source swapped. Capacitors and every other
    line stay as written.
    """
    groups, out = {}, []
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        if drain == source:
            raise NetlistError(f"a MOS has its drain on its source: {line.strip()}")
        key = (model, gate, bulk, frozenset((drain, source)),
               tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "parameters": dict(parameters), "width": 0.0, "count": 0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["width"] += value(parameters["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if area in parameters:
                group["area"][net] += value(parameters[area])
            if perimeter in parameters:
                group["perimeter"][net] += value(parameters[perimeter])
    merged = []
    for entry in out:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        group = groups[entry]
        drain, gate, source, bulk = group["nets"]
        parameters = dict(group["parameters"])
        parameters["w"] = f"{group['width'] / 1e-6:.6g}u"
        for key, table, net, unit in (("ad", "area", drain, "p"), ("as", "area", source, "p"),
                                      ("pd", "perimeter", drain, "u"), ("ps", "perimeter", source, "u")):
            if key in parameters:
                parameters[key] = f"{group[table][net] / SCALE[unit]:.6g}{unit}"
        if group["count"] > 1:
            parameters["ng"] = str(group["count"])
        text = " ".join(f"{k}={v}" for k, v in parameters.items())
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} {text}")
    return merged


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
