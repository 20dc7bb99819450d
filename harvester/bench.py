"""Command benches pg, clamp and iq: trim search on nominal models, then the sample's own run."""

import os
import pathlib
import sys

from harvester import spice, trim

RAMP_LOW = 0.85
RAMP_HIGH = 1.10
RAMP_SECONDS = 2e-3
SETTLE_SECONDS = 200e-6
RESERVOIR = 1e-6
LOAD_OHMS = 50e3
CLAMP_SECONDS = 3e-3


def housekeeping(code, supply="vstore", shunt="vstore", suffix=""):
    """Reference, divider, detector and clamp on one storage node, as the top level joins them."""
    s = suffix
    return [
        f"xref{s} {supply} 0 {trim.strap(code, supply)} vref{s} pbias{s} ready{s} reference",
        f"xdivider{s} {supply} 0 tfall{s} trise{s} tclamp{s} divider",
        f"xdetector{s} {supply} 0 vref{s} trise{s} tfall{s} pbias{s} ready{s} pgood{s} detector",
        f"xclamp{s} {supply} {shunt} 0 vref{s} tclamp{s} pbias{s} ready{s} clamp",
        f"cmcu{s} pgood{s} 0 5p",
        f".ic v(xref{s}.core)={trim.CORE_IC}",
    ]


def pg_deck(header, netlist, code):
    """Storage node ramped up then down through both thresholds from a 100 ohm source."""
    rise_end = SETTLE_SECONDS + RAMP_SECONDS
    stop = SETTLE_SECONDS + 2 * RAMP_SECONDS
    lines = ["pg: power-good thresholds on a slow storage ramp", header, f".include {netlist}",
             f"vramp ramp 0 pwl(0 {RAMP_LOW} {SETTLE_SECONDS} {RAMP_LOW} {rise_end} {RAMP_HIGH} {stop} {RAMP_LOW})",
             "rsource ramp vstore 100", "cstore vstore 0 10n"]
    lines += housekeeping(code)
    lines += [
        ".control",
        f"tran 1u {stop} 0 1u",
        "let pgood_share = v(pgood) / v(vstore)",
        f"meas tran vrise_v find v(vstore) when pgood_share=0.5 rise=1 from={SETTLE_SECONDS}",
        f"meas tran vfall_v find v(vstore) when pgood_share=0.5 fall=1 from={rise_end}",
        f"meas tran pgood_settle_v max v(pgood) from=0 to={SETTLE_SECONDS}",
        f"meas tran vref_v find v(vref) at={SETTLE_SECONDS}",
        "let hysteresis_mv = 1000*(vrise_v - vfall_v)",
        'echo "hysteresis_mv = $&hysteresis_mv"',
        ".endc", ".end", ""]
    return "\n".join(lines)


def clamp_deck(header, netlist, code, ishunt):
    """Regulated storage node: a DC source current into 50 kohm, the reservoir and the shunt."""
    supply = spice.header_param(header, "vdd") or 1.2
    feed = 1.2 / LOAD_OHMS + ishunt
    lines = ["clamp: setpoint with the shunt sinking ishunt beside 50 kohm", header, f".include {netlist}",
             f"ifeed 0 vstore pwl(0 0 10u {feed})", f"rload vstore 0 {LOAD_OHMS}",
             f"creservoir vstore 0 {RESERVOIR}", f".ic v(vstore)={supply}"]
    lines += housekeeping(code)
    window = CLAMP_SECONDS - 0.5e-3
    lines += [
        ".control",
        f"tran 2u {CLAMP_SECONDS} 0 2u",
        f"meas tran vset_v avg v(vstore) from={window} to={CLAMP_SECONDS}",
        f"meas tran vstore_min_v min v(vstore) from={window} to={CLAMP_SECONDS}",
        f"meas tran vstore_max_v max v(vstore) from={window} to={CLAMP_SECONDS}",
        f"meas tran vref_v avg v(vref) from={window} to={CLAMP_SECONDS}",
        ".endc", ".end", ""]
    return "\n".join(lines)


def iq_deck(header, netlist, codes):
    """Housekeeping current from its own storage source, shunt drain fed apart, one copy per code."""
    supply = spice.header_param(header, "vdd") or 1.2
    lines = ["iq: housekeeping current after start-up", header, f".include {netlist}"]
    for index, code in enumerate(codes):
        lines.append(f"vstore{index} vstore{index} 0 {supply}")
        lines.append(f"vshunt{index} vshunt{index} 0 {supply}")
        lines += housekeeping(code, f"vstore{index}", f"vshunt{index}", str(index))
    stop = 1e-3
    lines += [".control", f"tran 1u {stop} 0 2u"]
    for index in range(len(codes)):
        lines.append(f"let draw{index} = -1e9*i(vstore{index})")
        lines.append(f"meas tran iq{index}_na avg draw{index} from={stop / 2} to={stop}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("pg", "clamp", "iq"):
        print("usage: python3 -m harvester.bench pg|clamp|iq", file=sys.stderr)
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
        if kind == "pg":
            figures = spice.run(folder, "pg", pg_deck(header, netlist, code))
            names = ("vrise_v", "vfall_v", "hysteresis_mv", "pgood_settle_v", "vref_v")
        elif kind == "clamp":
            ishunt = float(os.environ.get("SIGNOFF_ISHUNT", "10e-6"))
            figures = spice.run(folder, "clamp", clamp_deck(header, netlist, code, ishunt))
            names = ("vset_v", "vstore_min_v", "vstore_max_v", "vref_v")
        else:
            codes = [code, max(code - 1, 0), min(code + 1, 7)]
            figures = spice.run(folder, "iq", iq_deck(header, netlist, codes))
            iq, low, high = spice.require(figures, "iq0_na", "iq1_na", "iq2_na")
            figures = {"iq_na": iq, "iq_code_down_na": low, "iq_code_up_na": high,
                       "iq_trim_step_pct": 100 * max(abs(low - iq), abs(high - iq)) / iq}
            names = tuple(figures)
        for name, value in zip(names, spice.require(figures, *names)):
            print(f"{name} = {value:.6g}")
    except (spice.SimulationError, OSError) as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
