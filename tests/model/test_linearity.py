import math

import numpy as np
import pytest

from model import linearity, network
from model.linearity import Element, single
from ideal import net

# the grid that the products are read on: difference, tones, sum
GRID = np.array([20e6, 1.8e9, 3.6e9])


def gate(name):
    def weights(frequency):
        vector = np.zeros(len(network.NODE), complex)
        vector[network.NODE[name]] = 1
        return vector
    return weights


def x_per_emf(model):
    return model.solve(8)[1, network.NODE["x"]] / 2


def test_taylor_recovers_a_known_polynomial():
    control = np.linspace(-0.05, 0.05, 101)
    current = 2.0 * control + 3.0 * control ** 2 - 5.0 * control ** 3
    assert linearity.taylor(control, current) == pytest.approx((2.0, 3.0, -5.0), rel=1e-6)


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_taylor_refuses_a_bad_sweep(bad):
    control = np.linspace(-0.05, 0.05, 5 if bad == "short" else 101)
    current = 2.0 * control
    if bad == "nan":
        current[10] = np.nan
    with pytest.raises(ValueError):
        linearity.taylor(control, current)


def test_cubic_ap_cells_give_the_textbook_iip3():
    g1, g3 = 1e-3, 0.5
    model = net(GRID, gp=g1, gn=0.0)
    element = single("ap_n", "outp", 0.0, g3, gate("xap_gn"), count=8)
    tones = linearity.products(model, 8, [element], GRID)
    amplitude = math.sqrt(4 / 3 * g1 / g3)
    emf = amplitude / abs(x_per_emf(model))
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert linearity.iip3_dbm(tones["fundamental_upper"], tones["upper"]) == pytest.approx(expected, abs=0.01)
    assert linearity.iip3_dbm(tones["fundamental_lower"], tones["lower"]) == pytest.approx(expected, abs=0.01)
    # twice the cubic term lowers IIP3 by 3 dB
    stronger = single("ap_n", "outp", 0.0, 2 * g3, gate("xap_gn"), count=8)
    doubled = linearity.products(model, 8, [stronger], GRID)
    assert linearity.iip3_dbm(doubled["fundamental_upper"], doubled["upper"]) == pytest.approx(expected - 3.0103, abs=0.01)


def test_square_law_at_the_output_makes_no_third_order():
    model = net(GRID, gp=1e-3, gn=0.0)
    element = single("ap_n", "outp", 0.3, 0.0, gate("xap_gn"), count=8)
    tones = linearity.products(model, 8, [element], GRID)
    assert abs(tones["upper"]) < 1e-12 * abs(tones["fundamental_upper"])


def test_opposite_cubic_terms_in_both_paths_cancel():
    # equal cubic currents drawn from outp and outn for the same x: the difference cancels
    model = net(GRID, gp=1e-3, gn=1e-3, gm_follower=1e9)
    ap = single("ap_n", "outp", 0.0, 0.5, gate("xap_gn"), count=8)
    an = single("an_n", "outn", 0.0, 0.5, gate("x"), count=8)
    tones = linearity.products(model, 8, [ap, an], GRID)
    assert abs(tones["upper"]) < 1e-9 * abs(tones["fundamental_upper"]) ** 3
    alone = linearity.products(model, 8, [ap], GRID)
    assert abs(alone["upper"]) > 1e-3 * abs(alone["fundamental_upper"]) ** 3


def test_second_order_products_mix_again_downstream():
    # a square law in the follower (y to yf) and in the An cells (yf to outn), neither of which
    # feeds its own control: each alone makes no third order, together 2 c2 c2' terms appear
    model = net(GRID, gp=0.0, gn=1e-3, g_source=0.05)
    follower = single("follower", "yf", 1e-3, 0.0, gate("y"))
    cells = single("an_n", "outn", 1e-3, 0.0, gate("xan_gn"), count=8)
    both = linearity.products(model, 8, [follower, cells], GRID)["upper"]
    for element in (follower, cells):
        assert abs(linearity.products(model, 8, [element], GRID)["upper"]) < 1e-8 * abs(both)
    twice = single("follower", "yf", 2e-3, 0.0, gate("y"))
    assert linearity.products(model, 8, [twice, cells], GRID)["upper"] == pytest.approx(2 * both, rel=1e-9)


def test_feedback_through_rf_makes_third_order_from_a_square_law():
    # the stage's square-law current at y reaches x through Rf and mixes in the same device
    model = net(GRID, gp=1e-3, gn=0.0)
    stage = single("stage_x", "y", 1e-3, 0.0, gate("x"))
    assert abs(linearity.products(model, 8, [stage], GRID)["upper"]) > 0


def test_worse_product_is_the_lower_iip3_either_way():
    assert linearity.iip3_dbm(1.0, 0.1) < linearity.iip3_dbm(1.0, 0.01)
    assert min(linearity.iip3_dbm(1.0, 0.01), linearity.iip3_dbm(1.0, 0.1)) == linearity.iip3_dbm(1.0, 0.1)
    assert min(linearity.iip3_dbm(1.0, 0.1), linearity.iip3_dbm(1.0, 0.01)) == linearity.iip3_dbm(1.0, 0.1)


def test_taylor2_recovers_cross_terms():
    u, v = np.meshgrid(np.linspace(-0.03, 0.03, 21), np.linspace(-0.15, 0.15, 21))
    current = 0.02 * u + 0.003 * v + 0.5 * u * v + 2.0 * u ** 2 * v - 3.0 * v ** 3
    terms = linearity.taylor2(u.ravel(), v.ravel(), current.ravel())
    assert terms[(1, 1)] == pytest.approx(0.5, rel=1e-6)
    assert terms[(2, 1)] == pytest.approx(2.0, rel=1e-6)
    assert terms[(0, 3)] == pytest.approx(-3.0, rel=1e-6)
    assert terms[(2, 0)] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        linearity.taylor2(u.ravel()[:5], v.ravel()[:5], current.ravel()[:5])


def test_a_two_control_term_on_one_node_matches_the_single_control():
    model = net(GRID, gp=1e-3, gn=0.0)
    same = Element("ap", "outp", {(1, 2): 0.5, (1, 1): 0.2}, [gate("xap_gn"), gate("xap_gn")], count=8)
    alone = single("ap", "outp", 0.2, 0.5, gate("xap_gn"), count=8)
    assert linearity.products(model, 8, [same], GRID)["upper"] == pytest.approx(
        linearity.products(model, 8, [alone], GRID)["upper"], rel=1e-9)
