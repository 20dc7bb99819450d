"""Writes the synthetic rf-bench runs that the port measurement is tested on.

Run from the project root: python3 tests/cases/generate.py
Every file it writes says so on its first line or in its folder's README.
"""

import math
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
POINTS = 16
CYCLES = 22
NOTE = "written by tests/cases/generate.py"

NAMES = ("time", "v_src", "v_port", "i_port", "v_rfp", "v_rfn", "i_rfp",
         "i_rfn", "v_store", "i_store", "i_hold")


def window(freq, start_cycle, cycles, port_ohms, pin_dbm, chip, store, hold_ua):
    """One window on a uniform grid, a resistive port load and a chip of given R and C."""
    period = 1.0 / freq
    time = (start_cycle + np.arange(cycles * POINTS + 1) / POINTS) * period
    phase = 2 * math.pi * freq * time
    v_open = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    current = v_open / (port_ohms + 50.0)
    v_diff, r_chip, c_chip_ff = chip
    conductance = v_diff / r_chip
    susceptance = 2 * math.pi * freq * c_chip_ff * 1e-15 * v_diff
    i_pin = conductance * np.sin(phase) + susceptance * np.cos(phase)
    v_store, i_store = store
    return {
        "time": time,
        "v_src": v_open * np.sin(phase),
        "v_port": current * port_ohms * np.sin(phase),
        "i_port": current * np.sin(phase),
        "v_rfp": 0.5 * v_diff * np.sin(phase),
        "v_rfn": -0.5 * v_diff * np.sin(phase),
        "i_rfp": i_pin,
        "i_rfn": -i_pin,
        "v_store": np.full_like(time, v_store),
        "i_store": np.full_like(time, i_store),
        "i_hold": np.full_like(time, hold_ua * 1e-6),
    }


def write_run(name, params, hold, free, note=""):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / "README").write_text(f"Synthetic rf-bench run, {NOTE}. {note}\n")
    with open(folder / "rf.params", "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value!r}\n")
    for label, data in (("rf_hold.data", hold), ("rf_free.data", free)):
        table = np.column_stack([data[key] for key in NAMES])
        np.savetxt(folder / label, table, fmt="%.9g", header=" ".join(NAMES), comments="")


def run_at(freq, vstore, hold_ua, drift_mv, port_ohms=150.0, free_cycles=CYCLES):
    params = {"freq": freq, "pin_dbm": -10.0, "vstore": vstore, "rload": 50e3}
    chip = (0.6, 3000.0, 100.0)
    hold = window(freq, 78, CYCLES, port_ohms, -10.0, chip, (vstore, 20e-6), hold_ua)
    free = window(freq, 400 - free_cycles, free_cycles, port_ohms, -10.0, chip,
                  (vstore + drift_mv * 1e-3, 20e-6), 0.0)
    return params, hold, free


def main():
    params, hold, free = run_at(915e6, 0.9, 1.0, 2.0)
    write_run("resistive", params, hold, free,
              "Port load 150 ohm (S11 -6.02 dB), chip pins 3 kohm and 100 fF, "
              "storage 2 mV above the held 0.9 V, 20 uA out.")

    swapped = {key: value.copy() for key, value in free.items()}
    swapped["i_port"] = -swapped["i_port"]
    write_run("swapped_port_current", params, hold, swapped,
              "The resistive run with the port current's sign swapped.")

    params, hold, free = run_at(915e6, 0.9, 1.0, 2.0, free_cycles=15)
    write_run("truncated", params, hold, free, "The resistive run with 15 free cycles written.")

    params, hold, free = run_at(915e6, 0.9, 1.0, 2.0)
    write_run("garbled", params, hold, free, "The resistive run with one line of the free window garbled.")
    path = HERE / "garbled" / "rf_free.data"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:40] + " nan? 0x"
    path.write_text("\n".join(lines) + "\n")

    load = 0.7 / 50e3 * 1e6
    params, hold, free = run_at(2.45e9, 0.7, 0.05 * load, 0.4)
    write_run("hold_plus5", params, hold, free,
              "2.45 GHz, storage held at 0.7 V: held current +5 % of the load, drift +0.4 mV.")
    params, hold, free = run_at(2.45e9, 0.7, -0.05 * load, -0.4)
    write_run("hold_minus5", params, hold, free,
              "2.45 GHz, storage held at 0.7 V: held current -5 % of the load, drift -0.4 mV.")
    params, hold, free = run_at(2.45e9, 0.7, 0.05 * load, -0.4)
    write_run("hold_disagrees", params, hold, free,
              "2.45 GHz: held current +5 % of the load but the drift is negative.")


if __name__ == "__main__":
    main()
