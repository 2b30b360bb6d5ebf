import math

import numpy as np
import pytest

from model import noise
from model.network import BOND_OHM, SOURCE_OHM
from ideal import corner, net

# low enough that the bond wire and pad do nothing, so the source is 50.57 ohm and real
FREQUENCY = [1e6]
KELVIN = 300.15


def test_source_alone_leaves_the_bond_wire():
    model = net(FREQUENCY)
    shares = noise.factor_terms(model, corner(), 8, 0)
    expected = KELVIN * BOND_OHM / (noise.T0 * SOURCE_OHM)
    assert shares["input network"] == pytest.approx(expected, rel=1e-6)
    assert sum(value for name, value in shares.items() if name != "input network") == pytest.approx(0.0, abs=1e-15)
    assert noise.figure_db(model, corner(), 8, 0) == pytest.approx(10 * math.log10(1 + expected), rel=1e-6)


def test_matching_device_noise_cancels_on_the_balance_condition():
    # current noise at y: x = y / (1 + Rf/Zs), so the outputs cancel for gp = gn (1 + Rf/Zs)
    rf, zs = 400.0, SOURCE_OHM + BOND_OHM
    gn = 1e-3
    device = corner(stage_y=1e-11)
    cancelled = net(FREQUENCY, gp=gn * (1 + rf / zs), gn=gn)
    assert noise.factor_terms(cancelled, device, 8, 0)["matching devices"] == pytest.approx(0.0, abs=1e-6)
    # without the An path nothing cancels: the noise reaches x through Rf and the source
    alone = net(FREQUENCY, gp=1e-3, gn=0.0)
    share = noise.factor_terms(alone, device, 8, 0)["matching devices"]
    gm = 0.02
    x_noise = 1e-11 / (gm + 1 / zs)
    x_signal = 1 / (1 + zs * gm)
    expected = x_noise ** 2 / (4 * noise.BOLTZMANN * noise.T0 * SOURCE_OHM * x_signal ** 2)
    assert share == pytest.approx(expected, rel=1e-4)


def test_rf_noise_is_a_current_between_x_and_y():
    # Rf's current leaves x and enters y, which holds x still: only the An path sees it, as y = -i Rf
    rf_alone = corner(stage_rf=1e-11, stage_x=1e-11, stage_y=1e-11, stage_sum=0.0, stage_quad=math.sqrt(2) * 1e-11)
    ap_only = noise.factor_terms(net(FREQUENCY, gp=1e-3, gn=0.0), rf_alone, 8, 0)
    assert ap_only["Rf"] == pytest.approx(0.0, abs=1e-12)
    assert ap_only["matching devices"] == pytest.approx(0.0, abs=1e-9)
    an_only = noise.factor_terms(net(FREQUENCY, gp=0.0, gn=1e-3), rf_alone, 8, 0)
    zs, gm, rf = SOURCE_OHM + BOND_OHM, 0.02, 400.0
    x_signal = 1 / (1 + zs * gm)
    expected = (1e-11 * rf) ** 2 / (4 * noise.BOLTZMANN * noise.T0 * SOURCE_OHM * (7 * x_signal) ** 2)
    assert an_only["Rf"] == pytest.approx(expected, rel=1e-4)


def test_stage_correlation_from_the_four_readings():
    # ix = a, iy = j a: |ix + iy|^2 = 2|a|^2, |ix + j iy|^2 = 0, so E[ix iy*] = -j |a|^2
    reading = {"stage_rf": 0.0, "stage_x": 1.0, "stage_y": 1.0, "stage_sum": math.sqrt(2), "stage_quad": 0.0}
    x, y, correlation = noise.stage_currents(reading)
    assert (x, y) == (1.0, 1.0)
    assert correlation == pytest.approx(-1j)
    # the same with iy = -j a gives +j: a swapped sign is caught
    reading["stage_quad"] = 2.0
    assert noise.stage_currents(reading)[2] == pytest.approx(1j)


def test_bank_noise_counts_enabled_and_disabled_cells():
    model = net(FREQUENCY, gp=1e-3, gn=0.0)
    on = noise.factor_terms(model, corner(ap_on=1e-11), 4, 0)["Ap bank"]
    off = noise.factor_terms(model, corner(ap_off=1e-11), 4, 0)["Ap bank"]
    # four cells each way at code 4, and the output impedance does not depend on the code here
    assert on == pytest.approx(off, rel=1e-9)
    assert noise.factor_terms(model, corner(ap_on=1e-11), 8, 0)["Ap bank"] > 0
    assert noise.factor_terms(model, corner(ap_off=1e-11), 8, 0)["Ap bank"] == pytest.approx(0.0, abs=1e-15)


def test_hot_resistor_noise_follows_temperature():
    model = net(FREQUENCY)
    cold = noise.factor_terms(model, corner(temperature=-40.0), 8, 0)["input network"]
    hot = noise.factor_terms(model, corner(temperature=85.0), 8, 0)["input network"]
    assert hot / cold == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-9)
