#!/usr/bin/env python3
"""Merge parallel MOSFET fingers of an extracted netlist"""

# Fingers merge into one device of the finger's width with m set to their count. One device of the
# summed width with nf set gives other currents at ss and ff, because the kit's corner shifts then
# follow the wide device, while m keeps the finger's own model and the kit's mismatch still scales
# with the whole area.

import argparse
import re
import sys
from pathlib import Path

JUNCTION_KEYS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mosfet(line):
    """Name, nets (d g s b), model and parameters of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "XxMm" or "fet" not in words[5]:
        return None
    if any("=" in word for word in words[1:6]):
        return None
    params = {}
    for word in words[6:]:
        key, separator, value = word.partition("=")
        if not separator:
            raise ValueError(f"unreadable MOSFET parameter {word!r} in: {line}")
        params[key.lower()] = value
    return words[0], words[1:5], words[5], params


def number(value, line):
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"non-numeric size {value!r} in: {line}") from None


def merge(lines):
    """Return the lines with each group of parallel fingers replaced by one device with m, and the counts."""
    groups = {}
    order = []
    dummies = 0
    for index, line in enumerate(lines):
        parsed = parse_mosfet(line)
        if parsed is None:
            order.append(("line", line))
            continue
        name, (drain, gate, source, body), model, params = parsed
        # drop dummies, whose four terminals share one net and carry nothing
        if drain == gate == source == body:
            dummies += 1
            continue
        if "m" in params or "mult" in params:
            raise ValueError(f"a multiplier is not merged: {line}")
        extra = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTION_KEYS))
        terminals = tuple(sorted((drain, source)))
        key = (model, gate, body, terminals, extra)
        sizes = {size: number(params.get(size, "0"), line) for size in JUNCTION_KEYS}
        # keep each finger's junctions with its own net, so a swapped finger swaps its areas
        if (drain, source) != terminals:
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{size: 0.0 for size in JUNCTION_KEYS}}
            order.append(("device", key))
        group = groups[key]
        group["fingers"] += 1
        for size, value in sizes.items():
            group[size] += value

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        model, gate, body, (drain, source), extra = item
        group = groups[item]
        count = group["fingers"]
        params = [f"{size}={group[size] / count:.6g}" for size in JUNCTION_KEYS]
        params += [f"{key}={value}" for key, value in extra]
        if count > 1:
            params.append(f"m={count}")
        merged.append(f"{group['name']} {drain} {gate} {source} {body} {model} {' '.join(params)}")
    return merged, len(groups), sum(group["fingers"] for group in groups.values()), dummies


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()

    text = arguments.extracted.read_text()
    if not re.search(r"^\.subckt", text, flags=re.M | re.I):
        sys.exit(f"merge_fingers: no subcircuit in {arguments.extracted}")
    try:
        lines, devices, fingers, dummies = merge(logical_lines(text))
    except ValueError as error:
        sys.exit(f"merge_fingers: {error}")
    capacitors = sum(1 for line in lines if line[:1] in "Cc")
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(f"* {arguments.merged.stem}, Magic's extraction with parallel fingers merged by "
                                f"layout/merge_fingers.py\n" + "\n".join(lines) + "\n")
    print(f"merge_fingers: {arguments.extracted} {fingers} fingers into {devices} MOSFETs, {dummies} dummies "
          f"dropped, {capacitors} capacitors kept, wrote {arguments.merged}")


if __name__ == "__main__":
    main()
