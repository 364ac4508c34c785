import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import trim_steps  # noqa: E402


def test_steps_shifts_and_bound_of_a_known_bank():
    normal = [4.0 * code for code in range(16)]
    trimmed = [value - 1.5 for value in normal]
    rows = trim_steps.table(normal, trimmed)
    code, offset, step, shift, bound = rows[3]
    assert (code, offset, step, shift) == (3, 12.0, 4.0, 1.5)
    assert bound == pytest.approx(2.5)
    assert rows[0][2] is None and rows[0][4] is None


def test_bound_takes_the_shift_when_it_passes_half_the_step():
    normal = [3.0 * code for code in range(16)]
    trimmed = [value - 2.0 for value in normal]
    assert trim_steps.table(normal, trimmed)[5][4] == pytest.approx(2.0)
    trimmed = [value - 1.0 for value in normal]
    assert trim_steps.table(normal, trimmed)[5][4] == pytest.approx(2.0)


def test_a_short_run_fails():
    with pytest.raises(ValueError):
        trim_steps.table([0.0] * 15, [0.0] * 16)


def test_offsets_come_from_both_halves(tmp_path):
    low, high = tmp_path / "low.txt", tmp_path / "high.txt"
    low.write_text("# code offset_mv\n" + "".join(f"{code} {code * 2.0}\n" for code in range(8)))
    high.write_text("".join(f"{code} {code * 2.0}\n" for code in range(8, 16)))
    assert trim_steps.read_offsets([low, high])[15] == 30.0
    with pytest.raises(ValueError):
        trim_steps.read_offsets([low])


def test_a_missing_offset_in_the_log_fails():
    log = "offset_0 = 0.1\nsearch_failed = 0\n"
    with pytest.raises(ValueError):
        trim_steps.offsets(0, log, range(2))
    assert trim_steps.offsets(0, log.replace("search_failed", "offset_1 = 4.2\nsearch_failed"), range(2)) == [0.1, 4.2]
