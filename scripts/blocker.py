#!/usr/bin/env python3
"""Blocker figures from the run folder of benches/blocker.sp (blocker_plan.txt and blocker.txt): scripts/blocker.py FOLDER."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import benchlog

PLAN = ("blocker_dbm", "blocker_hz", "wanted_dbm", "wanted_hz", "wanted_emf_v", "settle_s", "window_s")
COLUMNS = {
    "time": "time",
    "v(outp)": "outp",
    "v(outn)": "outn",
    "v(xdut.vgpp)": "vgpp",
    "v(xdut.vgpn)": "vgpn",
    "v(xdut.vcm)": "vcm",
    "v(vdd)": "vdd",
    "v(wanted_envelope)": "wanted",
    "v(blocker_envelope)": "blocker",
}

# Recovery limits against the last window before the blocker
DC_LIMIT_V = 5e-3
GAIN_LIMIT_DB = 0.1

# The outputs must be settled before the blocker, or their own drift takes part in the recovery: they
# may move by no more than DRIFT_LIMIT_V over the DRIFT_S before the reference window.
DRIFT_S = 1e-6
DRIFT_LIMIT_V = 0.2e-3

# Fit grid and the envelope level taken as fully on or off
GRID_S = 2e-12
FULL = 1 - 1e-6
EMPTY = 1e-9

# The outputs drift through every window, by up to some 100 mV in one window under the blocker, and
# the blocker's own products sit next to the wanted tone. We therefore fit the wanted tone by least
# squares together with a cubic baseline and every mixing product of the two tones up to fifth order.
# A quadratic baseline left 0.02 dB on the gain under a fast exponential drift.
DEGREE = 3
ORDER = 5


class Failed(Exception):
    pass


def read_plan(path):
    return benchlog.read_plan(path, PLAN, Failed)


def read_samples(path):
    """The named columns of an ngspice wrdata file with its header line, as arrays keyed by COLUMNS."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failed(f"no samples: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise Failed(f"{path} holds no samples, so the run did not finish")

    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise Failed(f"{path} lacks the columns {', '.join(missing)}")
    words = []
    for count, line in enumerate(lines[1:], start=2):
        row = line.split()
        if len(row) != len(names):
            raise Failed(f"{path}, line {count}: expected {len(names)} values, found {line.strip()[:60]!r}")
        words += row
    try:
        table = np.array(words, dtype=float).reshape(-1, len(names))
    except ValueError as error:
        raise Failed(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise Failed(f"{path} holds a value that is not finite")
    samples = {key: table[:, names.index(name)] for name, key in COLUMNS.items()}
    if not np.all(np.diff(samples["time"]) > 0):
        raise Failed(f"{path}: the times do not rise")
    return samples


def span_edges(time, level):
    """Start and end of every stretch in which an envelope is fully on."""
    full = np.concatenate(([False], level >= FULL, [False]))
    changes = np.flatnonzero(np.diff(full.astype(int)))
    return [(time[start], time[end - 1]) for start, end in zip(changes[::2], changes[1::2])]


def blocker_times(time, level):
    """Start of the on-ramp, first and last fully-on times, and end of the off-ramp."""
    lit = np.flatnonzero(level > EMPTY)
    spans = span_edges(time, level)
    if not lit.size or not spans:
        raise Failed("the blocker never came on")
    if len(spans) > 1:
        raise Failed("the blocker came on more than once")
    if lit[0] == 0 or lit[-1] == len(time) - 1:
        raise Failed("the blocker was on at the start or the end of the run")
    if np.any(level[lit[0]:lit[-1] + 1] <= EMPTY):
        raise Failed("the blocker came on more than once")
    return time[lit[0] - 1], spans[0][0], spans[0][1], time[lit[-1] + 1]


def windows(plan, wanted_spans, blocker):
    """Fit windows of each kind, as start times: before, under and after the blocker."""
    on_start, full_start, full_end, off_end = blocker
    settle, length = plan["settle_s"], plan["window_s"]
    slack = 1e-6 * length
    regions = {"reference": (-math.inf, on_start), "blocked": (full_start, full_end), "recovery": (off_end, math.inf)}
    found = {kind: [] for kind in regions}
    for first, last in wanted_spans:
        for kind, (begin, end) in regions.items():
            start, stop = max(first, begin) + settle, min(last, end)
            while start + length <= stop + slack:
                found[kind].append(start)
                start += length
    for kind, starts in found.items():
        if not starts:
            raise Failed(f"the run holds no {kind} window of {length:g} s with the wanted tone on")
    return found


def frequencies(plan):
    blocker, wanted = plan["blocker_hz"], plan["wanted_hz"]
    if not (blocker > 0 and wanted > 0 and blocker != wanted):
        raise Failed(f"the tones at {blocker:g} and {wanted:g} Hz are not two distinct frequencies")
    for name, freq in (("blocker", blocker), ("wanted", wanted)):
        cycles = freq * plan["window_s"]
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise Failed(f"the window holds {cycles:.6g} periods of the {name} tone, not a whole number")
    products = {round(abs(m * blocker + n * wanted)) for m in range(-ORDER, ORDER + 1)
                for n in range(-ORDER, ORDER + 1) if abs(m) + abs(n) <= ORDER}
    products -= {0, round(wanted)}
    return [wanted] + sorted(products)


def wanted_amplitude(samples, start, length, tones):
    """Peak amplitude of the first tone in v(outp) - v(outn) over one window."""
    count = round(length / GRID_S)
    grid = start + GRID_S * np.arange(count)
    time = samples["time"]
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise Failed(f"the window at {start:g} s lies outside the samples")
    swing = np.interp(grid, time, samples["outp"] - samples["outn"])

    position = (grid - start) / length - 0.5
    columns = [position**power for power in range(DEGREE + 1)]
    for freq in tones:
        if 4 * freq * GRID_S > 1:
            raise Failed(f"a {GRID_S:g} s grid is too coarse for {freq:g} Hz")
        columns += [np.cos(2 * np.pi * freq * grid), np.sin(2 * np.pi * freq * grid)]
    matrix = np.column_stack(columns)
    gram = matrix.T @ matrix
    if not np.linalg.cond(gram) < 1e10:
        raise Failed("the fit is singular; the window is too short for its baseline")
    weights = np.linalg.solve(gram, matrix.T @ swing)
    return math.hypot(weights[DEGREE + 1], weights[DEGREE + 2])


def gain_db(plan, samples, start, tones):
    amplitude = wanted_amplitude(samples, start, plan["window_s"], tones)
    if not amplitude > 0:
        raise Failed(f"the wanted tone is missing from the window at {start:g} s")
    return 20 * math.log10(amplitude / (plan["wanted_emf_v"] / 2))


def levels(samples, centres, length):
    """Each signal's mean over one window centred on every given time."""
    time = samples["time"]
    found = {}
    for key in ("outp", "outn", "vgpp", "vgpn", "vcm", "vdd"):
        value = samples[key]
        area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
        found[key] = (np.interp(centres + length / 2, time, area) - np.interp(centres - length / 2, time, area)) / length
    return found


def level_at(samples, when, length):
    return {key: values[0] for key, values in levels(samples, np.array([when]), length).items()}


def extreme(values):
    """The value of largest magnitude, with its sign."""
    return values[np.argmax(np.abs(values))]


def settled_after(times, away):
    """First time from which nothing is away, or None when the last time still is."""
    if away[-1]:
        return None
    outside = np.flatnonzero(away)
    return times[0] if not outside.size else times[outside[-1] + 1]


def measure(plan, samples):
    """The figures in print order, each window's gain for the log, and what kept a figure from being given."""
    time = samples["time"]
    length = plan["window_s"]
    tones = frequencies(plan)
    blocker = blocker_times(time, samples["blocker"])
    on_start, full_start, full_end, off_end = blocker
    found = windows(plan, span_edges(time, samples["wanted"]), blocker)

    # Gains
    gains = {kind: [gain_db(plan, samples, start, tones) for start in starts] for kind, starts in found.items()}
    reference_gain = gains["reference"][-1]
    blocked_gain = min(gains["blocked"])

    # DC levels on a 1 ns grid, each the mean over one window, so every tone cancels. The levels under
    # the blocker and after it come from windows wholly inside those stretches, since a window across
    # one of its ramps keeps up to a millivolt of the blocker.
    step = 1e-9
    centres = np.arange(time[0] + length / 2, time[-1] - length / 2, step)
    level = levels(samples, centres, length)
    centre = found["reference"][-1] + length / 2
    if centre - DRIFT_S - length / 2 < time[0]:
        raise Failed(f"the run holds less than {1e6 * DRIFT_S:g} us before the reference window")
    reference = level_at(samples, centre, length)
    earlier = level_at(samples, centre - DRIFT_S, length)
    during = (centres - length / 2 >= full_start) & (centres + length / 2 <= full_end)
    later = centres >= on_start

    figures = {
        "reference_gain_db": reference_gain,
        "blocked_gain_db": blocked_gain,
        "drop_db": reference_gain - blocked_gain,
    }
    for output in ("outp", "outn"):
        figures[f"{output}_vcm_mv"] = 1000 * extreme((level[output] - level["vcm"])[during])
    for loop in ("vgpp", "vgpn"):
        figures[f"{loop}_shift_mv"] = 1000 * extreme((level[loop] - reference[loop])[later])
        headroom = np.minimum(level[loop], level["vdd"] - level[loop])[later]
        figures[f"{loop}_range_mv"] = 1000 * headroom.min()
    figures["range_mv"] = min(figures["vgpp_range_mv"], figures["vgpn_range_mv"])
    figures["drift_mv"] = 1000 * extreme(np.array([reference[key] - earlier[key] for key in ("outp", "outn")]))

    # Recovery, from the end of the blocker's off-ramp
    problems = []
    after = centres - length / 2 >= off_end
    away = (np.abs(level["outp"] - reference["outp"]) > DC_LIMIT_V) | (np.abs(level["outn"] - reference["outn"]) > DC_LIMIT_V)
    back = settled_after(centres[after], away[after])
    if abs(figures["drift_mv"]) > 1000 * DRIFT_LIMIT_V:
        problems.append(f"an output moved by {figures['drift_mv']:+.2f} mV in the {1e6 * DRIFT_S:g} us before the blocker, "
                        "so the circuit had not settled")
    elif back is None:
        worst = max(abs(level[key][-1] - reference[key]) for key in ("outp", "outn"))
        problems.append(f"an output is still {1000 * worst:.1f} mV from its level before the blocker at the end of the run")
    else:
        figures["dc_recovery_us"] = 1e6 * (back - off_end)

    middles = np.array(found["recovery"]) + length / 2
    errors = np.array(gains["recovery"]) - reference_gain
    back = settled_after(middles, np.abs(errors) > GAIN_LIMIT_DB)
    if back is None:
        problems.append(f"the wanted gain is still {errors[-1]:+.3f} dB off in the last window")
    else:
        figures["gain_recovery_us"] = 1e6 * (back - off_end)
    log = [f"blocked window centred {1e6 * (start + length / 2 - on_start):.3f} us after the blocker's start: "
           f"gain {gain:.3f} dB, {gain - reference_gain:+.3f} dB off" for start, gain in zip(found["blocked"], gains["blocked"])]
    log += [f"recovery window centred {1e6 * (middle - off_end):.3f} us after the blocker: gain {gain:.3f} dB, {error:+.3f} dB off"
            for middle, gain, error in zip(middles, gains["recovery"], errors)]
    return figures, log, problems


def main(argv):
    parser = argparse.ArgumentParser(prog="blocker.py")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv[1:])
    try:
        plan = read_plan(args.folder / "blocker_plan.txt")
        figures, log, problems = measure(plan, read_samples(args.folder / "blocker.txt"))
    except Failed as error:
        print(f"blocker: {error}; no figures", file=sys.stderr)
        return 1

    for line in log:
        print(line)
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.4f}")
        else:
            problems.append(f"{name} is not finite ({value}), so it is not given")
    for problem in problems:
        print(f"blocker: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
