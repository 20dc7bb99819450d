"""S11 of the application around each band from an ngspice .ac sweep.

The chip is held at each band as the parallel R and C of its measured impedance at the
band centre (harvester/chip_impedance.json, the large-signal impedance of the held rf runs
at tt, -10 dBm). That impedance is measured at the centre only, so away from the centre
the curve assumes that the chip's parallel R and C stay fixed. The inductors carry the rf
bench's loss, R = 2 pi f L / 10 with f the band centre, which also stays fixed across the
sweep.
"""

import pathlib
import subprocess
import tempfile

import numpy as np

from harvester import network
from harvester.split import deck

# span and step of each band, the centre on the grid; the upper band's dip lies near
# 2.63 GHz and its -10 dB edge near 2.93 GHz, so its span reaches 3.1 GHz
SPANS = {915e6: (800e6, 1030e6, 1e6), 2.45e9: (2.2e9, 3.1e9, 5e6)}
LIMIT_DB = -10.0


def chip_load(freq, loads):
    if freq not in loads:
        raise KeyError(f"no chip impedance at {freq / 1e9:g} GHz in {network.IMPEDANCE.name}")
    return loads[freq]


def sweep(freq, impedance, start, stop, step):
    """Frequencies and complex S11 at the 50 ohm port, the application built for freq."""
    points = round((stop - start) / step) + 1
    # the split's deck gives the source, the application and the chip's parallel R-C;
    # only its single-point control block is replaced
    netlist = deck(freq, impedance).split(".control")[0]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "s11.sp"
        path.write_text(netlist + "\n".join([
            ".control", f"ac lin {points} {start} {stop}", "wrdata s11.data v(port)", ".endc", ".end", ""]))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
        data = pathlib.Path(folder) / "s11.data"
        if result.returncode != 0 or not data.exists():
            raise RuntimeError(f"ngspice failed on the S11 sweep: {result.stdout[-400:]} {result.stderr[-400:]}")
        table = np.loadtxt(data, ndmin=2)
    if len(table) != points:
        raise RuntimeError(f"S11 sweep returned {len(table)} points, expected {points}")

    # a 1 V source behind 50 ohm sends 0.5 V towards the port
    return table[:, 0], 2 * (table[:, 1] + 1j * table[:, 2]) - 1


def decibels(s11):
    return 20 * np.log10(np.abs(s11))


def bandwidth(freqs, s11_db, centre, limit_db=LIMIT_DB):
    """Edges of the band around centre where S11 lies below limit_db, interpolated, or None."""
    index = int(np.argmin(np.abs(freqs - centre)))
    if s11_db[index] >= limit_db:
        return None
    low, high = index, index
    while low > 0 and s11_db[low - 1] < limit_db:
        low -= 1
    while high < len(freqs) - 1 and s11_db[high + 1] < limit_db:
        high += 1
    if low == 0 or high == len(freqs) - 1:
        raise RuntimeError(f"S11 stays below {limit_db:g} dB to the edge of the sweep around "
                           f"{centre / 1e9:g} GHz; widen its span")

    def crossing(inside, outside):
        return np.interp(limit_db, [s11_db[inside], s11_db[outside]], [freqs[inside], freqs[outside]])

    return crossing(low, low - 1), crossing(high, high + 1)


def curves(path=network.IMPEDANCE):
    """Per band: frequencies, S11 in dB, S11 at the centre in dB and the -10 dB edges."""
    loads = network.load_impedances(path)
    found = {}
    for centre, (start, stop, step) in SPANS.items():
        freqs, s11 = sweep(centre, chip_load(centre, loads), start, stop, step)
        s11_db = decibels(s11)
        index = int(np.argmin(np.abs(freqs - centre)))
        if abs(freqs[index] - centre) > 1e-6 * centre:
            raise RuntimeError(f"the S11 sweep misses its centre {centre / 1e9:g} GHz")
        found[centre] = {"freqs": freqs, "s11_db": s11_db, "centre_db": float(s11_db[index]),
                         "edges": bandwidth(freqs, s11_db, centre)}
    return found


def describe(found):
    for centre, curve in found.items():
        edges = curve["edges"]
        width = "none" if edges is None else \
            f"{(edges[1] - edges[0]) / 1e6:.1f} MHz ({edges[0] / 1e6:.1f} to {edges[1] / 1e6:.1f} MHz)"
        print(f"{centre / 1e9:.3f} GHz: S11 {curve['centre_db']:.2f} dB at the centre, "
              f"{LIMIT_DB:g} dB bandwidth {width}")
