"""Running ngspice from the command benches: headers, decks and printed figures."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
HOUSEKEEPING = ("reference", "divider", "detector", "clamp")


class SimulationError(Exception):
    pass


def environment():
    """What signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def nominal_header(text, temp=27):
    """The corner's header with its mismatch sections made nominal, at the given temperature.
    Nothing random is left, so the sample's seed is set to 1; the run's conditions (.param lines)
    are left out, since the cells take none (a cell that did would stop ngspice on an unknown
    parameter). Every run of a corner thus gets the same nominal header."""
    text = re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.M)
    text = re.sub(r"^(\.option\b.*\bseed=)\d+", r"\g<1>1", text, flags=re.M)
    text = re.sub(r"^\.param\b.*\n?", "", text, flags=re.M)
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp}", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"header has {count} .temp lines, expected one")
    return text


# the housekeeping runs on tens of nanoamperes, so Newton needs a current tolerance well
# below ngspice's default 1 pA or it stalls where a regenerative stage switches on a slow ramp
NANOAMPERE_OPTIONS = ".option abstol=1e-14"


def header_param(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
    return float(match.group(1)) if match else None


def deck(bench, header, netlist, params=None, lines=()):
    """benches/BENCH.sp with the run's header and cells after its title line, and after its
    body the run's conditions (the header's .param lines, which must override the deck's
    defaults), the bench's own parameters and any further lines such as a settled state."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    ends = list(re.finditer(r"^\.end\s*$", body, flags=re.M))
    if not ends:
        raise SimulationError(f"benches/{bench}.sp has no .end line")
    conditions = re.findall(r"^\.param\b.*$", header, flags=re.M)
    tail = conditions + [f".param {name}={value}" for name, value in (params or {}).items()] + list(lines)
    end = ends[-1].start()
    return "\n".join([title, header, f".include {netlist}", body[:end] + "\n".join(tail + [body[end:]])])


def run(folder, name, deck):
    """Writes and runs one deck; returns the figures it printed as name = number."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} on {path}, see {log}")
    # a measure that finds nothing is left to the figures that need it; anything else is fatal
    for line in text.splitlines():
        if line.startswith("Error: measure") or line.startswith("Error: RHS") or "from checkvalid" in line:
            continue
        for fatal in ("Timestep too small", "simulation(s) aborted", "Error:", "ERROR"):
            if fatal in line:
                raise SimulationError(f"'{line.strip()}' in {log}")
    return printed(text)


def printed(text):
    """Figures printed as name = number; meas lines may go on with "at=" or "from= to=" after it."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, *names, log=""):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} printed {log}".strip())
    return [figures[name] for name in names]


def run_started(folder, name, deck, starts):
    """Runs deck(start) for each starting value in turn until ngspice completes."""
    errors = []
    for start in starts:
        try:
            return run(folder, name, deck(start))
        except SimulationError as error:
            errors.append(f"start {start}: {error}")
    raise SimulationError("; ".join(errors))
