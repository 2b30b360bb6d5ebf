#!/usr/bin/env python3
"""Writes the ngspice commands that print the saturation margin of every signal-path MOS in a bench deck."""

import os
import re
import sys
from pathlib import Path

OUTPUT_PORTS = ("outp", "outn")
STAGE = "lnta_match"
STAGE_PORTS = ("x", "y")
MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
COUPLING = "cap_cmim"
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Joins continuation lines and drops comments; dot cards and element lines come back lowercase."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def tokens(line):
    """Splits on blanks, keeping braced expressions whole and dropping key=value parameters."""
    line = re.sub(r"\s*=\s*", "=", line)
    parts, depth, word = [], 0, ""
    for char in line:
        depth += (char == "{") - (char == "}")
        if char.isspace() and depth == 0:
            if word:
                parts.append(word)
            word = ""
        else:
            word += char
    if word:
        parts.append(word)
    return [part for part in parts if "=" not in part]


def read_deck(path, root, seen=None):
    """The deck's logical lines with every .include expanded in place (.lib sections are the kit's and are skipped)."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.exists():
        raise NetlistError(f"missing file {path}")
    lines = []
    for line in logical_lines(path.read_text()):
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            name = re.sub(r"\$root\b", str(root), name, flags=re.IGNORECASE)
            lines.extend(read_deck(Path(path.parent, os.path.expandvars(name)), root, seen))
        else:
            lines.append(line)
    return lines


def parse(lines):
    """Returns (subcircuits, top-level elements); a subcircuit is (ports, elements) and an element a token list."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        if line.startswith(".subckt"):
            words = tokens(line)
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif line.startswith(".ends"):
            current = None
        elif line.startswith("."):
            continue
        else:
            (subcircuits[current][1] if current else top).append(tokens(line))
    return subcircuits, top


def flatten(subcircuits, name, nets, path, devices, stage_nets, couplings):
    """Collects every MOS below one instance as (path, model, drain, gate, source, bulk), and every
    coupling capacitor as a pair of nets, with top-level net names."""
    ports, elements = subcircuits[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{path} connects {len(nets)} nets to {name}, which has {len(ports)} ports")
    local = dict(zip(ports, nets))
    if name == STAGE:
        missing = [port for port in STAGE_PORTS if port not in local]
        if missing:
            raise NetlistError(f"{STAGE} has no port {missing[0]}")
        stage_nets.update(local[port] for port in STAGE_PORTS)

    def net(node):
        return node if node in GROUND else local.get(node, f"{path}.{node}")

    for words in elements:
        if not words[0].startswith("x"):
            continue
        child, connections = words[-1], [net(node) for node in words[1:-1]]
        if child in MOS_MODELS:
            if len(connections) != 4:
                raise NetlistError(f"{path}.{words[0]} has {len(connections)} terminals")
            devices.append((f"{path}.{words[0]}", child, *connections))
        elif child == COUPLING:
            couplings.append(tuple(connections[:2]))
        elif child in subcircuits:
            flatten(subcircuits, child, connections, f"{path}.{words[0]}", devices, stage_nets, couplings)
    return devices


def signal_devices(deck, top, root):
    """The signal path below instance TOP of DECK, as (path, model, drain, gate, source, bulk).

    The signal starts at the top instance's outputs and the matching stage's x and y, and is followed
    through coupling capacitors (cap_cmim), from a gate to its drain and source, and along drain-source
    chains, up to the supply rails. Every MOS with a gate, drain or source on a signal net is on the path,
    so banks, cascodes, trim cells and a follower after y are found without a list of names. Resistors
    are not followed, because they lead into the bias network.
    """
    subcircuits, elements = parse(read_deck(deck, root))
    instance = next((words for words in elements if words[0] == top.lower()), None)
    if instance is None:
        raise NetlistError(f"no instance {top} at the top of {deck}")
    name = instance[-1]
    if name not in subcircuits:
        raise NetlistError(f"{top} calls {name}, which the deck does not define")
    ports = subcircuits[name][0]
    outputs = [instance[1 + ports.index(port)] for port in OUTPUT_PORTS if port in ports]
    if len(outputs) != len(OUTPUT_PORTS):
        raise NetlistError(f"{name} lacks one of the ports {', '.join(OUTPUT_PORTS)}")

    # Rails: ground and every net a top-level voltage source holds against ground
    rails = set(GROUND)
    for words in elements:
        if words[0].startswith("v") and len(words) >= 3 and words[2] in GROUND:
            rails.add(words[1])

    stage_nets, couplings = set(), []
    devices = flatten(subcircuits, name, instance[1:-1], top.lower(), [], stage_nets, couplings)
    if not stage_nets:
        raise NetlistError(f"{top} holds no {STAGE}")

    chosen, visited = {}, set()
    pending = list(set(outputs) | stage_nets)
    while pending:
        current = pending.pop()
        if current in visited or current in rails:
            continue
        visited.add(current)
        for device in devices:
            drain, gate, source = device[2:5]
            if current in (drain, gate, source):
                chosen.setdefault(device[0], device)
                pending += [drain, source]
        for ends in couplings:
            if current in ends:
                pending += list(ends)
    return [chosen[path] for path in sorted(chosen)]


def margin_commands(devices, top):
    """ngspice commands that print each device's Vds - Vdsat in mV and the least of them, with its name."""
    if not devices:
        raise NetlistError("no signal-path device found")
    lines = [
        "* Saturation margins of the signal path, generated by scripts/signal_path.py",
        ".control",
        "* Sourcing this file made its empty circuit the current one, so go back to the bench's.",
        "* A margin that failed to read keeps 1e9, and one from a failed operating point is NaN,",
        "* which fails both comparisons, so either is counted as missing.",
        "setcirc 2",
        "let least = 1e9",
        "set least_device = none",
        "set missing = 0",
    ]
    for path, model, *_ in devices:
        quantity = f"@n.{path}.{MOS_MODELS[model]}"
        short = path[len(top) + 1:] if path.startswith(top.lower() + ".") else path
        label = re.sub(r"\W", "_", short)
        lines += [
            "let margin = 1e9",
            f"let margin = 1000*({quantity}[vds] - {quantity}[vdss])",
            "if (margin > -1e6) and (margin < 1e6)",
            f'  echo "margin_{label}_mv = $&margin"',
            "  if margin < least",
            "    let least = margin",
            f"    set least_device = {short}",
            "  end",
            "else",
            "  let missing = $missing + 1",
            '  set missing = "$&missing"',
            "end",
        ]
    lines += [
        "if $missing = 0",
        '  echo "least_margin_mv = $&least"',
        '  echo "headroom: least margin at $least_device"',
        "else",
        f'  echo "headroom: $missing of {len(devices)} devices gave no margin, so no least margin is given"',
        "end",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: signal_path.py DECK TOP OUTPUT", file=sys.stderr)
        return 2
    root = os.environ.get("ROOT", str(Path(__file__).resolve().parent.parent))
    try:
        commands = margin_commands(signal_devices(argv[1], argv[2], root), argv[2])
    except NetlistError as error:
        print(f"signal_path: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(commands)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
