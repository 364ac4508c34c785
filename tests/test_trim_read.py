import pathlib
import re

import pytest

import trim_read

CASES = pathlib.Path(__file__).parent / "cases"


def access_log():
    return (CASES / "trim_read_access.log").read_text()


def search_log():
    return (CASES / "trim_read_search.log").read_text()


def replace_figure(log, name, value):
    return re.sub(rf"(?m)^((?:\w+\.)?{name}) = \S+$", lambda match: f"{match[1]} = {value}", log)


def test_code_levels_keep_the_sign_of_zero():
    assert trim_read.code_levels("+2") == [0, 0, 0, 1, 0]
    assert trim_read.code_levels("-0") == [1, 0, 0, 0, 0]
    assert trim_read.code_levels("-13") == [1, 1, 1, 0, 1]


def test_search_code_from_its_figures():
    found = trim_read.figures(search_log(), "search")
    assert trim_read.searched_code(found) == "+2"
    negative = replace_figure(search_log(), "negative", "1.0")
    assert trim_read.searched_code(trim_read.figures(negative, "search")) == "-2"


def test_search_at_another_supply_fails():
    log = replace_figure(search_log(), "vsupply", "1.62")
    with pytest.raises(ValueError, match="not at 1.8 V"):
        trim_read.searched_code(trim_read.figures(log, "search"))


def test_unresolved_search_access_fails():
    log = replace_figure(search_log(), "unresolved", "1.0")
    with pytest.raises(ValueError, match="unresolved"):
        trim_read.searched_code(trim_read.figures(log, "search"))


def test_residual_of_the_access_series():
    # the bench printed 0.122 mV for this series
    value, bracket, departure = trim_read.residual(trim_read.figures(access_log(), "access"), range(10), "access")
    assert value == pytest.approx(0.122, abs=5e-4)
    assert 0 < bracket < 0.1
    assert departure < trim_read.FIT_TOLERANCE_MV


def test_every_read_one_way_is_outside_the_window():
    log = access_log()
    for k in range(1, 10):
        log = replace_figure(log, f"dout{k}", "1.0")
    with pytest.raises(ValueError, match="outside the window"):
        trim_read.residual(trim_read.figures(log, "access"), range(10), "access")


def test_step_before_pre_falls_fails():
    log = replace_figure(access_log(), "pre4", "0.9")
    with pytest.raises(ValueError, match="after the step"):
        trim_read.residual(trim_read.figures(log, "access"), range(10), "access")


def test_a_read_off_the_line_fails():
    log = replace_figure(access_log(), "difference5", "3.0")
    with pytest.raises(ValueError, match="off the line"):
        trim_read.residual(trim_read.figures(log, "access"), range(10), "access")


def test_midway_dout_fails():
    log = replace_figure(access_log(), "dout6", "0.5")
    with pytest.raises(ValueError, match="unresolved"):
        trim_read.residual(trim_read.figures(log, "access"), range(10), "access")


def test_every_run_of_a_die_holds_one_netlist():
    # mismatch is drawn in the order of the devices, so the runs may differ in their sources alone
    probes = trim_read.probes((CASES / "trim_edge_fingers.spice").read_text())
    decks = [trim_read.deck("header.spice", "cells.spice", mode, 1.62, "-5", probes) for mode in ("search", "access", "idle")]

    def elements(text):
        body = text.split("\n.control\n")[0]
        return [line.split()[0:1] + line.split()[1:] for line in body.splitlines()
                if line[:1].lower() in "xmcrbd" and line.strip()]

    first = elements(decks[0])
    assert first and all(elements(text) == first for text in decks[1:])


def test_line_through_the_reads_near_the_decision():
    found = trim_read.figures(access_log(), "access")
    value, _, departure = trim_read.residual(found, range(10), "access", near=0.05)
    assert value == pytest.approx(0.122, abs=0.1)
    assert departure < trim_read.FIT_TOLERANCE_MV
    with pytest.raises(ValueError, match="fewer than three"):
        trim_read.residual(found, range(10), "access", near=0.001)
