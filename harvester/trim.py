"""Trim code of each process corner: the search, and the committed table that the benches strap.

    python3 -m harvester.trim table [RUN_FOLDER]

writes harvester/trim_table.json from the trim bench's runs in RUN_FOLDER (default
build/trim, the folder that `make trim` gives `signoff sim`).
"""

import json
import pathlib
import sys
import tomllib

from harvester import spice

# set above 1.00 V so that the ff process trims to code 5, because at code 4 its falling
# threshold came within 8 mV of the 0.9 V storage floor at 0 C
TARGET_RISE = 1.01
CODES = range(8)
TABLE = spice.ROOT / "harvester" / "trim_table.json"
LIMITS = spice.ROOT / "signoff" / "harvester.limits.toml"

# the reference's core node started in its on state, so a bench never waits on the start-up;
# ngspice sometimes stops on the first step from one of these values at ss 0 C, so the next is tried
CORE_STARTS = (0.15, 0.18, 0.12)

# a code whose VREF is under this has not held its start, and the search refuses
DEAD_VREF = 0.2


class TrimError(Exception):
    pass


def nearest(rises, target=TARGET_RISE):
    """Code of the threshold nearest the target; a tie goes to the lower code."""
    return min(sorted(rises), key=lambda code: (abs(rises[code] - target), code))


def search(folder, header, netlist):
    """The divider's ratio, VREF and the rising threshold of every code on the corner's nominal
    models at 27 C (benches/trim.sp), and the code nearest the target."""
    nominal = spice.nominal_header(header)
    figures = spice.run_started(folder, "trim",
                                lambda core: spice.deck("trim", nominal, netlist, {"core": core}), CORE_STARTS)
    names = ["ratio"] + [f"vref{code}" for code in CODES]
    ratio, *vrefs = spice.require(figures, *names, log=f"by the trim search in {folder}")
    dead = [code for code, vref in zip(CODES, vrefs) if vref < DEAD_VREF]
    if dead:
        raise spice.SimulationError(f"trim search refused: VREF of code(s) {dead} under {DEAD_VREF} V, "
                                    f"so the forced start did not hold; see {folder}/trim.log")
    rises = {code: vref / ratio for code, vref in zip(CODES, vrefs)}
    return nearest(rises), rises, vrefs, ratio


def table(path=TABLE):
    """The committed code of each process."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        return {process: int(code) for process, code in data["codes"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimError(f"no readable trim table in {path}: {error}")


def code_for(process, path=TABLE):
    codes = table(path)
    if process not in codes:
        raise TrimError(f"the trim table {path} has no code for process {process}")
    return codes[process]


def processes(path=LIMITS):
    """Process of each corner of the specification."""
    return {corner["name"]: corner["process"] for corner in tomllib.loads(pathlib.Path(path).read_text())["corner"]}


def write_table(run_folder, path=TABLE):
    """The table from the trim bench's runs of one `signoff sim`, one run for each corner."""
    corners = processes()
    found = {}
    for log in sorted(pathlib.Path(run_folder).glob("spec/trim/*/command.log")):
        corner = log.parent.name.split("_sample")[0]
        if corner not in corners:
            raise TrimError(f"{log}: run of no corner of {LIMITS}")
        figures = spice.printed(log.read_text())
        code, ratio, *vrefs = spice.require(figures, "trim_code_found", "ratio",
                                            *[f"vref{code}" for code in CODES], log=f"in {log}")
        found[corner] = {"process": corners[corner], "code": int(code), "ratio": ratio, "vref_v": vrefs}
    missing = sorted(set(corners) - set(found))
    if missing:
        raise TrimError(f"no trim run for {', '.join(missing)} under {run_folder}")
    codes = {}
    for corner, entry in found.items():
        if codes.setdefault(entry["process"], entry["code"]) != entry["code"]:
            raise TrimError(f"two corners of process {entry['process']} trim to different codes")
    data = {"generator": "make trim: the trim bench of signoff/harvester.toml at each corner, "
                         "written by python3 -m harvester.trim table",
            "target_rise_v": TARGET_RISE,
            "codes": codes,
            "corners": found}
    pathlib.Path(path).write_text(json.dumps(data, indent=2) + "\n")
    return codes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] != "table" or len(argv) > 2:
        print("usage: python3 -m harvester.trim table [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        codes = write_table(argv[1] if len(argv) > 1 else "build/trim")
    except (TrimError, spice.SimulationError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for process, code in codes.items():
        print(f"{process}: code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
