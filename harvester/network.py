"""Synthesis of the off-chip balun and dual-band match, and its loss split.

The balun (coupling 0.8) and a two-section LC match are optimised together
against the chip's large-signal impedance at both bands. Every inductor has a
Q of 10 at the frequency it is used at. Both orders are tried: balun then a
differential match, or a single-ended match then the balun.
"""

import argparse
import itertools
import json
import math
import pathlib
import subprocess
import sys
import tempfile

import numpy as np
import skrf
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
APPLICATION = ROOT / "spice" / "application.spice"
IMPEDANCE = ROOT / "harvester" / "chip_impedance.json"

SOURCE_OHMS = 50.0
COUPLING = 0.8
INDUCTOR_Q = 10.0
BIAS_OHMS = 1e6
BANDS = (915e6, 2.45e9)
# storage level of each band's rf rows, at which the chip impedance is measured
BAND_LEVELS = ((915e6, 0.9), (2.45e9, 0.7))
L_RANGE = (0.3e-9, 300e-9)
C_RANGE = (0.05e-12, 50e-12)


def inductor(omega, value):
    return 1j * omega * value + omega * value / INDUCTOR_Q


def capacitor(omega, value):
    return 1.0 / (1j * omega * value)


def element(kind, omega, value):
    return inductor(omega, value) if kind == "L" else capacitor(omega, value)


def series(z):
    return np.array([[1.0, z], [0.0, 1.0]], dtype=complex)


def shunt(y):
    return np.array([[1.0, 0.0], [y, 1.0]], dtype=complex)


def balun(omega, primary, secondary):
    """ABCD of the coupled pair, primary to ground, secondary floating."""
    mutual = COUPLING * math.sqrt(primary * secondary)
    z11 = inductor(omega, primary)
    z22 = inductor(omega, secondary)
    z21 = 1j * omega * mutual
    det = z11 * z22 - z21 * z21
    return np.array([[z11 / z21, det / z21], [1.0 / z21, z22 / z21]])


class Design:
    """One order and one choice of element kinds, with values."""

    def __init__(self, order, kinds, values):
        self.order = order
        self.kinds = kinds
        self.values = list(values)

    def abcd(self, freq):
        omega = 2 * math.pi * freq
        primary, secondary, *match = self.values
        # match: series then shunt, twice, from the balun (or port) side
        sections = []
        for index, (kind, value) in enumerate(zip(self.kinds, match)):
            z = element(kind, omega, value)
            sections.append(series(z) if index % 2 == 0 else shunt(1.0 / z))
        network = np.eye(2, dtype=complex)
        parts = [balun(omega, primary, secondary)] + sections if self.order == "balun-first" \
            else sections + [balun(omega, primary, secondary)]
        for part in parts:
            network = network @ part
        # bias resistors of the pins, in series across the pair
        return network @ shunt(1.0 / (2 * BIAS_OHMS))

    def gain(self, freq, z_load):
        """Transducer gain from the 50 ohm port into the chip."""
        (a, b), (c, d) = self.abcd(freq)
        v_out = 1.0 / (a + b / z_load + SOURCE_OHMS * (c + d / z_load))
        p_load = abs(v_out) ** 2 * (1.0 / z_load).real / 2.0
        return p_load * 8.0 * SOURCE_OHMS

    def s11(self, freq, z_load):
        """Input reflection of the network terminated in the chip, through its S-parameters."""
        network = skrf.Network(frequency=skrf.Frequency(freq, freq, 1, unit="hz"),
                               a=self.abcd(freq)[None, :, :], z0=SOURCE_OHMS)
        load = (z_load - SOURCE_OHMS) / (z_load + SOURCE_OHMS)
        (s11, s12), (s21, s22) = network.s[0]
        return s11 + s12 * s21 * load / (1.0 - s22 * load)

    def worst_gain(self, loads):
        return min(self.gain(freq, z) for freq, z in loads.items())


def bounds(kinds):
    ranges = [L_RANGE, L_RANGE] + [L_RANGE if kind == "L" else C_RANGE for kind in kinds]
    return [(math.log(low), math.log(high)) for low, high in ranges]


def synthesize(loads, seed=1):
    """Best worst-band transducer gain over orders and element kinds."""
    best = None
    for order in ("balun-first", "match-first"):
        for kinds in itertools.product("LC", repeat=4):
            def cost(logs):
                design = Design(order, kinds, np.exp(logs))
                return -design.worst_gain(loads)
            result = optimize.differential_evolution(cost, bounds(kinds), seed=seed, maxiter=200,
                                                     popsize=15, tol=1e-8, polish=True)
            if best is None or result.fun < best[0]:
                best = (result.fun, Design(order, kinds, np.exp(result.x)))
    return best[1]


def measure():
    """Chip impedance at the pins from the held phase of rf runs at tt, pads included, with the
    application as it stands; both bands run at once."""
    from harvester import port
    runs = {}
    for freq, vstore in BAND_LEVELS:
        out = ROOT / "build" / "synthesis" / f"{freq / 1e6:g}MHz"
        command = ["signoff", "sim", "signoff/harvester.toml", "rf", "--corner", "tt", "-j", "1", "--out", str(out),
                   "--at", f"freq={freq:g}", "--at", "pin_dbm=-10", "--at", f"vstore={vstore}",
                   "--at", "rload=50e3"]
        # the run's rows may miss while the network is retuned, so only its figures count
        runs[freq] = (out, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL))
    loads = {}
    for freq, (out, process) in runs.items():
        process.wait()
        found = sorted(out.glob("spec/rf/*/rf.params"))
        if len(found) != 1:
            raise RuntimeError(f"expected one rf run under {out}, found {len(found)}")
        figures = port.run(found[0].parent)
        loads[freq] = complex(figures["z_chip_re"], figures["z_chip_im"])
    return loads


def write_impedances(loads, path=IMPEDANCE):
    data = {"source": "held phase of the rf bench at tt, -10 dBm (915 MHz at 0.9 V, 2.45 GHz at 0.7 V), "
                      "written by python3 -m harvester.network converge",
            "bands": {f"{freq}": {"re": round(z.real, 2), "im": round(z.imag, 2), "pin_dbm": -10, "vstore": vstore}
                      for (freq, vstore), z in zip(BAND_LEVELS, loads.values())}}
    pathlib.Path(path).write_text(json.dumps(data, indent=2) + "\n")


# the chip's large-signal impedance follows the drive that the network gives it, so the
# measurement and the synthesis are repeated until the impedance stays put; each round
# synthesizes for the mean of the new and the previous impedance, since taking the new one
# alone swung by 2 to 4 % from round to round
ROUNDS = 6
SETTLED_PCT = 0.5


def converge():
    """Measure, synthesize and write the application until the measured impedance lies within
    SETTLED_PCT of the one the application was synthesized for, at most ROUNDS times."""
    for round_number in range(1, ROUNDS + 1):
        loads = measure()
        synthesized = load_impedances()
        shifts = {freq: 100 * abs(z - synthesized[freq]) / abs(synthesized[freq]) for freq, z in loads.items()}
        print(f"round {round_number}: " + ", ".join(
            f"{freq / 1e9:.3f} GHz {z.real:.1f} {z.imag:+.1f}j ohm ({shifts[freq]:.2f} % from the network's)"
            for freq, z in loads.items()))
        if max(shifts.values()) < SETTLED_PCT:
            return True
        write_impedances({freq: (z + synthesized[freq]) / 2 for freq, z in loads.items()})
        # the network is synthesized from the file as written (rounded to 0.01 ohm), so that
        # synthesizing from the committed file gives the committed application again
        loads = load_impedances()
        design = synthesize(loads)
        write_application(design, loads)
        describe(design, loads)
    return False


def load_impedances(path=IMPEDANCE):
    data = json.loads(pathlib.Path(path).read_text())
    return {float(freq): complex(entry["re"], entry["im"]) for freq, entry in data["bands"].items()}


def spice_value(value):
    return f"{value:.4g}"


def netlist_elements(design):
    """Elements of the application as (name, node a, node b, value); L names carry a Q of 10."""
    primary, secondary, *match = design.values
    elements = []

    def match_elements(start, differential, end):
        p, n = start
        for index, (kind, value) in enumerate(zip(design.kinds, match)):
            section = index // 2 + 1
            last = index == len(match) - 2
            if index % 2 == 0:
                if differential:
                    leg = value / 2 if kind == "L" else value * 2
                    targets = end if last else (f"m{section}p", f"m{section}n")
                    for side, a, b in (("p", p, targets[0]), ("n", n, targets[1])):
                        elements.append((f"{kind}s{section}{side}", a, b, leg))
                    p, n = targets
                else:
                    target = end[0] if last else f"m{section}"
                    elements.append((f"{kind}s{section}", p, target, value))
                    p = target
            else:
                elements.append((f"{kind}h{section}", p, n if differential else "0", value))
        return p

    if design.order == "balun-first":
        elements.append(("Lpri", "PORT", "0", primary))
        elements.append(("Lsec", "sp", "sn", secondary))
        match_elements(("sp", "sn"), True, ("RFP", "RFN"))
    else:
        last = match_elements(("PORT", None), False, ("bp",))
        elements.append(("Lpri", last, "0", primary))
        elements.append(("Lsec", "RFP", "RFN", secondary))
    elements.append(("Rbiasp", "RFP", "0", BIAS_OHMS))
    elements.append(("Rbiasn", "RFN", "0", BIAS_OHMS))
    return elements + floating_bias(elements)


def floating_bias(elements):
    """A bias resistor on every node that capacitors leave without a DC path to ground."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for name, a, b, _ in elements:
        root(a), root(b)
        if name[0] in "LR":
            parent[root(a)] = root(b)
    return [(f"Rbias{node}", node, "0", BIAS_OHMS)
            for node in sorted(parent) if root(node) != root("0")]


def write_application(design, loads, path=APPLICATION):
    """The application netlist; each inductor carries R = 2 pi f L / 10 at the bench's freq."""
    lines = [
        "* written by harvester/network.py (make synthesis) from harvester/chip_impedance.json",
        f"* order {design.order}, match elements {' '.join(design.kinds)}",
    ]
    for freq, z in loads.items():
        lines.append(f"* chip at {freq / 1e9:g} GHz: {z.real:.1f} {z.imag:+.1f}j ohm")
    lines += [".subckt application PORT RFP RFN freq=915e6"]
    for name, a, b, value in netlist_elements(design):
        if name.startswith("R"):
            lines.append(f"{name} {a} {b} {value:g}")
        elif name.startswith("L"):
            lines.append(f"{name} {a} {name.lower()}_q {spice_value(value)}")
            lines.append(f"R{name[1:]}q {name.lower()}_q {b} {{6.2831853*freq*{spice_value(value)}/10}}")
        else:
            lines.append(f"{name} {a} {b} {spice_value(value)}")
    lines.append(f"Kbalun Lpri Lsec {COUPLING}")
    lines += [".ends application", ""]
    text = "\n".join(lines)
    pathlib.Path(path).write_text(text)
    return text


def describe(design, loads):
    for freq, z in loads.items():
        print(f"{freq / 1e9:.3f} GHz: transducer loss {-10 * math.log10(design.gain(freq, z)):.2f} dB, "
              f"S11 {20 * math.log10(abs(design.s11(freq, z))):.1f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m harvester.network")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("converge", help="measure the chip at tt and synthesize the network until the two agree")
    sub.add_parser("synthesize", help="optimise the balun and match against harvester/chip_impedance.json")
    sub.add_parser("split", help="loss split of spice/application.spice from an ngspice .ac run")
    args = parser.parse_args(argv)
    if args.command == "converge":
        if not converge():
            print(f"network: the chip impedance still moved after {ROUNDS} rounds", file=sys.stderr)
            return 1
        return 0
    loads = load_impedances()
    if args.command == "synthesize":
        design = synthesize(loads)
        write_application(design, loads)
        describe(design, loads)
    else:
        from harvester.split import report
        return report(loads)
    return 0


if __name__ == "__main__":
    sys.exit(main())
