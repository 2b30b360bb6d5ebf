"""Seeded Monte Carlo of step error and output balance, from mismatch samples of the blocks."""

import numpy as np

from . import network
from .decks import CELLS

SAMPLES = 20


def stage_matrix(data, source):
    return np.array([[data[f"stage_{source}_{drive}_{port}_port"] for drive in ("x", "y")] for port in ("x", "y")])


def follower_matrix(data):
    return np.array([[data[f"follower_{drive}_{port}_port"] for drive in ("y", "yf")] for port in ("y", "yf")])


def ratios(sample, nominal, point):
    """Each block's sample over its nominal at frequency POINT of the sample runs."""
    stage_real = stage_matrix(sample, "real")[..., point] / stage_matrix(nominal, "real")[..., point]
    stage_ideal = stage_matrix(sample, "ideal")[..., point] / stage_matrix(nominal, "ideal")[..., point]
    follower = follower_matrix(sample)[..., point] / follower_matrix(nominal)[..., point]
    cells = {name: sample[name][point] / nominal[name][point] for name in CELLS}
    return {"stage_real": stage_real, "stage_ideal": stage_ideal, "follower": follower, "cells": cells}


GROUPS = ("all", "stage current", "stage devices", "follower", "cells", "unit bias")


def scale(ratio, group):
    """The scale factors of NETWORK.matrix that vary only GROUP."""
    common = np.mean(list(ratio["cells"].values()))
    cells = {(name[:2], int(name[2])): value for name, value in ratio["cells"].items()}
    if group == "all":
        return {"stage": ratio["stage_real"], "follower": ratio["follower"], **cells}
    if group == "stage current":
        return {"stage": ratio["stage_real"] / ratio["stage_ideal"]}
    if group == "stage devices":
        return {"stage": ratio["stage_ideal"]}
    if group == "follower":
        return {"follower": ratio["follower"]}
    if group == "cells":
        return {key: value / common for key, value in cells.items()}
    if group == "unit bias":
        return {key: common for key in cells}
    raise ValueError(f"no mismatch group {group}")


def sample_figures(net, ratio, index):
    """Per code 1 to 8 at frequency INDEX of NET: gain (dB), balance (dB) and balance (deg)."""
    gains, balance_db, balance_deg = [], [], []
    for code in range(1, 9):
        voltages = net.solve(code, scale(ratio, "all"))[index]
        gains.append(network.gain_db(voltages))
        db, degrees = network.balance(voltages)
        balance_db.append(db)
        balance_deg.append(degrees)
    return np.array(gains), np.array(balance_db), np.array(balance_deg)


def step_error(gains):
    """Largest |G(k) - G(8) - 20log10(k/8)| over codes 1 to 7, gains indexed from code 1."""
    codes = np.arange(1, 8)
    return float(np.max(np.abs(gains[:7] - gains[7] - 20 * np.log10(codes / 8))))


def summary(net, samples, nominal, index, point):
    """Worst figures over the samples, and the sigma of code 8's balance for each group."""
    worst = {"imbalance_db": 0.0, "imbalance_deg": 0.0, "step_error_db": 0.0, "range_db": np.inf}
    spread = {group: [] for group in GROUPS}
    for sample in samples:
        ratio = ratios(sample, nominal, point)
        gains, balance_db, balance_deg = sample_figures(net, ratio, index)
        worst["imbalance_db"] = max(worst["imbalance_db"], float(np.max(np.abs(balance_db))))
        worst["imbalance_deg"] = max(worst["imbalance_deg"], float(np.max(np.abs(balance_deg))))
        worst["step_error_db"] = max(worst["step_error_db"], step_error(gains))
        worst["range_db"] = min(worst["range_db"], float(gains[7] - gains[0]))
        spread["all"].append(balance_db[7])
        for group in GROUPS[1:]:
            voltages = net.solve(8, scale(ratio, group))[index]
            spread[group].append(network.balance(voltages)[0])
    sigma = {group: float(np.std(values)) for group, values in spread.items()}
    return worst, sigma
