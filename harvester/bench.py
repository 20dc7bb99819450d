"""Command benches: the decks under benches/ with the corner's trim code, the run's conditions
and, where a deck starts from it, the settled state of the same corner and sample.

    python3 -m harvester.bench rf|stab|pg|clamp|iq|startup|leak|leak_stages|shunt|trim|model
"""

import os
import pathlib
import sys

import numpy as np

from harvester import fit, model, port, ratings, spice, trim

# figures each deck prints, in the order the log gives them
FIGURES = {
    "pg": ("vrise_v", "vfall_v", "hysteresis_mv", "pgood_settle_v", "vref_v", "vref_rise_v", "rise_offset_mv"),
    "clamp": ("vset_v", "vstore_min_v", "vstore_max_v", "vref_v", "setpoint_offset_mv"),
    "iq": ("iq_na", "iq_code_down_na", "iq_code_up_na", "iq_trim_step_pct"),
    "startup": ("vready_v", "forced_vref_v", "forced_unit_na", "pgood_early_v", "shunt_early_ua"),
    "leak": ("leak_na", "shunt_leak_na", "shunt_gate_v", "ready_v")
    + tuple(f"vgs_m{kind}{side}{stage}_mv" for stage in range(1, 5) for kind in "np" for side in "ab"),
    "shunt": ("ishunt_ua", "gate_v", "vref_v"),
    "leak_stages": ("leak_na",) + tuple(f"irev_{kind}{stage}_na" for stage in range(1, 5) for kind in ("pmos", "nmos")),
    "stab": ("vstore_op_v", "ishunt_op_ua", "ishunt_target_ua", "ihousekeeping_ua", "loop_gain_dc", "fc_hz",
             "pm_tian_deg", "pm_current_deg", "pm_diff_deg", "pm_deg"),
}

# where the core never starts these have no value, and the row fails on vready_v
STARTUP_DIAGNOSTICS = ("vcore_start_v", "vready_high_v", "vref_ready_v")

# nodes of the clamp deck's regulated state that the stab deck starts from: the reference,
# divider and detector stay schematic, so their inner nodes keep their names; of the drawn
# clamp only its ports are taken
STATE_PREFIXES = ("xref.", "xdivider.", "xdetector.")
STATE_NODES = ("vref", "pbias", "ready", "tclamp", "trise", "tfall", "pgood", "vstore")

# The margin moves by about 10 degrees a decade of shunt current, so a run within 10 % of its
# current (0.04 decade) reads its own point to better than a degree. Further off, it is refused.
SHUNT_TOLERANCE = 0.10


def settled(folder, prefixes, names):
    """Node voltages at the last point of state.data."""
    with open(pathlib.Path(folder) / "state.data") as handle:
        columns = handle.readline().split()
        last = None
        for line in handle:
            last = line.split()
    if last is None or len(last) != len(columns):
        raise spice.SimulationError(f"no settled state in {folder}/state.data")
    return {name: float(value) for name, value in zip(columns, last)
            if name.startswith(prefixes) or name in names}


# forced starts of each deck, tried in turn until ngspice completes: the reference's core node;
# for the clamp deck also the storage level that PBIAS starts at; for the pg deck last runs at
# finer time steps, because in 5 of 160 samples ngspice stopped on 'timestep too small' from
# every start at 1 us (failure note "Power-good ramp stopped on the solver's time step"); for
# the startup deck a last run at a third of its time step, for the same reason
CORE_ONLY = [{"core": core} for core in trim.CORE_STARTS]
STARTS = {"clamp": [{"core": core, "level": level} for level in (1.2, 1.1) for core in trim.CORE_STARTS],
          "pg": CORE_ONLY + [{"core": trim.CORE_STARTS[0], "tstep": step} for step in ("0.5u", "0.3u")],
          "startup": CORE_ONLY + [{"core": trim.CORE_STARTS[0], "steps": 10000}]}


def pgood_edges(path, start, stop):
    """Rises and falls of PGOOD through half of VSTORE from start to stop, from the wrdata file
    of the whole run (time, v(vstore), v(pgood)); a file that does not cover 0 to stop fails."""
    header, rows = port.read_rows(path, spice.SimulationError)
    if header != ["time", "v(vstore)", "v(pgood)"]:
        raise spice.SimulationError(f"{path}: columns {' '.join(header)!r}, not time v(vstore) v(pgood)")
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: no finite waveform")
    time, vstore, pgood = data.T
    if np.any(np.diff(time) < 0):
        raise spice.SimulationError(f"{path}: time goes back")
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9) or not 0 <= start < stop:
        raise spice.SimulationError(f"{path}: {time[0]:.6g} to {time[-1]:.6g} s does not cover "
                                    f"the window {start:.6g} to {stop:.6g} s")
    window = (time >= start) & (time <= stop)
    high = (pgood > 0.5 * vstore)[window].astype(int)
    steps = np.diff(high)
    return int(np.sum(steps > 0)), int(np.sum(steps < 0))


def started(folder, bench, header, netlist, params):
    """One run of the deck from each forced start in turn until ngspice completes."""
    return spice.run_started(folder, bench,
                             lambda start: spice.deck(bench, header, netlist, {**params, **start}),
                             STARTS.get(bench, CORE_ONLY))


def reference_state(folder, header, netlist, code, params=None):
    """The housekeeping settled at the run's storage level (benches/settle.sp)."""
    started(folder, "settle", header, netlist, {"code": code, **(params or {})})
    state = settled(folder, ("xref.",), ("vref", "pbias", "ready", "vstore"))
    if not state.get("vref", 0) > trim.DEAD_VREF:
        raise spice.SimulationError(f"VREF is {state.get('vref')} V after the settle run at {state['vstore']} V, "
                                    f"so the forced start did not hold")
    return {name: value for name, value in state.items() if name != "vstore"}


def regulated_state(folder, header, netlist, code):
    """The regulated clamp loop of this corner and sample, from the clamp deck."""
    started(folder, "clamp", header, netlist, {"code": code, "keep_state": 1})
    return settled(folder, STATE_PREFIXES, STATE_NODES)


def stab_run(folder, header, netlist, code):
    """The stab deck from the regulated state of the clamp deck, its supply set from the
    regulated storage level; refused where the shunt is off the run's current."""
    state = regulated_state(folder, header, netlist, code)
    guesses = " ".join(f"v({name})={value:.6g}" for name, value in sorted(state.items()))
    lines = [f".nodeset {guesses} v(drain)={state['vstore']:.6g}"]
    figures = spice.run(folder, "stab", spice.deck("stab", header, netlist,
                                                   {"code": code, "vregulated": f"{state['vstore']:.6g}"}, lines))
    figures["vstore_regulated_v"] = state["vstore"]
    check_shunt(figures)
    return figures


def check_shunt(figures):
    """Refuses a stab run whose shunt is off the current that the run asked for."""
    current, target = spice.require(figures, "ishunt_op_ua", "ishunt_target_ua")
    if not abs(current - target) <= SHUNT_TOLERANCE * abs(target):
        raise spice.SimulationError(
            f"shunt carries {current:.4g} uA at the operating point against {target:.4g} uA asked, "
            f"more than {SHUNT_TOLERANCE:.0%} off, so this run would measure another point")


def chain_run(folder, header, netlist, code, params=None):
    """The rf deck from the housekeeping's settled state at the run's storage level; params
    set the run's conditions where the header does not."""
    state = reference_state(folder, header, netlist, code, params)
    starts = " ".join(f"v(xchip.{name})={value:.6g}" for name, value in sorted(state.items()))
    spice.run(folder, "rf", spice.deck("rf", header, netlist, {"code": code, **(params or {})}, [f".ic {starts}"]))


def model_bench(folder, header, netlist, code):
    """The fit runs, the fit and the comparison of harvester.model at this corner."""
    def whole_chain(sub):
        chain_run(sub, header, netlist, code, model.COMPARE)
        return port.figures(sub)

    def rest_current(sub):
        figures = started(sub, "leak", header, netlist, {"code": code, "temp": os.environ["SIGNOFF_TEMP"]})
        return spice.require(figures, "irect", log=f"in {sub}")[0]

    return model.bench(folder, header, netlist, code, os.environ.get("SIGNOFF_CORNER", ""), whole_chain, rest_current)


def trim_bench(folder, header, netlist, process):
    """The search at this corner, then the committed code against the one found; the table is
    read last, so that `make trim` gets the search's figures where no table exists yet."""
    found, rises, vrefs, ratio = trim.search(folder, header, netlist)
    steps = [abs(rises[code + 1] - rises[code]) for code in trim.CODES if code + 1 in rises]
    print(f"trim_code_found = {found}")
    print(f"ratio = {ratio:.6g}")
    for code, vref in zip(trim.CODES, vrefs):
        print(f"vref{code} = {vref:.6g}")
    print(f"rise_v = {rises[found]:.6g}")
    print(f"residual_mv = {1e3 * (rises[found] - trim.TARGET_RISE):.4g}")
    print(f"step_max_mv = {1e3 * max(steps):.4g}")
    print(f"step_min_mv = {1e3 * min(steps):.4g}")
    table_code = trim.code_for(process)
    print(f"code = {table_code}")
    print(f"code_error = {table_code - found}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = ("rf", "stab", "pg", "clamp", "iq", "startup", "leak", "leak_stages", "shunt", "trim", "model")
    if len(argv) != 1 or argv[0] not in kinds:
        print(f"usage: python3 -m harvester.bench {'|'.join(kinds)}", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        env = spice.environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = env["SIGNOFF_NETLIST"]
        process = os.environ.get("SIGNOFF_PROCESS", "")
        if kind == "trim":
            return trim_bench(folder, header, netlist, process)

        code = trim.code_for(process)
        print(f"trim_code = {code}")
        if kind == "model":
            return model_bench(folder, header, netlist, code)
        if kind == "rf":
            chain_run(folder, header, netlist, code)
            port.run(folder)
            ratings.run(folder)
            return 0
        if kind == "stab":
            figures = stab_run(folder, header, netlist, code)
        else:
            figures = started(folder, kind, header, netlist, {"code": code})
        for name, value in zip(FIGURES[kind], spice.require(figures, *FIGURES[kind])):
            print(f"{name} = {value:.6g}")
        if kind == "stab":
            print(f"vstore_regulated_v = {figures['vstore_regulated_v']:.6g}")
        if kind == "pg":
            start, stop = spice.require(figures, "ramp_start_s", "ramp_end_s")
            rises, falls = pgood_edges(folder / "pg.data", start, stop)
            print(f"pgood_rises = {rises}")
            print(f"pgood_falls = {falls}")
        if kind == "startup":
            for name in STARTUP_DIAGNOSTICS:
                if name in figures:
                    print(f"{name} = {figures[name]:.6g}")

    except (spice.SimulationError, port.MeasurementError, trim.TrimError, fit.FitError, OSError, KeyError) as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
