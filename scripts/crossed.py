#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossed corners and writes build/crossed/table.md."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ss_fastpass_cold", "ss_fastpass_hot", "ff_slowpass_cold", "ff_slowpass_hot", "ff_hot_lowv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Shortest bench of each block, and the checks it is judged by (figure, sense, limit)
BENCHES = [
    ("lnta_bias", "benches/blocks/bias_dc.sp", []),
    ("lnta_match", "benches/blocks/match_ac.sp", [("s11_db", "<=", -8.0)]),
    ("lnta_core", "benches/blocks/core_ac.sp", [("s11_db", "<=", -8.0), ("gain_db", ">=", 9.0)]),
    ("lnta_cmfb", "benches/blocks/cmfb_dc.sp", []),
    ("signal path", "benches/blocks/headroom.sp", [("least_margin_mv", ">=", 50.0)]),
]


def simulate(bench, corner, again=True):
    """Runs one bench at one corner, or only reads its last run; returns (figures, error text or None)."""
    failed = False
    if again:
        done = subprocess.run([str(ROOT / "scripts" / "blocksim"), str(ROOT / bench), corner], capture_output=True, text=True)
        failed = done.returncode != 0
    log = ROOT / "build" / "blocks" / f"{Path(bench).stem}_{corner}" / "run.log"
    text = log.read_text() if log.exists() else ""
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if errors:
        return {}, errors[0]
    if failed or not text:
        return {}, "ngspice failed" if text else "no run log"
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                return {}, f"unreadable figure: {line.strip()}"
    return found, None


def judge(found, error, checks):
    """pass, fail, error, or 'no check' for a bench without a success figure."""
    if error:
        return "error"
    if not checks:
        return "no check"
    for figure, sense, limit in checks:
        if figure not in found:
            return f"fail ({figure} missing)"
        value = found[figure]
        if not (value <= limit if sense == "<=" else value >= limit):
            return f"fail ({figure} {value:g})"
    return "pass"


def table(benches, corners, results):
    lines = [
        "# Crossed corners",
        "",
        "Each block's shortest bench at the crossings of process against passives, outside sign-off.",
        "",
        "| Corner | Process | Passives | VDD | Temperature |",
        "|---|---|---|---|---|",
    ]
    settings = {
        "ss_fastpass_cold": ("ss", "fast", "1.08 V", "-40 C"),
        "ss_fastpass_hot": ("ss", "fast", "1.08 V", "85 C"),
        "ff_slowpass_cold": ("ff", "slow", "1.32 V", "-40 C"),
        "ff_slowpass_hot": ("ff", "slow", "1.32 V", "85 C"),
        "ff_hot_lowv": ("ff", "fast", "1.08 V", "85 C"),
    }
    lines += [f"| {corner} | " + " | ".join(settings[corner]) + " |" for corner in corners]
    lines += ["", "| Block | Bench | Figure | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for block, bench, checks in benches:
        name = Path(bench).name
        rule = ", ".join(f"{figure} {sense} {limit:g}" for figure, sense, limit in checks) or "none"
        verdicts = [judge(*results[bench, corner], checks) for corner in corners]
        lines.append(f"| {block} | {name} | check: {rule} | " + " | ".join(verdicts) + " |")
        errors = [results[bench, corner][1] for corner in corners]
        if any(errors):
            lines.append(f"| {block} | {name} | error | " + " | ".join(error or "" for error in errors) + " |")
        names = []
        for corner in corners:
            names += [figure for figure in results[bench, corner][0] if figure not in names]
        for figure in names:
            values = [results[bench, corner][0].get(figure) for corner in corners]
            lines.append(f"| {block} | {name} | {figure} | " + " | ".join("" if value is None else f"{value:.6g}" for value in values) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Block benches at the crossed corners")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default="", help="bench file names, all when empty")
    parser.add_argument("--table-only", action="store_true", help="read the last runs' logs instead of simulating")
    options = parser.parse_args(argv[1:])
    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")
    wanted = [name for name in options.benches.split(",") if name]
    benches = [entry for entry in BENCHES if not wanted or Path(entry[1]).name in wanted]
    if not benches:
        parser.error("no bench selected")

    jobs = [(bench, corner) for _, bench, _ in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        outcomes = list(pool.map(lambda job: simulate(*job, again=not options.table_only), jobs))
    results = dict(zip(jobs, outcomes))

    folder = ROOT / "build" / "crossed"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(table(benches, corners, results))
    failed = [(bench, corner) for (bench, corner), (found, error) in results.items()
              if judge(found, error, next(entry[2] for entry in benches if entry[1] == bench)).startswith(("fail", "error"))]
    for bench, corner in failed:
        print(f"crossed: {Path(bench).name} at {corner} failed", file=sys.stderr)
    print(f"crossed: {len(jobs) - len(failed)} of {len(jobs)} runs passed or had no check, table in {folder / 'table.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
