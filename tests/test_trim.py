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
    assert trim.nearest(low_first) == 2
    assert trim.nearest(high_first) == 2


def test_nearest_code_above_and_below_target():
    assert trim.nearest({5: 1.012, 6: 0.991}) == 6
    assert trim.nearest({6: 0.991, 5: 1.012}) == 6
    assert trim.nearest({5: 1.009, 6: 0.988}) == 5


def test_tie_goes_to_the_lower_code():
    assert trim.nearest({4: 1.01, 3: 0.99}) == 3


def test_strap_is_msb_first():
    assert trim.strap(4) == "vstore 0 0"
    assert trim.strap(3) == "0 vstore vstore"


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


def test_deck_key_ignores_the_run_comment_and_follows_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt reference a b\n.ends\n")
    other_sample = HEADER.replace("sample 3", "sample 4").replace("seed=3", "seed=4")
    nominal = spice.nominal_header(HEADER)
    assert trim.deck_key(nominal, netlist) == trim.deck_key(spice.nominal_header(other_sample), netlist)
    other_condition = spice.nominal_header(HEADER + ".param ishunt=1e-05\n")
    assert trim.deck_key(other_condition, netlist) == trim.deck_key(nominal, netlist)
    slow = spice.nominal_header(HEADER.replace("mos_ss", "mos_ff"))
    assert trim.deck_key(slow, netlist) != trim.deck_key(nominal, netlist)
    key = trim.deck_key(nominal, netlist)
    netlist.write_text("* The cells of bench clamp\n.subckt reference a b\n.ends\n")
    assert trim.deck_key(nominal, netlist) == key
    netlist.write_text(".subckt reference a b c\n.ends\n")
    assert trim.deck_key(nominal, netlist) != key


def test_shared_folder_is_the_marked_run(tmp_path):
    run = tmp_path / "harvester" / "spec" / "pg" / "tt_sample_1"
    run.mkdir(parents=True)
    assert trim.shared_folder(run) is None
    (tmp_path / "harvester" / ".signoff").write_text("")
    assert trim.shared_folder(run) == (tmp_path / "harvester").resolve()
