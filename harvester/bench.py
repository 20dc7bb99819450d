"""Command benches pg, clamp and iq: trim search on nominal models, then the sample's own run."""

import os
import pathlib
import sys

from harvester import port, spice, trim

RAMP_LOW = 0.85
RAMP_HIGH = 1.10
RAMP_SECONDS = 2e-3
SETTLE_SECONDS = 3e-3
RESERVOIR = 1e-6
LOAD_OHMS = 50e3
CLAMP_SECONDS = 4e-3
UNIT_NA = 20.0
HOLD_SECONDS = 200e-6
SETPOINT = 1.2
REFERENCE_SETTLE = 3e-3


def housekeeping(code, supply="vstore", shunt="vstore", suffix="", core=trim.CORE_IC, level=1.2, forced=True):
    """Reference, divider, detector and clamp on one storage node, as the top level joins them;
    the reference forced on at the storage level, unless it is to start by itself."""
    s = suffix
    lines = [
        f"xref{s} {supply} 0 {trim.strap(code, supply)} vref{s} pbias{s} ready{s} reference",
        f"xdivider{s} {supply} 0 tfall{s} trise{s} tclamp{s} divider",
        f"xdetector{s} {supply} 0 vref{s} trise{s} tfall{s} pbias{s} ready{s} pgood{s} detector",
        f"xclamp{s} {supply} {shunt} 0 vref{s} tclamp{s} pbias{s} ready{s} clamp",
        f"cmcu{s} pgood{s} 0 5p",
    ]
    return lines + (trim.forced_start(f"xref{s}", f"pbias{s}", level, core) if forced else [])


def pg_deck(header, netlist, code, core=trim.CORE_IC):
    """Storage node ramped up then down through both thresholds from a 100 ohm source."""
    rise_end = SETTLE_SECONDS + RAMP_SECONDS
    stop = SETTLE_SECONDS + 2 * RAMP_SECONDS
    lines = ["pg: power-good thresholds on a slow storage ramp", header, spice.NANOAMPERE_OPTIONS, f".include {netlist}",
             f"vramp ramp 0 pwl(0 {RAMP_LOW} {SETTLE_SECONDS} {RAMP_LOW} {rise_end} {RAMP_HIGH} {stop} {RAMP_LOW})",
             "rsource ramp vstore 100", f"creservoir vstore 0 {RESERVOIR}"]
    lines += housekeeping(code, core=core, level=RAMP_LOW)
    lines += [
        ".control",
        f"tran 1u {stop} 0 1u",
        "rusage time",
        "let pgood_share = v(pgood) / v(vstore)",
        f"meas tran vrise_v find v(vstore) when pgood_share=0.5 rise=1 from={SETTLE_SECONDS}",
        f"meas tran vfall_v find v(vstore) when pgood_share=0.5 fall=1 from={rise_end}",
        f"meas tran pgood_settle_v max v(pgood) from=0 to={SETTLE_SECONDS}",
        f"meas tran vref_v find v(vref) at={SETTLE_SECONDS}",
        "let hysteresis_mv = 1000*(vrise_v - vfall_v)",
        'echo "hysteresis_mv = $&hysteresis_mv"',
        ".endc", ".end", ""]
    return "\n".join(lines)


def clamp_deck(header, netlist, code, ishunt, core=trim.CORE_IC, dump=False):
    """Regulated storage node: a DC source current into 50 kohm, the reservoir and the shunt."""
    # the storage node is the clamp's own supply, so it starts at the setpoint whatever the corner's vdd
    supply = SETPOINT
    feed = SETPOINT / LOAD_OHMS + ishunt
    lines = ["clamp: setpoint with the shunt sinking ishunt beside 50 kohm", header, spice.NANOAMPERE_OPTIONS, f".include {netlist}",
             f"ifeed 0 vstore dc {feed}", f"rload vstore 0 {LOAD_OHMS}",
             f"creservoir vstore 0 {RESERVOIR}",
             # held at the supply first, so a hard operating point cannot leave the reservoir low
             f"vhold hold 0 {supply}", "shold hold vstore release 0 holdswitch",
             f"vrelease release 0 pwl(0 1 {HOLD_SECONDS} 1 {HOLD_SECONDS * 1.01} 0)",
             ".model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    lines += housekeeping(code, core=core)
    window = CLAMP_SECONDS - 0.5e-3
    lines += [
        ".control",
        f"tran 2u {CLAMP_SECONDS} 0 2u",
        "rusage time",
        f"meas tran vset_v avg v(vstore) from={window} to={CLAMP_SECONDS}",
        f"meas tran vstore_min_v min v(vstore) from={window} to={CLAMP_SECONDS}",
        f"meas tran vstore_max_v max v(vstore) from={window} to={CLAMP_SECONDS}",
        f"meas tran vref_v avg v(vref) from={window} to={CLAMP_SECONDS}",
        *(["set wr_singlescale", "set wr_vecnames", "wrdata settle.data all"] if dump else []),
        ".endc", ".end", ""]
    return "\n".join(lines)


def iq_deck(header, netlist, codes, core=trim.CORE_IC):
    """Housekeeping current from its own storage source, shunt drain fed apart, one copy per code."""
    supply = spice.header_param(header, "vdd") or 1.2
    lines = ["iq: housekeeping current after start-up", header, spice.NANOAMPERE_OPTIONS, f".include {netlist}"]
    for index, code in enumerate(codes):
        lines.append(f"vstore{index} vstore{index} 0 {supply}")
        lines.append(f"vshunt{index} vshunt{index} 0 {supply}")
        lines += housekeeping(code, f"vstore{index}", f"vshunt{index}", str(index), core, supply)
    stop = 1e-3
    lines += [".control", f"tran 1u {stop} 0 2u", "rusage time"]
    for index in range(len(codes)):
        lines.append(f"let draw{index} = -1e9*i(vstore{index})")
        lines.append(f"meas tran iq{index}_na avg draw{index} from={stop / 2} to={stop}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def startup_deck(header, netlist, code, tramp, core=trim.CORE_IC):
    """Reference on a storage ramp from 0 V against a copy forced on, plus a housekeeping ramp to 0.95 V."""
    top = 1.2
    stop = 1.05 * tramp
    step = tramp / 3000
    early = 0.95
    lines = ["startup: reference start-up on a slow storage ramp, against a forced start", header,
             spice.NANOAMPERE_OPTIONS, f".include {netlist}",
             # the reference, loaded by the clamp and divider, ramped to the top for the row's figure
             f"vsource source 0 pwl(0 0 {tramp} {top} {2 * tramp} {top})",
             "rsource source ramp 1k", "creservoir ramp 0 1u",
             f"xref ramp 0 {trim.strap(code, 'ramp')} vref pbias ready reference",
             "xdivider ramp 0 tfall trise tclamp divider",
             "xclamp ramp ramp 0 vref tclamp pbias ready clamp",
             "xunit unit pbias ramp ramp sg13_lv_pmos w=1u l=4u ng=1", "vunit unit 0 0",
             # the whole housekeeping on a ramp that stops short of the power-good threshold: PGOOD and
             # the shunt must stay off all the way up
             f"vearly early_source 0 pwl(0 0 {tramp * early / top} {early} {2 * tramp} {early})",
             "rearly early_source early 1k", "cearly early 0 1u", "vshunt early shunt 0"]
    lines += housekeeping(code, "early", "shunt", "_early", forced=False)
    lines += [f"vforced forced 0 {top}",
              f"xforced forced 0 {trim.strap(code, 'forced')} vref_forced pbias_forced ready_forced reference",
              "xunit_forced unit_forced pbias_forced forced forced sg13_lv_pmos w=1u l=4u ng=1",
              "vunit_forced unit_forced 0 0",
              *trim.forced_start("xforced", "pbias_forced", top, core),
              ".control",
              f"tran {step} {stop} 0 {step}",
              "rusage time",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata startup.data v(ramp) v(vref) v(ready) v(pgood_early)",
              f"meas tran forced_vref_v find v(vref_forced) at={stop}",
              f"meas tran forced_unit find i(vunit_forced) at={stop}",
              "let forced_unit_na = forced_unit*1e9",
              'echo "forced_unit_na = $&forced_unit_na"',
              # the forced copy must really run, or a dead start-up would compare equal to itself
              f"if forced_unit_na < {UNIT_NA / 2}",
              '  echo "refused: the forced start left the core under half its current"',
              "  quit 1",
              "end",
              "let vref_error = abs(forced_vref_v/0.4 - 1)",
              "if vref_error > 0.1",
              '  echo "refused: the forced start gave VREF outside 10 % of 0.4 V"',
              "  quit 1",
              "end",
              "let band = abs(v(vref) - forced_vref_v) - 0.02*forced_vref_v",
              "let tvalid = -1",
              "meas tran tvalid when band=0 cross=last",
              # a reference that never comes within 2 % has no ready level on this ramp, so the
              # top of the ramp is printed as its bound, which fails the row
              "if tvalid < 0",
              '  echo "VREF never came within 2 % of the forced value below the top of the ramp"',
              f"  let vready_v = {top}",
              '  echo "vready_v = $&vready_v"',
              "else",
              "  meas tran vready_v find v(ramp) at=tvalid",
              "end",
              "let unit_current = i(vunit)",
              f"meas tran tcore when unit_current={UNIT_NA / 2 * 1e-9} rise=1",
              "meas tran vcore_start_v find v(ramp) at=tcore",
              "let ready_share = v(ready) / (v(ramp) + 1e-3)",
              "meas tran tready when ready_share=0.5 rise=last",
              "meas tran vready_high_v find v(ramp) at=tready",
              "meas tran pgood_early_v max v(pgood_early)",
              "let shunt_ua = 1e6*i(vshunt)",
              "meas tran shunt_early_ua max shunt_ua",
              ".endc", ".end", ""]
    return "\n".join(lines)


def settle_deck(header, netlist, code, vstore, core=trim.CORE_IC):
    lines = ["reference on-state at the storage level of the run", header, spice.NANOAMPERE_OPTIONS,
             f".include {netlist}", f"vstore vstore 0 {vstore}"]
    lines += housekeeping(code, core=core, level=vstore)
    lines += [".control", f"tran 2u {REFERENCE_SETTLE} 0 2u", "rusage time",
              "set wr_singlescale", "set wr_vecnames", "wrdata settle.data all", ".endc", ".end", ""]
    return "\n".join(lines)


def settled(folder, prefixes, names):
    """Node voltages at the last point of settle.data, for the nodes a later deck starts from."""
    with open(pathlib.Path(folder) / "settle.data") as handle:
        columns = handle.readline().split()
        last = None
        for line in handle:
            last = line.split()
    if last is None or len(last) != len(columns):
        raise spice.SimulationError(f"no settled state in {folder}/settle.data")
    return {name: float(value) for name, value in zip(columns, last)
            if name.startswith(prefixes) or name in names}


def regulated_state(header, netlist, code, ishunt, folder):
    """Every node of the regulated clamp loop at this corner and sample, from the clamp bench's run."""
    spice.run_started(folder, "settle", lambda core: clamp_deck(header, netlist, code, ishunt, core, dump=True),
                      trim.CORE_STARTS)
    return settled(folder, ("xref.", "xclamp.", "xdivider."), ("vref", "pbias", "ready", "tclamp", "vstore"))


def reference_state(header, netlist, code, vstore, folder):
    """On-state node voltages of the reference at this corner and sample, after it settles."""
    spice.run_started(folder, "settle", lambda core: settle_deck(header, netlist, code, vstore, core),
                      trim.CORE_STARTS)
    state = settled(folder, ("xref.",), ("vref", "pbias", "ready"))
    if not state.get("ready", 0) > 0.5 * vstore:
        raise spice.SimulationError(f"READY is low after {REFERENCE_SETTLE * 1e3:g} ms at {vstore} V")
    return state


def rf_deck(header, netlist, code, conditions, state):
    """The rf bench's deck with this corner's trim straps and the reference started in its on state."""
    text = (spice.ROOT / "benches" / "rf.sp").read_text()
    title, body = text.split("\n", 1)
    strap = "xchip rfp rfn vstore 0 0 vstore vstore pgood harvester"
    if strap not in body or ".ic v(xchip.xref.core)=0.15\n" not in body:
        raise spice.SimulationError("benches/rf.sp no longer has the strap or core lines this bench rewrites")
    body = body.replace(strap, f"xchip rfp rfn vstore 0 {trim.strap(code)} pgood harvester")
    starts = " ".join(f"v(xchip.{name})={value:.6g}" for name, value in sorted(state.items()))
    body = body.replace(".ic v(xchip.xref.core)=0.15\n", f".ic {starts}\n")
    params = "".join(f".param {name}={value}\n" for name, value in conditions.items())
    body = body.replace("\n.end", f"\n{params}.end")
    return "\n".join([title, header, f".include {netlist}", body])


def stab_deck(header, netlist, code, conditions, state):
    """The stab bench's deck with this corner's trim straps and the reference's settled state as a node set."""
    text = (spice.ROOT / "benches" / "stab.sp").read_text()
    title, body = text.split("\n", 1)
    strap = "xref vstore 0 0 vstore vstore vref pbias ready reference"
    marker = ".nodeset v(xref.core)=0.15 v(xref.kick)=0 v(pbias)=0.85 v(vref)=0.4 v(vstore)=1.2 v(drain)=1.2\n"
    if strap not in body or marker not in body:
        raise spice.SimulationError("benches/stab.sp no longer has the strap or node set lines this bench rewrites")
    body = body.replace(strap, f"xref vstore 0 {trim.strap(code)} vref pbias ready reference")
    guesses = " ".join(f"v({name})={value:.6g}" for name, value in sorted(state.items()))
    body = body.replace(marker, f".nodeset {guesses} v(drain)={state['vstore']:.6g}\n")
    params = "".join(f".param {name}={value}\n" for name, value in conditions.items())
    body = body.replace("\n.end", f"\n{params}.end")
    return "\n".join([title, header, f".include {netlist}", body])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("rf", "stab", "pg", "clamp", "iq", "startup"):
        print("usage: python3 -m harvester.bench rf|stab|pg|clamp|iq|startup", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        env = spice.environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = env["SIGNOFF_NETLIST"]
        code, rises = trim.search(folder, env["SIGNOFF_HEADER"], netlist)
        print(f"trim_code = {code}")
        print(f"trim_rise_v = {rises[code]:.5f}")
        if kind == "rf":
            conditions = {name: float(os.environ[f"SIGNOFF_{name.upper()}"])
                          for name in ("freq", "pin_dbm", "vstore", "rload")}
            state = reference_state(header, netlist, code, conditions["vstore"], folder)
            spice.run(folder, "rf", rf_deck(header, netlist, code, conditions, state))
            figures = port.run(folder)
            return 0 if figures["drift_mv"] is not None else 1
        if kind == "stab":
            conditions = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("cext", "ishunt")}
            state = regulated_state(header, netlist, code, conditions["ishunt"], folder)
            figures = spice.run(folder, "stab", stab_deck(header, netlist, code, conditions, state))
            names = ("vstore_op_v", "ishunt_op_ua", "loop_gain_dc", "fc_hz", "pm_tian_deg",
                     "pm_current_deg", "pm_diff_deg", "pm_deg")
        elif kind == "pg":
            figures = spice.run_started(folder, "pg", lambda core: pg_deck(header, netlist, code, core),
                                        trim.CORE_STARTS)
            names = ("vrise_v", "vfall_v", "hysteresis_mv", "pgood_settle_v", "vref_v")
        elif kind == "clamp":
            ishunt = float(os.environ.get("SIGNOFF_ISHUNT", "10e-6"))
            figures = spice.run_started(folder, "clamp",
                                        lambda core: clamp_deck(header, netlist, code, ishunt, core),
                                        trim.CORE_STARTS)
            names = ("vset_v", "vstore_min_v", "vstore_max_v", "vref_v")
        elif kind == "startup":
            tramp = float(os.environ.get("SIGNOFF_TRAMP", "1.0"))
            figures = spice.run_started(folder, "startup",
                                        lambda core: startup_deck(header, netlist, code, tramp, core),
                                        trim.CORE_STARTS)
            names = ("vready_v", "forced_vref_v", "forced_unit_na", "pgood_early_v", "shunt_early_ua")
            # where the core never starts these two have no value, and the row fails on vready_v
            for name in ("vcore_start_v", "vready_high_v"):
                if name in figures:
                    print(f"{name} = {figures[name]:.6g}")
        else:
            codes = [code, max(code - 1, 0), min(code + 1, 7)]
            figures = spice.run_started(folder, "iq", lambda core: iq_deck(header, netlist, codes, core),
                                        trim.CORE_STARTS)
            iq, low, high = spice.require(figures, "iq0_na", "iq1_na", "iq2_na")
            figures = {"iq_na": iq, "iq_code_down_na": low, "iq_code_up_na": high,
                       "iq_trim_step_pct": 100 * max(abs(low - iq), abs(high - iq)) / iq}
            names = tuple(figures)
        for name, value in zip(names, spice.require(figures, *names)):
            print(f"{name} = {value:.6g}")
    except (spice.SimulationError, port.MeasurementError, OSError, KeyError) as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
