"""Runs a bench deck of the project on stand-in circuits and reads its figures."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ".include $ROOT/benches/lnta_netlist.sp"
# The warm start names nodes inside lnta_bias and lnta_cmfb that the stand-ins do not have;
# it only speeds the operating points up, so the stand-in runs leave it out.
WARM_START = ".include $ROOT/benches/warm_start.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchFailed(Exception):
    pass


def run(bench, name, params, netlist=None, replace=None, corner="tt"):
    """Run benches/BENCH.sp with the stand-in blocks and extra .param lines; return {figure: value}."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in (replace or {}).items():
        if old not in deck:
            raise BenchFailed(f"{bench}.sp has no line {old!r} to replace")
        deck = deck.replace(old, new)
    deck = deck.replace(WARM_START, "")
    if NETLIST not in deck:
        raise BenchFailed(f"{bench}.sp does not include the circuit through {NETLIST}")
    cases = ROOT / "tests" / "cases"
    circuit = netlist or "\n".join([f".include {ROOT}/circuits/lnta.sp", f".include {cases}/ideal_blocks.sp"])
    extra = "\n".join(f".param {key}={value}" for key, value in params.items())
    folder = ROOT / "build" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck.replace(NETLIST, circuit + "\n" + extra))
    done = subprocess.run([str(ROOT / "scripts" / "blocksim"), str(path), corner], capture_output=True, text=True)
    log = ROOT / "build" / "blocks" / f"{name}_{corner}" / "run.log"
    text = log.read_text() if log.exists() else ""
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode or errors:
        raise BenchFailed(f"{name}: ngspice failed: {(errors or [done.stdout[-300:]])[0]}")
    return figures(text)


def figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value, and a non-number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise BenchFailed(f"unreadable figure: {line.strip()}") from None
    return found
