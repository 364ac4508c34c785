"""The drawn bitcell column's floorplan, its GDS, and the line_cap bench on a known capacitor."""

import re
import shutil
import sys

import gdstk

from deck import ROOT, run_deck

sys.path.insert(0, str(ROOT / "layout"))

import bitcell_column as column  # noqa: E402
import sense_core  # noqa: E402

PORTS = {"bl", "blb", "wl", "dwl", "pre", "vpre", "vss"}


def test_each_line_has_32_cells_on_16_shared_drains():
    cells = column.floorplan()
    for line, node, gate in (("bl", "cell", "wl"), ("blb", "dummy", "dwl")):
        mine = [cell for cell in cells if cell.line == line]
        assert len(mine) == 32
        assert [(cell.node, cell.gate) for cell in mine if cell.gate != "vss"] == [(node, gate)]
        pairs = column.strips(cells, line)
        assert len(pairs) == 16
        assert all(sorted(cell.side for cell in pair) == [-1, 1] for pair in pairs.values())


def test_floorplan_names_the_schematic_cells():
    schematic = (ROOT / "spice" / "bitcell_column.spice").read_text()
    drawn = {cell.node: cell.line for cell in column.floorplan()}
    gates = dict(re.findall(r"(?m)^xgate_(\w+) (\w+) ", schematic))
    assert gates == drawn
    assert set(re.findall(r"(?m)^xcap_(\w+) ", schematic)) == set(drawn)


def test_gds_labels_pins_and_plates(tmp_path):
    out = tmp_path / "bitcell_column.gds"
    column.build(out)
    cell = gdstk.read_gds(str(out)).top_level()[0]
    labels = {label.text: label.origin for label in cell.labels}
    assert set(labels) == PORTS | {"cell", "dummy"}
    assert len(cell.get_polygons(layer=89, datatype=44)) == 64
    for line in ("bl", "blb"):
        assert abs(labels[line][0] - column.PIN_X[line]) < 1e-6


def test_pins_sit_under_the_sense_core_pins(tmp_path):
    out = tmp_path / "sense_core.gds"
    sense_core.build(out)
    labels = {label.text: label.origin for label in gdstk.read_gds(str(out)).top_level()[0].labels}
    for line in ("bl", "blb"):
        assert abs(labels[line][0] - column.PIN_X[line]) < 1e-6


def test_line_cap_reads_a_known_capacitor(tmp_path):
    tree = tmp_path / "tree"
    (tree / "spice").mkdir(parents=True)
    (tree / "benches").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "line_cap_known.spice", tree / "spice" / "bitcell_column.spice")
    shutil.copy(ROOT / "benches" / "line_cap.sp", tree / "benches")
    run = tmp_path / "run"
    run.mkdir()
    figures = run_deck("line_cap.sp", run, root=tree)
    print(f"line_ff {figures['line_ff']:.3f} fF on 12 fF")
    assert abs(figures["line_ff"] - 12) < 0.25
