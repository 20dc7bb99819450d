"""Port measurement of the rf bench: S11, the power split and the storage drift.

The deck writes two windows of 20 whole RF cycles on a uniform grid: the last
cycles of the held phase (rf_hold.data) and the last cycles of the free run
(rf_free.data), with its conditions in rf.params.
"""

import json
import math
import os
import pathlib
import sys

import numpy as np

SOURCE_OHMS = 50.0
WINDOW_CYCLES = 20
HOLD_AGREEMENT = 0.02
POWER_AGREEMENT = 0.01

COLUMNS = ("time", "v_src", "v_port", "i_port", "v_rfp", "v_rfn", "i_rfp",
           "i_rfn", "v_store", "i_store", "i_hold")
PARAMS = ("freq", "pin_dbm", "vstore", "rload")
IMPEDANCE = pathlib.Path(__file__).resolve().parent / "chip_impedance.json"


class MeasurementError(Exception):
    pass


def read_params(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, sep, value = line.partition("=")
            if not sep:
                raise MeasurementError(f"{path}:{number}: no '=' in {line.strip()!r}")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {value.strip()!r}")
    missing = [name for name in PARAMS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


def read_rows(path, error=None):
    """Header and rows of numbers of one wrdata file; error is the exception class to raise."""
    error = error or MeasurementError
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if len(fields) != len(header):
                raise error(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise error(f"{path}:{number}: unparsed line {line.strip()!r}")
    return header, rows


def read_window(path):
    """Columns of one wrdata file, by name."""
    header, rows = read_rows(path)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    data = np.array(rows)
    if data.ndim != 2 or len(data) == 0:
        raise MeasurementError(f"{path}: no samples")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: samples that are not finite")
    return {name: data[:, header.index(name)] for name in COLUMNS}


def whole_cycles(window, freq, cycles=WINDOW_CYCLES):
    """The samples of exactly `cycles` periods at the end of the window."""
    time = window["time"]
    steps = np.diff(time)
    if len(steps) < 2 or np.any(steps <= 0):
        raise MeasurementError("time is not increasing")
    step = np.median(steps)
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasurementError("time grid is not uniform")
    per_cycle = 1.0 / (freq * step)
    if abs(per_cycle - round(per_cycle)) > 1e-3 * per_cycle:
        raise MeasurementError(f"{per_cycle:.4f} samples per cycle, not a whole number")
    count = int(round(per_cycle)) * cycles
    # a window of N whole cycles holds N*P + 1 points, the last one repeating the first
    if len(time) < count + 1:
        raise MeasurementError(f"{len(time)} samples, {cycles} whole cycles need {count + 1}")
    span = time[-1] - time[-1 - count]
    if abs(span * freq - cycles) > 1e-3:
        raise MeasurementError(f"window spans {span * freq:.4f} cycles, not {cycles}")
    return {name: values[-1 - count:-1] for name, values in window.items()}


def phasor(samples, time, freq):
    """Complex amplitude of the fundamental over whole cycles."""
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * time))


def measure(params, hold, free):
    freq = params["freq"]
    if hold["time"][-1] > free["time"][0]:
        raise MeasurementError("the held window does not end before the free window starts")
    hold = whole_cycles(hold, freq)
    free = whole_cycles(free, freq)
    time = free["time"]

    v_src = phasor(free["v_src"], time, freq)
    v_port = phasor(free["v_port"], time, freq)
    i_port = phasor(free["i_port"], time, freq)
    p_available = abs(v_src) ** 2 / (8.0 * SOURCE_OHMS)
    p_expected = 1e-3 * 10 ** (params["pin_dbm"] / 10.0)
    if abs(p_available / p_expected - 1.0) > POWER_AGREEMENT:
        raise MeasurementError(f"source gives {p_available * 1e6:.3f} uW available, "
                               f"the row asks for {p_expected * 1e6:.3f} uW")

    p_port = np.mean(free["v_port"] * free["i_port"])
    p_chip = np.mean(free["v_rfp"] * free["i_rfp"] + free["v_rfn"] * free["i_rfn"])
    if p_port <= 0:
        raise MeasurementError(f"power into the port is {p_port * 1e6:.3f} uW: "
                               "the port current has the wrong sign")
    if p_port > p_available * 1.001:
        raise MeasurementError(f"port takes {p_port * 1e6:.3f} uW of {p_available * 1e6:.3f} uW available")
    if p_chip <= 0 or p_chip > p_port * 1.001:
        raise MeasurementError(f"chip pins take {p_chip * 1e6:.3f} uW with {p_port * 1e6:.3f} uW "
                               "into the port: a pin current has the wrong sign")

    impedance = v_port / i_port
    reflection = (impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS)
    if abs(reflection) > 1.0:
        raise MeasurementError(f"|S11| = {abs(reflection):.3f} on a passive port")

    p_out = np.mean(free["v_store"] * free["i_store"])
    drift = np.mean(free["v_store"]) - params["vstore"]

    # current that the held source absorbs: positive when the chip gives more than the load takes
    i_hold = np.mean(hold["i_hold"])
    i_load = params["vstore"] / params["rload"]
    agree = not (abs(i_hold) > HOLD_AGREEMENT * i_load and np.sign(i_hold) != np.sign(drift))

    v_pins = phasor(hold["v_rfp"] - hold["v_rfn"], hold["time"], freq)
    i_pins = phasor(0.5 * (hold["i_rfp"] - hold["i_rfn"]), hold["time"], freq)
    z_chip = v_pins / i_pins
    y_chip = 1.0 / z_chip

    return {
        "s11_db": 20.0 * math.log10(max(abs(reflection), 1e-12)),
        "p_in_ac_uw": p_available * 1e6,
        "p_loss_imn_uw": (p_available - p_chip) * 1e6,
        "p_loss_rec_uw": (p_chip - p_out) * 1e6,
        "p_out_dc_uw": p_out * 1e6,
        "pce_pct": 100.0 * p_out / p_available,
        "i_hold_ua": i_hold * 1e6,
        "z_chip_re": z_chip.real,
        "z_chip_im": z_chip.imag,
        "r_chip_par": 1.0 / y_chip.real,
        "c_chip_ff": y_chip.imag / (2 * math.pi * freq) * 1e15,
        "drift_mv": drift * 1e3 if agree else None,
    }


def impedance_shift(params, z_chip, path=IMPEDANCE):
    """How far, in percent, the chip impedance lies from the one that the application network
    was synthesized for, where the run's band, power and storage level are those it was
    measured at; None for any other run."""
    data = json.loads(pathlib.Path(path).read_text())
    for freq, entry in data["bands"].items():
        if (math.isclose(float(freq), params["freq"]) and math.isclose(entry["pin_dbm"], params["pin_dbm"])
                and math.isclose(entry["vstore"], params["vstore"])):
            z_synthesized = complex(entry["re"], entry["im"])
            return 100.0 * abs(z_chip - z_synthesized) / abs(z_synthesized)
    return None


def measured(folder, impedance=IMPEDANCE):
    params = read_params(os.path.join(folder, "rf.params"))
    hold = read_window(os.path.join(folder, "rf_hold.data"))
    free = read_window(os.path.join(folder, "rf_free.data"))
    figures = measure(params, hold, free)
    figures["z_chip_shift_pct"] = impedance_shift(params, complex(figures["z_chip_re"], figures["z_chip_im"]),
                                                  impedance)
    return figures


def refuse(figures):
    if figures["drift_mv"] is None:
        raise MeasurementError(f"held current {figures['i_hold_ua']:.4g} uA and the drift disagree in sign: "
                               "run refused")
    return figures


def figures(folder, impedance=IMPEDANCE):
    """The port figures of one rf run, printing nothing."""
    return refuse(measured(folder, impedance))


def run(folder, impedance=IMPEDANCE):
    figures = measured(folder, impedance)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return refuse(figures)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("port: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        run(folder)
    except (MeasurementError, OSError) as error:
        print(f"port: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
