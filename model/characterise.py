"""Runs the model's decks at one corner and reads their results."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, extraction, spice


@dataclass
class Corner:
    op: dict
    circuit: dict
    frequency: np.ndarray
    admittance: dict
    wiring: np.ndarray
    noise: dict
    bias_noise: dict
    sweep: np.ndarray
    sweeps: dict
    temperature: float
    core: extraction.Core


CIRCUIT = ("outp", "outn", "port", "x", "y", "yf")


def operating_point(log, vdd):
    names = [f"op_{net}" for net in decks.BIAS + decks.LEVELS] + ["op_outp", "op_outn", "op_power"]
    op = {name[3:]: value for name, value in spice.figures(log, names).items()}
    op["vdd"] = vdd
    return op


def read_tables(folder, stem, vectors, chunk=decks.CHUNK, parts=len(decks.AC)):
    """Every AC analysis's tables, joined along frequency, each vector times its sign."""
    frequencies, data = [], {name: [] for name, _ in vectors}
    for part in range(parts):
        frequency = None
        for start in range(0, len(vectors), chunk):
            names = vectors[start:start + chunk]
            scale, values = spice.complex_table(Path(folder) / f"{stem}{part}_{start // chunk}.txt", [name for name, _ in names])
            if frequency is not None and not np.allclose(scale, frequency):
                raise spice.SimulationFailed(f"{stem}: the tables disagree on frequency")
            frequency = scale
            for name, sign in names:
                data[name].append(sign * values[name])
        frequencies.append(frequency)
    return np.concatenate(frequencies), {name: np.concatenate(parts) for name, parts in data.items()}


def run(folder, header, netlist, root, vdd, temperature):
    """Whole circuit first (levels, gain, bias-line noise), then the blocks at those levels."""
    folder = Path(folder)
    core = extraction.split(Path(netlist).read_text())
    log = spice.run(folder, "circuit", decks.circuit(header, netlist, root))
    op = operating_point(log, vdd)
    bias_noise = {net: value for net, value in
                  zip(decks.BIAS_NOISE, spice.figures(log, [f"noise_{net}" for net in decks.BIAS_NOISE]).values())}
    circuit_frequency, circuit = read_tables(folder, "circuit_ac", [(name, 1) for name in CIRCUIT], chunk=len(CIRCUIT))

    deck, names = decks.admittances(header, netlist, root, core, op)
    spice.run(folder, "admittance", deck)
    frequency, admittance = read_tables(folder, "admittance", names)
    if not np.allclose(frequency, circuit_frequency):
        raise spice.SimulationFailed("the circuit and block runs used different frequencies")

    log = spice.run(folder, "noise", decks.noise(header, netlist, root, core, op))
    noise = dict(zip(decks.NOISE_FIGURES, spice.figures(log, [f"noise_{name}" for name in decks.NOISE_FIGURES]).values()))

    spice.run(folder, "sweeps", decks.sweeps(header, netlist, root, core, op))
    sweep, sweeps = spice.real_table(folder / "sweeps.txt", list(decks.SWEEPS))
    sweeps = {name: values if name.startswith("axis") else -values for name, values in sweeps.items()}

    return Corner(op, circuit, frequency, admittance, core.nodal, noise, bias_noise, sweep, sweeps, temperature, core)


def mismatch_samples(folder, header, netlist, root, core, op, count):
    """The mismatch deck without mismatch, then with seeds 1 to COUNT: each run's vectors and stage currents."""
    runs = []
    for seed in [None, *range(1, count + 1)]:
        run_folder = Path(folder) / (f"seed{seed}" if seed else "nominal")
        run_folder.mkdir(parents=True, exist_ok=True)
        sample_header = run_folder / "header.spice"
        text = Path(header).read_text()
        sample_header.write_text(text if seed is None else decks.mismatch_header(text, seed))
        deck, vectors = decks.mismatch(sample_header, netlist, root, core, op)
        log = spice.run(run_folder, "mismatch", deck)
        frequency, data = read_tables(run_folder, "mismatch", vectors, parts=1)
        if not (np.isclose(frequency[0], 0.1e9) and np.isclose(frequency[-1], 1.8e9)):
            raise spice.SimulationFailed(f"mismatch run {run_folder.name} did not reach 0.1 and 1.8 GHz")
        data.update(spice.figures(log, ["stage_current_real", "stage_current_ideal"]))
        runs.append(data)
    return runs[0], runs[1:]
