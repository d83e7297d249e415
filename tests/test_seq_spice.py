import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("seq_spice", os.path.join(ROOT, "cells", "seq_spice.py"))
seq_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_spice)

PINS = {"sky130_fd_sc_hd__dfrtn_1": ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]}


def port(bit, direction="input"):
    return {"direction": direction, "bits": [bit]}


def design(cells):
    ports = {"clk": port(2), "rst_n": port(3), "test": port(4), "sel_in": port(5, "output"),
             "sel_gnd": port(6, "output"), "sel_ref": port(7, "output"), "valid": port(8, "output")}
    netnames = {"state[1]": {"hide_name": 0, "bits": [9]}, "$auto$1": {"hide_name": 1, "bits": [10]}}
    return {"modules": {
        "seq": {"attributes": {"top": "1"}, "ports": ports, "cells": cells, "netnames": netnames},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": port(2, "output"), "LO": port(3, "output")}},
    }}


def test_kit_pins_follow_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sky130_fd_sc_hd__x A B VGND VNB\n+ VPB VPWR Y\nX0 a b c d e\n.ends\n")
    assert seq_spice.kit_pins(path) == {"sky130_fd_sc_hd__x": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def test_cells_are_typed_out_in_the_kit_pin_order():
    cells = {
        "\\state[1]$_DFF_NN0_": {"type": "sky130_fd_sc_hd__dfrtn_1",
                                 "connections": {"Q": [9], "CLK_N": [2], "RESET_B": [3], "D": [10]}},
        "_1_": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [10]}},
    }
    text = seq_spice.type_out(design(cells), PINS, "a test")
    lines = text.splitlines()
    assert ".subckt seq clk rst_n test sel_in sel_gnd sel_ref valid vdd vss" in lines
    assert "X_1_ vss vss vdd vdd n_auto_1 _1__LO sky130_fd_sc_hd__conb_1" in lines
    assert "X_state_1___DFF_NN0_ clk n_auto_1 rst_n vss vss vdd vdd state_1_ sky130_fd_sc_hd__dfrtn_1" in lines
    assert lines[-1] == ".ends"


def test_unknown_cell_or_open_input_fails():
    unknown = {"_1_": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {}}}
    with pytest.raises(seq_spice.TypeOutError):
        seq_spice.type_out(design(unknown), PINS, "a test")
    open_input = {"_1_": {"type": "sky130_fd_sc_hd__dfrtn_1", "connections": {"Q": [9], "CLK_N": [2]}}}
    with pytest.raises(seq_spice.TypeOutError):
        seq_spice.type_out(design(open_input), PINS, "a test")
