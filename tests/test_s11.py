import json
import math
import re

import pytest

from harvester import network, split, sweep_s11


def committed_design():
    """The synthesis's Design rebuilt from the values in spice/application.spice."""
    text = network.APPLICATION.read_text()
    header = re.search(r"^\* order (\S+), match elements ((?:[LC] ?){4})$", text, re.MULTILINE)
    values = {fields[0]: float(fields[3]) for fields in map(str.split, text.splitlines())
              if len(fields) == 4 and fields[0][0] in "LC"}
    order, kinds = header.group(1), header.group(2).split()
    match = []
    for index, kind in enumerate(kinds):
        name = f"{kind}{'sh'[index % 2]}{index // 2 + 1}"
        if name in values:
            match.append(values[name])
        else:
            # a differential series element is split into two legs
            leg = values[name + "p"]
            match.append(leg * 2 if kind == "L" else leg / 2)
    return network.Design(order, kinds, [values["Lpri"], values["Lsec"]] + match)


def test_s11_at_each_centre_is_the_match_the_network_was_synthesized_for():
    found = sweep_s11.curves()
    loads = network.load_impedances()
    design = committed_design()
    for centre, curve in found.items():
        assert curve["centre_db"] < sweep_s11.LIMIT_DB
        assert curve["edges"] is not None and curve["edges"][0] < centre < curve["edges"][1]

        synthesized_db = 20 * math.log10(abs(design.s11(centre, loads[centre])))
        assert curve["centre_db"] == pytest.approx(synthesized_db, abs=0.1)

        # the loss split's reflection comes from the port power of a single-point run
        reflection_db = split.split(centre, loads[centre])["reflection"]
        assert curve["centre_db"] == pytest.approx(10 * math.log10(1 - 10 ** (-reflection_db / 10)), abs=0.02)


def test_missing_band_impedance_raises(tmp_path):
    data = json.loads(network.IMPEDANCE.read_text())
    del data["bands"]["2450000000.0"]
    path = tmp_path / "chip_impedance.json"
    path.write_text(json.dumps(data))
    with pytest.raises(KeyError, match="2.45 GHz"):
        sweep_s11.curves(path)
