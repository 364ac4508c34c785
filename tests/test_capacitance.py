import pytest

import capacitance

SCHEMATIC = """.subckt bitcell_column bl blb wl dwl pre vpre vss
xgate_cell bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xcap_cell cell vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcap_dummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends bitcell_column
"""

EXTRACTED = """.subckt sense_core sa sab vss
X3 cell vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
.subckt bitcell_column bl blb wl dwl pre vpre vss
X0 vss dummy sky130_fd_pr__cap_mim_m3_1 w=3 l=3
X17 cell vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
X18 load4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
X2 bl wl cell vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.71 as=0.12 ps=1.42 w=0.42 l=1
Cw1 cell vss 1.2e-16
.ends
"""


def test_schematic_capacitor():
    assert capacitance.storage_capacitor(SCHEMATIC) == "xcap_cell"


def test_extracted_capacitor_found_in_its_own_block():
    assert capacitance.storage_capacitor(EXTRACTED) == "x17"


def test_capacitor_with_its_plates_turned_is_not_taken():
    with pytest.raises(capacitance.BenchError):
        capacitance.storage_capacitor(EXTRACTED.replace("X17 cell vss", "X17 vss cell"))


def test_two_capacitors_on_the_node_fail():
    with pytest.raises(capacitance.BenchError):
        capacitance.storage_capacitor(EXTRACTED.replace("X18 load4", "X18 cell"))


def test_missing_block_fails():
    with pytest.raises(capacitance.BenchError):
        capacitance.storage_capacitor(EXTRACTED.replace("bitcell_column", "bitcell_row"))


def test_probe_renamed_and_corner_supply_kept(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    text = capacitance.deck(str(netlist), "corner.spice")
    assert "@c.xcells.x17.c1[i]" in text and "xcap_cell" not in text
    assert "vdd=1.8" not in text and ".param step=0.1" in text


def test_missing_figure_fails():
    log = "cell_ff = 19.8\nbitline_code0_ff = 40.1\nbitline_ff = 45.2\n"
    with pytest.raises(capacitance.BenchError):
        capacitance.figures(0, log)


def test_figures_read():
    log = ("cell_ff = 1.984e+01\nbitline_code0_ff = 40.1\nbitline_full_bank_ff = 45.2\nbitline_ff = 45.2\n"
           "bitline_selected_ff = 44.0\n")
    assert capacitance.figures(0, log)["cell_ff"] == pytest.approx(19.84)
