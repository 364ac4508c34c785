import re

import pytest

import trim

LOG = """const.offset_zero = {offset}
tran39.range_mv = 5.914300e+01
tran39.search_failed = {failed}
"""


def test_negative_offset_read_with_its_magnitude():
    figures = trim.core_figures(0, LOG.format(offset="-1.875000e+00", failed="0"))
    assert figures == {"range_mv": pytest.approx(59.143), "offset_mv": pytest.approx(-1.875),
                       "offset_abs_mv": pytest.approx(1.875)}


def test_positive_offset_kept():
    figures = trim.core_figures(0, LOG.format(offset="2.400000e+00", failed="0"))
    assert figures["offset_mv"] == pytest.approx(2.4)
    assert figures["offset_abs_mv"] == pytest.approx(2.4)


def test_missing_offset_fails():
    with pytest.raises(ValueError):
        trim.core_figures(0, LOG.format(offset="1", failed="0").replace("offset_zero", "offset"))


def test_garbled_range_fails():
    with pytest.raises(ValueError):
        trim.core_figures(0, LOG.format(offset="1", failed="0").replace("5.914300e+01", "5.9143e+0l"))


def test_failed_search_fails():
    with pytest.raises(ValueError):
        trim.core_figures(0, LOG.format(offset="1", failed="1.000000e+00"))


def test_nonzero_exit_fails():
    with pytest.raises(ValueError):
        trim.core_figures(1, LOG.format(offset="1", failed="0"))


def test_core_fixture_has_every_source_that_the_search_alters():
    altered = set(re.findall(r"alter (\w+)", trim.decide(1.8)))
    sources = {line.split()[0] for line in trim.fixture_lines(trim.CORE_FIXTURE) if line.startswith("v")}
    assert altered == {f"vtrim{bank}{bit}_source" for bank in "pn" for bit in range(4)} | {
        "vtrimhalfp_source", "vtrimhalfn_source", "vin_bl", "vin_blb"}
    assert altered <= sources


def test_core_fixture_holds_the_sense_core_alone():
    text = "\n".join(trim.fixture_lines(trim.CORE_FIXTURE)).replace("\n+", " ")
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    subcircuits = [[word for word in words if "=" not in word][-1] for words in instances]
    assert [name for name in subcircuits if not name.startswith("sky130_")] == ["sense_core"]

