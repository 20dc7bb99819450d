"""Trim search: the code whose nominal VREF at 27 C puts the rising threshold nearest 1.00 V."""

import fcntl
import hashlib
import json
import pathlib

from harvester import spice

TARGET_RISE = 1.00
CODES = range(8)
SUPPLY = 1.0

# the reference's core node started in its on state, so a bench never waits on the start-up;
# ngspice sometimes stops on the first step from one of these values at ss 0 C, so the next is tried
CORE_IC = 0.15
CORE_STARTS = (0.15, 0.18, 0.12)


# PBIAS sits this far below the storage node in the on state, over the corners
PBIAS_DROP = 0.35

# With hold, PBIAS is also held at its on level through a switch until RELEASE: when the
# operating point at the .ic does not converge, ngspice falls back to a ramp from zero that
# drops the .ic, and only the hold then keeps the start independent of the start-up device
# (seen in the trim search with the start-up device cut, where the .ic alone gave the zero
# state). The trim search, whose eight copies nothing else would start, uses it; the benches
# keep the .ic alone, since the hold there made 4 of 240 pg and clamp samples stop on their
# time step (doc/failures/trim-search-lost-start.rst).
RELEASE = 100e-6


def forced_start(instance, pbias, supply, core=CORE_IC, hold=False):
    """Lines that force one reference on at both ends of its loop (core node and PBIAS), with its
    start-up latch (kick) released: an .ic, and with hold PBIAS joined to its on level through a
    switch (10 kohm on, 1e15 ohm off) until RELEASE."""
    level = f"{supply - PBIAS_DROP:.4g}"
    lines = [f".ic v({instance}.core)={core} v({instance}.kick)=0 v({pbias})={level}"]
    if hold:
        tag = instance.replace(".", "_")
        lines += [f"vhold_{tag} hold_{tag} 0 {level}",
                  f"vrelease_{tag} release_{tag} 0 pwl(0 1 {RELEASE:.4g} 1 {1.1 * RELEASE:.4g} 0)",
                  f"shold_{tag} {pbias} hold_{tag} release_{tag} 0 switch_{tag}",
                  f".model switch_{tag} sw vt=0.5 vh=0.1 ron=10k roff=1e15"]
    return lines


# a code whose VREF is under this has not held its start, and the search refuses
DEAD_VREF = 0.2


def bits(code):
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


def strap(code, supply="vstore", ground="0"):
    return " ".join(supply if bit else ground for bit in bits(code))


def search_deck(header, netlist, core=CORE_IC):
    lines = ["trim search: VREF of every code on nominal models at 27 C", header,
             spice.NANOAMPERE_OPTIONS, f".include {netlist}", f"vstore vstore 0 {SUPPLY}",
             "xdivider vstore 0 tfall trise tclamp divider"]
    for code in CODES:
        lines.append(f"xref{code} vstore 0 {strap(code)} vref{code} pbias{code} ready{code} reference")
        lines += forced_start(f"xref{code}", f"pbias{code}", SUPPLY, core, hold=True)
    lines += [".control", "tran 2u 2m", "rusage time", "let ratio = v(trise)[length(v(trise))-1] / v(vstore)[length(v(vstore))-1]",
              'echo "ratio = $&ratio"']
    for code in CODES:
        lines.append(f"let vref = v(vref{code})[length(v(vref{code}))-1]")
        lines.append(f'echo "vref{code} = $&vref"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def nearest(rises, target=TARGET_RISE):
    """Code of the threshold nearest the target; a tie goes to the lower code."""
    return min(sorted(rises), key=lambda code: (abs(rises[code] - target), code))


def shared_folder(folder):
    """The folder of the sign-off run that holds this run (signoff marks it with .signoff and
    empties it at every run), or None outside a sign-off run."""
    for parent in pathlib.Path(folder).resolve().parents:
        if (parent / ".signoff").is_file():
            return parent
    return None


def deck_key(header, netlist):
    """Digest of everything the search's result depends on: the deck with the netlist's
    contents in place of its path, comment lines of both left out (signoff's netlist names
    the bench in its first comment)."""
    deck = search_deck(header, "NETLIST", CORE_STARTS[0]) + "\n" + pathlib.Path(netlist).read_text()
    lines = [line for line in deck.splitlines() if not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:24]


def run_search(folder, header, netlist):
    figures = spice.run_started(folder, "trim", lambda core: search_deck(header, netlist, core), CORE_STARTS)
    names = ["ratio"] + [f"vref{code}" for code in CODES]
    ratio, *vrefs = spice.require(figures, *names, log=f"by the trim search in {folder}")
    dead = [code for code, vref in zip(CODES, vrefs) if vref < DEAD_VREF]
    if dead:
        raise spice.SimulationError(f"trim search refused: VREF of code(s) {dead} under {DEAD_VREF} V, "
                                    f"so the forced start did not hold; see {folder}/trim.log")
    return {"ratio": ratio, "vrefs": vrefs, "folder": str(folder)}


def search(folder, header_path, netlist):
    """The code for the sample's corner. The samples of a corner share one nominal deck, so
    within one sign-off run the search runs once for each distinct deck and the other runs
    read its result (held under a lock while it runs); a refused search is not kept."""
    header = spice.nominal_header(pathlib.Path(header_path).read_text())
    shared = shared_folder(folder)
    if shared is None:
        result = run_search(folder, header, netlist)
    else:
        cache = shared / "trim-search"
        cache.mkdir(exist_ok=True)
        key = deck_key(header, netlist)
        with open(cache / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            kept = cache / f"{key}.json"
            if kept.is_file():
                result = json.loads(kept.read_text())
                (pathlib.Path(folder) / "trim.log").write_text(
                    f"trim search not rerun: the same deck (key {key}) ran in {result['folder']}\n")
            else:
                result = run_search(folder, header, netlist)
                kept.write_text(json.dumps(result))
    rises = {code: vref / result["ratio"] for code, vref in zip(CODES, result["vrefs"])}
    return nearest(rises), rises
