import pytest

import trim

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
const.untrimmed = -2.084300e+01
residual = {residual}
tran27.trim_code = 3.000000e+00
search_failed = 0.000000e+00
"""


def test_negative_residual_beyond_limit_is_a_large_magnitude():
    figures = trim.figures(0, LOG.format(residual="-1.200000e+01"))
    assert figures["residual_mv"] == pytest.approx(12.0)
    assert figures["untrimmed_mv"] == pytest.approx(-20.843)


def test_positive_residual_kept():
    assert trim.figures(0, LOG.format(residual="2.500000e+00"))["residual_mv"] == pytest.approx(2.5)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        trim.figures(0, LOG.format(residual="1").replace("trim_code", "trim_cod"))


def test_ngspice_error_fails():
    with pytest.raises(ValueError):
        trim.figures(0, "Error: no such vector sao\n" + LOG.format(residual="1"))


def test_failed_search_fails():
    with pytest.raises(ValueError):
        trim.figures(0, LOG.format(residual="1").replace("search_failed = 0.000000e+00", "search_failed = 1.000000e+00"))


def test_nonzero_exit_fails():
    with pytest.raises(ValueError):
        trim.figures(1, LOG.format(residual="1"))


RANGE_LOG = """const.offset_zero = 3.100000e-01
range_mv = {range}
search_failed = {failed}
"""


def test_range_figures_read():
    figures = trim.range_figures(0, RANGE_LOG.format(range="4.743000e+01", failed="0"))
    assert figures == {"offset_mv": pytest.approx(0.31), "range_mv": pytest.approx(47.43)}


def test_range_missing_figure_fails():
    with pytest.raises(ValueError):
        trim.range_figures(0, RANGE_LOG.format(range="4.7e+01", failed="0").replace("range_mv", "range"))


def test_range_failed_search_fails():
    with pytest.raises(ValueError):
        trim.range_figures(0, RANGE_LOG.format(range="4.7e+01", failed="1"))


def test_untrimmed_left_out_off_the_typical_process():
    log = LOG.format(residual="-2.500000e+00").replace("const.untrimmed = -2.084300e+01\n", "")
    figures = trim.figures(0, log, untrimmed=False)
    assert figures == {"residual_mv": pytest.approx(2.5), "trim_code": 3.0}


def test_untrimmed_missing_where_measured_fails():
    with pytest.raises(ValueError):
        trim.figures(0, LOG.format(residual="1").replace("const.untrimmed = -2.084300e+01\n", ""))
