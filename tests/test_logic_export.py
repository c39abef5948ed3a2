"""Tests of the logic SPICE export"""

import copy
import importlib.util
import os
import re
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


def rtl_pins():
    """Pins of malrit_logic in the export's order, from the RTL port list."""
    text = (ROOT / "rtl" / "malrit_logic.sv").read_text()
    header = re.search(r"module malrit_logic \((.*?)\);", text, re.S)[1]
    pins = []
    for width, name in re.findall(r"(?:input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        pins += [f"{name}_{bit}" for bit in range(int(width) + 1)] if width else [name]
    return pins + ["VDDV", "VSS"]


def subckt_pins(text, name):
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    return found[1].split()


def instance_nodes(text, instance):
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^{instance} (.*)$", text, re.M)
    return found[1].split()


def test_cosim_pins_follow_rtl():
    pins = rtl_pins()
    assert [pin for pin in pins if pin.startswith("trim_")] == [f"trim_{bit}" for bit in range(8)]
    assert [pin for pin in pins if pin.startswith("sel_")] == [f"sel_{bit}" for bit in range(19)]
    assert subckt_pins((ROOT / "benches" / "logic_cosim.inc").read_text(), "malrit_logic") == pins


def test_macro_wires_trim_and_selects():
    text = (ROOT / "cells" / "malrit.spice").read_text()
    ports = subckt_pins(text, "malrit")
    assert ports[-8:] == [f"trim_{bit}" for bit in range(8)]
    logic = dict(zip(rtl_pins(), instance_nodes(text, "xlogic")[:-1]))
    core_pins = subckt_pins((ROOT / "cells" / "core.spice").read_text(), "core")
    core = dict(zip(core_pins, instance_nodes(text, "xcore")[:-1]))
    for bit in range(8):
        assert logic[f"trim_{bit}"] == f"trim_{bit}"
    for bit in range(19):
        assert logic[f"sel_{bit}"] == f"sel_{bit}"
        assert core[f"sel_{bit}"] == f"sel_{bit}"


def test_macro_wires_ring_level():
    text = (ROOT / "cells" / "malrit.spice").read_text()
    logic = dict(zip(rtl_pins(), instance_nodes(text, "xlogic")[:-1]))
    core_pins = subckt_pins((ROOT / "cells" / "core.spice").read_text(), "core")
    core = dict(zip(core_pins, instance_nodes(text, "xcore")[:-1]))
    assert logic["ring_level"] == core["ring_level"] == "ring_level"
    assert logic["bit0_n"] == core["bit0_n"]
