import pytest

from harvester import bench, results, spice


def test_shunt_on_its_current_passes():
    bench.check_shunt({"ishunt_op_ua": 0.99995, "ishunt_target_ua": 1.0})
    bench.check_shunt({"ishunt_op_ua": 142.0, "ishunt_target_ua": 150.0})


def test_shunt_off_its_current_is_refused():
    with pytest.raises(spice.SimulationError, match="another point"):
        bench.check_shunt({"ishunt_op_ua": 0.644, "ishunt_target_ua": 1.0})
    with pytest.raises(spice.SimulationError):
        bench.check_shunt({"ishunt_op_ua": 0.0, "ishunt_target_ua": -1.0})


def test_shunt_check_without_its_figures_fails():
    with pytest.raises(spice.SimulationError):
        bench.check_shunt({"ishunt_op_ua": 1.0})


def test_stab_deck_takes_the_regulated_level_and_the_run_current():
    header = ".temp 27\n.param cext=1e-06\n.param ishunt=1.5e-04\n"
    text = spice.deck("stab", header, "cells.spice", {"code": 4, "vregulated": "1.221"})
    lines = text.splitlines()
    assert "isupply 0 vstore dc {vregulated/rload + ishunt}" in lines
    assert lines.index(".param vregulated=1.221") > lines.index(".endc")
    assert "xdetector vstore 0 vref trise tfall pbias ready pgood detector" in lines


def test_condition_with_several_values_matches_any():
    assert results.at("tt cext=1e-06 ishunt=0.0001", "tt", {"ishunt": (1e-6, 100e-6)})
    assert not results.at("tt cext=1e-06 ishunt=0.00015", "tt", {"ishunt": (1e-6, 100e-6)})
    assert results.at("tt cext=1e-06 ishunt=0.00015", "tt", {"ishunt": (150e-6, 250e-6)})
