"""Block data of an ideal LNTA for the model's known-answer tests.

Every block is written from its textbook admittance: the stage is gm with Rf across it, the
follower a transconductance into a source conductance, each cell a pure transconductance on its
NMOS gate, the coupling caps shorts and each output load exactly RL. Nothing else loads a node.
"""

from types import SimpleNamespace

import numpy as np

from model import network
from model.extraction import NODES

SHORT = 1e6
RL = 50.0


def blocks(frequency, gm=0.02, rf=400.0, ro=np.inf, gm_follower=0.05, g_source=0.0, gp=1e-3, gn=1e-3, ceq=0.0):
    count = len(frequency)
    omega = 2 * np.pi * np.asarray(frequency)
    data = {}

    def put(name, value):
        data[name] = np.full(count, value, complex) if np.isscalar(value) else np.asarray(value, complex)

    # stage: i_x = (x - y)/Rf, i_y = (y - x)/Rf + gm x + y/ro
    put("stage_x_x", 1 / rf)
    put("stage_x_y", gm - 1 / rf)
    put("stage_y_x", -1 / rf)
    put("stage_y_y", 1 / rf + 1 / ro)
    for bias in ("vbm", "vcm1"):
        for port in ("x", "y"):
            put(f"stage_{bias}_{port}", 0.0)

    # follower: i_yf = gm_f (yf - y) + g_source yf
    put("follower_y_y", 0.0)
    put("follower_yf_y", 0.0)
    put("follower_y_yf", -gm_follower)
    put("follower_yf_yf", gm_follower + g_source)

    for bank, g in (("ap", gp), ("an", gn)):
        for cell in range(8):
            for state in ("on", "off"):
                for drive in ("gn", "gp", "out"):
                    for port in ("gn", "gp", "out"):
                        value = g if (state == "on" and drive == "gn" and port == "out") else 0.0
                        put(f"{bank}{cell}_{state}_{drive}_{port}", value)
    for drive in ("outp", "outn"):
        for port in ("outp", "outn"):
            put(f"loop_{drive}_{port}", 0.0)

    put("passive_cin", SHORT)
    put("passive_rpd", 0.0)
    put("passive_ceq", 1j * omega * ceq)
    for name in ("cap_apn", "cap_app", "cap_ann", "cap_anp"):
        put(f"passive_{name}", SHORT)
    for name in ("res_apn", "res_app", "res_ann", "res_anp"):
        put(f"passive_{name}", 0.0)
    put("passive_load", 1 / RL)
    return data


def net(frequency, **values):
    return network.Network(np.asarray(frequency, float), blocks(frequency, **values), np.zeros((len(NODES), len(NODES))))


def corner(temperature=27.0, **noise):
    currents = {name: 0.0 for name in ("stage_y", "stage_rf", "stage_x", "stage_sum", "stage_quad", "follower",
                                        "ap_on", "ap_off", "an_on", "an_off", "loop_outp", "loop_outn")}
    currents.update(noise)
    # readings of uncorrelated currents at x and y unless the test gives them
    for name in ("stage_sum", "stage_quad"):
        if name not in noise:
            currents[name] = np.hypot(currents["stage_x"], currents["stage_y"])
    bias = {name: 0.0 for name in ("vbn", "vgpp", "vgpn", "vbm", "vcm1")}
    return SimpleNamespace(noise=currents, bias_noise=bias, temperature=temperature)
