import pytest

from harvester import bench, spice

HEADER = " time              v(vstore)         v(pgood)\n"


def write_wave(path, points, header=HEADER):
    lines = [header] + [f" {time:.10e}  {vstore:.10e}  {pgood:.10e}\n" for time, vstore, pgood in points]
    path.write_text("".join(lines))
    return path


def ramp(levels, step=0.5e-3):
    """VSTORE and PGOOD at even steps from 0, PGOOD high where levels says so."""
    return [(index * step, 1.0, 1.0 if high else 0.0) for index, high in enumerate(levels)]


def test_one_rise_and_one_fall(tmp_path):
    path = write_wave(tmp_path / "pg.data", ramp([0] * 8 + [1] * 3 + [0] * 4))
    assert bench.pgood_edges(path, 3e-3, 7e-3) == (1, 1)


def test_chatter_counts_every_edge(tmp_path):
    path = write_wave(tmp_path / "pg.data", ramp([0] * 8 + [1, 0, 1, 1, 0, 1, 0]))
    assert bench.pgood_edges(path, 3e-3, 7e-3) == (3, 3)


def test_edges_before_the_ramp_are_left_out(tmp_path):
    path = write_wave(tmp_path / "pg.data", ramp([1] + [0] * 7 + [1] * 3 + [0] * 4))
    assert bench.pgood_edges(path, 3e-3, 7e-3) == (1, 1)


def test_pgood_high_at_the_ramp_start_gives_no_rise(tmp_path):
    path = write_wave(tmp_path / "pg.data", ramp([1] * 11 + [0] * 4))
    assert bench.pgood_edges(path, 3e-3, 7e-3) == (0, 1)


def test_threshold_is_half_of_vstore(tmp_path):
    points = [(0.0, 1.0, 0.0), (1e-3, 1.0, 0.49), (2e-3, 0.9, 0.46), (3e-3, 1.0, 0.51), (4e-3, 0.9, 0.44)]
    path = write_wave(tmp_path / "pg.data", points)
    assert bench.pgood_edges(path, 0.0, 4e-3) == (1, 1)


def test_waveform_short_of_the_stop_fails(tmp_path):
    path = write_wave(tmp_path / "pg.data", ramp([0] * 8 + [1, 1, 0]))
    with pytest.raises(spice.SimulationError):
        bench.pgood_edges(path, 3e-3, 7e-3)


def test_unreadable_waveforms_fail(tmp_path):
    with pytest.raises(OSError):
        bench.pgood_edges(tmp_path / "none.data", 3e-3, 7e-3)
    empty = write_wave(tmp_path / "empty.data", [])
    with pytest.raises(spice.SimulationError):
        bench.pgood_edges(empty, 3e-3, 7e-3)
    columns = write_wave(tmp_path / "columns.data", ramp([0, 1, 0]), header=" time v(vstore) v(ready)\n")
    with pytest.raises(spice.SimulationError):
        bench.pgood_edges(columns, 3e-3, 7e-3)
    garbled = write_wave(tmp_path / "garbled.data", ramp([0, 1, 0]))
    garbled.write_text(garbled.read_text().replace("1.0000000000e+00", "nan", 1))
    with pytest.raises(spice.SimulationError):
        bench.pgood_edges(garbled, 3e-3, 7e-3)
    truncated = write_wave(tmp_path / "truncated.data", ramp([0, 1, 0]))
    truncated.write_text(truncated.read_text() + " 8.0e-03  1.0\n")
    with pytest.raises(spice.SimulationError):
        bench.pgood_edges(truncated, 3e-3, 7e-3)
