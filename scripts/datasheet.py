#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the datasheet sweeps, the model and the last sign-off run."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import benchlog

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/goosteer.toml")
MODEL_CONFIG = CONFIG
DATASHEET_CONFIG = Path("build/datasheet/datasheet.toml")
BUILD = ROOT / "build" / "datasheet"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "goosteer"
DOC = ROOT / "doc"

SWEEP_COLUMNS = ("frequency", "gain_db", "s11_db", "outp_db", "outp_deg", "outn_db", "outn_deg")
SWEEP_POINTS = 59
SPOT_HZ = 1.8e9
BAND_HZ = (0.6e9, 2.7e9)
CODES = range(9)
GAIN_CODES = range(1, 9)

DECKS = {
    "ds_sweep": "benches/datasheet/ds_sweep.sp",
    "ds_noise": "benches/datasheet/ds_noise.sp",
}
MODEL_BENCH = "model"
MODEL_FIGURES = (
    [f"gain_db_code{k}" for k in GAIN_CODES]
    + [f"nf_db_code{k}" for k in GAIN_CODES]
    + [f"s11_db_code{k}" for k in CODES]
    + [f"balance_db_code{k}" for k in GAIN_CODES]
    + [f"balance_deg_code{k}" for k in GAIN_CODES]
    + ["iip3_dbm", "gain_error_db"]
)
NOISE_FIGURES = [f"nf_db_code{k}" for k in GAIN_CODES]

# Short names of the specification's rows; a row not listed here is named by its own 'about'
ROW_NAMES = {
    "gain": "Gain, code 8, 0.6 to 2.7 GHz (least over the band)",
    "s11": "S11, codes 0 to 8, 0.6 to 2.7 GHz (greatest)",
    "step_error": "Gain step error at 1.8 GHz, codes 1 to 7",
    "gain_range": "Gain range G(8) - G(1) at 1.8 GHz",
    "imbalance_gain": "Output gain imbalance at 1.8 GHz, codes 1 to 8",
    "imbalance_phase": "Output phase imbalance at 1.8 GHz, codes 1 to 8",
    "nf": "NF, code 8, 1.8 GHz",
    "nf_stretch": "NF, code 8, 1.8 GHz, typical (stretch)",
    "iip3": "IIP3, code 8",
    "model_agreement": "Model against transistors, code-8 gain at 1.8 GHz",
    "function_tt": "Transient gain, code 8, 1.8 GHz tone at -30 dBm, typical",
    "function": "Transient gain, code 8, 1.8 GHz tone at -30 dBm",
    "power": "Supply power, code 8",
    "cmfb_stability": "Output loop phase margin, codes 1 to 8",
    "match_stability": "Input loop least abs(1 + T), 10 MHz to 30 GHz",
    "startup": "Start-up after a 100 us supply ramp, code 8 (reference current within 2%, both outputs within "
               "30 mV and vbm within 10 mV of their final levels)",
    "output_offset": "Output offset from vcm, codes 1 to 8 (project row)",
}
DIGITS = {"dB": 2, "dBm": 1, "deg": 1, "mV": 1, "mW": 2, "us": 2, "": 3}


class DatasheetError(Exception):
    pass


def number(text, what):
    return benchlog.number(text, what, DatasheetError)


def parse_printed(text, what):
    return benchlog.parse_printed(text, what, DatasheetError)


# Configuration and run names

def load_config(path):
    return benchlog.load_config(ROOT, path)


def git_state():
    """(short commit, whether the tree has uncommitted changes)."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise DatasheetError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain"))


def changed_since_commit(paths):
    """Those of these files that differ from the commit or are not in it; ignored ones (build/) never show."""
    done = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"git status failed: {done.stderr.strip()}")
    return [line[3:] for line in done.stdout.splitlines()]


def tree_words(state):
    commit, dirty = state
    return f"commit {commit}" + (" with uncommitted changes" if dirty else ", clean")


def netlist_words(schematic_cells):
    """'extracted' when lnta_core ran from its extraction, whatever else stayed schematic."""
    return "schematic" if "lnta_core" in schematic_cells else "extracted"


# Summary lines and sweep files

def parse_summary(text, bench, corner):
    """Signoff's line 'BENCH CORNER: name=value, ... and N more': (figures shown, N); anything unreadable fails."""
    head = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise DatasheetError(f"{bench} at {corner}: expected one summary line '{head}...', found {len(lines)}")
    body, more = lines[0][len(head):], 0
    cut = re.fullmatch(r"(.*) and (\d+) more", body)
    if cut:
        body, more = cut[1], int(cut[2])
    figures = {}
    for pair in body.split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise DatasheetError(f"{bench} at {corner}: unreadable figure {pair!r} in its summary line")
        if name in figures:
            raise DatasheetError(f"{bench} at {corner}: {name} is given twice")
        figures[name] = number(value, f"{bench} at {corner}: {name}")
    return figures, more


def bench_figures(text, log_text, bench, corner):
    """The figures of a run from its log, which must agree with signoff's summary line.

    Signoff shortens the summary line after 30 figures ('... and 13 more'), so the model's 43
    figures are read from the log that the line sums up.
    """
    what = f"{bench} at {corner}"
    shown, more = parse_summary(text, bench, corner)
    printed = parse_printed(log_text, what)
    if len(printed) != len(shown) + more:
        raise DatasheetError(f"{what}: the summary line gives {len(shown) + more} figures, the log {len(printed)}")
    for name, value in shown.items():
        if name not in printed or not math.isclose(printed[name], value, rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"{what}: {name} is {value:g} in the summary line, {printed.get(name)} in the log")
    return printed


def run_log(folder):
    """command.log of a command bench or run.log of a deck."""
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).exists()]
    if len(logs) != 1:
        raise DatasheetError(f"{folder} holds {len(logs)} of command.log and run.log, expected one")
    return logs[0].read_text()


def require(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{what} does not give {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_sweep(path, points=SWEEP_POINTS):
    """Columns of one wrdata file of ds_sweep, as lists of floats."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if tuple(lines[0].split()) != SWEEP_COLUMNS:
        raise DatasheetError(f"{path}: the header is {lines[0].strip()!r}, not {' '.join(SWEEP_COLUMNS)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: unreadable row {line.strip()!r}") from None
        if len(values) != len(SWEEP_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{line_number}: expected {len(SWEEP_COLUMNS)} numbers, found {line.strip()!r}")
        rows.append(values)
    if len(rows) != points:
        raise DatasheetError(f"{path}: {len(rows)} frequencies, expected {points}")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(SWEEP_COLUMNS)}
    steps = zip(columns["frequency"], columns["frequency"][1:])
    if not all(low < high for low, high in steps):
        raise DatasheetError(f"{path}: the frequencies do not rise")
    return columns


def spot(sweep, hertz=SPOT_HZ):
    """The row at exactly this frequency, which the grid holds; no interpolation."""
    for index, frequency in enumerate(sweep["frequency"]):
        if abs(frequency - hertz) <= 1e-6 * hertz:
            return {name: values[index] for name, values in sweep.items()}
    raise DatasheetError(f"the sweep has no point at {hertz / 1e9:g} GHz")


def wrap_degrees(angle):
    """Into (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped > 180:
        wrapped -= 360
    elif wrapped <= -180:
        wrapped += 360
    return wrapped


def balance(row):
    """(20log10(|outp|/|outn|), phase(outp) - phase(outn) - 180 deg), both signed."""
    return row["outp_db"] - row["outn_db"], wrap_degrees(row["outp_deg"] - row["outn_deg"] - 180)


# Sign-off results

def read_values(path):
    """values.csv of a sign-off run: {row: [(where, value)]}, every corner and sample."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run 'signoff run {CONFIG}' first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns row, where and value")
        for line_number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line_number}: unreadable value {record['value']!r}") from None
            if not math.isfinite(value) or not record["where"]:
                raise DatasheetError(f"{path}:{line_number}: unreadable record {record}")
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def corner_of(where):
    """'ss_hot sample 3' -> 'ss_hot'."""
    return where.split()[0]


def pick_range(entries, typical="tt"):
    """(min, typ, max) over every corner and sample; typ is the typical corner, or its samples' mean."""
    if not entries:
        raise DatasheetError("no values to pick from")
    values = [value for _, value in entries]
    typical_values = [value for where, value in entries if corner_of(where) == typical]
    if not typical_values:
        raise DatasheetError(f"no value at {typical}")
    return min(values), sum(typical_values) / len(typical_values), max(values)


def pick_worst(entries, row):
    """(value, where) of the entry farthest on the wrong side: the least for a 'min' row, else the greatest."""
    if not entries:
        raise DatasheetError(f"row {row['name']}: no values")
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])[::-1]
    return max(entries, key=lambda entry: entry[1])[::-1]


def limit_words(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def read_signoff_run(config):
    """The last 'signoff run' of the configuration, checked against the files it read."""
    report_path = SIGNOFF_RUN / "report.json"
    if not report_path.exists():
        raise DatasheetError(f"{report_path.relative_to(ROOT)} is missing: run 'signoff run {CONFIG}' first")
    try:
        report = json.loads(report_path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"]["notes"]
        inputs = report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path.relative_to(ROOT)} has no spec check to read ({error})") from None
    if report.get("name") != config.get("name", CONFIG.stem):
        raise DatasheetError(f"{report_path.relative_to(ROOT)} is a run of {report.get('name')}, not of {CONFIG}")
    changed = [name for name, digest in inputs.items() if not (ROOT / name).exists() or sha256(ROOT / name) != digest]
    if changed:
        raise DatasheetError(f"the sign-off run in {SIGNOFF_RUN.relative_to(ROOT)} is older than {', '.join(changed)}: "
                             f"run 'signoff run {CONFIG}' again")
    schematic = []
    for note in notes:
        cells, marker, _ = note.partition(": simulated from the SPICE netlist")
        if marker:
            schematic += [cell.strip() for cell in cells.split(",")]
    values = read_values(SIGNOFF_RUN / "spec" / "values.csv")
    return {"report": report, "items": items, "values": values, "schematic": schematic,
            "changed": changed_since_commit(list(inputs)),
            "date": time.strftime("%Y-%m-%d", time.localtime(report_path.stat().st_mtime))}


def characteristics(config, run):
    """One line a specification row, figures from every corner and sample of the run."""
    lines = []
    for row in config["spec"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        entries = run["values"].get(name, [])
        source = "model" if bench == MODEL_BENCH else netlist_words(run["schematic"])
        line = {"name": name, "label": ROW_NAMES.get(name, row.get("about", name)), "unit": row.get("unit", ""),
                "limit": limit_words(row), "source": source, "stretch": row.get("stretch", False)}
        item = run["items"].get(name)
        if item is None and not line["stretch"]:
            raise DatasheetError(f"the sign-off report has no result for row {name}")
        if not entries:
            reason = item["text"] if item else "no figure"
            line.update(figures=None, status="not measured", reason=reason, pending=item and item.get("pending"))
            lines.append(line)
            continue
        low, typical, high = pick_range(entries)
        worst, where = pick_worst(entries, row)
        recorded = run["report"].get("figures", {}).get(f"spec.{name}")
        if recorded is not None and not math.isclose(recorded, worst, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"row {name}: values.csv gives {worst:g} at {where}, the report {recorded:g}")
        met = meets(row, worst)
        if item is not None and met != (item["status"] == "pass"):
            raise DatasheetError(f"row {name}: {worst:g} against '{line['limit']}' disagrees with "
                                 f"the report's {item['status']}")
        status = "met" if met else "missed"
        if line["stretch"]:
            status += " (stretch)"
        elif not met and item.get("pending"):
            status += ", open"
        line.update(figures=(low, typical, high), worst=worst, where=where, status=status)
        lines.append(line)
    return lines


def check_model_rows(config, values, printed):
    """The sign-off's model rows at tt must equal a fresh model run, because the report keeps no
    fingerprint of the model's own sources."""
    for row in config["spec"]:
        bench, _, figure = row["figure"].partition(".")
        typical = [value for where, value in values.get(row["name"], []) if corner_of(where) == "tt"]
        if bench != MODEL_BENCH or not typical:
            continue
        if figure not in printed or not math.isclose(typical[0], printed[figure], rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"row {row['name']} reads {typical[0]:g} at tt in the sign-off run and "
                                 f"{printed.get(figure)} in the model run just made: the model changed since "
                                 f"that run, so run 'signoff run {CONFIG}' again")


# Simulations

def write_config():
    """The project's configuration with the datasheet decks as extra benches."""
    text = (ROOT / CONFIG).read_text().rstrip() + "\n"
    for bench, deck in DECKS.items():
        text += f'\n[[bench]]\nname = "{bench}"\ndeck = "{deck}"\nminutes = 30\n'
    path = ROOT / DATASHEET_CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def simulate(config, bench, corner):
    """One 'signoff sim' in its own folder; returns its output, run folder, netlist and times."""
    out = BUILD / f"{bench}_{corner}"
    output = BUILD / f"{bench}_{corner}.log"
    shutil.rmtree(out, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out.relative_to(ROOT))]
    start = time.monotonic()
    with output.open("w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = output.read_text()
    told = any(line.startswith("Not a sign-off.") for line in text.splitlines())
    schematic = []
    for line in text.splitlines():
        match = re.match(r"Not a sign-off\. Schematic of ([\w, ]+);", line)
        if match:
            schematic = [cell.strip() for cell in match[1].split(",")]
    return {"bench": bench, "corner": corner, "config": config, "text": text, "status": process.returncode,
            "folder": out / "spec" / bench / corner, "schematic": schematic, "told": told,
            "wall": time.monotonic() - start, "cpu": usage.ru_utime + usage.ru_stime}


def checked(result):
    if result["status"]:
        last = result["text"].strip().splitlines()[-2:] or ["no output"]
        raise DatasheetError(f"signoff sim {result['config']} {result['bench']} --corner {result['corner']} failed: "
                             + " / ".join(last))
    if not result["told"]:
        raise DatasheetError(f"signoff sim {result['bench']} --corner {result['corner']} "
                             "did not say which netlists it ran")
    return result


def run_name(result, state, code=True):
    command = f"signoff sim {result['config']} {result['bench']} --corner {result['corner']}"
    source = "model" if result["bench"] == MODEL_BENCH else netlist_words(result["schematic"])
    return f"{f'`{command}`' if code else command}, {source}, {tree_words(state)}"


# Plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return pyplot


def finish(pyplot, figure, path, caption):
    lines = textwrap.wrap(caption, 150)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)

    # A 128-colour palette keeps nine anti-aliased curves at about 15 kB instead of 60
    from PIL import Image
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    if path.stat().st_size > 60_000:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over 60 kB")


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92", zorder=0)


def plot_code_curves(pyplot, sweeps, column, codes, limit, limit_label, ylabel, path, caption):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    shade_band(axes)
    colours = pyplot.get_cmap("viridis")
    for code in codes:
        sweep = sweeps[code]
        axes.plot([f / 1e9 for f in sweep["frequency"]], sweep[column], color=colours(code / 8), label=f"code {code}")
    axes.axhline(limit, color="firebrick", linestyle="--", linewidth=0.8, label=limit_label)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_xlim(0, 3)
    axes.legend(ncol=3, fontsize=7)
    finish(pyplot, figure, path, caption)


def plot_noise(pyplot, transistors, model, limit, path, caption):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    codes = list(GAIN_CODES)
    axes.plot(codes, [transistors[k] for k in codes], "o-", label="transistors")
    if model:
        axes.plot(codes, [model[f"nf_db_code{k}"] for k in codes], "s--", label="model")
    axes.plot([8], [limit], "v", color="firebrick", label="limit at code 8")
    axes.set_xlabel("Code")
    axes.set_ylabel("NF at 1.8 GHz (dB)")
    axes.legend(fontsize=7)
    finish(pyplot, figure, path, caption)


def plot_balance(pyplot, corner_sweeps, limits, path, caption):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    panels = ((top, 0, limits[0], "Gain balance (dB)"), (bottom, 1, limits[1], "Phase balance (deg)"))
    for axes, index, limit, label in panels:
        shade_band(axes)
        for corner, sweep in corner_sweeps.items():
            rows = [{name: values[i] for name, values in sweep.items()} for i in range(len(sweep["frequency"]))]
            axes.plot([f / 1e9 for f in sweep["frequency"]], [balance(row)[index] for row in rows], label=corner)
        for sign in (1, -1):
            axes.axhline(sign * limit, color="firebrick", linestyle="--", linewidth=0.8)
        axes.axvline(SPOT_HZ / 1e9, color="0.5", linewidth=0.6)
        axes.set_ylabel(label)
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(0, 3)
    top.legend(ncol=5, fontsize=7, loc="lower left")
    finish(pyplot, figure, path, caption)


# The document

def figure_text(value, unit):
    text = f"{value:.{DIGITS.get(unit, 3)}f}"
    return text[1:] if re.fullmatch(r"-0\.0*", text) else text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def characteristics_table(lines):
    rows = []
    for line in lines:
        unit = line["unit"]
        if line["figures"] is None:
            cells = ["not measured"] * 4 + ["open" if line.get("pending") else "failed"]
        else:
            low, typical, high = (figure_text(value, unit) for value in line["figures"])
            worst = f"{figure_text(line['worst'], unit)} at {line['where']}"
            cells = [low, typical, high, worst, line["status"]]
        rows.append([line["label"], line["limit"], *cells[:3], unit, cells[3], line["source"], cells[4]])
    return table(["Characteristic", "Limit", "Min", "Typ", "Max", "Unit", "Worst", "Source", "Status"], rows)


def code_table(transistors, model):
    header = ["Code", "Gain (dB)", "NF (dB)", "S11 (dB)", "Balance (dB)", "Balance (deg)"]
    if model:
        header = ["Code", "Gain, model", "Gain, transistors", "NF, model", "NF, transistors", "S11, model",
                  "S11, transistors", "Balance dB, model", "Balance dB, transistors", "Balance deg, model",
                  "Balance deg, transistors"]
    rows = []
    for code in CODES:
        measured = transistors[code]
        gain = figure_text(measured["gain_db"], "dB")
        noise = figure_text(measured["nf_db"], "dB") if code else "n/a"
        s11 = figure_text(measured["s11_db"], "dB")
        balance_db = figure_text(measured["balance_db"], "dB") if code else "n/a"
        balance_deg = figure_text(measured["balance_deg"], "deg") if code else "n/a"
        if not model:
            rows.append([code, gain, noise, s11, balance_db, balance_deg])
            continue

        def modelled(name, unit):
            return figure_text(model[f"{name}_code{code}"], unit) if code else "n/a"
        rows.append([code, modelled("gain_db", "dB"), gain, modelled("nf_db", "dB"), noise,
                     figure_text(model[f"s11_db_code{code}"], "dB"), s11, modelled("balance_db", "dB"), balance_db,
                     modelled("balance_deg", "deg"), balance_deg])
    return table(header, rows)


DIAGRAM = r"""
              Cin 20 pF
 in  o----+------||------+-- x ---------------------> Ap bank, 8 cells of 5 units --+------o outp
 (pad)    |              |                                                         |
         Rpd      +------+-------+                                                Ceq
         10 k     |  lnta_match  |  shunt-feedback inverter with Rf, fixed         |
          |       +------+-------+                                                vss
         vss             |
                         y -- lnta_follower -- yf --> An bank, 8 cells of 1 unit ---------o outn

 t0 .. t7    cell k of each bank is enabled while its pin t(k-1) is high
 lnta_bias   constant-gm reference with start-up: vbn vbp vcn vcp vcm1 vbm vcm vtail
 lnta_cmfb   one integrating loop per output: outp to vgpp (Ap bank), outn to vgpn (An bank)
"""

PINS = [
    ("in", "RF input", "Single-ended input from the 50 ohm source. It is AC-coupled inside by a 20 pF Cin "
                       "and held at 0 V by a 10 kohm rppd, so the source can be DC-coupled."),
    ("outp", "RF output", "Current output of the Ap bank into the mixer's virtual ground. Its DC level is "
                          "held near vcm by its own output loop."),
    ("outn", "RF output", "Current output of the An bank, in antiphase with outp. Its DC level is held near "
                          "vcm by its own output loop."),
    ("t0 .. t7", "Digital input", "Thermometer gain code. Code k drives t0 to t(k-1) high. CMOS levels, static."),
    ("vdd", "Supply", "1.08 to 1.32 V."),
    ("vss", "Ground", "Common ground of the signal and the supply."),
]


def conditions(config):
    rows = [[corner["name"], corner.get("process", ""), f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
             corner.get("res", "typical")] for corner in config["corner"]]
    return table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], rows)


def reflow(text, width=100):
    """Fills the prose paragraphs; headings, tables, images, comments and code blocks stay as written."""
    output, paragraph, fenced = [], [], False

    def flush():
        if paragraph:
            output.append(textwrap.fill(" ".join(paragraph), width, break_long_words=False, break_on_hyphens=False))
            paragraph.clear()
    for line in text.split("\n"):
        if line.startswith("```"):
            flush()
            fenced = not fenced
            output.append(line)
        elif fenced or not line.strip() or line.startswith(("#", "|", "![", "<!--")):
            flush()
            output.append(line)
        else:
            paragraph.append(line.strip())
    flush()
    return "\n".join(output)


def write_markdown(path, config, run, lines, runs, transistors, model, model_error, state, plots):
    sweep_tt = runs[("ds_sweep", "tt")]
    noise_tt = runs[("ds_noise", "tt")]
    schematic_cells = " and ".join(run["schematic"]) or "no other block"
    model_run = runs.get((MODEL_BENCH, "tt"))
    commit = state[0]
    inputs_words = (f"those files differ from commit {commit} in {', '.join(run['changed'])}" if run["changed"]
                    else f"those files are exactly as in commit {commit}")
    model_words = " Its model rows at tt equal the model run of the gain control table." if model else ""
    text = f"""<!-- Generated by scripts/datasheet.py with `make datasheet`; edit the script, not this file. -->
# Goosteer: 0.6 to 2.7 GHz variable-gain LNTA

Goosteer is a wideband single-ended-to-differential low-noise transconductance amplifier (LNTA) on
IHP SG13G2 for a multi-band cellular receiver. It takes a 50 ohm source from 0.6 to 2.7 GHz and
drives a current-mode passive mixer from two outputs in antiphase. Its gain steps in eight equal
cells, and the input match stays put at every gain code.

A noise-cancelling shunt-feedback inverter matches the source and never changes with the code. Two
transconductance banks built from one unit cell carry the signal to the outputs: the Ap bank senses
the input node x and drives outp, and the An bank senses the matching stage's output y through a
source follower and drives outn. Code k enables k cells of each bank together, so the ratio of the
two banks' transconductances, which balances the outputs and cancels the matching stage's noise,
holds at every code. The banks' own noise is not cancelled, so NF rises as the gain falls.

## Block diagram

```
{DIAGRAM.strip(chr(10))}
```

The circuit is hand-written SPICE. lnta_core (input coupling, matching stage, follower and both
banks) is drawn and extracted; lnta_bias and lnta_cmfb have no layout yet and are simulated as
schematics.

## Pins

{table(["Pin", "Type", "Description"], PINS)}

## Operating conditions

The IP is specified at 1.08 to 1.32 V and -40 to 85 C. The source is 50 ohm through a 1 nH bond
wire (Q of 20 at 1.8 GHz) and a 150 fF pad. Each output is loaded with 50 ohm of rppd to a 20 pF
cap_cmim AC ground, which stands for the mixer's virtual ground. Gain is the differential output
voltage over half the source EMF. Every figure below is taken at the corners of the sign-off:

{conditions(config)}

## Electrical characteristics

The table gives every row of the specification from `signoff run {CONFIG}`, whose report is of
{run['date']}. Every file that run read is unchanged since, and {inputs_words}.{model_words} Min and max run over
the corners above and, for the rows with mismatch, over every sample at each corner. Typ is the tt
corner, or the mean of its samples. Worst is the figure held to the limit and where it was found.
Extracted means lnta_core simulated from its extracted layout with {schematic_cells} as
schematics. Model means the Python model at the same corner.

{characteristics_table(lines)}

"""
    missed = [line for line in lines if line["figures"] is not None and line["status"].startswith("missed")]
    for line in missed:
        pending = run["items"].get(line["name"], {}).get("pending") or ""
        text += (f"The row '{line['label']}' is missed: {figure_text(line['worst'], line['unit'])} {line['unit']} at "
                 f"{line['where']} against a limit of {line['limit']} {line['unit']}.")
        if "out of reach" in pending:
            text += " It stands open in the sign-off as out of reach."
        elif pending:
            text += " It stands open in the sign-off."
        text += "\n\n"
    unmeasured = [line for line in lines if line["figures"] is None]
    if unmeasured:
        text += ("These rows gave no figure in that run: "
                 + ", ".join(f"{line['label']} ({line['reason']})" for line in unmeasured)
                 + ".\n\n")
    text += """The IIP3 row is the model's, from each element's gm2 and gm3. A two-tone run on the
transistors (`make iip3` at commit c6444e2, extracted, doc/iip3.md) gives -3.0 dBm at tt and
-4.4 dBm at ss_hot, 2.6 to 4.8 dB below the model. It was not run at the other corners, and not
again since the balance revision changed lnta_bias.

Start-up is taken with a 250 kohm bleed on the reference gate standing for leakage. At code 0 only
the two one-third trim cells close the output loops, so the outputs settle more slowly, and that
case was not measured.

"""

    text += f"""## Gain control

The gain is set by the thermometer pins t0 to t7. Code 0 turns both banks off while the matching
stage, the bias and the output loops stay on, so the input match holds. The table gives each code
at 1.8 GHz and the typical corner. Balance is 20log10(abs(outp)/abs(outn)) and the phase of outp
less that of outn less 180 degrees, both signed. The transistor figures come from
{run_name(sweep_tt, state)} (gain, S11 and balance) and {run_name(noise_tt, state)} (NF, with the
loads' own noise removed and the source at 290 K).
"""
    if model:
        text += (f"The model figures come from {run_name(model_run, state)}. In that run the model gives an "
                 f"IIP3 of {figure_text(model['iip3_dbm'], 'dBm')} dBm at code 8 and differs from the transistors "
                 f"by {figure_text(model['gain_error_db'], 'dB')} dB on code-8 gain at 1.8 GHz.\n")
    else:
        text += f"\nThe model columns are not given, because the model bench did not run: {model_error}.\n"
    text += f"""
{code_table(transistors, model)}

## Typical curves

Each plot names its run at the bottom. The grey band is 0.6 to 2.7 GHz and the dashed red lines
are the specification's limits.

![Gain against frequency for codes 1 to 8]({plots['gain'].name})

Gain against frequency at codes 1 to 8, typical corner, {run_name(sweep_tt, state)}. The limit
applies to code 8 across the band.

![S11 against frequency for codes 0 to 8]({plots['s11'].name})

S11 against frequency at codes 0 to 8, typical corner, {run_name(sweep_tt, state)}.

![NF against code at 1.8 GHz]({plots['nf'].name})

NF at 1.8 GHz against code, typical corner, transistors from {run_name(noise_tt, state)}"""
    text += f" and the model from {run_name(model_run, state)}.\n" if model else "; the model did not run.\n"
    text += f"""
![Output balance against frequency at each corner]({plots['balance'].name})

Output balance at code 8 against frequency at each corner, from `signoff sim {DATASHEET_CONFIG}
ds_sweep` at that corner, {netlist_words(sweep_tt['schematic'])}, {tree_words(state)}. The limits hold at 1.8 GHz
(grey line) for codes 1 to 8. The sign-off adds mismatch samples at each corner, which these curves
leave out.

## Layout

![lnta_core layout](lnta_core.png)

The drawn core, lnta_core, as `make layout` builds it (`make picture` draws the view). Its 48
units stand in an array of eight columns by six rows. Each column is one cell, five Ap units and
one An unit, so both banks are centred on the array. The coupling capacitors stand beside the
array, and the matching stage and follower sit over Cin.
"""
    path.write_text(reflow(text))


# Main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs side by side")
    arguments = parser.parse_args()

    config = load_config(CONFIG)
    signoff_run = read_signoff_run(config)
    lines = characteristics(config, signoff_run)
    state = git_state()
    corners = [corner["name"] for corner in config["corner"]]
    if "tt" not in corners:
        raise DatasheetError(f"{CONFIG} has no tt corner")

    # sweeps and the model, side by side
    write_config()
    jobs = [(DATASHEET_CONFIG, "ds_sweep", corner) for corner in corners]
    jobs += [(DATASHEET_CONFIG, "ds_noise", "tt"), (MODEL_CONFIG, MODEL_BENCH, "tt")]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    runs = {(result["bench"], result["corner"]): result for result in results}
    for result in results:
        print(f"{result['bench']} {result['corner']}: {result['wall']:.0f} s wall, {result['cpu']:.0f} s CPU, "
              f"exit {result['status']}")

    # transistor figures
    corner_sweeps = {}
    for corner in corners:
        result = checked(runs[("ds_sweep", corner)])
        swept = bench_figures(result["text"], run_log(result["folder"]), "ds_sweep", corner)
        if require(swept, ["sweep_codes"], f"ds_sweep at {corner}")["sweep_codes"] != len(CODES):
            raise DatasheetError(f"ds_sweep at {corner} ran {swept['sweep_codes']:g} of {len(CODES)} codes")
        corner_sweeps[corner] = {code: read_sweep(result["folder"] / f"sweep_code{code}") for code in CODES}
    noise = checked(runs[("ds_noise", "tt")])
    noise_figures = require(bench_figures(noise["text"], run_log(noise["folder"]), "ds_noise", "tt"), NOISE_FIGURES,
                            "ds_noise at tt")
    transistors = {}
    for code in CODES:
        row = spot(corner_sweeps["tt"][code])
        balance_db, balance_deg = balance(row)
        transistors[code] = {"gain_db": row["gain_db"], "s11_db": row["s11_db"], "balance_db": balance_db,
                             "balance_deg": balance_deg, "nf_db": noise_figures.get(f"nf_db_code{code}")}

    # model figures, given only when the model bench ran
    model, model_error = None, None
    model_run = runs[(MODEL_BENCH, "tt")]
    try:
        checked(model_run)
        printed = bench_figures(model_run["text"], run_log(model_run["folder"]), MODEL_BENCH, "tt")
        model = require(printed, MODEL_FIGURES, "the model bench at tt")
    except DatasheetError as error:
        model_error = str(error)
    if model:
        check_model_rows(config, signoff_run["values"], printed)

    # plots
    pyplot = plot_setup()
    limits = {row["name"]: row for row in config["spec"]}
    source = run_name(runs[("ds_sweep", "tt")], state, code=False)
    plots = {name: DOC / f"datasheet_{name}.png" for name in ("gain", "s11", "nf", "balance")}
    tt_sweeps = corner_sweeps["tt"]
    plot_code_curves(pyplot, tt_sweeps, "gain_db", GAIN_CODES, limits["gain"]["min"], "limit, code 8", "Gain (dB)",
                     plots["gain"], source)
    plot_code_curves(pyplot, tt_sweeps, "s11_db", CODES, limits["s11"]["max"], "limit", "S11 (dB)", plots["s11"],
                     source)
    noise_source = run_name(noise, state, code=False)
    if model:
        noise_source += f"; model from signoff sim {MODEL_CONFIG} {MODEL_BENCH} --corner tt"
    plot_noise(pyplot, {k: noise_figures[f"nf_db_code{k}"] for k in GAIN_CODES}, model, limits["nf"]["max"],
               plots["nf"], noise_source)
    plot_balance(pyplot, {corner: sweeps[8] for corner, sweeps in corner_sweeps.items()},
                 (limits["imbalance_gain"]["max"], limits["imbalance_phase"]["max"]), plots["balance"],
                 f"signoff sim {DATASHEET_CONFIG} ds_sweep --corner C at each corner C, code 8, "
                 f"{netlist_words(runs[('ds_sweep', 'tt')]['schematic'])}, {tree_words(state)}")

    write_markdown(DOC / "datasheet.md", config, signoff_run, lines, runs, transistors, model, model_error, state,
                   plots)
    written = [DOC / "datasheet.md", *plots.values()]
    print("wrote " + ", ".join(str(path.relative_to(ROOT)) for path in written))
    if model is None:
        raise DatasheetError(f"the model bench '{MODEL_BENCH}' of {MODEL_CONFIG} did not run at tt, so the datasheet "
                             f"has no model columns: {model_error}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
