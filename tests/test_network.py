import pathlib

from harvester import network


def test_application_is_the_synthesis_of_the_committed_chip_impedance(tmp_path):
    # the optimiser runs with a fixed seed, so the committed network must come out again
    path = tmp_path / "application.spice"
    loads = network.load_impedances()
    network.write_application(network.synthesize(loads), loads, path)
    assert path.read_text() == pathlib.Path(network.APPLICATION).read_text()
