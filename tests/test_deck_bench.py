import pytest

import deck_bench
from deck import ROOT

TEMPLATE = """* a bench
.include ../spice/sense_core.spice
.param vdd=1.8 step=0.1
.param vdd=1.8
.param stored_one={vdd-0.75}
vsup vdd 0 {vdd}
.ic v(x1.bl)=1.2
+ v(x1.blb)=0
.end
"""


def test_deck_on_the_run_netlist(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text(TEMPLATE)
    text = deck_bench.deck(template, "header.spice", "cells.spice", [".param scale=1", ".include diode.spice"])
    assert text.splitlines() == ["* a bench", ".include header.spice", ".param scale=1", ".include diode.spice",
                                 ".include cells.spice", ".param step=0.1", ".param stored_one={vdd-0.75}",
                                 "vsup vdd 0 {vdd}", ".ic v(x1.bl)=1.2", "+ v(x1.blb)=0", ".end"]


def test_follower_deck_keeps_its_initial_conditions(tmp_path):
    text = deck_bench.deck(ROOT / "benches" / "follower_step.sp", "header.spice", "cells.spice")
    assert "vdd=1.8" not in text and ".include ../" not in text
    assert "v(xwrite_one.xsense.tail_p)={vdd}" in text
    assert text.index(".include cells.spice") < text.index("xzero pre vdd after_access")


LOG = "settle_ns = 3.049194e+00\nlevel_error_mv = 8.037225e-01\ntail_headroom_mv = 5.139700e+02\n"
NAMES = ("settle_ns", "level_error_mv", "tail_headroom_mv")


def test_figures_read():
    assert deck_bench.figures(0, LOG, NAMES) == pytest.approx(
        {"settle_ns": 3.049194, "level_error_mv": 0.8037225, "tail_headroom_mv": 513.97})


@pytest.mark.parametrize("returncode, log", [
    (0, LOG.replace("settle_ns", "settle")),
    (0, LOG.replace("8.037225e-01", "8.03722e-0l")),
    (1, LOG),
    (0, "Error: no such vector leave\n" + LOG),
    (0, "meas tran leave when distance=0.01 fall=last failed!\n" + LOG),
])
def test_bad_run_fails(returncode, log):
    with pytest.raises(deck_bench.BenchError):
        deck_bench.figures(returncode, log, NAMES)
