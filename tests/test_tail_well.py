import pytest

import tail_well

NETLIST = """* extracted
.subckt bitcell_column bl blb wl dwl pre vpre vss
X1 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends bitcell_column
.subckt sense_core bl blb vdd vss
X8 tail_p sab sa tail_p sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Cw107 tail_p vss 2.65303e-15
.ends sense_core
.subckt iso_timer acc vdd vss
.ends iso_timer
"""
JUNCTION = "dtail_well vss tail_p sky130_fd_pr__model__parasitic__diode_ps2nw area=12.5 pj=14.2"


@pytest.fixture
def size(tmp_path, monkeypatch):
    path = tmp_path / "well.txt"
    path.write_text("12.5 14.2\n")
    monkeypatch.setattr(tail_well, "WELL_SIZE", path)
    return path


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_junction_goes_inside_the_core_alone(size, netlist, tmp_path):
    lines, copy = tail_well.well_junction(netlist, tmp_path, "tt")
    body = copy.read_text().splitlines()
    assert body.count(JUNCTION) == 1
    assert body.index(JUNCTION) == body.index(".ends sense_core") - 1
    assert [line for line in body if line != JUNCTION] == NETLIST.splitlines()
    assert netlist.read_text() == NETLIST


def test_scales_are_the_corners_own(size, netlist, tmp_path):
    typical, _ = tail_well.well_junction(netlist, tmp_path, "tt")
    fast, _ = tail_well.well_junction(netlist, tmp_path, "ff")
    assert typical[0] == (".param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=9.8286e-01"
                          " sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=9.8954e-01")
    assert "ajunction_mult=8.4794e-01" in fast[0] and "pjunction_mult=9.3896e-01" in fast[0]
    assert typical[1].endswith("parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice")


def test_missing_size_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(tail_well, "WELL_SIZE", tmp_path / "missing.txt")
    with pytest.raises(OSError):
        tail_well.well_junction(netlist, tmp_path, "tt")


@pytest.mark.parametrize("text", ["12.5\n", "12.5 14.2 3\n", "12.5 l4.2\n", "0 14.2\n"])
def test_garbled_size_fails(size, netlist, tmp_path, text):
    size.write_text(text)
    with pytest.raises(ValueError):
        tail_well.well_junction(netlist, tmp_path, "tt")


def test_netlist_without_the_core_fails(size, netlist, tmp_path):
    netlist.write_text(NETLIST.replace("sense_core", "other_core"))
    with pytest.raises(ValueError):
        tail_well.well_junction(netlist, tmp_path, "tt")


def test_core_with_a_junction_already_fails(size, netlist, tmp_path):
    netlist.write_text(NETLIST.replace("Cw107", "D1 vss tail_p sky130_fd_pr__model__parasitic__diode_ps2nw area=11\nCw107"))
    with pytest.raises(ValueError):
        tail_well.well_junction(netlist, tmp_path, "tt")


def test_unknown_process_fails(size, netlist, tmp_path):
    with pytest.raises(OSError):
        tail_well.well_junction(netlist, tmp_path, "xx")
