import pytest

from harvester import results, spice

CORNERS = ["tt", "slow_cold", "fast_hot"]

CONFIG = """
[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[cell]]
name = "core"
schematic = "core.spice"
layout = "core.gds"

[[cell]]
name = "bias"
schematic = "bias.spice"

[[bench]]
name = "chain"
command = "true"
cell = ["core", "bias"]

[[bench]]
name = "bias"
command = "true"
cell = "bias"

[[bench]]
name = "model"
command = "true"
cell = ["core", "bias"]

[[spec]]
name = "gain"
figure = "chain.gain_db"
min = 0
"""


def write_run(folder, bench, where, figures):
    run = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    run.mkdir(parents=True)
    (run / "header.spice").write_text(f"* {where}\n.temp 27\n")
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def write_values(folder, lines=()):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    text = "row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines)
    (folder / "spec" / "values.csv").write_text(text)


def configuration(tmp_path, text=CONFIG):
    path = tmp_path / "config.toml"
    path.write_text(text)
    return results.configuration(path)


# missing values: no run at a corner reads "not run", runs without the figure "not measured"

def test_corner_without_a_run_reads_not_run(tmp_path):
    folder = tmp_path / "run"
    write_values(folder)
    write_run(folder, "bias", "tt", {"iq_na": 288.0})
    write_run(folder, "bias", "fast_hot", {"iq_na": 301.5})
    run = results.Run(folder, configuration(tmp_path))
    rows = results.characteristic_rows({"harvester": run}, CORNERS, [("iq", "bias.iq_na", {}, "nA", "harvester")])
    assert rows[0] == ["Parameter", "tt", "slow_cold", "fast_hot", "Unit", "Source"]
    assert rows[1] == ["iq", "288", "not run", "301.5", "nA", "schematic"]


def test_runs_that_printed_nothing_read_not_measured(tmp_path):
    folder = tmp_path / "run"
    write_values(folder)
    for corner in CORNERS:
        write_run(folder, "bias", corner, {"trim_code": 4})
    run = results.Run(folder, configuration(tmp_path))
    rows = results.characteristic_rows({"harvester": run}, CORNERS, [("iq", "bias.iq_na", {}, "nA", "harvester")])
    assert rows[1][1:4] == ["not measured"] * 3


def test_some_samples_without_the_figure_are_counted(tmp_path):
    folder = tmp_path / "run"
    write_values(folder)
    write_run(folder, "bias", "tt sample 1", {"vfall_v": 0.95})
    write_run(folder, "bias", "tt sample 2", {"trim_code": 4})
    write_run(folder, "bias", "tt sample 3", {"vfall_v": 0.93})
    run = results.Run(folder, configuration(tmp_path))
    assert results.characteristic(*run.values("bias.vfall_v", "tt", {})) == "0.9300 to 0.9500 (2 of 3 runs)"


def test_row_of_values_csv_that_the_configuration_lacks_fails(tmp_path):
    folder = tmp_path / "run"
    write_values(folder, ["loss,tt,1.0,dB,schematic"])
    with pytest.raises(results.ResultsError):
        results.Run(folder, configuration(tmp_path))


def test_run_without_values_csv_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.Run(tmp_path / "run", configuration(tmp_path))


# values.csv and the logs, matched by corner and conditions

def test_judged_value_comes_from_values_csv(tmp_path):
    folder = tmp_path / "run"
    write_values(folder, ["gain,tt freq=915000000.0 vstore=0.9,11.6728,dB,schematic",
                          "gain,tt freq=2450000000.0 vstore=0.7,9.44209,dB,schematic"])
    run = results.Run(folder, configuration(tmp_path))
    assert run.values("chain.gain_db", "tt", {"freq": 915e6, "vstore": 0.9}) == ([11.6728], 1)
    assert run.values("chain.gain_db", "tt", {"freq": 2.45e9, "vstore": 0.7}) == ([9.44209], 1)
    assert run.values("chain.gain_db", "slow_cold", {"freq": 915e6}) == ([], 0)


def test_figure_that_no_row_judges_comes_from_the_log(tmp_path):
    folder = tmp_path / "run"
    write_values(folder, ["gain,tt freq=915000000.0 vstore=0.9,11.6728,dB,schematic"])
    write_run(folder, "chain", "tt freq=915000000.0 vstore=0.9", {"gain_db": 11.6728, "p_out_dc_uw": 19.81})
    write_run(folder, "chain", "tt freq=2450000000.0 vstore=0.7", {"gain_db": 9.442, "p_out_dc_uw": 15.59})
    run = results.Run(folder, configuration(tmp_path))
    assert run.values("chain.p_out_dc_uw", "tt", {"freq": 2.45e9}) == ([15.59], 1)
    assert run.values("chain.gain_db", "tt", {"freq": 915e6}) == ([11.6728], 1)


def test_where_fields_leave_the_sample_out():
    assert results.where_fields("fast_hot temp=0 sample 6") == ("fast_hot", {"temp": 0.0})
    assert results.where_fields("tt") == ("tt", {})
    with pytest.raises(results.ResultsError):
        results.where_fields("tt temp")


# source column from the configuration

def test_source_follows_the_cells_of_the_bench(tmp_path):
    run_folder = tmp_path / "run"
    write_values(run_folder)
    run = results.Run(run_folder, configuration(tmp_path))
    assert run.source("chain.gain_db") == "extraction"
    assert run.source("bias.iq_na") == "schematic"
    assert run.source("model.pce_transistor_pct") == "extraction"
    assert run.source("model.pce_model_pct") == "model"
    assert run.source("model.pce_min_pct") == "model"
    assert run.source("model.i_store_ua") == "model"
    assert run.source("model.pce_error_pp") == "model and extraction"


def test_source_without_a_drawn_cell_is_schematic(tmp_path):
    run_folder = tmp_path / "run"
    write_values(run_folder)
    run = results.Run(run_folder, configuration(tmp_path, CONFIG.replace('layout = "core.gds"\n', "")))
    assert run.source("chain.gain_db") == "schematic"
    assert run.source("model.pce_error_pp") == "model and schematic"


def test_source_of_an_unknown_bench_fails(tmp_path):
    run_folder = tmp_path / "run"
    write_values(run_folder)
    run = results.Run(run_folder, configuration(tmp_path))
    with pytest.raises(results.ResultsError):
        run.source("stab.pm_deg")


# least to greatest, whatever the order of the values

def test_spread_in_either_order():
    assert results.spread([1.2, 0.9, 1.05]) == results.spread([0.9, 1.05, 1.2]) == "0.9000 to 1.200"
    assert results.spread([-11.27, -13.12]) == results.spread([-13.12, -11.27]) == "-13.12 to -11.27"


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_samples_give_least_and_greatest(tmp_path, order):
    folder = tmp_path / "run"
    write_values(folder, [f"gain,slow_cold sample {sample},{value},dB,schematic"
                          for sample, value in zip(order, (0.9811, 1.0, 1.028))])
    run = results.Run(folder, configuration(tmp_path))
    assert results.characteristic(*run.values("chain.gain_db", "slow_cold", {})) == "0.9811 to 1.028 (3 runs)"


@pytest.mark.parametrize("rising", [True, False])
def test_power_terms_over_the_corners(tmp_path, rising):
    levels = {"tt": 19.81, "slow_cold": 18.91, "fast_hot": 18.32}
    if rising:
        levels = dict(zip(levels, sorted(levels.values())))
    for corner, level in levels.items():
        for conditions in results.BANDS.values():
            where = " ".join([corner] + [f"{key}={float(value)}" for key, value in conditions.items()])
            figures = {key: level for key, _, _ in results.POWER_TERMS}
            write_run(tmp_path, "rf", where, figures)
    rows = results.power_rows(tmp_path, CORNERS)
    assert len(rows[0]) == 1 + 2 * len(results.BANDS)
    expected = "18.32 to 19.81"
    assert rows[1][1:] == [results.number(levels["tt"]), expected] * len(results.BANDS)


def test_power_terms_without_a_corner_fail(tmp_path):
    for conditions in results.BANDS.values():
        where = " ".join(["tt"] + [f"{key}={float(value)}" for key, value in conditions.items()])
        write_run(tmp_path, "rf", where, {key: 1.0 for key, _, _ in results.POWER_TERMS})
    with pytest.raises(results.ResultsError):
        results.power_rows(tmp_path, CORNERS)


def test_numbers_keep_four_digits_and_whole_codes():
    assert results.number(1.0296) == "1.030"
    assert results.number(4.0) == "4"
    assert results.number(0.971611) == "0.9716"


# the project's own configuration: model rows read not run until the model bench has run

def model_rows(run):
    parameters = [entry for entry in results.CHARACTERISTICS if entry[1].startswith("model.")]
    return {row[0]: row[1:] for row in results.characteristic_rows({"harvester": run}, CORNERS, parameters)[1:]}


def test_model_rows_without_model_runs_read_not_run(tmp_path, monkeypatch):
    monkeypatch.chdir(spice.ROOT)
    folder = tmp_path / "run"
    write_values(folder)
    run = results.Run(folder, results.configuration(results.CONFIGS / "harvester.toml"))
    for cells in model_rows(run).values():
        assert cells[:3] == ["not run"] * 3


def test_model_rows_filled_from_model_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(spice.ROOT)
    folder = tmp_path / "run"
    write_values(folder, ["model_agreement,tt,0.8,pp,schematic", "model_current,tt,21.5,uA,schematic"])
    printed = {"pce_transistor_pct": 19.86, "pce_model_pct": 19.06, "pce_error_pp": 0.8, "pce_min_pct": 16.2,
               "i_store_ua": 21.5}
    for corner in CORNERS:
        write_run(folder, "model", corner, printed)
    run = results.Run(folder, results.configuration(results.CONFIGS / "harvester.toml"))
    rows = model_rows(run)
    by_figure = {entry[1]: entry[0] for entry in results.CHARACTERISTICS}
    assert rows[by_figure["model.pce_error_pp"]] == ["0.8000"] * 3 + ["pp", "model and extraction"]
    assert rows[by_figure["model.pce_transistor_pct"]] == ["19.86"] * 3 + ["%", "extraction"]
    assert rows[by_figure["model.pce_model_pct"]] == ["19.06"] * 3 + ["%", "model"]
    assert rows[by_figure["model.pce_min_pct"]] == ["16.20"] * 3 + ["%", "model"]
    assert rows[by_figure["model.i_store_ua"]] == ["21.50"] * 3 + ["uA", "model"]


def test_project_configuration_takes_corners_from_its_limits(monkeypatch):
    monkeypatch.chdir(spice.ROOT)
    config = results.configuration(results.CONFIGS / "harvester.toml")
    drawn = {cell["name"] for cell in config["cell"] if "layout" in cell}
    assert drawn == {"rectifier", "clamp"}
    assert [corner["name"] for corner in config["corner"]] == CORNERS


def test_markers_must_come_in_one_pair(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text(".. generated by python3 -m harvester.results: electrical\n\nold\n")
    with pytest.raises(results.ResultsError):
        results.replace(path, "electrical", "new", rst=True)
    assert path.read_text().endswith("old\n")
