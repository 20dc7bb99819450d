"""Loss split of the application from an ngspice .ac run, terminated in the chip impedance."""

import math
import pathlib
import re
import subprocess
import tempfile

from harvester.network import APPLICATION, SOURCE_OHMS

BUDGET_DB = {915e6: {"balun": 1.5, "match": 1.0, "reflection": 0.5},
             2.45e9: {"balun": 1.8, "match": 1.2, "reflection": 0.5}}


def resistors(text, freq):
    """Loss elements of the application: (name, node a, node b, ohms, group)."""
    values = {}
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*") or line.startswith("."):
            continue
        name = fields[0]
        if name[0] in "LC":
            values[name] = float(fields[3])
        elif name[0] == "R":
            expression = fields[3]
            match = re.fullmatch(r"\{6.2831853\*freq\*([-+0-9.eE]+)/10\}", expression)
            ohms = 6.2831853 * freq * float(match.group(1)) / 10 if match else float(expression)
            inductor = "L" + name[1:-1] if match else None
            group = "balun" if inductor in ("Lpri", "Lsec") else "match"
            found.append((name, fields[1], fields[2], ohms, group))
    return found


def deck(freq, impedance):
    admittance = 1 / impedance
    capacitance = admittance.imag / (2 * math.pi * freq)
    return "\n".join([
        "application loss split", f".include {APPLICATION}",
        "vsrc src 0 dc 0 ac 1", f"rsrc src port {SOURCE_OHMS}",
        f"xapp port rfp rfn application freq={freq}",
        f"rchip rfp rfn {1 / admittance.real}",
        f"cchip rfp rfn {capacitance}" if capacitance > 0 else f"lchip rfp rfn {-1 / (2 * math.pi * freq * admittance.imag)}",
        ".control", f"ac lin 1 {freq} {freq}", "print all", ".endc", ".end", ""])


def node_voltages(output):
    voltages = {"0": 0j}
    for line in output.splitlines():
        match = re.match(r"^\s*(?:v\()?([\w.#]+)\)?\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*$", line)
        if match:
            voltages[match.group(1).lower()] = complex(float(match.group(2)), float(match.group(3)))
    return voltages


def split(freq, impedance):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "split.sp"
        path.write_text(deck(freq, impedance))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on the loss split: {result.stdout[-400:]} {result.stderr[-400:]}")
    voltages = node_voltages(result.stdout)

    def v(node):
        node = node.lower()
        key = node if node in ("0", "port", "rfp", "rfn", "src") else f"xapp.{node}"
        if key not in voltages:
            raise RuntimeError(f"node {key} missing from the .ac output")
        return voltages[key]

    available = 1 / (8 * SOURCE_OHMS)
    current = (v("src") - v("port")) / SOURCE_OHMS
    into_port = (v("port") * current.conjugate()).real / 2
    chip = abs(v("rfp") - v("rfn")) ** 2 * (1 / impedance).real / 2
    losses = {"balun": 0.0, "match": 0.0}
    for _, a, b, ohms, group in resistors(APPLICATION.read_text(), freq):
        losses[group] += abs(v(a) - v(b)) ** 2 / ohms / 2
    losses["reflection"] = available - into_port
    unaccounted = available - chip - sum(losses.values())
    if abs(unaccounted) > 1e-3 * available:
        raise RuntimeError(f"loss split leaves {unaccounted / available:.2%} of the power unaccounted")
    return {name: 10 * math.log10(available / (available - value)) if name == "reflection" else value / available
            for name, value in losses.items()} | {"chip": chip / available}


def rows(loads):
    """(band in Hz, balun dB, match dB, reflection dB, total dB, budget) for each band."""
    found = []
    for freq, impedance in loads.items():
        shares = split(freq, impedance)
        into_port = 1 - 10 ** (-shares["reflection"] / 10)
        balun_db = -10 * math.log10(1 - shares["balun"] / (1 - into_port))
        match_db = -10 * math.log10(shares["chip"] / (1 - into_port - shares["balun"]))
        total_db = -10 * math.log10(shares["chip"])
        found.append((freq, balun_db, match_db, shares["reflection"], total_db, BUDGET_DB[freq]))
    return found


def report(loads):
    print("band       balun dB  match dB  reflection dB  total dB  (budget balun/match/reflection)")
    for freq, balun_db, match_db, reflection_db, total_db, budget in rows(loads):
        print(f"{freq / 1e9:5.3f} GHz  {balun_db:8.2f}  {match_db:8.2f}  {reflection_db:13.2f}  {total_db:8.2f}"
              f"  ({budget['balun']} / {budget['match']} / {budget['reflection']})")
    return 0
