"""The model bench: fit runs on transistors, the fit, and the fitted model against the whole
chain on transistors.

At the corner it runs, four at a time, a held run (benches/held.sp) for each band, fit power and
level, the rest run of the leak deck for the reverse current, and the whole chain with the rf
deck at the comparison point. It fits model/rectifier_model.va to the held points, then runs the
model in the rectifier's place with the rf deck's held phase and free run (benches/rf_model.sp),
and the model alone in one run at held storage levels: the sweep that `make pdr-sweep` records
(pdr.csv in the run folder), which holds the points of pce_min_pct and the storage current.
"""

import concurrent.futures
import csv
import math
import pathlib
import re

from harvester import fit, port, spice, trim

FIT_POWERS = (-14, -9, -4)
FIT_LEVELS = (0.8, 1.0)
COMPARE = {"freq": 915e6, "pin_dbm": -10, "vstore": 0.9, "rload": 50e3}
PDR_POWERS = range(-14, -3)
PDR_LEVEL = 1.0
SWEEP_POWERS = range(-20, 1)
SWEEP_LEVELS = (0.9, 1.0, 1.2)
WORKERS = 4

SUBCKT = re.compile(r"^\.subckt\s+rectifier\b.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)


def held(folder, header, netlist, freq, pin_dbm, vstore):
    name = f"held_{fit.band_of(freq)}_{pin_dbm:+d}dbm_{vstore:.2f}v"
    sub = pathlib.Path(folder) / name
    sub.mkdir(exist_ok=True)
    figures = spice.run(sub, "held", spice.deck("held", header, netlist,
                                                {"freq": freq, "pin_dbm": pin_dbm, "vstore": vstore}))
    (current,) = spice.require(figures, "i_out_ua", log=f"in {sub}")
    return (freq, float(pin_dbm), vstore, 1e-6 * current)


def model_card(coefficients):
    values = " ".join(f"{name}={value:.8g}" for name, value in sorted(coefficients.items()))
    return f".model fitted rectifier_model {values}"


def model_netlist(netlist, coefficients):
    """The cells with the rectifier's subcircuit replaced by the fitted model."""
    text = pathlib.Path(netlist).read_text()
    text, count = SUBCKT.subn("", text)
    if count != 1:
        raise spice.SimulationError(f"{netlist} has {count} rectifier subcircuits, expected one")
    return "\n".join([text, model_card(coefficients), ".subckt rectifier RFP RFN VSTORE VSS",
                      "nrect VSTORE VSS fitted pin_dbm={pin_dbm} freq={freq}", ".ends rectifier", ""])


def points(folder, coefficients, name, conditions):
    """The model alone into storage levels held by sources: one operating point of one instance
    for each (freq, pin_dbm, vstore); returns the currents in amperes, None where ngspice gives
    no finite value."""
    lines = [f"{name}: fitted rectifier model into held storage levels", model_card(coefficients)]
    for index, (freq, pin_dbm, vstore) in enumerate(conditions):
        lines += [f"n{index} s{index} 0 fitted pin_dbm={pin_dbm} freq={freq}", f"v{index} s{index} 0 {vstore}"]
    lines += [".control", "op"]
    lines += [f'echo "point{index} = $&i(v{index})"' for index in range(len(conditions))]
    lines += [".endc", ".end", ""]
    figures = spice.run(folder, name, "\n".join(lines))
    values = [figures.get(f"point{index}") for index in range(len(conditions))]
    return [value if value is not None and math.isfinite(value) else None for value in values]


def efficiency(current, pin_dbm, vstore):
    return 100.0 * current * vstore / fit.available_power(pin_dbm)


def sweep(folder, coefficients, corner):
    """The model alone from -20 to 0 dBm at both bands and every sweep level, in one run, written to
    pdr.csv with a point that has no value written as failed; returns the currents by condition."""
    conditions = [(freq, pin_dbm, level) for freq in fit.BANDS for level in SWEEP_LEVELS for pin_dbm in SWEEP_POWERS]
    currents = points(folder, coefficients, "pdr", conditions)
    with open(pathlib.Path(folder) / "pdr.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "freq", "pin_dbm", "vstore", "i_store_ua", "pce_pct", "status"])
        for (freq, pin_dbm, level), current in zip(conditions, currents):
            if current is None:
                writer.writerow([corner, freq, pin_dbm, level, "", "", "failed"])
            else:
                writer.writerow([corner, freq, pin_dbm, level, f"{1e6 * current:.6g}",
                                 f"{efficiency(current, pin_dbm, level):.6g}", "ok"])
    return dict(zip(conditions, currents))


def held_current(swept, freq, pin_dbm, vstore):
    current = swept.get((freq, pin_dbm, vstore))
    if current is None:
        raise spice.SimulationError(f"the sweep has no model current at {freq:g} Hz, {pin_dbm} dBm, {vstore} V")
    return current


def bench(folder, header, netlist, code, corner, whole_chain, rest_current):
    """Runs the model bench and prints its figures; whole_chain(folder) runs the rf deck at the
    comparison point on transistors and returns its port figures, and rest_current(folder) the
    rectifier's reverse current at rest in amperes."""
    folder = pathlib.Path(folder)
    conditions = [(freq, power, level) for freq in fit.BANDS for power in FIT_POWERS for level in FIT_LEVELS]
    chain_folder, rest_folder = folder / "chain", folder / "rest"
    chain_folder.mkdir(exist_ok=True)
    rest_folder.mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        chain = pool.submit(whole_chain, chain_folder)
        rest = pool.submit(rest_current, rest_folder)
        runs = [pool.submit(held, folder, header, netlist, *condition) for condition in conditions]
        held_points = [run.result() for run in runs]
        i_rev = rest.result()
        transistor = chain.result()

    coefficients, residuals = fit.fit(held_points, i_rev)
    for name, value in sorted(coefficients.items()):
        print(f"{name} = {value:.6g}")
    for band, pin_dbm, level, error in residuals:
        print(f"residual_{band}_m{abs(int(pin_dbm))}dbm_{int(round(level * 1000))}mv_pp = {error:.4g}")
    print(f"residual_max_pp = {max(abs(item[3]) for item in residuals):.4g}")
    print(f"i_rev_na = {1e9 * i_rev:.4g}")

    # the model in the rectifier's place, as the rf deck runs the chain
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    cells = model_folder / "cells_model.spice"
    cells.write_text(model_netlist(netlist, coefficients))
    figures = spice.run(model_folder, "rf_model", spice.deck("rf_model", header, str(cells), {"code": code, **COMPARE}))
    pce_model, p_in_model = spice.require(figures, "pce_model_pct", "p_in_ac_uw", log=f"in {model_folder}")
    if not math.isclose(p_in_model, transistor["p_in_ac_uw"], rel_tol=port.POWER_AGREEMENT):
        raise spice.SimulationError(f"the model stands for {p_in_model:.4g} uW, the rf run has "
                                    f"{transistor['p_in_ac_uw']:.4g} uW available")
    print(f"pce_transistor_pct = {transistor['pce_pct']:.6g}")
    print(f"pce_model_pct = {pce_model:.6g}")
    print(f"drift_transistor_mv = {transistor['drift_mv']:.6g}")
    print(f"drift_model_mv = {spice.require(figures, 'drift_model_mv', log=f'in {model_folder}')[0]:.6g}")
    print(f"pce_diff_pp = {pce_model - transistor['pce_pct']:.4g}")
    print(f"pce_error_pp = {abs(pce_model - transistor['pce_pct']):.4g}")

    # the model alone at held levels: the sweep holds every point of pce_min_pct and i_store_ua
    swept = sweep(model_folder, coefficients, corner)
    print(f"pdr_failed_points = {sum(current is None for current in swept.values())}")
    pdr = [(pin_dbm, efficiency(held_current(swept, COMPARE["freq"], pin_dbm, PDR_LEVEL), pin_dbm, PDR_LEVEL))
           for pin_dbm in PDR_POWERS]
    at, pce_min = fit.worst(pdr, key=lambda item: item[1])
    print(f"pce_min_pct = {pce_min:.4g}")
    print(f"pce_min_dbm = {at:g}")
    print(f"i_store_ua = {1e6 * held_current(swept, COMPARE['freq'], COMPARE['pin_dbm'], COMPARE['vstore']):.6g}")

    # the model alone charging 1 uF from 0 V to the trimmed rising threshold, no load
    for freq in fit.BANDS:
        sub = model_folder / f"charge_{fit.band_of(freq)}"
        sub.mkdir(exist_ok=True)
        figures = spice.run(sub, "charge", spice.deck("charge", header, str(cells),
                                                      {"freq": freq, "vtarget": trim.TARGET_RISE}))
        (time,) = spice.require(figures, "t_charge_ms", log=f"in {sub}")
        print(f"t_charge_{fit.band_of(freq)}_ms = {time:.4g}")
    return 0
