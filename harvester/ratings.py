"""Largest terminal voltages of the rectifier's MOS devices in an rf run."""

import pathlib
import re

import numpy as np

from harvester import port, spice

SCHEMATIC = spice.ROOT / "build" / "xschem" / "rectifier.spice"
WAVEFORMS = "rf_nets.data"
REPORT = "rf_ratings.txt"

# terminal pairs of each figure, as (positive, negative)
PAIRS = {"vgs_max_v": ("gate", "source"), "vgd_max_v": ("gate", "drain"), "vds_max_v": ("drain", "source")}

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
ELEMENT = re.compile(r"^[A-Za-z][^\s=]*$")


class RatingError(port.MeasurementError):
    pass


def logical_lines(path):
    """Lines of a SPICE netlist with continuations joined, each with its first line number."""
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.rstrip("\n")
            if text.startswith("+"):
                if not lines:
                    raise RatingError(f"{path}:{number}: continuation with nothing before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))
    return lines


def devices(path, cell="rectifier"):
    """(name, drain, gate, source) of every MOS instance in the cell's subcircuit."""
    found, inside, seen = [], False, False
    for number, text in logical_lines(path):
        fields = text.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise RatingError(f"{path}:{number}: .subckt without a name")
            inside = fields[1].lower() == cell.lower()
            seen = seen or inside
            continue
        if keyword in (".ends", ".end"):
            inside = False
            continue
        if keyword.startswith("."):
            raise RatingError(f"{path}:{number}: unparsed line {text.strip()!r}")

        # an instance: name, nets, model, then name=value parameters only
        count = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        head, params = fields[:count], fields[count:]
        models = [index for index, field in enumerate(head) if MOS_MODEL.match(field)]
        if (not ELEMENT.match(head[0]) or len(head) < 3 or any("=" not in field for field in params)
                or models not in ([], [len(head) - 1])):
            raise RatingError(f"{path}:{number}: unparsed line {text.strip()!r}")
        if not inside or not MOS_MODEL.match(head[-1]):
            continue
        nets = head[1:-1]
        if len(nets) != 4:
            raise RatingError(f"{path}:{number}: MOS {head[0]} has {len(nets)} terminals, not 4")
        found.append((head[0], nets[0], nets[1], nets[2]))
    if not seen:
        raise RatingError(f"{path}: no subcircuit {cell}")
    if not found:
        raise RatingError(f"{path}: no MOS devices in {cell}")
    return found


def waveforms(path):
    """Node voltages of a wrdata file whose columns are time and v_NET, by lower-case net name."""
    header, rows = port.read_rows(path, RatingError)
    if len(header) < 2 or header[0] != "time" or not all(name.startswith("v_") for name in header[1:]):
        raise RatingError(f"{path}: header {' '.join(header)!r} is not time and v_NET columns")
    names = ["time"] + [name[2:].lower() for name in header[1:]]
    if len(set(names)) != len(names):
        raise RatingError(f"{path}: repeated column names")
    data = np.array(rows)
    if len(rows) == 0:
        raise RatingError(f"{path}: no samples")
    if not np.all(np.isfinite(data)):
        raise RatingError(f"{path}: samples that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def maxima(found, columns):
    """For each figure of PAIRS, the largest magnitude over every device and sample, with its
    device and time; a device ahead in the list keeps a tie."""
    if not found:
        raise RatingError("no devices to rate")
    missing = sorted({net for device in found for net in device[1:] if net.lower() not in columns})
    if missing:
        raise RatingError(f"nets not saved: {', '.join(missing)}")
    result = {}
    for figure, (plus, minus) in PAIRS.items():
        best = None
        for name, drain, gate, source in found:
            terminal = {"drain": drain, "gate": gate, "source": source}
            magnitude = np.abs(columns[terminal[plus].lower()] - columns[terminal[minus].lower()])
            index = int(np.argmax(magnitude))
            if best is None or magnitude[index] > best[0]:
                best = (float(magnitude[index]), name, float(columns["time"][index]))
        result[figure] = best
    return result


def run(folder, schematic=SCHEMATIC):
    """Prints the figures of the run in folder and writes which device gives each to REPORT."""
    folder = pathlib.Path(folder)
    result = maxima(devices(schematic), waveforms(folder / WAVEFORMS))
    lines = []
    for figure, (value, name, time) in result.items():
        print(f"{figure} = {value:.6g}")
        lines.append(f"{figure} = {value:.6g} {name} {time * 1e9:.4f} ns")
    (folder / REPORT).write_text("\n".join(lines) + "\n")
    return result
