"""Tests of the logic SPICE export"""

import copy
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_spice", ROOT / "scripts" / "logic_spice.py")
logic_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_spice)

KIT = """* two cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ends
"""

# A divider by two with an inverted output: bits 2 to 6 are nets
NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "rst_n": {"direction": "input", "bits": [3]},
                "q": {"direction": "output", "bits": [4, 5]},
            },
            "cells": {
                "u2": {"type": "sg13g2_dfrbpq_1",
                       "connections": {"Q": [4], "CLK": [2], "D": [6], "RESET_B": [3]}},
                "u1": {"type": "sg13g2_inv_1", "connections": {"Y": [6], "A": [4]}},
                "u3": {"type": "sg13g2_inv_1", "connections": {"Y": [5], "A": [6]}},
            },
            "netnames": {
                "state.next": {"hide_name": 0, "bits": [6]},
                "q": {"hide_name": 0, "bits": [4, 5]},
            },
        }
    }
}


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_ports_pins_and_names():
    text, counts, clocks = logic_spice.export(NETLIST, KIT, "top")
    body = lines(text)
    assert body[0] == ".subckt top clk rst_n q_0 q_1 VDDV VSS"
    assert "xu1 state_next q_0 VDDV VSS sg13g2_inv_1" in body
    assert "xu2 q_0 clk state_next rst_n VDDV VSS sg13g2_dfrbpq_1" in body
    assert "xu3 q_1 state_next VDDV VSS sg13g2_inv_1" in body
    assert body[-1] == ".ends"
    assert counts == {"sg13g2_inv_1": 2, "sg13g2_dfrbpq_1": 1}
    assert clocks == {"clk": 1}


def test_every_net_has_one_wire_load():
    text, _, _ = logic_spice.export(NETLIST, KIT, "top")
    loads = sorted(line.split()[1] for line in lines(text) if line.startswith("cw_"))
    assert loads == ["clk", "q_0", "q_1", "rst_n", "state_next"]


def test_constant_pin_fails():
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["top"]["cells"]["u1"]["connections"]["A"] = ["0"]
    with pytest.raises(logic_spice.ExportError, match="constant"):
        logic_spice.export(netlist, KIT, "top")


def test_cell_missing_from_kit_fails():
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["top"]["cells"]["u1"]["type"] = "sg13g2_nand2_1"
    with pytest.raises(logic_spice.ExportError, match="not in the kit"):
        logic_spice.export(netlist, KIT, "top")


def test_unconnected_pin_fails():
    netlist = copy.deepcopy(NETLIST)
    del netlist["modules"]["top"]["cells"]["u2"]["connections"]["RESET_B"]
    with pytest.raises(logic_spice.ExportError, match="RESET_B"):
        logic_spice.export(netlist, KIT, "top")


def test_ports_on_one_net_fail():
    netlist = copy.deepcopy(NETLIST)
    netlist["modules"]["top"]["ports"]["q"]["bits"] = [4, 4]
    with pytest.raises(logic_spice.ExportError, match="share one net"):
        logic_spice.export(netlist, KIT, "top")


def test_garbled_input_fails():
    with pytest.raises(logic_spice.ExportError):
        logic_spice.export({"modules": {}}, KIT, "top")
    with pytest.raises(logic_spice.ExportError):
        logic_spice.export({"modules": {"top": {"ports": {}}}}, KIT, "top")
    with pytest.raises(logic_spice.ExportError):
        logic_spice.export(NETLIST, "* no cells here\n", "top")


def test_kit_pin_order():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    pins = logic_spice.kit_pins(kit.read_text())
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_slgcp_1"] == ["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"]
