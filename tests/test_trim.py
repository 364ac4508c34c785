import re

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


NOISE_LOG = """Circuit: * meabit input-referred noise of the latch, from .noise
lines_noise = 4.8588071842e-04
latch_noise = 4.8400617222e-04
"""


def test_noise_totals_summed_in_power():
    figures = trim.noise_figures(0, NOISE_LOG)
    assert figures["lines_noise_mv"] == pytest.approx(0.48588, rel=1e-4)
    assert figures["latch_noise_mv"] == pytest.approx(0.48401, rel=1e-4)
    assert figures["noise_mv"] == pytest.approx(0.68582, rel=1e-4)


def test_noise_missing_total_fails():
    with pytest.raises(ValueError):
        trim.noise_figures(0, NOISE_LOG.replace("latch_noise =", "latch_nois ="))


def test_noise_total_not_small_and_positive_fails():
    with pytest.raises(ValueError):
        trim.noise_figures(0, NOISE_LOG.replace("4.8400617222e-04", "nan"))
    with pytest.raises(ValueError):
        trim.noise_figures(0, NOISE_LOG.replace("4.8400617222e-04", "-4.84e-04"))


def test_noise_draws_seeded_and_sized():
    draws = trim.noise_draws("7", 4000, 0.7e-3)
    assert draws == trim.noise_draws("7", 4000, 0.7e-3)
    assert draws != trim.noise_draws("8", 4000, 0.7e-3)
    rms = (sum(draw * draw for draw in draws) / len(draws)) ** 0.5
    assert rms == pytest.approx(0.7e-3, rel=0.05)
    assert abs(sum(draws) / len(draws)) < 0.1 * 0.7e-3
    assert trim.noise_draws("7", 10, 1.4e-3) == pytest.approx([2 * draw for draw in draws[:10]])


def test_read_noise_keeps_the_former_constant_for_the_former_estimate():
    assert trim.read_noise(0.686) == pytest.approx(0.8e-3, abs=2e-6)
    assert trim.read_noise(0.655) == pytest.approx(0.7733e-3, rel=1e-3)
    assert trim.read_noise(1.31) == pytest.approx(1.3727e-3, rel=1e-3)


def trim_noise_log(temp):
    return f"Doing analysis at TEMP = {temp}\n" + NOISE_LOG.replace("latch_noise =", f"Doing analysis at TEMP = {temp}\nlatch_noise =")


def test_noise_at_the_trim_temperature_read():
    figures = trim.noise_figures(0, trim_noise_log("27.000000"), temp=27)
    assert figures["noise_mv"] == pytest.approx(0.68582, rel=1e-4)


@pytest.mark.parametrize("log", [
    trim_noise_log("85.000000"),
    trim_noise_log("27.000000").replace("Doing analysis at TEMP = 27.000000\nlatch", "Doing analysis at TEMP = 85.000000\nlatch"),
    NOISE_LOG,
    trim_noise_log("27.000000").replace("Doing analysis at TEMP = 27.000000\n", "", 1),
    trim_noise_log("27.000000").replace("lines_noise = 4.8588071842e-04\n", ""),
    "",
])
def test_noise_away_from_the_trim_temperature_or_missing_fails(log):
    with pytest.raises(ValueError):
        trim.noise_figures(0, log, temp=27)


def test_failed_noise_run_fails():
    with pytest.raises(ValueError):
        trim.noise_figures(1, trim_noise_log("27.000000"), temp=27)
    with pytest.raises(ValueError):
        trim.noise_figures(0, "Error: singular matrix\n" + trim_noise_log("27.000000"), temp=27)


def test_noise_deck_sets_the_temperature_before_either_analysis():
    deck = "\n".join(trim.noise_deck(1.8, 27))
    assert deck.index("option temp = 27") < deck.index("noise v(")
    assert "option temp" not in "\n".join(trim.noise_deck(1.8))


def test_search_draws_scale_with_the_noise():
    quiet, loud = trim.search("3", 0.5e-3), trim.search("3", 1e-3)
    draws = [float(value) for value in re.findall(r"let noise = (\S+)", quiet) if float(value) != 0]
    doubled = [float(value) for value in re.findall(r"let noise = (\S+)", loud) if float(value) != 0]
    assert len(draws) == trim.READS * (1 + len(trim.MAGNITUDE_BITS))
    assert doubled == pytest.approx([2 * draw for draw in draws], rel=1e-5)


def test_reads_match_the_search_logic():
    text = (trim.ROOT / "rtl" / "trim_sar.sv").read_text()
    assert re.search(rf"parameter int READS = {trim.READS}\b", text)
    assert trim.READS % 2 == 1


def test_search_reads_each_decision_by_majority():
    body = trim.control(27, 1.8, untrimmed=False, seed="3", rms=0.8e-3)
    assert body.count("let ones = ones + (decision gt 0)") == trim.READS * (1 + len(trim.MAGNITUDE_BITS))
    assert body.count(f"ones gt {trim.READS // 2}") == 1 + len(trim.MAGNITUDE_BITS)


EDGE_LOG = (trim.ROOT / "tests" / "cases" / "trim_edge_tt.log").read_text()
EDGE_FINGERS = (trim.ROOT / "tests" / "cases" / "trim_edge_fingers.spice").read_text()


def edge_log(plus, minus):
    return EDGE_LOG.replace("1.7639648438e-01", plus).replace("-2.092871094e-01", minus)


def test_edge_known_log():
    figures = trim.edge_figures(0, EDGE_LOG)
    assert figures["edge_residual_mv"] == pytest.approx(0.20929, rel=1e-4)
    assert figures["residual_plus_mv"] == pytest.approx(0.17640, rel=1e-4)
    assert figures["untrimmed_plus_mv"] == pytest.approx(45.032, rel=1e-4)
    assert figures["untrimmed_minus_mv"] == pytest.approx(-44.910, rel=1e-4)
    assert (figures["code_plus"], figures["code_minus"]) == (-11, 11)


def test_edge_takes_the_larger_residual_either_way():
    assert trim.edge_figures(0, edge_log("-6.5e+00", "2.0e+00"))["edge_residual_mv"] == pytest.approx(6.5)
    assert trim.edge_figures(0, edge_log("2.0e+00", "-6.5e+00"))["edge_residual_mv"] == pytest.approx(6.5)
    assert trim.edge_figures(0, edge_log("9.1e+00", "-2.0e+00"))["edge_residual_mv"] == pytest.approx(9.1)
    assert trim.edge_figures(0, edge_log("-2.0e+00", "9.1e+00"))["edge_residual_mv"] == pytest.approx(9.1)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("const.residual_minus", "const.residual_minu"),
    lambda log: log.replace("const.code_plus = -1.100000000e+01\n", ""),
    lambda log: log.replace("-2.092871094e-01", "-2.09x871094e-01"),
    lambda log: log.replace("-2.092871094e-01", "nan"),
    lambda log: log.replace("1.7639648438e-01", "inf"),
    lambda log: log.replace("search_failed = 0.0000000000e+00", "search_failed = 1.0000000000e+00"),
    lambda log: "Error: no such vector sao\n" + log,
])
def test_edge_missing_or_garbled_figure_fails(garble):
    with pytest.raises(ValueError):
        trim.edge_figures(0, garble(EDGE_LOG))


def test_edge_nonzero_exit_fails():
    with pytest.raises(ValueError):
        trim.edge_figures(1, EDGE_LOG)


def test_edge_untrimmed_off_45_mv_fails_on_the_typical_process_alone():
    log = EDGE_LOG.replace("-4.490978027e+01", "-4.380000000e+01")
    with pytest.raises(ValueError):
        trim.edge_figures(0, log)
    with pytest.raises(ValueError):
        trim.edge_figures(0, EDGE_LOG.replace("4.5031625977e+01", "-4.5031625977e+01"))
    assert trim.edge_figures(0, log, calibrated=False)["untrimmed_minus_mv"] == pytest.approx(-43.8)


def test_edge_fingers_found_by_their_nets():
    assert trim.firing_fingers(EDGE_FINGERS) == [("x8", 1.0), ("x21", 1.0), ("x22", 1.0), ("x32", 1.0)]
    schematic = (trim.ROOT / "spice" / "sense_core.spice").read_text()
    assert trim.firing_fingers(schematic) == [("xpair_sa", 4.0)]
    assert trim.edge_fingers(EDGE_FINGERS, schematic) == ["x8", "x21", "x22", "x32"]


def test_edge_missing_finger_fails():
    schematic = (trim.ROOT / "spice" / "sense_core.spice").read_text()
    with pytest.raises(ValueError):
        trim.edge_fingers(re.sub(r"(?m)^X21 .*\n", "", EDGE_FINGERS), schematic)
    with pytest.raises(ValueError):
        trim.edge_fingers(EDGE_FINGERS.replace(".subckt sense_core", ".subckt sense_cor"), schematic)


def test_edge_shift_applied_after_every_reset():
    body = trim.edge_control(["x8", "x21"], 0, 1.62, 0.8e-3)
    assert body.count("reset") == 4
    for finger in ("x8", "x21"):
        assert body.count(f"alter @m.xsense.{finger}.{trim.EDGE_DEVICE}[delvto]") == 4
    assert body.count("let ones = ones + (decision gt 0)") == 2 * trim.READS * (1 + len(trim.MAGNITUDE_BITS))
    plus, minus = dict(trim.EDGE_SHIFTS)["plus"], dict(trim.EDGE_SHIFTS)["minus"]
    assert body.count(f"+ {plus}\n") == 4 and body.count(f"+ {minus}\n") == 4


HISTORY_LOG = """const.residual = -1.171875e+00
tran12.trim_code = 3.000000e+00
tran12.search_failed = 0.000000e+00
history_opposite_below_before = 1.799990e+00
history_opposite_below = -1.799992e+00
history_opposite_above_before = -1.799991e+00
history_opposite_above = 1.799993e+00
history_idle_below_before = 1.799990e+00
history_idle_below = -1.799990e+00
history_idle_above_before = -1.799991e+00
history_idle_above = 1.799994e+00
history_below = -1.548828e+00
history_above = -7.929688e-01
"""


def history_log(**values):
    log = HISTORY_LOG
    for name, value in values.items():
        log = re.sub(rf"(?m)^{name} = \S+$", f"{name} = {value}", log)
    return log


def test_history_known_log():
    figures = trim.history_figures(0, HISTORY_LOG, 1.8)
    assert figures == {"errors": 0, "failed_reads": 0, "residual_mv": pytest.approx(1.171875), "trim_code": 3.0,
                       "below_mv": pytest.approx(-1.548828), "above_mv": pytest.approx(-0.7929688)}


@pytest.mark.parametrize("read", ["history_opposite_below", "history_idle_below"])
def test_history_read_below_deciding_one_is_an_error(read):
    figures = trim.history_figures(0, history_log(**{read: "1.799990e+00"}), 1.8)
    assert (figures["errors"], figures["failed_reads"]) == (1, 1)


@pytest.mark.parametrize("read", ["history_opposite_above", "history_idle_above"])
def test_history_read_above_deciding_zero_is_an_error(read):
    figures = trim.history_figures(0, history_log(**{read: "-1.799990e+00"}), 1.8)
    assert (figures["errors"], figures["failed_reads"]) == (1, 1)


def test_history_unresolved_read_is_an_error():
    assert trim.history_figures(0, history_log(history_idle_above="8.0e-01"), 1.8)["errors"] == 1
    assert trim.history_figures(0, history_log(history_idle_above="8.0e-01"), 1.5)["errors"] == 0


def test_history_die_with_every_read_wrong_is_one_error():
    log = history_log(history_opposite_below="1.8", history_opposite_above="-1.8", history_idle_below="1.8",
                      history_idle_above="-1.8")
    assert trim.history_figures(0, log, 1.8) | {"residual_mv": 0} == {
        "errors": 1, "failed_reads": 4, "residual_mv": 0, "trim_code": 3.0,
        "below_mv": pytest.approx(-1.548828), "above_mv": pytest.approx(-0.7929688)}


@pytest.mark.parametrize("access, level", [("history_opposite_below_before", "-1.8"), ("history_idle_above_before", "1.8"),
                                           ("history_idle_below_before", "0.5")])
def test_history_access_before_not_deciding_the_other_way_fails(access, level):
    with pytest.raises(ValueError):
        trim.history_figures(0, history_log(**{access: level}), 1.8)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("history_idle_below =", "history_idle_belo ="),
    lambda log: log.replace("history_below = -1.548828e+00\n", ""),
    lambda log: log.replace("-1.799992e+00", "-1.79x992e+00"),
    lambda log: log.replace("-1.799992e+00", "nan"),
    lambda log: log.replace("history_above = -7.929688e-01", "history_above = -1.6e+00"),
    lambda log: log.replace("search_failed = 0.000000e+00", "search_failed = 1.000000e+00"),
    lambda log: "Error: no such vector sao\n" + log,
    lambda log: log + " meas tran sao_before find v(sao) at=1.2e-08 failed!\n",
    lambda log: "",
])
def test_history_missing_or_garbled_figure_fails(garble):
    with pytest.raises(ValueError):
        trim.history_figures(0, garble(HISTORY_LOG), 1.8)


def test_history_nonzero_exit_fails():
    with pytest.raises(ValueError):
        trim.history_figures(1, HISTORY_LOG, 1.8)


def pwl_points(text, source, case):
    section = text[text.index(f"* {case}, below"):]
    points = [float(value) for value in re.search(rf"alter @{source}\[pwl\] = \[ ([^\]]*) \]", section)[1].split()]
    return list(zip(points[::2], points[1::2]))


def rises(points):
    return [start for (start, before), (_, level) in zip(points, points[1:]) if level > before]


def test_history_idle_holds_precharge_three_cycles_without_access():
    text = trim.history(1.8)
    accesses = rises(pwl_points(text, "vacc_source", "idle"))
    assert len(accesses) == 2
    assert accesses[1] - accesses[0] == pytest.approx(4 * trim.CYCLE, rel=1e-3)
    pre = pwl_points(text, "vpre_source", "idle")
    (precharge,) = rises(pre)
    falls = [start for (start, before), (_, level) in zip(pre, pre[1:]) if level < before]
    assert falls[-1] - precharge >= 3 * trim.CYCLE
    assert accesses[1] - falls[-1] == pytest.approx(trim.ACCESS_AT - 0.5e-9, rel=1e-3)
    assert f"tran 50p {accesses[1] + trim.DECIDED_AT:.4g}" in text[text.index("* idle, below"):]


def test_history_read_follows_the_first_access_by_one_cycle():
    text = trim.history(1.8)
    accesses = rises(pwl_points(text, "vacc_source", "opposite"))
    assert accesses[1] - accesses[0] == pytest.approx(trim.CYCLE, rel=1e-3)
    assert f"tran 50p {accesses[1] + trim.DECIDED_AT:.4g}" in text[text.index("* opposite, below"):]


def test_history_access_before_takes_the_other_sign():
    text = trim.history(1.8)
    for case, _ in trim.HISTORY_CASES:
        below = text[text.index(f"* {case}, below"):]
        above = text[text.index(f"* {case}, above"):]
        assert "alter vin_bl dc = 0.64" in below.split("tran")[0]
        assert "alter vin_bl dc = 0.56" in above.split("tran")[0]


def test_history_bracket_widened_outwards_by_the_allowance():
    text = trim.history(1.8)
    assert trim.HISTORY_ALLOWANCE == pytest.approx(0.3e-3)
    assert "let history_below = (low - 0.0003)*1000" in text
    assert "let history_above = (high + 0.0003)*1000" in text


def test_history_follows_the_residual_and_its_figures_outlast_every_run():
    body = trim.control(85, 1.98, untrimmed=False, seed="3", rms=0.8e-3, histories=True)
    residual = body.index("let residual = (low + high)/2*1000")
    assert residual < body.index("print residual trim_code search_failed") < body.index("* history")
    first_run = body.index("tran 50p")
    for name in trim.HISTORY_NAMES:
        assert body.index(f"let {name} = 0") < first_run
    assert body.count("alter @vacc_source[pwl]") == 4
    assert "* history" not in trim.control(85, 1.98, untrimmed=False, seed="3", rms=0.8e-3)


def test_search_figures_carry_the_history_errors_where_asked():
    with_history = trim.search_figures(0, HISTORY_LOG, untrimmed=False, histories=True, vdd=1.8)
    assert with_history["history_errors"] == 0 and with_history["trim_code"] == trim.figures(0, HISTORY_LOG, False)["trim_code"]
    wrong = history_log(history_idle_below="1.799990e+00")
    assert trim.search_figures(0, wrong, untrimmed=False, histories=True, vdd=1.8)["history_errors"] == 1
    assert "history_errors" not in trim.search_figures(0, HISTORY_LOG, untrimmed=False, histories=False, vdd=1.8)
    with pytest.raises(ValueError):
        trim.search_figures(0, HISTORY_LOG.replace("history_below =", "history_belo ="), untrimmed=False, histories=True, vdd=1.8)
