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
