"""Closed-form answers for the benches run on the ideal stand-in blocks."""

import cmath
import math

SOURCE_OHM = 50.0
BOND_H = 1e-9
BOND_OHM = 0.57
PAD_F = 150e-15
LOAD_OHM = 49.9
GROUND_F = 20e-12
T0 = 290.0
T_BENCH = 300.15
BOLTZMANN = 1.380649e-23


def band_points():
    return [0.6e9 + i * 50e6 for i in range(43)]


def decade_points(start, stop, per_decade):
    points, i = [], 0
    while start * 10 ** (i / per_decade) <= stop * (1 + 1e-9):
        points.append(start * 10 ** (i / per_decade))
        i += 1
    return points


def input_node(freq, rin):
    """v(in) over half the EMF, and the impedance seen from the source resistor."""
    w = 2 * math.pi * freq
    shunt = 1 / (1 / rin + 1j * w * PAD_F)
    series = BOND_OHM + 1j * w * BOND_H
    return 2 * shunt / (SOURCE_OHM + series + shunt), series + shunt


def s11_db(freq, rin):
    z = input_node(freq, rin)[1]
    return 20 * math.log10(abs((z - SOURCE_OHM) / (z + SOURCE_OHM)))


def outputs(freq, rin, gain, scale, ratio=1.0, tau=0.0):
    """Vp and Vn over half the EMF, for the stand-in core."""
    transfer = input_node(freq, rin)[0]
    return gain * scale * transfer, -gain * scale * ratio * transfer / (1 + 2j * math.pi * freq * tau)


def noise_figure_db(freq, rin, kelvin=T_BENCH):
    """The stand-in's only noisy parts are the source, the bond wire and rin, both at the bench temperature."""
    w = 2 * math.pi * freq
    source_branch = abs(SOURCE_OHM + BOND_OHM + 1j * w * BOND_H) ** 2
    factor = 1 + kelvin * BOND_OHM / (T0 * SOURCE_OHM) + kelvin * source_branch / (T0 * rin * SOURCE_OHM)
    return 10 * math.log10(factor)


def source_noise(freq, rin, gain):
    """Output noise power density (V^2/Hz) of the source resistor at 290 K: its noise EMF times the transfer from the EMF."""
    vp, vn = outputs(freq, rin, gain, 1)
    return 4 * BOLTZMANN * T0 * SOURCE_OHM * abs((vp - vn) / 2) ** 2


def loop_gain(freq, gm, pole, rout):
    w = 2 * math.pi * freq
    node = 1 / (1 / rout + 1 / (LOAD_OHM + 1 / (1j * w * GROUND_F)))
    return gm / (1 + 1j * freq / pole) * node


def phase_margin(gm, pole, rout):
    """By bisection on |T| = 1, with the phase unwrapped from DC."""
    low, high = 1.0, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(loop_gain(mid, gm, pole, rout)) > 1 else (low, mid)
    loop = loop_gain(low, gm, pole, rout)
    return 180 + math.degrees(cmath.phase(loop))


def input_margin(freq, rin):
    w = 2 * math.pi * freq
    source = 1 / (SOURCE_OHM + BOND_OHM + 1j * w * BOND_H) + 1j * w * PAD_F
    return abs(source + 1 / rin) / abs(source)
