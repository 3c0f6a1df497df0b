import pytest

import map_counter
from map_counter import MappingError

LIBERTY = """library (tiny) {
  capacitive_load_unit (1,pf);
  cell (inv) {
    pin (Y) {
      max_capacitance : 0.3;
    }
    pin (A) {
      capacitance : 0.002;
    }
  }
  cell (nand) {
    pin (A) {
      capacitance : 0.003;
    }
    pin (B) {
      capacitance : 0.0045;
    }
    pin (Y) {
      max_capacitance : 0.2;
    }
  }
}
"""

SPICE = """.subckt inv Y A VDD VSS
.ends
.subckt nand Y A
+ B VDD VSS
.ends
"""


def module(cells):
    return {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "y": {"direction": "output", "bits": [4, 5]},
        },
        "netnames": {"mid": {"bits": [6], "hide_name": 0}, "$auto": {"bits": [7], "hide_name": 1}},
        "cells": cells,
    }


def test_pin_capacitance_in_femtofarads():
    capacitance = map_counter.pin_capacitance(LIBERTY)
    assert capacitance["inv"] == {"A": pytest.approx(2.0)}
    assert capacitance["nand"] == {"A": pytest.approx(3.0), "B": pytest.approx(4.5)}


def test_pin_capacitance_needs_the_unit():
    with pytest.raises(MappingError):
        map_counter.pin_capacitance(LIBERTY.replace("(1,pf)", "(1,ff)"))


def test_cell_ports_follow_continuation_lines():
    assert map_counter.cell_ports(SPICE) == {"inv": ["Y", "A", "VDD", "VSS"], "nand": ["Y", "A", "B", "VDD", "VSS"]}


def test_netlists_known_answer():
    cells = {
        "u1": {"type": "nand", "connections": {"A": [2], "B": [3], "Y": [6]}},
        "u2": {"type": "inv", "connections": {"A": [6], "Y": [4]}},
        "u3": {"type": "inv", "connections": {"A": [2], "Y": [5]}},
    }
    mapped, idle = map_counter.netlists(module(cells), map_counter.cell_ports(SPICE),
                                        map_counter.pin_capacitance(LIBERTY))
    lines = mapped.splitlines()
    assert lines[0] == ".subckt bagrbl_counter a b y0 y1 VDD VSS"
    assert "x0 mid a b VDD VSS nand" in lines
    assert "x1 y0 mid VDD VSS inv" in lines
    assert "x2 y1 a VDD VSS inv" in lines
    # a drives the nand's A (3 fF) and an inverter (2 fF); b the nand's B alone
    assert "c_a a VSS 5.00f" in idle
    assert "c_b b VSS 4.50f" in idle
    assert "xtie_y0 y0 VDD VSS sg13g2_tielo" in idle
    assert "xtie_y1 y1 VDD VSS sg13g2_tielo" in idle


def test_netlists_refuse_an_unknown_cell_and_an_open_pin():
    ports = map_counter.cell_ports(SPICE)
    capacitance = map_counter.pin_capacitance(LIBERTY)
    with pytest.raises(MappingError):
        map_counter.netlists(module({"u1": {"type": "xor", "connections": {}}}), ports, capacitance)
    with pytest.raises(MappingError):
        map_counter.netlists(module({"u1": {"type": "inv", "connections": {"A": [2]}}}), ports, capacitance)


def test_netlists_refuse_an_input_that_drives_nothing():
    cells = {"u1": {"type": "inv", "connections": {"A": [2], "Y": [4]}},
             "u2": {"type": "inv", "connections": {"A": [2], "Y": [5]}}}
    with pytest.raises(MappingError):
        map_counter.netlists(module(cells), map_counter.cell_ports(SPICE), map_counter.pin_capacitance(LIBERTY))


def test_netlists_refuse_a_constant_on_a_pin():
    cells = {"u1": {"type": "nand", "connections": {"A": [2], "B": ["1"], "Y": [4]}},
             "u2": {"type": "inv", "connections": {"A": [3], "Y": [5]}}}
    with pytest.raises(MappingError):
        map_counter.netlists(module(cells), map_counter.cell_ports(SPICE), map_counter.pin_capacitance(LIBERTY))
