import math

import numpy as np
import pytest

from model import mismatch
from model.decks import CELLS
from ideal import net

FREQUENCY = [1.8e9]


def sample(**cells):
    data = {}
    for source in ("real", "ideal"):
        for drive in ("x", "y"):
            for port in ("x", "y"):
                data[f"stage_{source}_{drive}_{port}_port"] = np.ones(18, complex)
    for drive in ("y", "yf"):
        for port in ("y", "yf"):
            data[f"follower_{drive}_{port}_port"] = np.ones(18, complex)
    for name in CELLS:
        data[name] = np.full(18, cells.get(name, 1.0), complex)
    return data


def test_step_error_of_exact_steps_is_zero_and_a_slip_is_seen():
    gains = np.array([20 * math.log10(code / 8) for code in range(1, 9)]) + 10
    assert mismatch.step_error(gains) == pytest.approx(0.0, abs=1e-12)
    gains[2] += 0.5
    assert mismatch.step_error(gains) == pytest.approx(0.5, abs=1e-12)
    gains[7] -= 0.25
    assert mismatch.step_error(gains) == pytest.approx(0.75, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_is_taken_in_either_order(order):
    model = net(FREQUENCY, gp=7e-3, gn=1e-3)
    samples = [sample(an0=1.08), sample(an7=1.2)]
    worst, sigma = mismatch.summary(model, [samples[i] for i in order], sample(), 0, -1)
    # an0 is enabled from code 1, where it is the whole An bank
    assert worst["imbalance_db"] == pytest.approx(20 * math.log10(1.08), abs=1e-6)
    # both paths add in phase: code 1 is 1 + 1.08 cells and code 8 is 8 + 8.08, against 2 and 16.2
    assert worst["range_db"] == pytest.approx(20 * math.log10(16.08 / 2.08), abs=1e-6)
    assert sigma["follower"] == pytest.approx(0.0, abs=1e-12)


def test_groups_vary_only_their_own_blocks():
    ratio = mismatch.ratios(sample(ap3=1.1, an3=1.1), sample(), -1)
    cells = mismatch.scale(ratio, "cells")
    bias = mismatch.scale(ratio, "unit bias")
    common = (14 + 2 * 1.1) / 16
    assert bias[("ap", 0)] == pytest.approx(common)
    assert cells[("ap", 3)] * bias[("ap", 3)] == pytest.approx(1.1)
    assert set(mismatch.scale(ratio, "follower")) == {"follower"}
    with pytest.raises(ValueError):
        mismatch.scale(ratio, "nokit")
