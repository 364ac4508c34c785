import pathlib

import pytest

import trim_flow

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = (CASES / "trim_flow_corners.txt").read_text()
TIMING = (CASES / "trim_flow_timing.log").read_text()
DRC = (CASES / "trim_flow_drc.rpt").read_text()
ROUTE = (CASES / "trim_flow_route.log").read_text()


def test_corner_libraries_read():
    libraries = trim_flow.corner_libraries(CORNERS)
    assert libraries["slow"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert libraries["fast"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_missing_corner_fails():
    with pytest.raises(ValueError):
        trim_flow.corner_libraries(CORNERS.splitlines()[0])


def test_corner_of_two_files_fails():
    with pytest.raises(ValueError):
        trim_flow.corner_libraries(CORNERS.replace("ss_100C_1v60.lib", "ss_100C_1v60.lib extra.lib"))


def test_slacks_read_with_sign():
    setup, hold = trim_flow.slacks(TIMING)
    assert setup == pytest.approx(1.813)
    assert hold == pytest.approx(-0.042)


def test_missing_hold_slack_fails():
    with pytest.raises(ValueError):
        trim_flow.slacks(TIMING.replace("worst slack min -0.0420\n", ""))


@pytest.mark.parametrize("garbled", ["worst slack max INF", "worst slack max 1.8e", "worst slack max "])
def test_garbled_slack_fails(garbled):
    with pytest.raises(ValueError):
        trim_flow.slacks(TIMING.replace("worst slack max 1.8130", garbled))


def test_tool_error_fails():
    with pytest.raises(ValueError):
        trim_flow.slacks("[ERROR ORD-0003] no such file\n" + TIMING)


def test_route_violations_counted():
    assert trim_flow.route_violations(DRC, ROUTE) == 2


def test_clean_route_reads_zero():
    assert trim_flow.route_violations("", ROUTE.replace("violations = 2.", "violations = 0.")) == 0


def test_report_against_router_count_fails():
    with pytest.raises(ValueError):
        trim_flow.route_violations(DRC, ROUTE.replace("violations = 2.", "violations = 3."))


def test_router_log_without_count_fails():
    with pytest.raises(ValueError):
        trim_flow.route_violations(DRC, "[INFO DRT-0198] Complete detail routing.\n")
