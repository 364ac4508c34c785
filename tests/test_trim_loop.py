import re
import pathlib

import pytest

import trim_loop

CASES = pathlib.Path(__file__).parent / "cases"


def minus_two():
    return (CASES / "trim_loop_minus_two.log").read_text()


def test_negative_code_from_fuse_pins():
    figures = trim_loop.figures(0, minus_two())
    assert figures == {"errors": 0, "code": "-2", "out_of_range": 0, "check_separation_mv": -31.204,
                       "check_decision": 0, "next_code": "-3", "next_decision": 1}


def test_swapped_sign_is_positive_two():
    # the same magnitude on the positive bank sits at position 18, and dout high points to +3
    log = minus_two().replace("fuse4_level = 1.7999215380e+00", "fuse4_level = 5.9215380000e-05")
    log = log.replace("check_position = 1.3000000000e+01", "check_position = 1.8000000000e+01")
    log = log.replace("check_level = 1.2375130000e-06", "check_level = 1.8000000000e+00")
    log = log.replace("next_level = 1.7999980000e+00", "next_level = 1.2000000000e-06")
    log = log.replace("next_position = 1.2000000000e+01", "next_position = 1.9000000000e+01")
    figures = trim_loop.figures(0, log)
    assert figures["code"] == "+2"
    assert figures["next_code"] == "+3"
    assert figures["errors"] == 0


def test_checks_deciding_alike_count_as_an_error():
    log = minus_two().replace("next_level = 1.7999980000e+00", "next_level = 1.0000000000e-06")
    assert trim_loop.figures(0, log)["errors"] == 1


def test_valid_low_and_a_level_midway_count():
    log = minus_two().replace("valid_level = 1.8002050000e+00", "valid_level = 1.0000000000e-06")
    log = log.replace("fuse3_level = 6.0175630000e-05", "fuse3_level = 9.0000000000e-01")
    assert trim_loop.figures(0, log)["errors"] == 2


def test_negative_zero_steps_down_to_minus_one():
    log = minus_two().replace("fuse1_level = 1.7999819334e+00", "fuse1_level = 0.0")
    log = log.replace("check_position = 1.3000000000e+01", "check_position = 1.5000000000e+01")
    log = log.replace("next_position = 1.2000000000e+01", "next_position = 1.4000000000e+01")
    figures = trim_loop.figures(0, log)
    assert (figures["code"], figures["next_code"]) == ("-0", "-1")


def test_out_of_range_reads_no_second_check():
    log = minus_two().replace("fuse4_level = 1.7999215380e+00", "fuse4_level = 0.0")
    for pin in ("fuse3", "fuse2", "fuse1", "fuse0"):
        log = "\n".join(f"{pin}_level = 1.8" if line.startswith(f"{pin}_level") else line for line in log.splitlines())
    log = log.replace("check_position = 1.3000000000e+01", "check_position = 3.1000000000e+01")
    log = log.replace("check_level = 1.2375130000e-06", "check_level = 1.8000000000e+00")
    log = log.replace("out_of_range = 0.0000000000e+00", "out_of_range = 1.0000000000e+00")
    log = "\n".join(line for line in log.splitlines() if not line.startswith("next_"))
    figures = trim_loop.figures(0, log)
    assert (figures["code"], figures["out_of_range"], figures["errors"]) == ("+15", 1, 0)
    assert "next_decision" not in figures


def test_check_at_another_code_than_the_fuse_pins_fails():
    with pytest.raises(ValueError):
        trim_loop.figures(0, minus_two().replace("check_position = 1.3000000000e+01", "check_position = 1.8000000000e+01"))


def test_missing_level_fails():
    with pytest.raises(ValueError):
        trim_loop.figures(0, minus_two().replace("fuse2_level", "fuse2_lvl"))


def test_missing_second_check_fails():
    log = "\n".join(line for line in minus_two().splitlines() if not line.startswith("next_level"))
    with pytest.raises(ValueError):
        trim_loop.figures(0, log)


def test_garbled_level_fails():
    with pytest.raises(ValueError):
        trim_loop.figures(0, minus_two().replace("fuse0_level = -5.891715000e-05", "fuse0_level = -5.89#17e-05"))


def test_ngspice_error_fails():
    with pytest.raises(ValueError):
        trim_loop.figures(0, "Error: no such vector dout\n" + minus_two())


def test_nonzero_exit_fails():
    with pytest.raises(ValueError):
        trim_loop.figures(1, minus_two())


def test_failed_measure_fails():
    with pytest.raises(ValueError):
        trim_loop.figures(0, "meas tran check_level failed!\n" + minus_two())


def test_bench_reads_match_the_netlist():
    makefile = (trim_loop.ROOT / "Makefile").read_text()
    assert re.search(rf"(?m)^SAR_BENCH_READS := {trim_loop.BENCH_READS}$", makefile)
    assert "read_slang -G READS=$(SAR_BENCH_READS)" in makefile
    assert trim_loop.SEARCH_CYCLES == 3 + 5 * trim_loop.BENCH_READS


STOPPED = "first_stop = 5.5230000000e-07\nsecond_stop = 5.7210000000e-07\n"


def test_stop_times_read_in_ns():
    assert trim_loop.stop_times(minus_two() + STOPPED) == pytest.approx([552.3, 572.1])


def test_stops_lie_after_the_search_and_the_first_check():
    assert trim_loop.stop_at(trim_loop.SEARCH_CYCLES - 1) == 552
    assert trim_loop.stop_at(trim_loop.SEARCH_CYCLES) == 572


@pytest.mark.parametrize("stopped", [
    STOPPED.replace("second_stop = 5.7210000000e-07\n", ""),
    STOPPED.replace("5.5230000000e-07", "5.52300000OOe-07"),
    # an analysis that ran to its end without stopping
    STOPPED.replace("5.7210000000e-07", "6.0000000000e-07"),
    # a stop before the falling edge, or too late for the next code to settle
    STOPPED.replace("5.5230000000e-07", "5.4800000000e-07"),
    STOPPED.replace("5.5230000000e-07", "5.5600000000e-07"),
])
def test_stop_outside_its_low_half_fails(stopped):
    with pytest.raises(ValueError):
        trim_loop.stop_times(minus_two() + stopped)


def test_checks_resume_the_search():
    lines = trim_loop.control(1.8)
    commands = [line.strip().split()[0] for line in lines if line.strip().split()[:1] in (["tran"], ["resume"], ["stop"], ["delete"])]
    assert commands == ["stop", "tran", "delete", "stop", "resume", "delete", "resume"]
    assert lines.index("alter vcheck dc = 1.8") < lines.index("resume")
    end = trim_loop.START_NS + (trim_loop.SEARCH_CYCLES + 2) * trim_loop.PERIOD_NS
    assert f"tran {trim_loop.STEP} {end}n 0 {trim_loop.LARGEST}" in lines
    assert f"meas tran check_level find v(dout) at={end - 20 - trim_loop.READ_BEFORE_NS:g}n" in lines


def test_guard_covers_both_checks():
    guard = " ".join(trim_loop.guard())
    for cycle in (trim_loop.SEARCH_CYCLES, trim_loop.SEARCH_CYCLES + 1):
        start = trim_loop.START_NS + cycle * trim_loop.PERIOD_NS + trim_loop.GUARD_FROM_NS
        assert f" {start:g}n 0 " in guard


def test_deck_takes_klu_before_its_analyses():
    lines = trim_loop.deck("header.spice", "cells.spice", 1.8).splitlines()
    assert lines.index(".options klu") < lines.index(".control")
