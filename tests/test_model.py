import dataclasses
import math
import pathlib

import numpy as np
import pytest

import column_model as bench
from bitline_signal import MeasureError
from model import column as model

CASES = pathlib.Path(__file__).parent / "cases"


def parameters(**changes):
    """A column whose read is fully developed and carries no wordline charge: 20 fF against 40 fF."""
    base = model.Parameters(
        vdd=1.8, temp=27, stored_one=1.2, precharge=0.6, line_start=0.6, reference_start=0.6, dummy_start=0.6,
        injection_levels=(0.6, 0.8), injection_fc=(0.0, 0.0), injection_reference_fc=0.0, cell_ff=20.0, bitline_ff=40.0, latch_ff=20.0,
        on_ohm=1e3, development_s=1e-6, leak_volts=np.array([0.0, 2.0]), leak_amps=np.array([0.0, 0.0]),
        follower_noise_v=0.0, untrimmed_sigma_v=0.01, step_trim_v=0.004, step_corner_v=0.004,
        systematic_trim_v=0.0, systematic_corner_v=0.0)
    return dataclasses.replace(base, **changes)


# charge sharing and development

def test_charge_sharing_known_answer():
    # (1.2 - 0.6)/(1 + 40/20) = 0.2 V for a one, (0 - 0.6)/3 = -0.2 V for a zero
    assert model.read_signal(1.2, parameters()) == pytest.approx(0.2, abs=1e-9)
    assert model.read_signal(0.0, parameters()) == pytest.approx(-0.2, abs=1e-9)


def test_development_after_one_time_constant():
    # 10 kohm into 20 fF in series with 40 fF: 133.3 ps
    tau = model.time_constant(1e4, 20.0, 40.0)
    assert tau == pytest.approx(1e4 * 40 / 3 * 1e-15)
    slow = parameters(on_ohm=1e4, development_s=tau)
    assert model.read_signal(1.2, slow) == pytest.approx(0.2 * (1 - math.exp(-1)), rel=1e-9)


def test_equal_injection_cancels():
    charged = parameters(injection_fc=(3.0, 3.0), injection_reference_fc=3.0)
    assert model.read_signal(1.2, charged) == pytest.approx(0.2, abs=1e-9)


def test_injection_on_the_reference_lowers_a_one():
    # 6 fC on the dummy's side and none at the one's shared 0.8 V: 6 fC over 60 fF takes 0.1 V off
    charged = parameters(injection_fc=(6.0, 0.0), injection_reference_fc=6.0)
    assert model.read_signal(1.2, charged) == pytest.approx(0.1, abs=1e-9)


def test_reference_follows_its_dummy():
    # a dummy 30 mV over its line raises blb by 10 mV
    assert model.read_signal(1.2, parameters(dummy_start=0.63)) == pytest.approx(0.19, abs=1e-9)


# model against transistors

def test_signal_error_is_a_magnitude():
    assert model.signal_error_pct(0.110, 0.100) == pytest.approx(10.0)
    assert model.signal_error_pct(0.090, 0.100) == pytest.approx(10.0)


def test_transistors_far_below_the_model_fail_the_row():
    assert model.signal_error_pct(0.120, 0.060) == pytest.approx(100.0)
    assert model.signal_error_pct(0.120, 0.060) > 15


def test_zero_transistor_signal_fails():
    with pytest.raises(MeasureError):
        model.signal_error_pct(0.1, 0.0)


# droop

def test_constant_leak_droops_linearly():
    # 2 pA out of 20 fF for 10 us: 1 mV
    leaky = parameters(leak_volts=np.array([0.0, 0.01, 2.0]), leak_amps=np.array([0.0, 2e-12, 2e-12]))
    assert model.stored_after(10e-6, leaky) == pytest.approx(1.2 - 1e-3, abs=1e-6)


def test_leak_drains_to_its_end_and_stops():
    leaky = parameters(leak_volts=np.array([0.0, 0.01, 2.0]), leak_amps=np.array([0.0, 1e-9, 1e-9]))
    assert model.stored_after(1.0, leaky) < 0.02


def test_stored_level_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        model.stored_after(1e-6, parameters(stored_one=2.5))


# offset, noise and the fail rate

def test_residual_with_a_steady_step_is_quantisation():
    mean, sigma = model.residual_offset(0.01, 0.004, 0.004, 0.001, 0.003)
    assert mean == pytest.approx(0.002)
    assert sigma == pytest.approx(0.004 / math.sqrt(12))


def test_residual_with_a_drifting_step():
    # k = 0.9: (0.1 x 10 mV)^2 + (0.9 x 4 mV)^2/12
    mean, sigma = model.residual_offset(0.01, 0.004, 0.0036, 0.002, 0.0)
    assert mean == pytest.approx(-0.0018)
    assert sigma == pytest.approx(math.sqrt(0.001 ** 2 + 0.0036 ** 2 / 12))


def test_kt_over_c_of_one_line():
    thermal = model.BOLTZMANN * 300.15
    quiet = parameters(temp=27, bitline_ff=40.0, latch_ff=1e12, cell_ff=1e-12)
    assert model.noise_sigma(quiet) == pytest.approx(math.sqrt(2 * thermal / 40e-15), rel=1e-3)


def test_normal_tail_known_values():
    assert model.normal_tail_log10(0.0) == pytest.approx(math.log10(0.5))
    assert model.normal_tail_log10(3.0) == pytest.approx(math.log10(1.3498980e-3), abs=1e-6)


def test_normal_tail_below_a_double_is_a_finite_log():
    # 40 sigma: about 3.7e-350, which a double cannot hold
    value = model.normal_tail_log10(40.0)
    assert -350 < value < -349
    assert model.normal_tail_log10(37.0) > value


def test_fail_takes_the_worse_datum_in_both_orders():
    weak_one = model.fail_log10(0.02, -0.2, 0.0, 0.01, 0.0)
    weak_zero = model.fail_log10(0.2, -0.02, 0.0, 0.01, 0.0)
    assert weak_one == pytest.approx(model.normal_tail_log10(2.0))
    assert weak_zero == pytest.approx(model.normal_tail_log10(2.0))


def test_fail_takes_the_offset_sign_that_hurts():
    positive = model.fail_log10(0.05, -0.2, 0.01, 0.01, 0.0)
    negative = model.fail_log10(0.05, -0.2, -0.01, 0.01, 0.0)
    assert positive == pytest.approx(model.normal_tail_log10(4.0))
    assert negative == pytest.approx(positive)


def test_worst_in_both_orders():
    assert model.worst([-3.0, -1.0]) == -1.0
    assert model.worst([-1.0, -3.0]) == -1.0


def test_fail_printed_as_log_where_it_underflows():
    lines = bench.fail_lines("fail_10us", -1234.5)
    assert "fail_10us_log10 = -1234.5000" in lines
    assert not any(line.startswith("fail_10us =") for line in lines)
    assert bench.fail_lines("fail_10us", -12.0)[0] == "fail_10us = 1.0000e-12"


# the bench's parser

def test_block_figures_read():
    found = bench.figures(0, (CASES / "model_blocks.log").read_text(), bench.BLOCK_NAMES)
    assert found["on_ohm"] == pytest.approx(33146.49446)
    assert found["cell_ff"] == pytest.approx(20.159284178)


def test_garbled_block_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.figures(0, (CASES / "model_blocks_garbled.log").read_text(), bench.BLOCK_NAMES)


def test_missing_block_figure_fails():
    log = "\n".join(line for line in (CASES / "model_blocks.log").read_text().splitlines() if not line.startswith("latch_ff"))
    with pytest.raises(bench.BenchError):
        bench.figures(0, log, bench.BLOCK_NAMES)


def test_ngspice_error_fails():
    with pytest.raises(bench.BenchError):
        bench.figures(0, "Error: no such vector\n" + (CASES / "model_blocks.log").read_text(), bench.BLOCK_NAMES)


def test_nonzero_exit_fails():
    with pytest.raises(bench.BenchError):
        bench.figures(1, (CASES / "model_blocks.log").read_text(), bench.BLOCK_NAMES)


def test_garbled_column_waveform_fails():
    with pytest.raises(MeasureError):
        bench.column_read(CASES / "garbled_wrdata.txt")


def test_missing_leakage_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        bench.leakage(tmp_path / "leakage.txt")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_short_pair_run_fails():
    with pytest.raises(bench.BenchError):
        bench.gate_voltages(0, "v(g0) = 1.0\nv(g1) = 1.1\n", 4)
