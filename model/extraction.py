"""The drawn core's extracted netlist, cut into the blocks that the model characterises."""

import re
from dataclasses import dataclass, field

import numpy as np

# signal nets of the model, by their names in lnta_core
NODES = ("in", "x", "y", "yf", "xap_gn", "xap_gp", "xan_gn", "xan_gp", "outp", "outn")

# AC grounds: supplies, bias lines and code pins
GROUNDS = {"vss", "vdd", "vbn", "vgpp", "vgpn", "vcn", "vcp", "vcm1", "vbm", "0"} | {f"t{pin}" for pin in range(8)}

UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
MODELS = re.compile(r"sg13_lv_[np]mos|cap_cmim|rppd")


class ExtractionError(Exception):
    pass


@dataclass
class Block:
    """Device lines of one block, the signal nodes it touches, and its wiring."""
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    internal: set = field(default_factory=set)
    capacitors: list = field(default_factory=list)

    def subcircuit(self, name=None, exposed=()):
        """The block as a subcircuit: its ports, then the internal nets asked for, then the AC grounds."""
        grounds = sorted(GROUNDS - {"0"} - {f"t{pin}" for pin in range(8)}) + [f"t{pin}" for pin in range(8)]
        header = [".subckt", name or self.name, *self.ports, *exposed, *grounds]
        lines = [" ".join(header)]
        lines += self.devices
        merged = {}
        for a, b, farad in self.capacitors:
            merged[(a, b)] = merged.get((a, b), 0.0) + farad
        lines += [f"cw{i} {a} {b} {farad:.6g}" for i, ((a, b), farad) in enumerate(sorted(merged.items())) if farad > 1e-19]
        lines.append(".ends")
        return "\n".join(lines)


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", text)
    if not match:
        raise ExtractionError(f"unreadable value {text}")
    return float(match[1]) * UNIT.get(match[2], 1.0)


def core_lines(text, name="lnta_core"):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside, lines = True, [line]
        elif inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise ExtractionError(f"no subcircuit {name} in the netlist")


def nets_of(words):
    """The nets of an instance line: every word before the model name."""
    for i, word in enumerate(words[1:], 1):
        if MODELS.fullmatch(word):
            return words[1:i]
    raise ExtractionError(f"instance of an unknown model: {' '.join(words)}")


def owner(nets):
    """The block that a device belongs to, from the nets it touches."""
    for net in nets:
        block = owner_of_net(net)
        if block not in (None, "floating"):
            return block
    signal = set(nets) - GROUNDS
    if signal == {"x", "y"}:
        return "stage"
    if signal == {"yf"}:
        return "follower"
    if not signal:
        return "dummy"
    return "passive"


def block_ports(name):
    if name == "stage":
        return ("x", "y")
    if name == "follower":
        return ("y", "yf")
    bank = name[:2]
    return (f"x{bank}_gn", f"x{bank}_gp", "outp" if bank == "ap" else "outn")


def owner_of_net(net):
    """The block whose inner net NET is, None for a signal node or a ground, else 'floating'."""
    if net in NODES or net in GROUNDS:
        return None
    match = re.match(r"(xap|xan)_xcell(\d)_", net)
    if match:
        return f"{match[1][1:]}{match[2]}"
    if net.startswith("xmatch_"):
        return "stage"
    if net.startswith("xfollow_"):
        return "follower"
    return "floating"


def reduce(capacitors, kept_nets):
    """Kron reduction of the capacitance matrix onto KEPT_NETS; all other non-ground nets float."""
    nets = sorted({net for a, b, _ in capacitors for net in (a, b)} - GROUNDS)
    floating = [net for net in nets if net not in kept_nets]
    kept = [net for net in nets if net in kept_nets]
    index = {net: i for i, net in enumerate(kept + floating)}
    matrix = np.zeros((len(index), len(index)))
    for a, b, farad in capacitors:
        for net, other in ((a, b), (b, a)):
            if net in index:
                matrix[index[net], index[net]] += farad
                if other in index:
                    matrix[index[net], index[other]] -= farad
    count = len(kept)
    if floating:
        cross = matrix[:count, count:]
        matrix = matrix[:count, :count] - cross @ np.linalg.solve(matrix[count:, count:], cross.T)
    return kept, matrix[:count, :count]


@dataclass
class Core:
    blocks: dict
    passives: list
    nodal: np.ndarray


def split(text):
    """Cut the extracted lnta_core into blocks, passives and the wiring among the model's nodes.

    Pieces of metal that touch no device are removed by Kron reduction, so a piece that
    couples two nets becomes a series capacitance between them. A coupling between a block's
    own net and a signal node that the block does not touch goes to ground on both sides.
    """
    lines = core_lines(text)
    ports = lines[0].split()[2:]
    missing = [node for node in NODES if node not in ports and node not in text]
    if missing:
        raise ExtractionError(f"the extracted core has no net {missing[0]}")
    blocks, passives, capacitors, touched = {}, [], [], set(ports)
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0].startswith("Rfloat"):
            continue
        if words[0][0] in "Cc":
            capacitors.append((words[1], words[2], value(words[3])))
            continue
        nets = nets_of(words)
        touched.update(nets)
        name = owner(nets)
        if name == "dummy":
            continue
        if name == "passive":
            passives.append((nets, line))
            continue
        block = blocks.setdefault(name, Block(name, block_ports(name)))
        block.devices.append(line)
        block.internal.update(net for net in nets if owner_of_net(net) == name)
    for net in touched:
        if owner_of_net(net) == "floating":
            raise ExtractionError(f"net {net} belongs to no block of the model")
    kept, matrix = reduce(capacitors, touched)
    position = {net: i for i, net in enumerate(kept)}
    nodal = np.zeros((len(NODES), len(NODES)))
    ground = matrix.sum(axis=1)
    for i, net in enumerate(kept):
        mine = owner_of_net(net)
        if mine is None:
            if net in NODES:
                nodal[NODES.index(net), NODES.index(net)] += ground[i]
        else:
            blocks[mine].capacitors.append((net, "vss", ground[i]))
        for j in range(i + 1, len(kept)):
            farad = -matrix[i, j]
            if abs(farad) < 1e-19:
                continue
            other = kept[j]
            theirs = owner_of_net(other)
            if mine is None and theirs is None:
                a, b = NODES.index(net), NODES.index(other)
                nodal[a, a] += farad
                nodal[b, b] += farad
                nodal[a, b] -= farad
                nodal[b, a] -= farad
            elif mine == theirs or (theirs is None and other in blocks[mine].ports):
                blocks[mine].capacitors.append((net, other, farad))
            elif mine is None and net in blocks[theirs].ports:
                blocks[theirs].capacitors.append((other, net, farad))
            else:
                for side, block in ((net, mine), (other, theirs)):
                    if block is None:
                        if side in NODES:
                            nodal[NODES.index(side), NODES.index(side)] += farad
                    else:
                        blocks[block].capacitors.append((side, "vss", farad))
    expected = {"stage", "follower"} | {f"{bank}{cell}" for bank in ("ap", "an") for cell in range(8)}
    if set(blocks) != expected:
        raise ExtractionError(f"blocks found: {sorted(blocks)}, expected {sorted(expected)}")
    return Core(blocks, passives, nodal)


def passive(core, nets, model):
    """Instance lines of the passives between exactly NETS, e.g. ('x', 'in') and 'cap_cmim'."""
    found = [line for connected, line in core.passives
             if sorted(set(connected) - {"vss"} or {"vss"}) == sorted(set(nets) - {"vss"} or {"vss"}) and model in line.split()]
    if not found:
        raise ExtractionError(f"no {model} between {' and '.join(nets)} in the extracted core")
    return found
