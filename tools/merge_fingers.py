#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# merge_fingers.py   parallel fingers of an extracted netlist as one device
# -----------------------------------------------------------------------------
"""Magic writes every finger of a drawn transistor and every MIM unit as its own
instance. Fingers that share all four nets, model and length become one
instance with their widths, areas and perimeters summed and nf set to their
count, and MIM units of one size on the same nets become one instance with m
set to their count. Every capacitor and net is kept as extracted.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

AREAS = ("w", "ad", "as", "pd", "ps")


def parameters(words):
    return OrderedDict(word.split("=", 1) for word in words if "=" in word)


def merge(lines):
    merged, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx":
            kept.append(("line", line))
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        values = parameters(words[1:])
        if len(nets) == 4 and "fet" in model:
            drain, gate, source, body = nets
            key = ("fet", model, tuple(sorted((drain, source))), gate, body, values.get("l"))
        elif len(nets) == 2 and "cap_mim" in model:
            key = ("cap", model, tuple(nets), values.get("w"), values.get("l"))
        else:
            kept.append(("line", line))
            continue
        if key not in merged:
            merged[key] = {"name": words[0], "nets": nets, "model": model, "values": values, "count": 0,
                           "sums": {name: 0.0 for name in AREAS}}
            kept.append(("device", key))
        entry = merged[key]
        entry["count"] += int(float(values.get("m", 1)))
        swapped = key[0] == "fet" and nets[0] != entry["nets"][0]
        for name in AREAS:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            if side in values:
                entry["sums"][name] += float(values[side])
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        entry = merged[item]
        values = OrderedDict(entry["values"])
        if item[0] == "fet":
            for name in AREAS:
                if name in values:
                    values[name] = f"{entry['sums'][name]:.6g}"
            values["nf"] = str(entry["count"])
            values.pop("m", None)
        else:
            values["m"] = str(entry["count"])
        text = " ".join(f"{name}={value}" for name, value in values.items())
        out.append(f"{entry['name']} {' '.join(entry['nets'])} {entry['model']} {text}")
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    source = Path(sys.argv[1])
    if not source.is_file():
        sys.exit(f"merge_fingers: no netlist {source}")
    text = source.read_text().replace("\n+", " ")
    lines = merge(text.splitlines())
    devices = sum(1 for line in lines if line[:1] in "Xx")
    if devices == 0:
        sys.exit(f"merge_fingers: no device in {source}")
    header = f"* {Path(sys.argv[2]).name}: written by tools/merge_fingers.py from {source}\n"
    Path(sys.argv[2]).write_text(header + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
