"""Writes the result tables of the README and the datasheet from one sign-off run.

    python3 -m harvester.results [RUN_FOLDER]

RUN_FOLDER is the sign-off run's folder (default build/signoff/harvester). Each table is
replaced between its two marker lines, and the first line of each says which run made it.
The rows, limits and worst values come from the run's own table (spec/table.md) and
report.json; the power terms from the rf runs at tt; the CPU seconds from the ngspice logs;
the loss split from an .ac run of spice/application.spice.
"""

import datetime
import json
import pathlib
import subprocess
import sys
import tomllib

from harvester import cpu, spice
from harvester.network import load_impedances
from harvester.split import rows as split_rows

README = pathlib.Path("README.md")
DATASHEET = pathlib.Path("doc/datasheet.rst")

# the rf runs at tt whose power terms are tabled and plotted, by band
TYPICAL_RF_RUNS = {"915 MHz, VSTORE 0.9 V": "tt_freq_915000000.0_pin_dbm_-10_rload_50000.0_vstore_0.9",
              "2.45 GHz, VSTORE 0.7 V": "tt_freq_2450000000.0_pin_dbm_-10_rload_50000.0_vstore_0.7"}
POWER_TERMS = [("p_in_ac_uw", "P_IN,AC", "uW"), ("p_loss_imn_uw", "P_LOSS,IMN", "uW"),
               ("p_loss_rec_uw", "P_LOSS,REC", "uW"), ("p_out_dc_uw", "P_OUT,DC", "uW"),
               ("pce_pct", "efficiency", "%"), ("s11_db", "S11", "dB"),
               ("i_hold_ua", "held current", "uA"), ("drift_mv", "storage drift", "mV"),
               ("c_chip_ff", "differential pin capacitance", "fF")]


class ResultsError(Exception):
    pass


def run_name(folder):
    """The run that made the tables: signoff's version, its verdict, the date and the commit."""
    report = json.loads((folder / "report.json").read_text())
    when = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    return (f"`signoff run signoff/harvester.toml` (signoff {report['version']}, verdict {report['verdict']}, "
            f"{when:%Y-%m-%d %H:%M} UTC, sources of commit {commit or 'unknown'})")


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
    columns = {}
    for band, run in TYPICAL_RF_RUNS.items():
        log = folder / "spec" / "rf" / run / "command.log"
        if not log.is_file():
            raise ResultsError(f"no rf run {log}")
        columns[band] = spice.printed(log.read_text())
    return columns


def comparison_rows(extracted, schematic):
    """Each RF figure at tt on the schematic and on the extraction, by band."""
    sides = {"schematic": typical_rf_figures(schematic), "extraction": typical_rf_figures(extracted)}
    rows = [["Figure"] + [f"{band}, {side}" for band in TYPICAL_RF_RUNS for side in sides]]
    for key, label, unit in POWER_TERMS:
        values = []
        for band in TYPICAL_RF_RUNS:
            for side, columns in sides.items():
                if key not in columns[band]:
                    raise ResultsError(f"{key} not printed by the rf run at {band} on the {side}")
                values.append(f"{columns[band][key]:.4g}")
        rows.append([f"{label} ({unit})"] + values)
    return rows


def power_rows(folder):
    columns = typical_rf_figures(folder)
    rows = [["Term"] + list(columns)]
    for key, label, unit in POWER_TERMS:
        values = []
        for band, figures in columns.items():
            if key not in figures:
                raise ResultsError(f"{key} not printed by the rf run at {band}")
            values.append(f"{figures[key]:.4g}")
        rows.append([f"{label} ({unit})"] + values)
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


def replace(path, name, body, rst):
    begin = f".. generated by python3 -m harvester.results: {name}" if rst else \
        f"<!-- generated by python3 -m harvester.results: {name} -->"
    end = f".. end of {name}" if rst else f"<!-- end of {name} -->"
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"{path} needs one pair of markers for {name}")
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
        results = named(markdown_rows((folder / "spec" / "table.md").read_text()))
        power = power_rows(folder)
        loss = loss_rows()
        replace(README, "results", f"From {name}.\n\n" + markdown(results), rst=False)
        replace(README, "power", f"From the rf runs at tt, -10 dBm, 50 kohm, of {name}.\n\n" + markdown(power), rst=False)
        replace(README, "compare", f"Schematic: `make compare` after {name}; extraction: that run.\n\n"
                + markdown(comparison_rows(folder, pathlib.Path("build/schematic"))), rst=False)
        replace(README, "drawn", f"From `signoff run signoff/rectifier.toml` and `signoff/clamp.toml` of the same "
                "`make check`.\n\n" + markdown(drawn_rows(folder.parent)), rst=False)
        replace(README, "cpu", f"ngspice analysis seconds of {name}, one thread a run.\n\n" + markdown(cpu_rows(folder)),
                rst=False)
        replace(DATASHEET, "characteristics", f"From {name}.\n\n" + list_table(results), rst=True)
        replace(DATASHEET, "power", f"From the rf runs at tt, -10 dBm, 50 kohm, of {name}.\n\n" + list_table(power),
                rst=True)
        replace(DATASHEET, "split", "From an .ac run of spice/application.spice terminated in the chip impedance of "
                "harvester/chip_impedance.json.\n\n" + list_table(loss), rst=True)
    except (ResultsError, OSError, KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
