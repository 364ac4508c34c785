import json
import pathlib

import pytest

import netlist

CASES = pathlib.Path(__file__).parent / "cases"
KIT = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def design():
    return json.loads((CASES / "ctrl_netlist.json").read_text())


def test_kit_port_order_and_supplies():
    lines = netlist.write(design(), "tiny", KIT).splitlines()
    assert lines[0] == ".subckt tiny a y1 y0 vdd vss"
    assert "xinverter a vss vss vdd vdd y0 sky130_fd_sc_hd__inv_1" in lines
    assert "xcell0 a y0 vss vss vdd vdd y1 sky130_fd_sc_hd__nand2_1" in lines
    assert lines[-1] == ".ends tiny"


def test_unknown_cell_fails():
    with pytest.raises(SystemExit):
        netlist.write(design(), "tiny", {"sky130_fd_sc_hd__inv_1": KIT["sky130_fd_sc_hd__inv_1"]})


def test_constant_pin_fails():
    broken = design()
    broken["modules"]["tiny"]["cells"]["inverter"]["connections"]["A"] = ["0"]
    with pytest.raises(SystemExit):
        netlist.write(broken, "tiny", KIT)
