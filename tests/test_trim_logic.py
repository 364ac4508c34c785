import pathlib

import pytest

import trim_logic

CASES = pathlib.Path(__file__).parent / "cases"
BENCH = (CASES / "trim_logic_bench.log").read_text()
RESET = (CASES / "trim_logic_reset.log").read_text()


def test_bench_counts_read():
    assert trim_logic.checked(BENCH, "bench") == {"failures": 3, "cases": 3156, "ambiguous": 256}


def test_reset_counts_read():
    assert trim_logic.checked(RESET, "reset") == {"unknown_outputs": 10, "samples": 92}


def test_missing_summary_fails():
    with pytest.raises(ValueError):
        trim_logic.checked(BENCH.replace("failures = 3\n", ""), "bench")


def test_missing_reset_summary_fails():
    with pytest.raises(ValueError):
        trim_logic.checked(RESET.replace("unknown_outputs = 10", "unknown outputs = 10"), "reset")


@pytest.mark.parametrize("garbled", ["failures = x", "failures = 3.0", "failures = -3", "failures = "])
def test_garbled_summary_fails(garbled):
    with pytest.raises(ValueError):
        trim_logic.checked(BENCH.replace("failures = 3", garbled), "bench")


def test_summary_printed_twice_fails():
    with pytest.raises(ValueError):
        trim_logic.checked(BENCH + "failures = 0\n", "bench")


def test_unfinished_simulation_fails():
    with pytest.raises(ValueError):
        trim_logic.checked(BENCH.replace("$finish called", "stopped"), "bench")


def test_bench_without_cases_fails():
    with pytest.raises(ValueError):
        trim_logic.checked(BENCH.replace("cases = 3156", "cases = 0"), "bench")
