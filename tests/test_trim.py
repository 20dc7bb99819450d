import pytest

from harvester import spice, trim

HEADER = """* ss temp=70 sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=3
.temp 70
.param vdd=0.9
"""


def test_nearest_code_wins_in_either_order():
    low_first = {0: 0.94, 1: 0.97, 2: 0.995, 3: 1.02, 4: 1.05}
    high_first = dict(reversed(list(low_first.items())))
    assert trim.nearest(low_first, 1.00) == 2
    assert trim.nearest(high_first, 1.00) == 2


def test_nearest_code_above_and_below_target():
    assert trim.nearest({5: 1.012, 6: 0.991}, 1.00) == 6
    assert trim.nearest({6: 0.991, 5: 1.012}, 1.00) == 6
    assert trim.nearest({5: 1.009, 6: 0.988}, 1.00) == 5


def test_tie_goes_to_the_lower_code():
    assert trim.nearest({4: 1.01, 3: 0.99}, 1.00) == 3


def test_straps_tie_each_pin_msb_first(tmp_path):
    lines = ["straps of every code", f".include {spice.ROOT / 'benches' / 'straps.spice'}", "vhigh high 0 1"]
    for code in trim.CODES:
        lines.append(f"x{code} high 0 t2_{code} t1_{code} t0_{code} straps code={code}")
    lines += [".control", "op"]
    lines += [f'echo "pin{bit}_{code} = $&v(t{bit}_{code})"' for code in trim.CODES for bit in (2, 1, 0)]
    lines += [".endc", ".end", ""]
    figures = spice.run(tmp_path, "straps", "\n".join(lines))
    for code in trim.CODES:
        read = sum(round(figures[f"pin{bit}_{code}"]) << bit for bit in (2, 1, 0))
        assert read == code


def test_nominal_header_drops_mismatch_and_conditions_and_sets_27c():
    text = spice.nominal_header(HEADER)
    assert "_mismatch" not in text
    assert "mos_ss\n" in text and "res_wcs\n" in text
    assert ".option seed=1\n" in text
    assert ".temp 27" in text and ".temp 70" not in text
    assert ".param" not in text and spice.header_param(text, "vdd") is None


def test_header_without_temperature_fails():
    with pytest.raises(spice.SimulationError):
        spice.nominal_header(HEADER.replace(".temp 70\n", ""))


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()


def test_deck_puts_conditions_and_bench_parameters_after_the_defaults():
    header = HEADER + ".param ishunt=1e-05\n"
    text = spice.deck("clamp", header, "cells.spice", {"code": 5}, [".nodeset v(vstore)=1.2"])
    lines = text.splitlines()
    assert lines[0].startswith("clamp")
    assert lines[-1] == ".end"
    default = lines.index(".param code=3 core=0.15 level=1.2 ishunt=10u keep_state=0")
    assert lines.index(".param ishunt=1e-05", default) > default
    assert lines.index(".param code=5") > lines.index(".endc")
    assert lines[-2] == ".nodeset v(vstore)=1.2"


def test_table_gives_the_code_of_each_process(tmp_path):
    path = tmp_path / "trim_table.json"
    path.write_text('{"codes": {"tt": 3, "ss": 1, "ff": 6}}')
    assert trim.code_for("ss", path) == 1
    assert trim.code_for("ff", path) == 6
    with pytest.raises(trim.TrimError):
        trim.code_for("sf", path)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.table(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"codes": {"tt": 3,')
    with pytest.raises(trim.TrimError):
        trim.table(garbled)
    wrong = tmp_path / "wrong.json"
    wrong.write_text('{"codes": {"tt": "three"}}')
    with pytest.raises(trim.TrimError):
        trim.table(wrong)


def run_log(folder, corner, code, vrefs=None):
    run = folder / "spec" / "trim" / corner
    run.mkdir(parents=True)
    vrefs = vrefs or [0.36 + 0.012 * index for index in range(8)]
    lines = [f"trim_code_found = {code}", "ratio = 0.4"] + [f"vref{index} = {value}" for index, value in enumerate(vrefs)]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def test_table_written_from_the_runs_of_every_corner(tmp_path):
    for corner, code in (("tt", 3), ("slow_cold", 1), ("fast_hot", 5)):
        run_log(tmp_path, corner, code)
    path = tmp_path / "table.json"
    assert trim.write_table(tmp_path, path) == {"tt": 3, "ss": 1, "ff": 5}
    assert trim.table(path) == {"tt": 3, "ss": 1, "ff": 5}
    assert "make trim" in path.read_text()


def test_table_refuses_a_missing_corner_or_figure(tmp_path):
    run_log(tmp_path, "tt", 3)
    run_log(tmp_path, "slow_cold", 1)
    with pytest.raises(trim.TrimError):
        trim.write_table(tmp_path, tmp_path / "table.json")
    log = tmp_path / "spec" / "trim" / "fast_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("trim_code_found = 5\nratio = 0.4\nvref0 = 0.36\n")
    with pytest.raises(spice.SimulationError):
        trim.write_table(tmp_path, tmp_path / "table.json")
