import math

import numpy as np
import pytest

import known
from model import network
from ideal import RL, net

FREQUENCY = [1e6, 1.8e9]


def input_gain(frequency, rin):
    """x over half the EMF for an input resistance RIN behind the fixture's bond wire and pad."""
    return known.input_node(frequency, rin)[0]


def test_stage_gain_and_input_match():
    # gm Rf - 1 = 7 with ro infinite, so Rin = Rf / (1 + Av) = 1/gm = 50 ohm
    model = net(FREQUENCY, gm=0.02, rf=400.0)
    voltages = model.solve(8)
    for index, frequency in enumerate(FREQUENCY):
        x, y = voltages[index, network.NODE["x"]], voltages[index, network.NODE["y"]]
        assert y / x == pytest.approx(-7.0, rel=1e-4)
        assert x == pytest.approx(input_gain(frequency, 50.0), rel=1e-4)
    assert network.s11_db(voltages, FREQUENCY)[1] == pytest.approx(known.s11_db(1.8e9, 50.0), abs=0.01)


def test_finite_output_resistance_lowers_the_stage_gain():
    rf, ro, gm = 400.0, 4000.0, 0.02
    voltages = net(FREQUENCY, gm=gm, rf=rf, ro=ro).solve(8)
    x, y = voltages[0, network.NODE["x"]], voltages[0, network.NODE["y"]]
    assert abs(y / x) == pytest.approx((gm * rf - 1) / (1 + rf / ro), rel=1e-4)


def test_gain_of_both_paths_and_the_balance():
    # Av = 7, Af = 1 (no source conductance), Gmp = 8 gp, Gmn = 8 gn: balanced when gp = 7 gn
    gn = 1e-3
    model = net(FREQUENCY, gp=7 * gn, gn=gn)
    voltages = model.solve(8)
    x = voltages[0, network.NODE["x"]]
    expected = abs(x) * 8 * RL * (7 * gn + 7 * gn)
    assert 10 ** (network.gain_db(voltages[0]) / 20) == pytest.approx(expected, rel=1e-4)
    balance_db, balance_deg = network.balance(voltages[0])
    assert balance_db == pytest.approx(0.0, abs=1e-4)
    assert balance_deg == pytest.approx(0.0, abs=0.01)


def test_an_path_alone_and_follower_gain():
    # Gmp = 0 leaves the An path: 8 gn RL Av Af with Af = gm_f / (gm_f + g_source) = 0.5
    voltages = net(FREQUENCY, gp=0.0, gn=1e-3, gm_follower=0.05, g_source=0.05).solve(8)
    x = voltages[0, network.NODE["x"]]
    assert 10 ** (network.gain_db(voltages[0]) / 20) == pytest.approx(abs(x) * 8 * RL * 1e-3 * 7 * 0.5, rel=1e-4)
    yf, y = voltages[0, network.NODE["yf"]], voltages[0, network.NODE["y"]]
    assert yf / y == pytest.approx(0.5, rel=1e-6)


def test_an_bank_off_leaves_outp_alone():
    voltages = net(FREQUENCY, gp=1e-3, gn=0.0).solve(8)
    assert voltages[0, network.NODE["outn"]] == pytest.approx(0.0, abs=1e-12)
    x = voltages[0, network.NODE["x"]]
    assert voltages[0, network.NODE["outp"]] == pytest.approx(-8 * 1e-3 * RL * x, rel=1e-6)


def test_outputs_are_in_antiphase_and_a_sign_slip_shows_it():
    balanced = net(FREQUENCY, gp=7e-3, gn=1e-3).solve(8)
    assert network.balance(balanced[0])[1] == pytest.approx(0.0, abs=0.01)
    # an An path of the wrong sign puts the outputs in phase
    swapped = net(FREQUENCY, gp=7e-3, gn=-1e-3).solve(8)
    assert abs(network.balance(swapped[0])[1]) == pytest.approx(180.0, abs=0.01)


def test_gain_steps_with_the_code():
    model = net(FREQUENCY)
    gains = [float(network.gain_db(model.solve(code)[0])) for code in range(1, 9)]
    for code in range(1, 8):
        assert gains[code - 1] - gains[7] == pytest.approx(20 * math.log10(code / 8), abs=1e-6)
    assert network.enabled(3) == {0, 1, 2}
    assert network.enabled(0) == set()


def test_ceq_delays_outp_only():
    ceq = 1e-12
    voltages = net(FREQUENCY, ceq=ceq, gp=7e-3, gn=1e-3).solve(8)
    expected = -math.degrees(math.atan(2 * math.pi * 1.8e9 * ceq * RL))
    assert network.balance(voltages[1])[1] == pytest.approx(expected, abs=0.01)
    assert network.balance(voltages[1])[0] == pytest.approx(20 * math.log10(1 / math.hypot(1, 2 * math.pi * 1.8e9 * ceq * RL)), abs=1e-3)


def test_a_scaled_block_moves_only_its_path():
    model = net(FREQUENCY, gp=7e-3, gn=1e-3)
    base = model.solve(8)
    scaled = model.solve(8, {("an", 0): 1.08})
    # one An cell of eight, 8 % stronger: outn rises by 1 %
    ratio = scaled[0, network.NODE["outn"]] / base[0, network.NODE["outn"]]
    assert ratio == pytest.approx(1.01, rel=1e-6)
    assert scaled[0, network.NODE["outp"]] == pytest.approx(base[0, network.NODE["outp"]], rel=1e-9)
