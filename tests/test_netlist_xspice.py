# ==============================================================================
# test_netlist_xspice.py  Tests of the XSPICE gate netlist writer
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import netlist_xspice  # noqa: E402


# ---- Truth tables -------------------------------------------------------------
# Entry k is the output for inputs binary k, with the first input as the LSB.

@pytest.mark.parametrize("inputs, function, table", [
    (["A", "B"], "(A*B)", "0001"),
    (["A_N", "B"], "!(!A_N*B)", "1101"),
    (["A", "B_N"], "!(A+!B_N)", "0010"),
    (["A1", "A2", "B1"], "((A1*A2)+B1)", "00011111"),
    (["A1", "A2", "B1"], "!((A1+A2)*B1)", "11111000"),
    (["A", "B"], "!(A^B)", "1001"),
    (["A", "B"], "(A B)", "0001"),
    (["A", "B"], "(A'+B)", "1011"),
])
def test_known_tables(inputs, function, table):
    assert netlist_xspice.truth_table(inputs, function) == table


def test_swapped_inputs_change_the_table():
    assert netlist_xspice.truth_table(["B", "A_N"], "!(!A_N*B)") == "1011"


@pytest.mark.parametrize("function", ["(A*B", "A*C", "A**"])
def test_garbled_function_fails(function):
    with pytest.raises(netlist_xspice.NetlistError):
        netlist_xspice.truth_table(["A", "B"], function)


# ---- Tie cells ----------------------------------------------------------------

@pytest.mark.parametrize("function, table", [("1", "1"), ("0", "0")])
def test_constant_function(function, table):
    assert netlist_xspice.truth_table([], function) == table


def tied_design(tie_cell):
    cells = {
        "tie": {"type": tie_cell, "connections": {"L_HI": [3]}},
        "flop": {"type": netlist_xspice.FLOP,
                 "connections": {"D": [3], "CLK": [2], "RESET_B": [3], "Q": [4]}},
    }
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]},
                  "q": {"direction": "output", "bits": [4]}},
        "netnames": {"clk": {"bits": [2]}, "q": {"bits": [4]}, "tied": {"bits": [3]}},
        "cells": cells,
    }}}


def test_tie_cell_becomes_pullup(tmp_path):
    output = tmp_path / "tied.spice"
    functions = {"sg13g2_tiehi": ("L_HI", [], "1")}
    netlist_xspice.write_netlist(tied_design("sg13g2_tiehi"), "top", functions, "tied.sv", output)
    lines = output.read_text().splitlines()
    assert "atie0 d_tied xspice_one" in lines
    assert not any(line.startswith("alut") for line in lines)


def test_unknown_constant_fails(tmp_path):
    functions = {"sg13g2_tiehi": ("L_HI", [], "2")}
    with pytest.raises(netlist_xspice.NetlistError):
        netlist_xspice.write_netlist(tied_design("sg13g2_tiehi"), "top", functions, "tied.sv",
                                     tmp_path / "tied.spice")
