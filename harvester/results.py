"""Writes the result tables of the README and the datasheet from one sign-off run.

    python3 -m harvester.results [RUN_FOLDER]

RUN_FOLDER is the sign-off run's folder (default build/signoff/harvester). Each table is
replaced between its two marker lines, and the first line of each says which run made it.
The rows, limits and worst values come from the run's own table (spec/table.md) and
report.json; the electrical characteristics from its values.csv and, for figures that no row
judges, from the benches' command logs; the power terms from the rf runs at each corner; the
CPU seconds from the ngspice logs; the loss split from an .ac run of spice/application.spice.
The drawn cells' runs are read beside RUN_FOLDER, and the schematic comparison from
build/schematic beside its build folder (RUN_FOLDER/../../schematic).
"""

import collections
import csv
import datetime
import json
import math
import pathlib
import subprocess
import sys
import tomllib

from harvester import cpu, spice, trim
from harvester.network import load_impedances
from harvester.split import rows as split_rows

README = pathlib.Path("README.md")
DATASHEET = pathlib.Path("doc/datasheet.rst")
CONFIGS = pathlib.Path("signoff")
TYPICAL = "tt"

# the rf runs whose power terms are tabled and plotted, by band
BANDS = {"915 MHz, VSTORE 0.9 V": {"freq": 915e6, "pin_dbm": -10, "rload": 50e3, "vstore": 0.9},
         "2.45 GHz, VSTORE 0.7 V": {"freq": 2.45e9, "pin_dbm": -10, "rload": 50e3, "vstore": 0.7}}
POWER_TERMS = [("p_in_ac_uw", "P_IN,AC", "uW"), ("p_loss_imn_uw", "P_LOSS,IMN", "uW"),
               ("p_loss_rec_uw", "P_LOSS,REC", "uW"), ("p_out_dc_uw", "P_OUT,DC", "uW"),
               ("pce_pct", "efficiency", "%"), ("s11_db", "S11", "dB"),
               ("i_hold_ua", "held current", "uA"), ("drift_mv", "storage drift", "mV"),
               ("c_chip_ff", "differential pin capacitance", "fF")]


class ResultsError(Exception):
    pass


def run_name(folder, config="harvester"):
    """The run that made the tables: signoff's version, its verdict, the date and the commit."""
    report = json.loads((folder / "report.json").read_text())
    when = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    return (f"`signoff run signoff/{config}.toml` (signoff {report['version']}, verdict {report['verdict']}, "
            f"{when:%Y-%m-%d %H:%M} UTC, sources of commit {commit or 'unknown'})")


def configuration(path):
    """A sign-off configuration with the file it includes merged in (lists joined)."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in configuration(name).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def where_fields(where):
    """Corner and conditions of a run as signoff words it ("tt temp=0 sample 6"), the sample left out."""
    words = where.split()
    if not words:
        raise ResultsError("a run with no corner")
    conditions = {}
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            index += 2
            continue
        key, equals, value = words[index].partition("=")
        if not equals:
            raise ResultsError(f"cannot read the run's conditions {where!r}")
        try:
            conditions[key] = float(value)
        except ValueError:
            conditions[key] = value
        index += 1
    return words[0], conditions


def matches(value, run_value):
    if isinstance(value, str) or isinstance(run_value, str):
        return str(value) == str(run_value)
    return math.isclose(value, run_value, rel_tol=1e-9, abs_tol=1e-15)


def at(where, corner, conditions):
    """Whether a run is at the corner and meets every given condition; a condition given as a
    tuple is met by any of its values."""
    run_corner, run_conditions = where_fields(where)
    if run_corner != corner:
        return False
    for key, value in conditions.items():
        if key not in run_conditions:
            return False
        values = value if isinstance(value, tuple) else (value,)
        if not any(matches(choice, run_conditions[key]) for choice in values):
            return False
    return True


def bench_runs(folder, bench):
    """Each run of a bench as (where, figures printed in its command log)."""
    runs = []
    spec = pathlib.Path(folder) / "spec" / bench
    if not spec.is_dir():
        return runs
    for run in sorted(path for path in spec.iterdir() if path.is_dir()):
        header = run / "header.spice"
        if not header.is_file():
            raise ResultsError(f"no header.spice in {run}, so its corner is unknown")
        first = header.read_text().splitlines()[:1]
        if not first or not first[0].startswith("*"):
            raise ResultsError(f"{header} does not begin with the run's corner")
        figures = {}
        for log in ("command.log", "run.log"):
            if (run / log).is_file():
                figures.update(spice.printed((run / log).read_text(errors="replace")))
        runs.append((first[0].lstrip("*").strip(), figures))
    return runs


def band_run(runs, corner, band):
    """What the one rf run at the corner and the band printed."""
    found = [figures for where, figures in runs if at(where, corner, BANDS[band])]
    if len(found) != 1:
        raise ResultsError(f"{len(found)} rf runs at {corner}, {band}, expected one")
    return found[0]


def markdown_rows(text):
    """Cells of a Markdown table, the separator line left out."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if all(set(cell) <= set("-: ") for cell in cells):
            continue
        found.append(cells)
    if len(found) < 2:
        raise ResultsError("the run's table has no rows")
    return found


def row_names():
    """Each row's description, as the run's table prints it, against the row's name."""
    names = {}
    for path in (pathlib.Path("signoff/harvester.limits.toml"), pathlib.Path("signoff/harvester.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            names[row.get("about", row["name"])] = row["name"]
    return names


def named(rows):
    """The run's table with the row's name put first."""
    names = row_names()
    found = [["Name"] + rows[0]]
    for row in rows[1:]:
        if row[0] not in names:
            raise ResultsError(f"no row of the configuration is described as {row[0]!r}")
        found.append([names[row[0]]] + row)
    return found


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell if cell else ' '}")
    return "\n".join(lines)


def markdown(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def typical_rf_figures(folder):
    """What the rf runs at tt printed, by band, from their command logs."""
    runs = bench_runs(folder, "rf")
    return {band: band_run(runs, TYPICAL, band) for band in BANDS}


def comparison_rows(extracted, schematic):
    """Each RF figure at tt on the schematic and on the extraction, by band."""
    sides = {"schematic": typical_rf_figures(schematic), "extraction": typical_rf_figures(extracted)}
    rows = [["Figure"] + [f"{band}, {side}" for band in BANDS for side in sides]]
    for key, label, unit in POWER_TERMS:
        values = []
        for band in BANDS:
            for side, columns in sides.items():
                if key not in columns[band]:
                    raise ResultsError(f"{key} not printed by the rf run at {band} on the {side}")
                values.append(f"{columns[band][key]:.4g}")
        rows.append([f"{label} ({unit})"] + values)
    return rows


def number(value):
    """Four significant digits, trailing zeros kept; a whole number such as a trim code as it is."""
    if value == int(value) and abs(value) < 1e4:
        return f"{value:.0f}"
    return f"{value:#.4g}"


def spread(values):
    return f"{number(min(values))} to {number(max(values))}"


def power_rows(folder, corners):
    """Each power term by band, at tt and from least to greatest over the corners."""
    runs = bench_runs(folder, "rf")
    columns = {band: {corner: band_run(runs, corner, band) for corner in corners} for band in BANDS}
    rows = [["Term"] + [f"{band}, {heading}" for band in BANDS for heading in (TYPICAL, "corners")]]
    for key, label, unit in POWER_TERMS:
        values = []
        for band, figures in columns.items():
            missing = [corner for corner in corners if key not in figures[corner]]
            if missing:
                raise ResultsError(f"{key} not printed by the rf run at {', '.join(missing)}, {band}")
            values += [number(figures[TYPICAL][key]), spread([figures[corner][key] for corner in corners])]
        rows.append([f"{label} ({unit})"] + values)
    return rows


class Run:
    """One sign-off run read against its configuration: values.csv first, else the command logs."""

    def __init__(self, folder, config):
        self.folder = pathlib.Path(folder)
        self.config = config
        self.corners = [corner["name"] for corner in config.get("corner", [])]
        figures = {row["name"]: row["figure"] for row in config.get("spec", [])}
        table = self.folder / "spec" / "values.csv"
        if not table.is_file():
            raise ResultsError(f"no values.csv in {table.parent}")
        self.judged = collections.defaultdict(dict)
        with open(table, newline="") as handle:
            for line in csv.DictReader(handle):
                if line["row"] not in figures:
                    raise ResultsError(f"{table} has row {line['row']}, which the configuration lacks")
                value = line["value"].strip()
                self.judged[figures[line["row"]]][line["where"]] = float(value) if value else None
        self.printed = {}

    def values(self, figure, corner, conditions):
        """The figure's values at the corner under the conditions, and how many runs were there."""
        bench, name = figure.split(".", 1)
        if bench not in self.printed:
            self.printed[bench] = bench_runs(self.folder, bench)
        found = {where: figures.get(name) for where, figures in self.printed[bench] if at(where, corner, conditions)}
        found.update((where, value) for where, value in self.judged.get(figure, {}).items()
                     if at(where, corner, conditions))
        return [value for value in found.values() if value is not None and math.isfinite(value)], len(found)

    def source(self, figure):
        """extraction where the figure's bench holds a drawn cell, else schematic; model figures say so."""
        bench = figure.split(".", 1)[0]
        drawn = {cell["name"] for cell in self.config.get("cell", []) if "layout" in cell}
        entries = [entry for entry in self.config.get("bench", []) if entry["name"] == bench]
        if not entries:
            raise ResultsError(f"no bench {bench} in the configuration")
        cells = entries[0].get("cell")
        if not cells:
            raise ResultsError(f"bench {bench} names no cells")
        netlist = "extraction" if drawn & set([cells] if isinstance(cells, str) else cells) else "schematic"
        if figure in MODEL_ONLY:
            return "model"
        if figure in MODEL_AGAINST_CIRCUIT:
            return f"model and {netlist}"
        return netlist


# figures of the Verilog-A model alone, and of the model against the transistors
MODEL_ONLY = {"model.pce_model_pct", "model.pce_min_pct", "model.i_store_ua", "model.t_charge_915_ms",
              "model.t_charge_2450_ms", "model.pce_min_dbm"} | {
    f"model.{name}_{band}" for name in ("voc", "voc_exp", "ro", "ro_exp") for band in ("915", "2450")}
MODEL_AGAINST_CIRCUIT = {"model.pce_error_pp", "model.residual_max_pp"}

# the clamp_6dbm row's run, in which the rectifier sees its largest swing
OVERDRIVE = {"freq": 915e6, "pin_dbm": -6, "rload": 50e3, "vstore": 1.32}

# parameter, figure, conditions, unit and the configuration whose run holds it
CHARACTERISTICS = [
    ("DC output, storage drift at VSTORE 0.9 V, 915 MHz", "rf.drift_mv", BANDS["915 MHz, VSTORE 0.9 V"], "mV",
     "harvester"),
    ("DC output, storage drift at VSTORE 0.7 V, 2.45 GHz", "rf.drift_mv", BANDS["2.45 GHz, VSTORE 0.7 V"], "mV",
     "harvester"),
    ("S11, 915 MHz", "rf.s11_db", BANDS["915 MHz, VSTORE 0.9 V"], "dB", "harvester"),
    ("S11, 2.45 GHz", "rf.s11_db", BANDS["2.45 GHz, VSTORE 0.7 V"], "dB", "harvester"),
    ("efficiency, 915 MHz", "rf.pce_pct", BANDS["915 MHz, VSTORE 0.9 V"], "%", "harvester"),
    ("efficiency, 2.45 GHz", "rf.pce_pct", BANDS["2.45 GHz, VSTORE 0.7 V"], "%", "harvester"),
    ("P_OUT,DC, 915 MHz", "rf.p_out_dc_uw", BANDS["915 MHz, VSTORE 0.9 V"], "uW", "harvester"),
    ("P_OUT,DC, 2.45 GHz", "rf.p_out_dc_uw", BANDS["2.45 GHz, VSTORE 0.7 V"], "uW", "harvester"),
    ("leakage, no RF, VSTORE held at 1.0 V, 70 C", "leak.leak_na", {}, "nA", "harvester"),
    ("quiescent current from 1.2 V", "iq.iq_na", {}, "nA", "harvester"),
    ("PGOOD rising threshold, 0 and 70 C, mismatch", "pg.vrise_v", {}, "V", "harvester"),
    ("PGOOD falling threshold, 0 and 70 C, mismatch", "pg.vfall_v", {}, "V", "harvester"),
    ("PGOOD hysteresis, 0 and 70 C, mismatch", "pg.hysteresis_mv", {}, "mV", "harvester"),
    ("clamp setpoint, shunt sinking 10 uA, 0 and 70 C, mismatch", "clamp.vset_v", {}, "V", "harvester"),
    ("shunt capacity, VSTORE held at 1.32 V", "shunt.ishunt_ua", {}, "uA", "clamp"),
    ("clamp loop phase margin, 1 to 100 uF, 1 to 100 uA", "stab.pm_deg", {"ishunt": (1e-6, 100e-6)}, "deg",
     "harvester"),
    ("clamp loop phase margin, 1 to 100 uF, 150 and 250 uA (0 dBm excess)", "stab.pm_deg",
     {"ishunt": (150e-6, 250e-6)}, "deg", "harvester"),
    ("start-up level, reference within 2 %, 1 s ramp from 0 V", "startup.vready_v", {"tramp": 1.0}, "V",
     "harvester"),
    ("VSTORE where READY rises, ramps from 0 V in 1 ms, 10 ms and 1 s", "startup.vready_high_v", {}, "V",
     "harvester"),
    ("VREF where READY rises, same ramps", "startup.vref_ready_v", {}, "V", "harvester"),
    ("PGOOD's highest level while VSTORE is under 0.9 V, same ramps", "startup.pgood_early_v", {}, "V",
     "harvester"),
    ("shunt's largest current while VSTORE is under 1.1 V, same ramps", "startup.shunt_early_ua", {}, "uA",
     "harvester"),
    ("trim code", "trim.code", {}, "", "harvester"),
    ("largest gate-source voltage of a rectifier device, -6 dBm, VSTORE 1.32 V", "rf.vgs_max_v", OVERDRIVE, "V",
     "harvester"),
    ("largest gate-drain voltage of a rectifier device, -6 dBm, VSTORE 1.32 V", "rf.vgd_max_v", OVERDRIVE, "V",
     "harvester"),
    ("largest drain-source voltage of a rectifier device, -6 dBm, VSTORE 1.32 V", "rf.vds_max_v", OVERDRIVE, "V",
     "harvester"),
    ("efficiency on transistors in the model bench, 915 MHz", "model.pce_transistor_pct", {}, "%", "harvester"),
    ("efficiency of the model, 915 MHz", "model.pce_model_pct", {}, "%", "harvester"),
    ("model error in efficiency, 915 MHz", "model.pce_error_pp", {}, "pp", "harvester"),
    ("least model efficiency, -14 to -4 dBm, 915 MHz, VSTORE held at 1.0 V", "model.pce_min_pct", {}, "%",
     "harvester"),
    ("model current into VSTORE held at 0.9 V, 915 MHz", "model.i_store_ua", {}, "uA", "harvester"),
]


# the fitted model at each corner
MODEL_PARAMETERS = [
    (f"{label}, {band_label}", f"model.{name}_{band}", {}, unit, "harvester")
    for band, band_label in (("915", "915 MHz"), ("2450", "2.45 GHz"))
    for name, label, unit in (("voc", "V_oc at -10 dBm", "V"), ("voc_exp", "exponent of V_oc", ""),
                              ("ro", "R_o at -10 dBm", "ohm"), ("ro_exp", "exponent of R_o", ""))
] + [
    ("reverse current at rest, VSTORE 1.0 V (leak deck, rectifier pin)", "model.i_rev_na", {}, "nA", "harvester"),
    ("largest fit residual in efficiency", "model.residual_max_pp", {}, "pp", "harvester"),
    ("power of the least efficiency, -14 to -4 dBm", "model.pce_min_dbm", {}, "dBm", "harvester"),
    (f"time to charge 1 uF from 0 V to {trim.TARGET_RISE:.2f} V, -10 dBm, 915 MHz, no load",
     "model.t_charge_915_ms", {}, "ms", "harvester"),
    (f"time to charge 1 uF from 0 V to {trim.TARGET_RISE:.2f} V, -10 dBm, 2.45 GHz, no load",
     "model.t_charge_2450_ms", {}, "ms", "harvester"),
]


ELECTRICAL_NOTE = (
    "The rf figures are at -10 dBm into 50 kohm. Where a corner has several runs (mismatch samples, "
    "temperatures, reservoirs or loads), its cell gives the least and the greatest value and the number of runs. "
    "The source is extraction where the figure's bench simulates the rectifier or the clamp from its extracted "
    "layout, the other cells from their schematics, and schematic where every cell of the bench is a schematic. "
    "A model figure is the Verilog-A model's alone, and the model error compares it with the transistors. "
    "A row that the specification sets at tt alone reads not run at the other corners, as does a bench that "
    "the run did not hold, and a corner whose runs printed no value reads not measured.")


def characteristic(values, runs):
    """One corner's cell: the value, or least to greatest with the run count where there are several."""
    if not runs:
        return "not run"
    if not values:
        return "not measured"
    if runs == 1:
        return number(values[0])
    count = f"{runs} runs" if len(values) == runs else f"{len(values)} of {runs} runs"
    return f"{spread(values)} ({count})"


def characteristic_rows(runs, corners, parameters=CHARACTERISTICS):
    """Each parameter at each corner, with its unit and its source; runs holds a Run by configuration."""
    rows = [["Parameter"] + corners + ["Unit", "Source"]]
    for label, figure, conditions, unit, config in parameters:
        run = runs[config]
        cells = [characteristic(*run.values(figure, corner, conditions)) for corner in corners]
        rows.append([label] + cells + [unit, run.source(figure)])
    return rows


def cpu_rows(folder):
    totals = cpu.collect(folder / "spec")
    if not totals:
        raise ResultsError(f"no ngspice analysis times under {folder}/spec")
    rows = [["Bench", "Runs", "CPU seconds", "Per run"]]
    for bench, (seconds, runs) in totals.items():
        rows.append([bench, str(runs), f"{seconds:.0f}", f"{seconds / runs:.1f}"])
    total = sum(seconds for seconds, _ in totals.values())
    rows.append(["all", str(sum(runs for _, runs in totals.values())), f"{total:.0f} ({total / 60:.1f} core-minutes)", ""])
    return rows


DRAWN = ("rectifier", "clamp")


def drawn_rows(signoff_folder):
    """Each drawn cell's own sign-off run: its checks, size, wiring and the row on it alone."""
    rows = [["Cell", "Verdict", "DRC", "LVS", "Layout fault", "Area (um2)", "Wiring (fF)", "Own row", "Worst",
             "Limit"]]
    for cell in DRAWN:
        folder = signoff_folder / cell
        report = json.loads((folder / "report.json").read_text())
        checks = report["checks"]

        def item(check):
            entries = checks.get(check, {}).get("items", [])
            if not entries:
                return checks.get(check, {}).get("status", "not run")
            return "; ".join(f"{entry['status']}: {entry['text']}" for entry in entries)

        table = markdown_rows((folder / "spec" / "table.md").read_text())
        own = table[1]
        faults = checks.get("faults", {}).get("items", [])
        rows.append([cell, report["verdict"], item("drc"), item("lvs"),
                     "; ".join(f"{entry['name']} {entry['status']}" for entry in faults) or "none listed",
                     f"{report['figures'][f'{cell}.area_um2']:.0f}", f"{report['figures'][f'{cell}.wiring_fF']:.1f}",
                     own[0], f"{own[2]} {own[3]} ({own[4]})", own[1]])
    return rows


def loss_rows():
    rows = [["Band", "Balun (dB)", "Match (dB)", "Reflection (dB)", "Total (dB)", "Plan's budget (dB)"]]
    for freq, balun, match, reflection, total, budget in split_rows(load_impedances()):
        rows.append([f"{freq / 1e9:.3f} GHz", f"{balun:.2f}", f"{match:.2f}", f"{reflection:.2f}", f"{total:.2f}",
                     f"{budget['balun']} / {budget['match']} / {budget['reflection']} = "
                     f"{sum(budget.values()):.1f}"])
    return rows


def markers(path, name, rst):
    begin = f".. generated by python3 -m harvester.results: {name}" if rst else \
        f"<!-- generated by python3 -m harvester.results: {name} -->"
    end = f".. end of {name}" if rst else f"<!-- end of {name} -->"
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{path} needs one pair of markers for {name}")
    return begin, end, text


def replace(path, name, body, rst):
    begin, end, text = markers(path, name, rst)
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n\n{body}\n\n{end}{tail}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        try:
            print(markdown(comparison_rows(pathlib.Path(argv[1]), pathlib.Path(argv[2]))))
        except (ResultsError, OSError, IndexError) as error:
            print(f"results: {error}", file=sys.stderr)
            return 1
        return 0
    folder = pathlib.Path(argv[0] if argv else "build/signoff/harvester")
    try:
        if not (folder / "report.json").is_file() or not (folder / "spec" / "table.md").is_file():
            raise ResultsError(f"no finished sign-off run in {folder}")
        name = run_name(folder)
        runs = {config: Run(folder.parent / config, configuration(CONFIGS / f"{config}.toml"))
                for config in ("harvester", "clamp")}
        corners = runs["harvester"].corners
        if TYPICAL not in corners:
            raise ResultsError(f"signoff/harvester.toml has no corner {TYPICAL}")
        results = named(markdown_rows((folder / "spec" / "table.md").read_text()))
        power = power_rows(folder, corners)
        power_line = (f"From the rf runs at -10 dBm, 50 kohm, of {name}, at {TYPICAL} and from the least to the "
                      f"greatest value over {', '.join(corners[:-1])} and {corners[-1]}.")
        electrical = characteristic_rows(runs, corners)
        fitted = characteristic_rows(runs, corners, MODEL_PARAMETERS)
        electrical_line = (f"From {name}, and the shunt capacity from {run_name(folder.parent / 'clamp', 'clamp')} "
                           "of the same `make check`.")
        compare = comparison_rows(folder, folder.parent.parent / "schematic")
        drawn = drawn_rows(folder.parent)
        seconds = cpu_rows(folder)
        loss = loss_rows()

        blocks = [
            (README, "results", f"From {name}.\n\n" + markdown(results), False),
            (README, "power", f"{power_line}\n\n" + markdown(power), False),
            (README, "compare", f"Schematic: `make compare` after {name}; extraction: that run.\n\n"
             + markdown(compare), False),
            (README, "drawn", "From `signoff run signoff/rectifier.toml` and `signoff/clamp.toml` of the same "
             "`make check`.\n\n" + markdown(drawn), False),
            (README, "cpu", f"ngspice analysis seconds of {name}, one thread a run.\n\n" + markdown(seconds), False),
            (DATASHEET, "electrical", f"{electrical_line}\n\n{ELECTRICAL_NOTE}\n\n" + list_table(electrical), True),
            (DATASHEET, "characteristics", f"From {name}.\n\n" + list_table(results), True),
            (DATASHEET, "model", f"From the model bench of {name}.\n\n" + list_table(fitted), True),
            (DATASHEET, "power", f"{power_line}\n\n" + list_table(power), True),
            (DATASHEET, "split", "From an .ac run of spice/application.spice terminated in the chip impedance of "
             "harvester/chip_impedance.json.\n\n" + list_table(loss), True),
        ]

        # every marker pair is checked before the first file is written, so a failure leaves both whole
        for path, block, _, rst in blocks:
            markers(path, block, rst)
        for path, block, body, rst in blocks:
            replace(path, block, body, rst)
    except (ResultsError, OSError, KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
