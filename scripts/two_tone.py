#!/usr/bin/env python3
"""Two-tone IIP3 from the run folder of benches/iip3.sp: both third-order products, each against its own tone.

Usage: scripts/two_tone.py [--plain] FOLDER, which holds two_tone_plan.txt and two_tone.txt (time and v(outp) - v(outn)).
"""

import argparse
import math
import operator
import sys
from pathlib import Path

import benchlog

PLAN = ("pin_dbm", "low_hz", "high_hz", "emf_v", "start_s", "window_s")

# The output levels are given as power into the two 50 ohm loads in series.
LOAD_OHM = 100.0

# The differential output's DC level drifts for longer than we can afford to simulate after the tones start,
# by an amount that grows with the square of the drive. A drift does not repeat with the window, so it leaks
# into every bin, and in a 50 ns window at -25 dBm it reaches the products' own level. We therefore fit the
# tones by least squares together with a quadratic baseline, the first harmonics of the tone spacing and the
# three second-order sums, the largest parts of the output that are not tones. With --plain the tones are
# fitted alone, which is plain correlation.
DEGREE = 2
BEATS = 4


class Failed(Exception):
    pass


def read_plan(path):
    return benchlog.read_plan(path, PLAN, Failed)


def read_samples(path):
    """Time and value columns of an ngspice wrdata file, with or without its header line."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise Failed(f"no samples: {error}") from None
    times, values = [], []
    for count, line in enumerate(lines):
        words = line.split()
        if not words or count == 0 and words[0] == "time":
            continue
        if len(words) != 2:
            raise Failed(f"{path}, line {count + 1}: expected time and value, found {line.strip()[:60]!r}")
        times.append(number(words[0], path))
        values.append(number(words[1], path))
    if len(times) < 2:
        raise Failed(f"{path} holds no samples, so the run did not finish")
    return times, values


def number(word, path):
    return benchlog.number(word, path, Failed)


def window(plan, times, values):
    """The samples of exactly one window on a uniform grid, with their times."""
    step = times[1] - times[0]
    if step <= 0 or any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(times, times[1:])):
        raise Failed("the samples are not on a uniform grid; linearize the run")

    start, length = plan["start_s"], plan["window_s"]
    count = round(length / step)
    if abs(count * step - length) > 1e-3 * step:
        raise Failed(f"the window of {length:g} s is not a whole number of {step:g} s steps")
    if times[-1] < start + length - 1.5 * step:
        raise Failed(f"the samples end at {times[-1]:g} s, before the window's end at {start + length:g} s")

    # Half a step either side, so rounding in the printed times never adds or drops a sample.
    kept = [(time, value) for time, value in zip(times, values) if start - step / 2 <= time < start + length - step / 2]
    if len(kept) != count:
        raise Failed(f"the window holds {len(kept)} samples, not {count}")
    return [time for time, _ in kept], [value for _, value in kept], step


def frequencies(plan):
    low, high = plan["low_hz"], plan["high_hz"]
    if not 0 < low < high:
        raise Failed(f"the tones at {low:g} and {high:g} Hz are not two rising frequencies")
    return {"lower": 2 * low - high, "low": low, "high": high, "upper": 2 * high - low}


def fit(times, values, tones, plain=False):
    """Peak amplitude of each tone, and the baseline's change across the window (0 with plain)."""
    length = len(times) * (times[1] - times[0])
    low, high = tones["low"], tones["high"]
    columns = []
    if not plain:
        position = [(time - times[0]) / length - 0.5 for time in times]
        columns += [[x**power for x in position] for power in range(DEGREE + 1)]
        for freq in [harmonic * (high - low) for harmonic in range(1, BEATS + 1)] + [2 * low, low + high, 2 * high]:
            columns += sinusoid(times, freq)
    first_tone = len(columns)
    for freq in tones.values():
        columns += sinusoid(times, freq)

    gram = [[sum(map(operator.mul, row, column)) for column in columns] for row in columns]
    projection = [sum(map(operator.mul, column, values)) for column in columns]
    weights = solve(gram, projection)
    amplitudes = {name: math.hypot(*weights[first_tone + 2 * index:first_tone + 2 * index + 2]) for index, name in enumerate(tones)}
    return amplitudes, 0.0 if plain else weights[1]


def sinusoid(times, freq):
    return [[math.cos(2 * math.pi * freq * time) for time in times], [math.sin(2 * math.pi * freq * time) for time in times]]


def solve(matrix, right):
    """Gaussian elimination with partial pivoting on copies."""
    size = len(right)
    scale = max(abs(matrix[index][index]) for index in range(size))
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if not abs(rows[pivot][column]) > 1e-12 * scale:
            raise Failed("the fit is singular; the window is too short for its baseline")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def dbm(volts):
    """Power of a peak amplitude into LOAD_OHM, in dBm; nan for no signal."""
    power = volts**2 / (2 * LOAD_OHM) / 1e-3
    return 10 * math.log10(power) if power > 0 and math.isfinite(power) else math.nan


def measure(plan, times, values, plain=False):
    """The figures, in print order. Raises Failed when the window does not hold whole periods of every tone."""
    times, values, step = window(plan, times, values)
    tones = frequencies(plan)
    for name, freq in tones.items():
        cycles = freq * plan["window_s"]
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise Failed(f"the window holds {cycles:.6g} periods of the {name} tone at {freq:g} Hz, not a whole number")
        if 4 * freq * step > 1:
            raise Failed(f"a {step:g} s grid is too coarse for {freq:g} Hz")

    amplitudes, drift = fit(times, values, tones, plain)
    level = {name: dbm(size) for name, size in amplitudes.items()}
    half_emf = dbm(plan["emf_v"] / 2)
    pin = plan["pin_dbm"]
    lower_dbc = level["lower"] - level["low"]
    upper_dbc = level["upper"] - level["high"]
    figures = {
        "gain_db": min(level["low"], level["high"]) - half_emf,
        "fund_low_dbm": level["low"],
        "fund_high_dbm": level["high"],
        "im3_lower_dbm": level["lower"],
        "im3_upper_dbm": level["upper"],
        "im3_lower_dbc": lower_dbc,
        "im3_upper_dbc": upper_dbc,
        "iip3_lower_dbm": pin - lower_dbc / 2,
        "iip3_upper_dbm": pin - upper_dbc / 2,
    }
    figures["iip3_dbm"] = min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])
    if not plain:
        figures["drift_mv"] = 1000 * drift
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="two_tone.py")
    parser.add_argument("--plain", action="store_true", help="fit the tones alone, with no baseline")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv[1:])
    try:
        plan = read_plan(args.folder / "two_tone_plan.txt")
        figures = measure(plan, *read_samples(args.folder / "two_tone.txt"), plain=args.plain)
    except Failed as error:
        print(f"two_tone: {error}; no figures", file=sys.stderr)
        return 1

    # A figure that is not finite is named but not printed, and then iip3_dbm is not printed either.
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    for name, value in figures.items():
        if name in bad:
            print(f"two_tone: {name} is not finite ({value}), so it is not given", file=sys.stderr)
        elif not (bad and name == "iip3_dbm"):
            print(f"{name} = {value:.4f}")
    if bad:
        print("two_tone: no iip3_dbm, since a figure is not finite", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
