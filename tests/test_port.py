import json
import math
import pathlib
import tomllib

import pytest

from harvester import port

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "harvester.limits.toml"


def row(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def figures(case):
    return port.run(CASES / case)


def test_resistive_load_gives_known_s11_and_powers():
    result = figures("resistive")
    # 150 ohm on a 50 ohm source: reflection 0.5, 75 uW of 100 uW delivered
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert result["p_in_ac_uw"] == pytest.approx(100.0, rel=1e-3)
    assert result["p_loss_imn_uw"] == pytest.approx(40.0, rel=1e-3)
    assert result["p_loss_rec_uw"] == pytest.approx(60.0 - 0.902 * 20.0, rel=1e-3)
    assert result["p_out_dc_uw"] == pytest.approx(0.902 * 20.0, rel=1e-3)
    assert result["pce_pct"] == pytest.approx(0.902 * 20.0, rel=1e-3)
    assert result["drift_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["i_hold_ua"] == pytest.approx(1.0, rel=1e-3)
    assert result["r_chip_par"] == pytest.approx(3000.0, rel=1e-3)
    assert result["c_chip_ff"] == pytest.approx(100.0, rel=1e-3)


def test_power_terms_add_up():
    result = figures("resistive")
    total = result["p_out_dc_uw"] + result["p_loss_imn_uw"] + result["p_loss_rec_uw"]
    assert total == pytest.approx(result["p_in_ac_uw"], rel=1e-9)


def test_swapped_port_current_is_caught():
    with pytest.raises(port.MeasurementError, match="wrong sign"):
        figures("swapped_port_current")


def test_truncated_waveform_fails():
    with pytest.raises(port.MeasurementError, match="whole cycles"):
        figures("truncated")


def test_garbled_file_fails():
    with pytest.raises(port.MeasurementError):
        figures("garbled")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        port.run(tmp_path)


def test_held_current_above_load_passes_the_row():
    result = figures("hold_plus5")
    assert result["drift_mv"] >= row("out_2450")["min"]


def test_held_current_below_load_fails_the_row():
    result = figures("hold_minus5")
    assert result["drift_mv"] < row("out_2450")["min"]


def test_held_current_and_drift_of_opposite_sign_are_refused():
    with pytest.raises(port.MeasurementError, match="refused"):
        figures("hold_disagrees")


def test_post_script_exits_non_zero_on_a_refused_run(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "hold_disagrees"))
    assert port.main() == 1
    assert "drift_mv" not in capsys.readouterr().out


def test_free_window_read_as_held_window_fails():
    folder = CASES / "resistive"
    params = port.read_params(folder / "rf.params")
    free = port.read_window(folder / "rf_free.data")
    with pytest.raises(port.MeasurementError, match="held window"):
        port.measure(params, free, free)


def test_impedance_shift_against_the_synthesized_chip(tmp_path):
    folder = CASES / "resistive"
    z_case = 1.0 / (1.0 / 3000.0 + 2j * math.pi * 915e6 * 100e-15)
    path = tmp_path / "chip_impedance.json"

    def write(z, freq=915e6, vstore=0.9):
        entry = {"re": z.real, "im": z.imag, "pin_dbm": -10, "vstore": vstore}
        path.write_text(json.dumps({"bands": {f"{freq}": entry}}))

    write(z_case)
    assert port.run(folder, path)["z_chip_shift_pct"] == pytest.approx(0.0, abs=0.1)
    write(2 * z_case)
    assert port.run(folder, path)["z_chip_shift_pct"] == pytest.approx(50.0, rel=1e-2)
    write(0.5 * z_case)
    assert port.run(folder, path)["z_chip_shift_pct"] == pytest.approx(100.0, rel=1e-2)
    write(z_case, vstore=0.7)
    assert port.run(folder, path)["z_chip_shift_pct"] is None
    write(z_case, freq=2.45e9)
    assert port.run(folder, path)["z_chip_shift_pct"] is None
