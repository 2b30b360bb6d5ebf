"""IIP3 at code 8 from each element's gm2 and gm3, carried through the node equations."""

import itertools

import numpy as np

from .network import NODE, SOURCE_OHM

# tones 20 MHz apart at the band centre
TONES = (1.80e9, 1.78e9)
DEGREE = 6


def taylor(control, current):
    """Coefficients c1, c2, c3 of a one-control current at the middle of its sweep."""
    control, current = np.asarray(control), np.asarray(current)
    if np.unique(control).size < DEGREE + 2 or not np.all(np.isfinite(current)):
        raise ValueError("the sweep is too short or holds a non-finite point")
    coefficients = np.polynomial.polynomial.polyfit(control, current, DEGREE)
    return coefficients[1], coefficients[2], coefficients[3]


def taylor2(first, second, current, degree=5):
    """Coefficients {(i, j): c} of u^i v^j, orders 2 and 3, of a two-control current."""
    first, second, current = (np.asarray(values, float) for values in (first, second, current))
    if np.unique(first).size <= degree or np.unique(second).size <= degree or not np.all(np.isfinite(current)):
        raise ValueError("the grid is too coarse or holds a non-finite point")
    powers = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    basis = np.stack([first ** i * second ** j for i, j in powers], axis=1)
    solution = np.linalg.lstsq(basis, current, rcond=None)[0]
    return {power: value for power, value in zip(powers, solution) if sum(power) in (2, 3)}


class Element:
    """A current drawn from node SINK: the sum over TERMS {(i, j, ..): c} of c u^i v^j ..., where
    u, v, .. are the control voltages that CONTROLS (functions of frequency giving a weight per
    node) make of the node voltages. Orders 2 and 3 only; the linear part is in the node equations."""

    def __init__(self, name, sink, terms, controls, count=1):
        self.name, self.sink, self.terms, self.controls, self.count = name, sink, terms, controls, count

    def factors(self, order):
        """Each term of ORDER as (coefficient, [control index of each factor])."""
        return [(value, [index for index, power in enumerate(powers) for _ in range(power)])
                for powers, value in self.terms.items() if sum(powers) == order]


def single(name, sink, c2, c3, weights, count=1):
    return Element(name, sink, {(2,): c2, (3,): c3}, [weights], count)


def products(net, code, elements, grid):
    """Output phasors of the fundamental and of both third-order products, per unit tone EMF.

    Second-order currents are solved at their own frequencies (the tones' difference and sum),
    mix again with the fundamentals in every element, and give the products at 2f1 - f2 and
    2f2 - f1. Each frequency is read at the nearest point of GRID.
    """
    f1, f2 = TONES

    def index(frequency):
        return int(np.argmin(np.abs(grid - abs(frequency))))

    impedance = {}

    def z(frequency):
        point = index(frequency)
        if point not in impedance:
            impedance[point] = np.linalg.inv(net.matrix(code)[point])
        matrix = impedance[point]
        return matrix if frequency >= 0 else np.conj(matrix)

    def frequency(mix):
        return mix[0] * f1 + mix[1] * f2

    def add(*mixes):
        return tuple(map(sum, zip(*mixes)))

    # first order: a tone of EMF amplitude 1 is a phasor of 1/2 at +f and at -f
    first = {}
    for mix in ((1, 0), (0, 1), (-1, 0), (0, -1)):
        source = np.zeros(len(NODE), complex)
        ys = net.source()[index(frequency(mix))]
        source[NODE["in"]] = 0.5 * (ys if frequency(mix) > 0 else np.conj(ys))
        first[mix] = z(frequency(mix)) @ source

    def u(element, control, voltages, mix):
        return element.controls[control](frequency(mix)) @ voltages

    def inject(currents, mix):
        drawn = np.zeros(len(NODE), complex)
        for element, current in currents:
            drawn[NODE[element.sink]] -= element.count * current
        return z(frequency(mix)) @ drawn

    def expand(element, order, lines, mix):
        """Sum over the terms of ORDER of the products of their factors, taking lines from LINES."""
        total = 0j
        for value, factors in element.factors(order):
            for chosen in itertools.product(lines.items(), repeat=len(factors)):
                if add(*(line for line, _ in chosen)) == mix:
                    total += value * np.prod([u(element, factor, voltages, line)
                                              for factor, (line, voltages) in zip(factors, chosen)])
        return total

    # second order at every sum and difference of two first-order lines
    second = {}
    for a, b in itertools.combinations_with_replacement(first, 2):
        mix = add(a, b)
        if mix != (0, 0) and mix not in second:
            second[mix] = inject([(e, expand(e, 2, first, mix)) for e in elements], mix)

    def third(mix):
        currents = []
        for e in elements:
            cubic = expand(e, 3, first, mix)
            mixed = 0j
            for value, factors in e.factors(2):
                for position in range(2):
                    for p, s in itertools.product(first, second):
                        if add(p, s) == mix:
                            mixed += value * (u(e, factors[position], first[p], p)
                                              * u(e, factors[1 - position], second[s], s))
            currents.append((e, cubic + mixed))
        return inject(currents, mix)

    def out(voltages):
        return voltages[NODE["outp"]] - voltages[NODE["outn"]]

    return {"fundamental_upper": out(first[(1, 0)]), "fundamental_lower": out(first[(0, 1)]),
            "upper": out(third((2, -1))), "lower": out(third((-1, 2)))}


def iip3_dbm(fundamental, product):
    """Input power per tone (available, dBm) where the extrapolated product meets the fundamental.

    Phasors are per unit EMF amplitude of each tone: the fundamental grows as E, the product as E^3.
    """
    emf_squared = abs(fundamental) / abs(product)
    return 10 * np.log10(emf_squared / (8 * SOURCE_OHM) / 1e-3)


def elements(net, corner, grid):
    """The model's nonlinear elements at code 8, from the block sweeps of CORNER."""
    from . import decks

    axis, axis2 = corner.sweeps["axis"], corner.sweeps["axis2"]
    scale = decks.SWEEP
    fits = {name: taylor(axis * scale["cell"], corner.sweeps[name]) for name in ("ap_n", "ap_p", "an_n", "an_p")}
    fits.update({name: taylor(axis * scale["output"], corner.sweeps[name]) for name in ("ap_out", "an_out")})
    fits["stage_gp"] = taylor(axis * scale["stage"], corner.sweeps["stage_gp"])
    stage = taylor2(axis * scale["stage"], axis2 * scale["output"], corner.sweeps["stage"])
    # the follower's current against its gate and its source, both from the middle of the grid
    follower = taylor2(axis * scale["follower"], axis2 * scale["follower"], corner.sweeps["follower"])

    def at(frequency):
        return int(np.argmin(np.abs(grid - abs(frequency))))

    def node(name):
        def weights(frequency):
            vector = np.zeros(len(NODE), complex)
            vector[NODE[name]] = 1
            return vector
        return weights

    def through(prefix, ports, inner):
        """Voltage of an inner net of a block, from the block's own transfer of each port's voltage."""
        def weights(frequency):
            vector = np.zeros(len(NODE), complex)
            for port in ports:
                value = net.data[f"{prefix}_{port}_{inner}"][at(frequency)]
                vector[NODE[port]] = value if frequency >= 0 else np.conj(value)
            return vector
        return weights

    def fitted(name, sink, weights, count=1):
        _, c2, c3 = fits[name]
        return single(name, sink, c2, c3, weights, count)

    found = [
        fitted("ap_n", "outp", node("xap_gn"), 8),
        fitted("ap_p", "outp", node("xap_gp"), 8),
        fitted("ap_out", "outp", node("outp"), 8),
        fitted("an_n", "outn", node("xan_gn"), 8),
        fitted("an_p", "outn", node("xan_gp"), 8),
        fitted("an_out", "outn", node("outn"), 8),
        Element("stage", "y", stage, [node("x"), node("y")]),
        fitted("stage_gp", "y", through("stage", ("x", "y"), "gp")),
        Element("follower", "yf", follower, [through("follower", ("y", "yf"), "gf"), node("yf")]),
    ]
    fits["stage"], fits["follower"] = stage, follower
    return found, fits
