import numpy as np
import pytest

import device_voltages

NETLIST = """.subckt pair vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ a comment
xr vdd out vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends pair
.subckt top vdd vss in out
xa vdd vss in mid pair
xb vdd vss mid out pair
xc out
+ vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends top
"""


@pytest.fixture
def devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    subcircuits = device_voltages.read_subcircuits([str(path)])
    return device_voltages.flatten(subcircuits, "top", "xdut", ["vdd", "0", "in", "out"])


def test_hierarchy_is_flattened(devices):
    by_name = {name: terminals for name, _, terminals in devices}
    assert by_name["xdut.xa.xn"] == {"d": "xdut.mid", "g": "in", "s": "0", "b": "0"}
    assert by_name["xdut.xb.xr"] == {"a": "vdd", "b": "out", "body": "0"}
    assert by_name["xdut.xc"] == {"top": "out", "bottom": "0"}


@pytest.mark.parametrize("swap", [False, True])
def test_worst_pair_in_either_order(devices, swap):
    columns = {"v(vdd)": np.array([1.8, 1.8]), "v(in)": np.array([0.5, 0.6]), "v(xdut.mid)": np.array([0.2, 2.1]), "v(out)": np.array([1.0, 0.4])}
    if swap:
        columns["v(in)"], columns["v(out)"] = columns["v(out)"].copy(), columns["v(in)"].copy()
    rows = {name: (across, pair) for name, _, across, pair in device_voltages.worst_voltages(devices, columns)}
    assert rows["xdut.xa.xn"][0] == pytest.approx(2.1)
    assert rows["xdut.xa.xn"][1] == "d-s"
    assert rows["xdut.xa.xr"][0] == pytest.approx(2.1)


def test_a_node_missing_from_the_record_fails(devices):
    with pytest.raises(ValueError):
        device_voltages.worst_voltages(devices, {"v(vdd)": np.array([1.8])})


def test_port_count_must_match(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    subcircuits = device_voltages.read_subcircuits([str(path)])
    with pytest.raises(ValueError):
        device_voltages.flatten(subcircuits, "top", "xdut", ["vdd", "0", "in"])


def test_deck_saves_every_node():
    bench = "* title\n.control\nsave en ready\ntran 1n 10n\nwrdata a.txt v(en)\n.endc\n.end\n"
    text = device_voltages.voltage_deck(bench, ["vdd", "xdut.mid"])
    assert "save vdd xdut.mid\n" in text
    assert "wrdata a.txt v(vdd) v(xdut.mid)\n" in text


def test_deck_without_a_save_line_fails():
    with pytest.raises(ValueError):
        device_voltages.voltage_deck("* title\n.control\ntran 1n 10n\n.endc\n", ["vdd"])
