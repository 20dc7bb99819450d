import pytest

from harvester import ratings

NETLIST = """** two devices of a stage
.subckt rectifier RFP RFN VSTORE VSS
*.PININFO RFP:B RFN:B VSTORE:B VSS:B
XCC a RFP cap_cmim w=12.87u l=12.87u m=1
{first}
{second}
.ends
"""
SWITCH = "XMN1 a gn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1"
DRIVE = "XMP1 gn b rail rail sg13_lv_pmos w=1.5u l=0.13u\n+ ng=1 m=1"

# the switch peaks at 0.9 V on every figure; the drive device beats it with vgs 1.2 V at 2 ns,
# vgd 1.3 V at 3 ns and vds 1.0 V at 1 ns
WAVEFORMS = """ time v_vss v_a v_b v_gn v_rail
 0.0 0.0 0.1 0.1 0.2 0.5
 1e-9 0.0 0.2 0.1 -0.5 0.5
 2e-9 0.0 0.9 -0.7 0.3 0.5
 3e-9 0.0 0.0 -0.4 0.9 0.5
"""


def write(folder, first=SWITCH, second=DRIVE, waveforms=WAVEFORMS):
    netlist = folder / "rectifier.spice"
    netlist.write_text(NETLIST.format(first=first, second=second))
    (folder / ratings.WAVEFORMS).write_text(waveforms)
    return netlist


@pytest.mark.parametrize("order", ["switch first", "drive first"])
def test_drive_device_wins_in_either_order(tmp_path, order):
    first, second = (SWITCH, DRIVE) if order == "switch first" else (DRIVE, SWITCH)
    result = ratings.run(tmp_path, write(tmp_path, first, second))
    assert result["vgs_max_v"] == (pytest.approx(1.2), "XMP1", pytest.approx(2e-9))
    assert result["vgd_max_v"] == (pytest.approx(1.3), "XMP1", pytest.approx(3e-9))
    assert result["vds_max_v"] == (pytest.approx(1.0), "XMP1", pytest.approx(1e-9))
    assert "vgd_max_v = 1.3 XMP1 3.0000 ns" in (tmp_path / ratings.REPORT).read_text()


def test_devices_keep_terminal_order(tmp_path):
    found = ratings.devices(write(tmp_path))
    assert found == [("XMN1", "a", "gn", "VSS"), ("XMP1", "gn", "b", "rail")]


def test_net_not_saved_fails(tmp_path):
    waveforms = "\n".join(line.rsplit(maxsplit=1)[0] for line in WAVEFORMS.splitlines()) + "\n"
    with pytest.raises(ratings.RatingError, match="nets not saved: rail"):
        ratings.run(tmp_path, write(tmp_path, waveforms=waveforms))


def test_garbled_netlist_line_fails(tmp_path):
    garbled = "XMN1 a gn VSS sg13_lv_nmos VSS w=2u l=0.13u"
    with pytest.raises(ratings.RatingError, match="unparsed line"):
        ratings.devices(write(tmp_path, first=garbled))


def test_garbled_waveform_line_fails(tmp_path):
    waveforms = WAVEFORMS.replace("-0.4 0.9", "-0.4 O.9")
    with pytest.raises(ratings.RatingError, match="unparsed line"):
        ratings.run(tmp_path, write(tmp_path, waveforms=waveforms))


def test_no_devices_fails(tmp_path):
    with pytest.raises(ratings.RatingError, match="no MOS devices"):
        ratings.devices(write(tmp_path, first="", second=""))


def test_missing_file_fails(tmp_path):
    netlist = write(tmp_path)
    (tmp_path / ratings.WAVEFORMS).unlink()
    with pytest.raises(OSError):
        ratings.run(tmp_path, netlist)
