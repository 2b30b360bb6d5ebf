"""Command bench of the model, run by signoff at each corner: python3 -m model.bench"""

import os
import sys
from pathlib import Path

import numpy as np

from . import characterise, extraction, linearity, mismatch, network, noise, spice

BAND = (0.6e9, 2.7e9)


def point(frequency, value):
    matches = np.flatnonzero(np.isclose(frequency, value, rtol=1e-6))
    if matches.size != 1:
        raise spice.SimulationFailed(f"the AC runs hold no single point at {value / 1e9:g} GHz")
    return int(matches[0])


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"model.bench: {missing.args[0]} is not set; run it through signoff") from None


def figures(folder, header, netlist, root, vdd, temperature):
    corner = characterise.run(folder / "blocks", header, netlist, root, vdd, temperature)
    net = network.Network(corner.frequency, corner.admittance, corner.wiring)
    centre, low = point(corner.frequency, 1.8e9), point(corner.frequency, 0.1e9)
    band = (corner.frequency >= BAND[0] - 1) & (corner.frequency <= BAND[1] + 1)
    found = {}

    # gain and balance at code 8 against the whole circuit
    model = net.solve(8)
    found["gain_db"] = float(network.gain_db(model[centre]))
    found["gain_db_transistors"] = float(20 * np.log10(abs(corner.circuit["outp"][centre] - corner.circuit["outn"][centre])))
    found["gain_error_db"] = abs(found["gain_db"] - found["gain_db_transistors"])
    for name, index in (("100m", low), ("1g8", centre)):
        found[f"balance_db_{name}"] = float(network.balance(model[index])[0])
        outp, outn = corner.circuit["outp"][index], corner.circuit["outn"][index]
        found[f"balance_db_{name}_transistors"] = float(20 * np.log10(abs(outp / outn)))
    found["balance_error_db"] = max(abs(found[f"balance_db_{name}"] - found[f"balance_db_{name}_transistors"])
                                    for name in ("100m", "1g8"))

    # every code at 1.8 GHz, and the band
    worst_s11 = -np.inf
    for code in range(9):
        voltages = net.solve(code)
        s11 = network.s11_db(voltages, corner.frequency)
        found[f"s11_db_code{code}"] = float(s11[centre])
        worst_s11 = max(worst_s11, float(np.max(s11[band])))
        if code == 0:
            continue
        found[f"gain_db_code{code}"] = float(network.gain_db(voltages[centre]))
        balance_db, balance_deg = network.balance(voltages[centre])
        found[f"balance_db_code{code}"] = float(balance_db)
        found[f"balance_deg_code{code}"] = float(balance_deg)
        found[f"nf_db_code{code}"] = float(noise.figure_db(net, corner, code, centre))
        if code == 8:
            found["gain_band_db"] = float(np.min(network.gain_db(voltages[band])))
    found["s11_band_db"] = worst_s11
    for term, share in noise.factor_terms(net, corner, 8, centre).items():
        found[f"nf_share_{term.replace(' ', '_').lower()}"] = float(share)

    # IIP3 at code 8
    elements, _ = linearity.elements(net, corner, corner.frequency)
    tones = linearity.products(net, 8, elements, corner.frequency)
    found["iip3_upper_dbm"] = float(linearity.iip3_dbm(tones["fundamental_upper"], tones["upper"]))
    found["iip3_lower_dbm"] = float(linearity.iip3_dbm(tones["fundamental_lower"], tones["lower"]))
    found["iip3_dbm"] = min(found["iip3_upper_dbm"], found["iip3_lower_dbm"])

    # mismatch: the sample deck without mismatch, then the seeded samples
    nominal, samples = characterise.mismatch_samples(folder / "mismatch", header, netlist, root, corner.core, corner.op,
                                                     mismatch.SAMPLES)
    worst, sigma = mismatch.summary(net, samples, nominal, centre, -1)
    for key, value in worst.items():
        found[f"mc_{key}"] = value
    for group, value in sigma.items():
        found[f"mc_balance_sigma_db_{group.replace(' ', '_')}"] = value
    for source in ("real", "ideal"):
        currents = np.array([sample[f"stage_current_{source}"] for sample in samples])
        found[f"stage_current_sigma_pct_{source}_bias"] = float(100 * np.std(currents) / nominal[f"stage_current_{source}"])
    found["stage_current_ma"] = 1e3 * nominal["stage_current_real"]
    found["power_mw"] = 1e3 * corner.op["power"]
    return found


def main():
    folder, header, netlist, vdd, temperature = environment()
    try:
        found = figures(folder, header, netlist, Path.cwd(), vdd, temperature)
    except (spice.SimulationFailed, extraction.ExtractionError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not np.isfinite(value):
            print(f"model.bench: figure {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
