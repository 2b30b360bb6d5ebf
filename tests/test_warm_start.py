"""benches/warm_start.sp names the nodes it hands on twice, as nodesets and in its control
loop; both lists must agree, and every name must reach a node of the circuit files."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WARM = (ROOT / "benches/warm_start.sp").read_text()
LOOP = re.search(r"^foreach node (.+)$", WARM, re.M).group(1).split()

# instances of the benches that include the warm start, at the deck's top level
TOP = {"xdut": "lnta", "xloadp": "output_load", "xloadn": "output_load"}
TOP_NODES = {"outp", "outn"}


def subcircuits():
    """Each subcircuit's instances (name -> subcircuit) and nodes, from circuits/ and the fixture."""
    cells = {}
    for path in sorted(ROOT.glob("circuits/*.sp")) + [ROOT / "benches/fixture.sp"]:
        name = None
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"instances": {}, "nodes": set(w for w in words[2:] if "=" not in w)}
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0].lower() == "x":
                pins = [w for w in words[1:] if "=" not in w]
                cells[name]["instances"][words[0].lower()] = pins[-1]
                cells[name]["nodes"].update(pins[:-1])
    return cells


def reaches(path, cells):
    *instances, node = path.split(".")
    if not instances:
        return node in TOP_NODES
    cell = TOP.get(instances[0])
    for instance in instances[1:]:
        cell = cells.get(cell, {}).get("instances", {}).get(instance)
    return cell in cells and node in cells[cell]["nodes"]


def test_nodesets_and_control_loop_name_the_same_nodes_in_order():
    nodesets = re.findall(r"^\.nodeset v\(([^)]+)\)=\{ws(\d+)\}$", WARM, re.M)
    params = re.findall(r"^\.param ws(\d+)=[0-9.]+$", WARM, re.M)
    assert [int(index) for _, index in nodesets] == list(range(1, len(LOOP) + 1))
    assert [int(index) for index in params] == list(range(1, len(LOOP) + 1))
    assert [name for name, _ in nodesets] == LOOP


def test_every_node_handed_on_exists_in_the_circuit():
    cells = subcircuits()
    missing = [name for name in LOOP if not reaches(name, cells)]
    assert not missing, missing
