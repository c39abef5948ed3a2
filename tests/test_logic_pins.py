"""Tests of the logic's input pin loads"""

import copy
import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("logic_pins", ROOT / "scripts" / "logic_pins.py")
logic_pins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_pins)

LIBERTY = """library (two_cells) {
  /* unit of every capacitance below */
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell ("sg13g2_dfrbpq_1") {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    statetable ("CLK D", "IQ") { table : "R H : - : H"; }
    pin (CLK) { direction : input; capacitance : 0.003; }
    pin ("D") { direction : input; capacitance : 0.0015; rise_capacitance : 0.9; }
    pin (RESET_B) { direction : input; capacitance : 0.005; }
    pin (Q) { direction : output; }
  }
}
"""

# clk clocks both flip-flops, rst_n resets one, q is an output that also feeds an inverter
NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "rst_n": {"direction": "input", "bits": [3]},
                "spare": {"direction": "input", "bits": [7]},
                "q": {"direction": "output", "bits": [4]},
            },
            "cells": {
                "u1": {"type": "sg13g2_dfrbpq_1", "port_directions": {"Q": "output", "CLK": "input", "D": "input",
                                                                      "RESET_B": "input"},
                       "connections": {"Q": [4], "CLK": [2], "D": [5], "RESET_B": [3]}},
                "u2": {"type": "sg13g2_dfrbpq_1", "port_directions": {"Q": "output", "CLK": "input", "D": "input",
                                                                      "RESET_B": "input"},
                       "connections": {"Q": [6], "CLK": [2], "D": [4], "RESET_B": [6]}},
                "u3": {"type": "sg13g2_inv_1", "port_directions": {"Y": "output", "A": "input"},
                       "connections": {"Y": [5], "A": [4]}},
            },
            "netnames": {},
        }
    }
}


def test_capacitance_in_farads():
    print("reading the pin capacitances of a two-cell library")
    capacitances = logic_pins.pin_capacitances(LIBERTY)
    assert capacitances[("sg13g2_inv_1", "A")] == pytest.approx(2e-15)
    assert capacitances[("sg13g2_dfrbpq_1", "D")] == pytest.approx(1.5e-15)
    assert capacitances[("sg13g2_dfrbpq_1", "RESET_B")] == pytest.approx(5e-15)
    assert ("sg13g2_inv_1", "Y") not in capacitances


def test_unit_scales_capacitance():
    in_femtofarads = LIBERTY.replace("(1, pf)", "(1, ff)").replace("0.005;", "5;")
    capacitances = logic_pins.pin_capacitances(in_femtofarads)
    assert capacitances[("sg13g2_dfrbpq_1", "RESET_B")] == pytest.approx(5e-15)
    assert capacitances[("sg13g2_dfrbpq_1", "CLK")] == pytest.approx(3e-18)


def test_pins_on_each_input():
    print("summing the pins on each input port")
    loads = logic_pins.input_loads(NETLIST, logic_pins.pin_capacitances(LIBERTY), "top")
    assert list(loads) == ["clk", "rst_n", "spare"]
    assert sorted(pin for _, pin, _ in loads["clk"]) == ["CLK", "CLK"]
    assert [pin for _, pin, _ in loads["rst_n"]] == ["RESET_B"]
    assert loads["spare"] == []
    text = logic_pins.pins_text(loads, "top")
    assert ".subckt top_pins clk rst_n spare VSS" in text
    # two clock pins of 3 fF, one reset of 5 fF, each with 1 fF of wire
    assert "cpin_clk clk VSS 7f" in text
    assert "cpin_rst_n rst_n VSS 6f" in text
    assert "cpin_spare spare VSS 1f" in text
    assert "* clk: 2 sg13g2_dfrbpq_1 CLK" in text


def test_missing_pin_fails():
    capacitances = logic_pins.pin_capacitances(LIBERTY)
    del capacitances[("sg13g2_dfrbpq_1", "CLK")]
    with pytest.raises(logic_pins.ExportError):
        logic_pins.input_loads(NETLIST, capacitances, "top")
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["top"]["cells"]["u3"]["type"] = "sg13g2_inv_2"
    netlist["modules"]["top"]["cells"]["u3"]["connections"]["A"] = [2]
    with pytest.raises(logic_pins.ExportError):
        logic_pins.input_loads(netlist, logic_pins.pin_capacitances(LIBERTY), "top")


def test_garbled_library_fails():
    for garbled in (LIBERTY.replace("capacitance : 0.005;", "capacitance : five;"),
                    LIBERTY.replace("capacitive_load_unit (1, pf);", ""),
                    LIBERTY.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, farad);"),
                    LIBERTY[:-3],
                    LIBERTY + "}\n",
                    "library (empty) { capacitive_load_unit (1, pf); }"):
        with pytest.raises(logic_pins.ExportError):
            logic_pins.pin_capacitances(garbled)


def test_kit_reset_pin():
    print("reading the kit's typical library")
    liberty = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    capacitances = logic_pins.pin_capacitances(liberty.read_text())
    assert capacitances[("sg13g2_dfrbpq_1", "RESET_B")] == pytest.approx(5.08684e-15)
    assert capacitances[("sg13g2_dfrbpq_1", "CLK")] == pytest.approx(2.76976e-15)
