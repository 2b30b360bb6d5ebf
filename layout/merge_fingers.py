#!/usr/bin/env python3
"""Merge the fingers of each extracted MOS device back into one multi-finger device.

Magic extracts every finger of a multi-finger transistor as its own device, which made each
bench about ten times slower, and with rfmode=1 each lone finger also takes the model's
single-finger corrections. The fingers of one device share all four nets, so they are merged
into one instance with the summed width, ng = the finger count and the summed junction
geometry, which is how the kit's model describes a multi-finger device. Every other line,
the wiring capacitance included, is copied unchanged.

    merge_fingers.py MAGIC_NETLIST MERGED_NETLIST
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match[1]) * UNITS[match[2]]


def parse(line):
    """(name, nets, model, params) of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise ValueError(f"unreadable parameter {field!r} in: {line.strip()}")
        params[key] = value
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        device = parse(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if "m" in params:
            raise ValueError(f"{name} has a multiplier")
        count = int(params.get("ng", "1"))
        swap = drain > source
        if swap:
            drain, source = source, drain
        rest = tuple((key, value) for key, value in params.items() if key not in ("w", "ng", "ad", "as", "pd", "ps"))
        key = (model, drain, gate, source, bulk, rest)
        if key not in groups:
            groups[key] = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0, "slot": len(out)}
            out.append(None)
        group = groups[key]
        group["w"] += number(params["w"])
        group["ng"] += count
        for geometry in ("ad", "as", "pd", "ps"):
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[geometry] if swap else geometry
            group[side] += number(params.get(geometry, "0"))

    for index, (key, group) in enumerate(groups.items()):
        model, drain, gate, source, bulk, rest = key
        extra = " ".join(f"{name}={value}" for name, value in rest)
        out[group["slot"]] = (
            f"Xm{index} {drain} {gate} {source} {bulk} {model} w={group['w'] * 1e6:.4g}u ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p pd={group['pd'] * 1e6:.5g}u "
            f"ps={group['ps'] * 1e6:.5g}u {extra}\n"
        )
    return out, sum(group["ng"] for group in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: {sys.argv[1]} holds no subcircuit")
    try:
        out, fingers, devices = merge(lines)
    except (ValueError, KeyError) as error:
        sys.exit(f"merge_fingers: {error}")
    if fingers == 0:
        sys.exit(f"merge_fingers: {sys.argv[1]} holds no MOS device")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* merged by layout/merge_fingers.py from {sys.argv[1]}: {fingers} fingers into {devices} devices\n")
        handle.writelines(out)
    print(f"merge_fingers: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main()
