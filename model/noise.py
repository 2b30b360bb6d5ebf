"""Noise factor term by term: each block's noise current through the node equations."""

import numpy as np

from .network import BOND_OHM, NODE, SOURCE_OHM

BOLTZMANN = 1.380649e-23
T0 = 290.0


def stage_currents(noise):
    """The matching devices' short-circuit noise at x and y, Rf's share removed: (Sx, Sy, E[ix iy*]).

    The block run reads |ix|, |iy|, |ix + iy| and |ix + j iy|, which give the whole correlation.
    Rf's current leaves one port and enters the other, so its share of the correlation is -S_rf.
    """
    rf = noise["stage_rf"] ** 2
    x, y = noise["stage_x"] ** 2, noise["stage_y"] ** 2
    correlation = complex((noise["stage_sum"] ** 2 - x - y) / 2, (noise["stage_quad"] ** 2 - x - y) / 2)
    return x - rf, y - rf, correlation + rf


def output_densities(net, corner, code, index):
    """Differential output noise (V^2/Hz) of each term at frequency INDEX, and the source's own."""
    kelvin = corner.temperature + 273.15
    z = net.impedance(code)[index]
    zd = z[NODE["outp"], :] - z[NODE["outn"], :]
    ys = net.source()[index]

    def at(node):
        return zd[NODE[node]]

    def thermal(admittance):
        return 4 * BOLTZMANN * kelvin * admittance.real

    n = corner.noise
    rf = n["stage_rf"] ** 2
    stage_x, stage_y, correlation = stage_currents(n)
    on = code
    passive = {name: net.passive(name)[index] for name in ("rpd", "res_apn", "res_app", "res_ann", "res_anp")}
    stage_bias = {bias: np.array([-net.data[f"stage_{bias}_x"][index], -net.data[f"stage_{bias}_y"][index]])
                  for bias in ("vbm", "vcm1")}
    b = corner.bias_noise

    terms = {
        "input network": abs(at("in") * ys) ** 2 * 4 * BOLTZMANN * kelvin * BOND_OHM + abs(at("in")) ** 2 * thermal(passive["rpd"]),
        "Rf": abs(at("x") - at("y")) ** 2 * rf,
        "matching devices": abs(at("y")) ** 2 * stage_y + abs(at("x")) ** 2 * stage_x
        + 2 * (at("x") * correlation * np.conj(at("y"))).real,
        "follower": abs(at("yf")) ** 2 * n["follower"] ** 2,
        "Ap bank": abs(at("outp")) ** 2 * (on * n["ap_on"] ** 2 + (8 - on) * n["ap_off"] ** 2)
        + abs(at("xap_gn")) ** 2 * thermal(passive["res_apn"]) + abs(at("xap_gp")) ** 2 * thermal(passive["res_app"]),
        "An bank": abs(at("outn")) ** 2 * (on * n["an_on"] ** 2 + (8 - on) * n["an_off"] ** 2)
        + abs(at("xan_gn")) ** 2 * thermal(passive["res_ann"]) + abs(at("xan_gp")) ** 2 * thermal(passive["res_anp"]),
        "loops": abs(at("outp")) ** 2 * n["loop_outp"] ** 2 + abs(at("outn")) ** 2 * n["loop_outn"] ** 2,
        "bias": abs(at("xap_gn") * passive["res_apn"] + at("xan_gn") * passive["res_ann"]) ** 2 * b["vbn"] ** 2
        + abs(at("xap_gp") * passive["res_app"]) ** 2 * b["vgpp"] ** 2
        + abs(at("xan_gp") * passive["res_anp"]) ** 2 * b["vgpn"] ** 2
        + sum(abs(at("x") * stage_bias[bias][0] + at("y") * stage_bias[bias][1]) ** 2 * b[bias] ** 2 for bias in stage_bias),
    }
    source = abs(at("in") * ys) ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHM
    return terms, source


def factor_terms(net, corner, code, index):
    """Each term's share of the noise factor F, so that F = 1 + sum of the shares."""
    terms, source = output_densities(net, corner, code, index)
    return {name: value / source for name, value in terms.items()}


def figure_db(net, corner, code, index):
    return 10 * np.log10(1 + sum(factor_terms(net, corner, code, index).values()))
