#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

Usage: merge_fingers.py EXTRACTED SCHEMATIC OUTPUT. A merged device takes the name of the
schematic device with the same terminals, so benches can probe it as in the schematic.
"""
import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups = OrderedDict()
    others = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or "=" in fields[5]:
            others.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if set(params) - {"ad", "pd", "as", "ps", "w", "l", "ng", "m", "pre_layout"}:
            raise ValueError(f"unexpected parameters in {line.strip()!r}")
        if params.get("m", "1") != "1":
            raise ValueError(f"m other than 1 in {line.strip()!r}")

        # Drain and source are interchangeable, so fingers drawn in either direction merge.
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, params["l"], value(params["w"]) / int(params.get("ng", "1")),
               params.get("pre_layout"))
        group = groups.setdefault(key, {"order": (drain, source), "ng": 0, "w": 0.0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        if (drain, source) != group["order"]:
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        group["ng"] += int(params.get("ng", "1"))
        group["w"] += value(params["w"])
        for name in ("ad", "as", "pd", "ps"):
            group[name] += value(params.get(name, "0"))
    return groups, others


def schematic_names(path):
    names = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if len(fields) >= 6 and fields[0].lower().startswith("x") and "=" not in fields[5]:
                drain, gate, source, bulk = (field.upper() for field in fields[1:5])
                names[(tuple(sorted((drain, source))), gate, bulk)] = fields[0]
    return names


def main():
    source_path, schematic_path, target_path = sys.argv[1:4]
    with open(source_path) as handle:
        lines = handle.read().splitlines()
    groups, others = merge(lines)
    if not groups:
        raise SystemExit(f"{source_path}: no devices found")
    names = schematic_names(schematic_path)

    devices = []
    for index, ((ends, gate, bulk, model, length, _, layout_flag), group) in enumerate(groups.items()):
        drain, source = group["order"]
        name = names.get((tuple(sorted(end.upper() for end in ends)), gate.upper(), bulk.upper()),
                         f"xdummy{index}")
        flag = "" if layout_flag is None else f" pre_layout={layout_flag}"
        devices.append(
            f"{name} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length} "
            f"ng={group['ng']} ad={group['ad']:.6g} as={group['as']:.6g} "
            f"pd={group['pd']:.6g} ps={group['ps']:.6g}{flag}")

    ends_at = next(index for index, line in enumerate(others) if line.lower().startswith(".ends"))
    body = others[:ends_at] + devices + others[ends_at:]
    with open(target_path, "w") as handle:
        handle.write(f"* Written by scripts/merge_fingers.py from {source_path}\n")
        handle.write("\n".join(body) + "\n")
    total = sum(group["ng"] for group in groups.values())
    print(f"{target_path}: {total} fingers in {len(groups)} devices")


if __name__ == "__main__":
    main()
