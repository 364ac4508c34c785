import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

FIVE = {"bitcell_column", "precharge_source", "write_driver", "sense_core", "iso_timer"}


def test_column_deck_reaches_every_block_through_its_includes():
    config = results.configuration("signoff/meabit.toml")
    assert results.blocks(config, "column") == FIVE


def test_command_bench_takes_its_listed_cells():
    config = results.configuration("signoff/meabit.toml")
    assert results.blocks(config, "trim") == {"sense_core", "iso_timer", "bitcell_column", "precharge_source"}


def test_netlist_named_from_layout_keys():
    config = {"cell": [{"name": name} for name in sorted(FIVE)]}
    assert results.netlist(config, FIVE) == "schematic"
    config["cell"][3]["layout"] = "build/layout/sense_core.gds"
    assert results.netlist(config, FIVE) == "sense core extracted, the rest schematic"
    assert results.netlist(config, {"sense_core"}) == "extracted"


def corner_cells(table, row):
    lines = table.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 9]]


def test_corner_table_takes_the_worst_of_each_corner_in_both_orders():
    table = results.corner_table("signoff/meabit.toml", ROOT / "tests" / "cases" / "corner_values.csv", "a run")
    # limit, then tt, ss_cold, ff_hot, sf_hot, fs_cold
    assert corner_cells(table, "signal_one")[1:3] == ["110.3", "76.42"]
    assert corner_cells(table, "read_access")[1:3] == ["2.55", "4.4"]
    assert corner_cells(table, "offset_trimmed")[1:3] == ["2.5 (2 runs)", "3.1 (2 runs)"]
    assert corner_cells(table, "offset_untrimmed_sigma")[1] == "13.19"
    assert corner_cells(table, "signal_one")[3] == "none"
    assert corner_cells(table, "offset_untrimmed_sigma")[2] == "not run"
