import pytest

import map_netlist
from map_netlist import MappingError

LIBRARY = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB
+ VPWR Y
.ends
"""


def netlist(cells):
    return {
        "modules": {
            "top": {
                "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
                "netnames": {"mid": {"hide_name": 0, "bits": [4]}},
                "cells": cells,
            }
        }
    }


def test_pin_orders_follow_continuation_lines():
    orders = map_netlist.read_pin_orders(LIBRARY)
    assert orders["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_pins_are_mapped_by_name_not_by_order():
    cells = {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4], "A": [2]}},
        "u2": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [3], "B": [4], "A": [2]}},
    }
    text = map_netlist.map_module(netlist(cells), "top", map_netlist.read_pin_orders(LIBRARY), wire_loads=False)
    lines = text.splitlines()
    assert lines[0] == ".subckt top vccd vss a y"
    assert "x0 a vss vss vccd vccd mid sky130_fd_sc_hd__inv_1" in lines
    assert "x1 a mid vss vss vccd vccd y sky130_fd_sc_hd__nand2_1" in lines


def test_unknown_cell_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [2], "B": [2], "Y": [3]}}}
    with pytest.raises(MappingError):
        map_netlist.map_module(netlist(cells), "top", map_netlist.read_pin_orders(LIBRARY))


def test_constant_input_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [3]}}}
    with pytest.raises(MappingError):
        map_netlist.map_module(netlist(cells), "top", map_netlist.read_pin_orders(LIBRARY))


def test_missing_top_fails():
    with pytest.raises(MappingError):
        map_netlist.map_module(netlist({}), "other", {})


def test_port_buffer_separates_an_output_that_the_logic_reads():
    library = LIBRARY + ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n.ends\n"
    cells = {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}},
        "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [4]}},
    }
    text = map_netlist.map_module(
        netlist(cells), "top", map_netlist.read_pin_orders(library), wire_loads=False,
        port_buffer="sky130_fd_sc_hd__buf_4",
    )
    lines = text.splitlines()
    assert "x0 a vss vss vccd vccd y_core sky130_fd_sc_hd__inv_1" in lines
    assert "x1 y_core vss vss vccd vccd mid sky130_fd_sc_hd__inv_1" in lines
    assert "xbuf_y y_core vss vss vccd vccd y sky130_fd_sc_hd__buf_4" in lines
