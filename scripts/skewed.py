#!/usr/bin/env python3
"""Loops, balance and start-up of the whole circuit at skewed process; writes build/skewed/table.md."""

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import benchlog

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/goosteer.toml")
BUILD = Path("build/skewed")
SKEWED_CONFIG = BUILD / "goosteer.toml"

# Skewed process with typical passives, at the low-supply hot and high-supply cold ends
CORNERS = {
    "sf_hot": ("sf", 1.08, 85),
    "sf_cold": ("sf", 1.32, -40),
    "fs_hot": ("fs", 1.08, 85),
    "fs_cold": ("fs", 1.32, -40),
}

FIGURES = {
    "stab": ("cmfb_pm_deg", "match_margin"),
    "codes": ("imbalance_db", "imbalance_deg", "step_error_db", "range_db", "offset_mv"),
    "startup": ("ready_us",),
}
LOOP_DECK = Path("benches/blocks/cmfb_dc.sp")
LOOP_CODES = (0, 1, 8)

# Files the runs read, besides every circuit
INPUTS = ["benches/fixture.sp", "benches/lnta_netlist.sp", "benches/warm_start.sp", "benches/stab.sp",
        "benches/codes.sp", "benches/startup.sp", str(LOOP_DECK), "signoff/goosteer.toml",
        "signoff/goosteer.limits.toml", "build/extracted/lnta_core.merged.spice", "build/layout/lnta_core.gds"]

# The design review asks each loop output for 100 mV to spare at both ends of its swing
SPARE_TARGET_MV = 100.0

ERROR = re.compile(r"(^|\s)(Error|ERROR)\b")
FALLBACK = re.compile(r"source stepping failed|Transient op started")
NOTE = re.compile(r"^(stab|codes|startup|cmfb): ")


class SkewedError(Exception):
    pass


def number(text, what):
    return benchlog.number(text, what, SkewedError)


def parse_printed(text, what):
    return benchlog.parse_printed(text, what, SkewedError)


# Configuration and limits

def load_config(path):
    return benchlog.load_config(ROOT, path)


def limits(config):
    """{BENCH.FIGURE: (least, greatest)} from the [[spec]] rows, the tightest where rows share a figure."""
    found = {}
    for row in config.get("spec", []):
        if row.get("stretch"):
            continue
        least, greatest = found.get(row["figure"], (None, None))
        if "min" in row:
            least = row["min"] if least is None else max(least, row["min"])
        if "max" in row:
            greatest = row["max"] if greatest is None else min(greatest, row["max"])
        found[row["figure"]] = (least, greatest)
    return found


def corner_text(corners):
    text = ""
    for name in corners:
        process, vdd, temp = CORNERS[name]
        text += f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
    return text


def write_config(corners):
    """A copy of the project's configuration with the skewed corners added; passives stay typical."""
    text = (ROOT / CONFIG).read_text().rstrip() + "\n" + corner_text(corners)
    path = ROOT / SKEWED_CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Reading the runs

def parse_summary(text, bench, label):
    """Signoff's line 'BENCH LABEL: name=value, ...' as {name: value}; anything unreadable fails."""
    head = f"{bench} {label}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise SkewedError(f"{bench} at {label}: expected one summary line '{head}...', found {len(lines)}")
    body = re.sub(r" and \d+ more$", "", lines[0][len(head):])
    figures = {}
    for pair in body.split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise SkewedError(f"{bench} at {label}: unreadable figure {pair!r} in its summary line")
        figures[name] = value
    return figures


def check_text(text, what):
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SkewedError(f"{what}: {errors[0]}")

    # ngspice answers a failed operating point with a transient one and carries on, which can
    # leave the loops far from their working state, so such a run gives no figure
    if FALLBACK.search(text):
        raise SkewedError(f"{what}: an operating point failed and ngspice fell back to a transient op")


def read_log(path, names, what):
    """The wanted figures of one run log, with the bench's own remarks; an ngspice error or a missing figure fails."""
    if not path.exists():
        raise SkewedError(f"{what}: no run log ({path})")
    text = path.read_text()
    check_text(text, what)
    printed = parse_printed(text, what)
    notes = [line.strip() for line in text.splitlines() if NOTE.match(line)]
    missing = [name for name in names if name not in printed]
    if missing:
        raise SkewedError(f"{what} printed no {', '.join(missing)}" + (f" ({notes[0]})" if notes else ""))
    return printed, notes


def schematic_cells(text):
    """The cells that signoff says it simulated from their schematics; None when it said nothing."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            match = re.match(r"Not a sign-off\. Schematic of ([\w, ]+);", line)
            return [cell.strip() for cell in match[1].split(",")] if match else []
    return None


def check_signoff(text, status, what):
    """Fails a signoff sim that ran the core's schematic, or stopped for any reason but a missed row."""
    cells = schematic_cells(text)
    if cells is None:
        raise SkewedError(f"{what}: signoff did not say which netlists it simulated")
    if "lnta_core" in cells:
        raise SkewedError(f"{what} simulated the core's schematic")
    missed = [line for line in text.splitlines() if line.startswith("row ") and ", missed" in line]
    if status and not missed:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise SkewedError(f"{what}: signoff sim exited with status {status} ({last[0]})")


def nominal_figures(text, folder, corner, benches):
    """{bench: {figure: value}} of one corner's run without mismatch, checked against signoff's summary."""
    figures, notes = {}, []
    for bench in benches:
        what = f"{bench} at {corner}"
        summary = parse_summary(text, bench, corner)
        printed, remarks = read_log(folder / "spec" / bench / corner / "run.log", FIGURES[bench], what)
        for name, shown in summary.items():
            if name not in printed:
                raise SkewedError(f"{what}: {name} is in the summary line but not in the log")
            if not math.isclose(printed[name], number(shown, f"{what}: {name}"), rel_tol=1e-4, abs_tol=1e-9):
                raise SkewedError(f"{what}: {name} is {shown} in the summary line, {printed[name]} in the log")
        figures[bench] = {name: printed[name] for name in FIGURES[bench]}
        notes += remarks
    return figures, notes


def sample_figures(text, folder, corner, samples):
    """[(sample, {figure: value})] of the codes bench's mismatch samples at one corner."""
    parse_summary(text, "codes", f"{corner} mismatch")
    found = []
    for sample in range(1, samples + 1):
        what = f"codes at {corner} sample {sample}"
        printed, _ = read_log(folder / "spec" / "codes" / f"{corner}_sample_{sample}" / "run.log", FIGURES["codes"], what)
        found.append((sample, {name: printed[name] for name in FIGURES["codes"]}))
    return found


def loop_figures(text, corner):
    """Gate-bias range of the output loops from the block bench's log."""
    names = [f"cmfb_{gate}_code{k}" for k in LOOP_CODES for gate in ("vgpp", "vgpn")]
    names += ["cmfb_swing_low", "cmfb_swing_high", "cmfb_spare_low_mv", "cmfb_spare_high_mv", "cmfb_offset_mv"]
    check_text(text, f"{LOOP_DECK.name} at {corner}")
    printed = parse_printed(text, f"{LOOP_DECK.name} at {corner}")
    missing = [name for name in names if name not in printed]
    if missing:
        raise SkewedError(f"{LOOP_DECK.name} at {corner} printed no {', '.join(missing)}")
    gates = [printed[name] for name in names[:2 * len(LOOP_CODES)]]
    return {
        "gate_low": min(gates),
        "gate_high": max(gates),
        "swing_low": printed["cmfb_swing_low"],
        "swing_high": printed["cmfb_swing_high"],
        "spare_low_mv": printed["cmfb_spare_low_mv"],
        "spare_high_mv": printed["cmfb_spare_high_mv"],
        "offset_mv": printed["cmfb_offset_mv"],
    }


# Worst values

def worse_is_higher(bounds):
    least, greatest = bounds
    if greatest is not None:
        return True
    if least is not None:
        return False
    raise SkewedError("a figure with no limit has no worst")


def worst(entries, bounds):
    """(where, value) of the worst of [(where, value)], by the sense of the figure's limit."""
    if not entries:
        raise SkewedError("no value to pick a worst from")
    pick = max if worse_is_higher(bounds) else min
    return pick(entries, key=lambda entry: entry[1])


def meets(value, bounds):
    least, greatest = bounds
    return (least is None or value >= least) and (greatest is None or value <= greatest)


def limit_words(bounds):
    least, greatest = bounds
    words = []
    if least is not None:
        words.append(f"at least {least:g}")
    if greatest is not None:
        words.append(f"at most {greatest:g}")
    return " and ".join(words)


# Running

def run(command, log):
    """Runs a command with its output in log; returns (status, text, CPU seconds, wall seconds)."""
    start = time.monotonic()
    with log.open("w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return (os.waitstatus_to_exitcode(status), log.read_text(), usage.ru_utime + usage.ru_stime,
            time.monotonic() - start)


def simulate(job, config, samples):
    """One job: 'nominal' (stab, codes, startup), 'mismatch' (codes samples) or 'loops' (the block bench)."""
    corner, kind = job
    log = ROOT / BUILD / f"{corner}_{kind}.log"
    result = {"corner": corner, "kind": kind, "error": None, "notes": [], "missed": []}
    if kind == "loops":
        command = [str(ROOT / "scripts" / "blocksim"), str(ROOT / LOOP_DECK), corner]
    else:
        out = BUILD / f"{corner}_{kind}"
        benches = list(FIGURES) if kind == "nominal" else ["codes"]
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", corner,
                   "--samples", str(samples if kind == "mismatch" else 0), "-j", "1", "--out", str(out)]
    status, text, result["cpu"], result["wall"] = run(command, log)
    result["missed"] = [line for line in text.splitlines() if line.startswith("row ") and ", missed" in line]
    try:
        if kind == "loops":
            if status:
                raise SkewedError(f"{LOOP_DECK.name} at {corner}: blocksim exited with status {status}")
            block_log = ROOT / "build" / "blocks" / f"{LOOP_DECK.stem}_{corner}" / "run.log"
            result["figures"] = loop_figures(block_log.read_text() if block_log.exists() else "", corner)
        elif kind == "nominal":
            check_signoff(text, status, f"signoff sim at {corner}")
            result["figures"], result["notes"] = nominal_figures(text, ROOT / out, corner, FIGURES)
        else:
            check_signoff(text, status, f"signoff sim at {corner} with {samples} samples")
            result["figures"] = sample_figures(text, ROOT / out, corner, samples)
    except SkewedError as error:
        result["error"] = str(error)
    return result


def snapshot(root=ROOT):
    """{path: sha256} of the circuits and of the other files that the runs read."""
    files = sorted((root / "circuits").glob("*.sp")) + [root / name for name in INPUTS]
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None
            for path in files}


def changed(before, after):
    return sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))


def git_words():
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise SkewedError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.rstrip("\n")
    commit = git("rev-parse", "--short", "HEAD")
    edited = [line[3:] for line in git("status", "--porcelain", "--", "circuits", "benches", "signoff",
                                       "scripts/blocksim").splitlines()]
    return f"commit {commit}" + (f", with uncommitted changes in {', '.join(edited)}" if edited else "")


# Table

def cell(value, bounds, digits=2):
    if value is None:
        return "failed"
    text = f"{value:.{digits}f}"
    return text if bounds is None or meets(value, bounds) else f"{text} (missed)"


def table(corners, results, bounds, samples, source):
    by_job = {(result["corner"], result["kind"]): result for result in results}
    lines = [
        "# Skewed process",
        "",
        f"Whole circuit with lnta_core extracted and lnta_bias, lnta_cmfb as schematics, from `signoff sim "
        f"{SKEWED_CONFIG}` at {source}. The loop range comes from the schematic block bench {LOOP_DECK}.",
        "",
        "| Corner | Process | Passives | VDD | Temperature |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        process, vdd, temp = CORNERS[corner]
        lines.append(f"| {corner} | {process} | typical | {vdd:.2f} V | {temp} C |")

    lines += ["", "| Figure | Limit | " + " | ".join(corners) + " | Worst |", "|---|---|" + "---|" * (len(corners) + 1)]

    for bench, names in FIGURES.items():
        for name in names:
            figure = f"{bench}.{name}"
            values = []
            for corner in corners:
                result = by_job.get((corner, "nominal"))
                ok = result and not result["error"]
                values.append(result["figures"][bench][name] if ok else None)
            entries = [(corner, value) for corner, value in zip(corners, values) if value is not None]
            where = worst(entries, bounds[figure]) if entries else None
            lines.append(f"| {figure} | {limit_words(bounds[figure])} | "
                         + " | ".join(cell(value, bounds[figure]) for value in values)
                         + f" | {cell(where[1], bounds[figure]) + ' at ' + where[0] if where else 'none'} |")

    if samples:
        for name in FIGURES["codes"]:
            figure = f"codes.{name}"
            values, entries = [], []
            for corner in corners:
                result = by_job.get((corner, "mismatch"))
                if not result or result["error"]:
                    values.append(None)
                    continue
                sample, value = worst([(sample, found[name]) for sample, found in result["figures"]], bounds[figure])
                values.append(value)
                entries.append((f"{corner} sample {sample}", value))
            where = worst(entries, bounds[figure]) if entries else None
            lines.append(f"| {figure}, worst of {samples} samples | {limit_words(bounds[figure])} | "
                         + " | ".join(cell(value, bounds[figure]) for value in values)
                         + f" | {cell(where[1], bounds[figure]) + ' at ' + where[0] if where else 'none'} |")

    spare = (SPARE_TARGET_MV, None)
    loop_rows = [
        ("gate_low", "least loop output needed, codes 0, 1, 8 (V)", None, 3),
        ("gate_high", "greatest loop output needed, codes 0, 1, 8 (V)", None, 3),
        ("swing_low", "loop output low end (V)", None, 3),
        ("swing_high", "loop output high end (V)", None, 3),
        ("spare_low_mv", "spare below the least needed (mV)", spare, 1),
        ("spare_high_mv", "spare above the greatest needed (mV)", spare, 1),
        ("offset_mv", "largest output offset from vcm (mV)", None, 1),
    ]
    for key, words, target, digits in loop_rows:
        values = []
        for corner in corners:
            result = by_job.get((corner, "loops"))
            values.append(result["figures"][key] if result and not result["error"] else None)
        entries = [(corner, value) for corner, value in zip(corners, values) if value is not None]
        where = worst(entries, target) if target and entries else None
        lines.append(f"| {LOOP_DECK.name}: {words} | {limit_words(target) + ' (review target)' if target else ''} | "
                     + " | ".join(cell(value, target, digits) for value in values)
                     + f" | {cell(where[1], target, digits) + ' at ' + where[0] if where else ''} |")

    lines += ["", "| Corner | Run | CPU (s) | Wall (s) | Outcome |", "|---|---|---|---|---|"]
    for result in results:
        outcome = result["error"] or ("missed: " + "; ".join(line[4:].split(",")[0] for line in result["missed"])
                                      if result["missed"] else "ran")
        lines.append(f"| {result['corner']} | {result['kind']} | {result['cpu']:.0f} | {result['wall']:.0f} | {outcome} |")
    total = sum(result["cpu"] for result in results)
    lines.append(f"| all | | {total:.0f} | | |")

    notes = sorted({note for result in results for note in result["notes"]})
    if notes:
        lines += ["", "The benches remarked:", ""] + [f"- {note}" for note in notes]
    lines += ["", "No whole-circuit bench prints vgpp or vgpn, so their range is taken from the block bench."]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Loops, balance and start-up at skewed process")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--samples", type=int, default=5, help="mismatch samples of the codes bench, 0 for none")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(argv[1:])
    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")
    if options.samples < 0:
        parser.error("--samples must not be negative")

    bounds = limits(load_config(CONFIG))
    config = write_config(corners)
    source = git_words()
    before = snapshot()

    # the long nominal runs first, so the two workers end together
    kinds = ["nominal"] + (["mismatch"] if options.samples else []) + ["loops"]
    jobs = [(corner, kind) for kind in kinds for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = list(pool.map(lambda job: simulate(job, config, options.samples), jobs))

    # Every run reads the schematics afresh, so an edit to circuits/ during the run would mix two designs
    moved = changed(before, snapshot())
    text = table(corners, results, bounds, options.samples, source)
    if moved:
        text += f"\nThese files changed during the run, so the figures mix two designs: {', '.join(moved)}.\n"
    path = ROOT / BUILD / "table.md"
    path.write_text(text)
    failed = [result for result in results if result["error"]]
    for result in failed:
        print(f"skewed: {result['error']}", file=sys.stderr)
    if moved:
        print(f"skewed: {', '.join(moved)} changed during the run, so the figures mix two designs", file=sys.stderr)
    cpu = sum(result["cpu"] for result in results)
    print(f"skewed: {len(results) - len(failed)} of {len(results)} runs read, {cpu / 60:.1f} CPU minutes, "
          f"table in {path.relative_to(ROOT)}")
    return 1 if failed or moved else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
