"""Node equations of the LNTA from its blocks' admittances and the core's extracted wiring."""

import numpy as np

from .extraction import NODES

SOURCE_OHM = 50.0
BOND_H = 1e-9
BOND_OHM = 0.57
PAD_F = 150e-15
NODE = {name: i for i, name in enumerate(NODES)}
GATES = {"ap": ("xap_gn", "xap_gp", "outp"), "an": ("xan_gn", "xan_gp", "outn")}


def enabled(code):
    """Cells that code k enables: t0 to t(k-1), in both banks."""
    return {cell for cell in range(8) if cell < code}


class Network:
    """Admittance matrix of the signal nodes at each frequency of the blocks' AC run.

    Y holds every block and wiring element, Ys the source's Norton admittance at the pad. A
    block measured with its ports held contributes its whole matrix, so couplings through a
    block (Cgd, Rf, the follower's gate) are kept.
    """

    def __init__(self, frequency, admittance, wiring):
        self.frequency = np.asarray(frequency)
        self.data = admittance
        self.wiring = np.asarray(wiring)
        self.omega = 2 * np.pi * self.frequency

    def block(self, prefix, ports, drives=None):
        """Matrix of a block from the copies named PREFIX_DRIVE_PORT, one per frequency."""
        drives = drives or ports
        matrix = np.zeros((len(self.frequency), len(ports), len(drives)), complex)
        for j, drive in enumerate(drives):
            for i, port in enumerate(ports):
                matrix[:, i, j] = self.data[f"{prefix}_{drive}_{port}"]
        return matrix

    def stage(self):
        return self.block("stage", ("x", "y"))

    def follower(self):
        return self.block("follower", ("y", "yf"))

    def cell(self, bank, cell, state):
        return self.block(f"{bank}{cell}_{state}", ("gn", "gp", "out"))

    def loop(self):
        return self.block("loop", ("outp", "outn"))

    def passive(self, name):
        return self.data[f"passive_{name}"]

    def source(self):
        return 1 / (SOURCE_OHM + BOND_OHM + 1j * self.omega * BOND_H)

    def matrix(self, code, scale=None):
        """Y of the signal nodes at code k with the source's admittance at the pad.

        SCALE optionally multiplies a block's matrix (mismatch samples): keys 'stage',
        'follower', ('ap', cell) and ('an', cell).
        """
        scale = scale or {}
        count = len(self.frequency)
        y = np.zeros((count, len(NODES), len(NODES)), complex)
        y += 1j * self.omega[:, None, None] * self.wiring[None, :, :]

        def stamp(block, nodes):
            rows, columns = np.ix_([NODE[node] for node in nodes], [NODE[node] for node in nodes])
            y[:, rows, columns] += block

        def shunt(node, admittance):
            y[:, NODE[node], NODE[node]] += admittance

        def series(a, b, admittance):
            stamp(admittance[:, None, None] * np.array([[1, -1], [-1, 1]]), (a, b))

        shunt("in", self.source() + 1j * self.omega * PAD_F)
        shunt("in", self.passive("rpd"))
        series("in", "x", self.passive("cin"))
        stamp(self.stage() * scale.get("stage", 1.0), ("x", "y"))
        stamp(self.follower() * scale.get("follower", 1.0), ("y", "yf"))
        for bank, sense in (("ap", "x"), ("an", "yf")):
            gate_n, gate_p, out = GATES[bank]
            series(sense, gate_n, self.passive(f"cap_{bank}n"))
            series(sense, gate_p, self.passive(f"cap_{bank}p"))
            shunt(gate_n, self.passive(f"res_{bank}n"))
            shunt(gate_p, self.passive(f"res_{bank}p"))
            on = enabled(code)
            for cell in range(8):
                state = "on" if cell in on else "off"
                stamp(self.cell(bank, cell, state) * scale.get((bank, cell), 1.0), GATES[bank])
        shunt("outp", self.passive("ceq"))
        shunt("outp", self.passive("load"))
        shunt("outn", self.passive("load"))
        stamp(self.loop(), ("outp", "outn"))
        return y

    def solve(self, code, scale=None):
        """Node voltages for a source EMF of 2 (half the EMF is 1), at each frequency."""
        y = self.matrix(code, scale)
        current = np.zeros((len(self.frequency), len(NODES)), complex)
        current[:, NODE["in"]] = 2 * self.source()
        return np.linalg.solve(y, current[:, :, None])[:, :, 0]

    def impedance(self, code, scale=None):
        """Z = inverse of Y with the source connected: node voltage per injected current."""
        return np.linalg.inv(self.matrix(code, scale))


def gain_db(voltages):
    """Differential output over half the EMF."""
    return 20 * np.log10(np.abs(voltages[..., NODE["outp"]] - voltages[..., NODE["outn"]]))


def balance(voltages):
    """(20log10 |Vp/Vn| in dB, phase of -Vp/Vn in degrees): zero for ideal antiphase outputs."""
    ratio = voltages[..., NODE["outp"]] / voltages[..., NODE["outn"]]
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(-ratio))


def s11_db(voltages, frequency):
    """S11 as the bench reads it: twice v(port) over the EMF, less one."""
    omega = 2 * np.pi * np.asarray(frequency)
    pad = voltages[..., NODE["in"]]
    current = (2 - pad) / (SOURCE_OHM + BOND_OHM + 1j * omega * BOND_H)
    port = 2 - current * SOURCE_OHM
    return 20 * np.log10(np.abs(port - 1))
