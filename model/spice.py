"""ngspice runs of the model's characterisation decks."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|doAnalyses: |simulation\(s\) aborted|Too few parameters|Unable to find definition"
                   r"|source stepping failed")
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class SimulationFailed(Exception):
    pass


def write_init(folder):
    """One ngspice thread and the kit's compiled models, as the sign-off runs load them."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}.osdi" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    """Run DECK as FOLDER/NAME.sp and return the log text; any ngspice error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        raise SimulationFailed(f"{name}: ngspice failed: {(errors or log.splitlines()[-3:] or ['no output'])[0].strip()}")
    return log


def figures(log, names):
    """The 'name = number' lines of a log; every name asked for must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip('"'))
        if match:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise SimulationFailed(f"no figure {name} in the log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SimulationFailed(f"unreadable figure: {name} = {found[name]}") from None
        if not math.isfinite(values[name]):
            raise SimulationFailed(f"figure {name} is not finite")
    return values


def load(path, per_vector, names):
    """The columns that 'wrdata' wrote, PER_VECTOR of them for each of NAMES."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationFailed(f"{path.name} is garbled: {error}") from None
    if data.shape[1] != per_vector * len(names) or not np.all(np.isfinite(data)):
        raise SimulationFailed(f"{path.name} holds {data.shape[1]} columns, not {per_vector * len(names)} "
                               f"for {len(names)} vectors")
    return data


def complex_table(path, names, rows=None):
    """Vectors written by 'wrdata' from an AC plot: per vector a frequency, real and imaginary column."""
    data = load(path, 3, names)
    if rows is not None and data.shape[0] != rows:
        raise SimulationFailed(f"{Path(path).name} holds {data.shape[0]} frequencies, not {rows}")
    return data[:, 0], {name: data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i, name in enumerate(names)}


def real_table(path, names):
    """Vectors written by 'wrdata' from a real plot (DC sweep or noise): a scale and a value column each."""
    data = load(path, 2, names)
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
