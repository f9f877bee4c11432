#!/usr/bin/env python3
"""Merge the fingers of an extracted cell into multi-finger transistors.

Magic writes every finger as its own transistor. Fingers with the same model, length, gate,
bulk and the same pair of diffusion nets become one device with nf fingers, the summed width
and the summed junction areas and perimeters, as the schematic writes them. Every capacitor
and every other element is kept as it is, so the wiring load does not change.

    python3 tools/merge_fingers.py build/extracted/kok_mem.spice build/pex/kok_mem.spice
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse_params(tokens):
    params = {}
    for token in tokens:
        if "=" not in token:
            raise ValueError(f"not a parameter: {token}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return params


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def merge(lines):
    """Return the netlist lines with parallel fingers merged, and the counts before and after."""
    devices = {}
    order = []
    body = []
    fingers = 0

    for line in lines:
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][0] in "Xx" and MOS.match(tokens[5]):
            drain, gate, source, bulk, model = tokens[1:6]
            params = parse_params(tokens[6:])
            if "nf" in params or "m" in params:
                raise ValueError(f"already merged: {line.strip()}")
            for key in SUMMED + ("l",):
                if key not in params:
                    raise ValueError(f"no {key}= on {tokens[0]}")
            fingers += 1
            key = (model, params["l"], gate, bulk, frozenset((drain, source)))
            if key not in devices:
                devices[key] = {"name": tokens[0], "drain": drain, "source": source,
                                "nf": 0, **{name: 0.0 for name in SUMMED}}
                order.append(key)
                body.append(key)
            device = devices[key]
            flipped = drain != device["drain"]
            device["nf"] += 1
            device["w"] += spice_number(params["w"])
            device["pd"] += spice_number(params["ps" if flipped else "pd"])
            device["ps"] += spice_number(params["pd" if flipped else "ps"])
            device["ad"] += spice_number(params["as" if flipped else "ad"])
            device["as"] += spice_number(params["ad" if flipped else "as"])
        else:
            body.append(line.rstrip("\n"))

    out = []
    for item in body:
        if isinstance(item, tuple):
            model, length, gate, bulk, _ = item
            device = devices[item]
            out.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model}"
                       f" w={device['w']:.6g} l={length} nf={device['nf']}"
                       f" ad={device['ad']:.6g} as={device['as']:.6g}"
                       f" pd={device['pd']:.6g} ps={device['ps']:.6g}")
        else:
            out.append(item)
    return out, fingers, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()

    text = args.extracted.read_text().splitlines()
    if any(line.startswith("+") for line in text):
        sys.exit(f"{args.extracted}: continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in text):
        sys.exit(f"{args.extracted}: no subcircuit")

    try:
        merged, fingers, devices = merge(text)
    except ValueError as error:
        sys.exit(f"{args.extracted}: {error}")
    if devices == 0:
        sys.exit(f"{args.extracted}: no transistors")

    merged.insert(1, f"* fingers merged by tools/merge_fingers.py: {fingers} fingers into {devices} transistors")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("\n".join(merged) + "\n")
    print(f"{args.merged}: {fingers} fingers into {devices} transistors")


if __name__ == "__main__":
    main()
