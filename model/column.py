"""Model of a Meabit column read: the stored one and its droop, charge sharing, signal development
until iso falls, the latch's offset before and after trim, sampled noise, and the probability
that a read fails after a hold.

Every parameter is a figure of a block simulation at the corner, run by benches/column_model.py.
ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
of this clocked circuit is an estimate: kT/C of the sampled nodes and the follower's output noise
integrated by .noise.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from bitline_signal import MeasureError, charge_sharing, worst_error_pct  # noqa: E402

BOLTZMANN = 1.380649e-23
TRIM_TEMP = 27
TRIM_VDD = 1.8
# largest code magnitude of the signed 5-bit bank
TRIM_CODES = 15


@dataclass
class Parameters:
    """Figures of one corner; each names the block simulation that gives it.

    vdd, temp: the corner's supply in V and temperature in C.
    stored_one: storage node in V after a write of a one, the wordline fallen (write block: cells,
        write driver and sense core, the wordline held high for the column's write time).
    precharge: the follower's output in V (follower block: precharge_source alone, op).
    line_start, reference_start, dummy_start: bl, blb and the dummy's storage node in V once
        precharge has ended, with the charge of the precharge, equalize and reset switches
        (precharge block: cells, write driver, sense core and follower, pre falling).
    cell_ff: storage node capacitance (cell block: AC at the storage node, wordline low).
    bitline_ff: line with its latch node behind the open isolation gate, trim code 0, driven
        against blb as a read drives it, so that it holds the lines' coupling through the latch
        twice (line block: AC at bl and, in antiphase, blb, with cells, write driver and sense core).
    latch_ff: one latch node with iso low (latch block: AC at sa).
    injection_levels, injection_fc: charge that the wordline's rise puts on the active cell and
        its line, both held at one level, at the precharge level and at the level that a one
        shares (injection block: the gate with its wordline driven by a kit buffer); other levels
        follow the line through both points.
    injection_reference_fc: the same for the dummy's gate and dwl at the precharge level.
    on_ohm: transfer gate's on-resistance, drain and source at the shared level, gate at VDD
        (gate block: nested DC sweep of the cell's transfer gate).
    development_s: time from the wordline's rise to iso's fall through VDD/2 (column run, the read
        of a one).
    leak_volts, leak_amps: current out of the storage node against its voltage, wordline and
        bitline at 0 V (leakage block: DC sweep at the storage node, gmin 1e-15 S).
    follower_noise_v: rms output noise of the follower, 1 kHz to 10 GHz (follower block: .noise).
    untrimmed_sigma_v: input offset sigma before trim (pair block: diode-connected pairs of the
        firing and restoring devices with the kit's mismatch, the restoring pair divided by the
        preamplifier's gain).
    step_trim_v, step_corner_v: mean trim step at 27 C and 1.8 V and at the corner (latch fixture:
        offset at codes +15 and -15 by bisection).
    systematic_trim_v, systematic_corner_v: offset at the middle of the range at each condition
        (the same runs).
    """

    vdd: float
    temp: float
    stored_one: float
    precharge: float
    line_start: float
    reference_start: float
    dummy_start: float
    injection_levels: tuple
    injection_fc: tuple
    injection_reference_fc: float
    cell_ff: float
    bitline_ff: float
    latch_ff: float
    on_ohm: float
    development_s: float
    leak_volts: np.ndarray
    leak_amps: np.ndarray
    follower_noise_v: float
    untrimmed_sigma_v: float
    step_trim_v: float
    step_corner_v: float
    systematic_trim_v: float
    systematic_corner_v: float


# charge sharing and development

def time_constant(on_ohm, cell_ff, bitline_ff):
    """The transfer gate into the cell and the line in series."""
    return on_ohm * cell_ff * bitline_ff / (cell_ff + bitline_ff) * 1e-15


def developed(full, development_s, tau_s):
    return full * (1 - math.exp(-development_s / tau_s))


def injection(level, p):
    """The active cell's wordline charge in fC at a shared level, on the line through the block's two levels."""
    (low, high), (at_low, at_high) = p.injection_levels, p.injection_fc
    if high == low:
        raise MeasureError("the injection block's two levels coincide")
    return at_low + (at_high - at_low) * (level - low) / (high - low)


def line_rise(stored, line, charge_fc, p):
    """Rise of a line from its start when iso falls: equation 2, developed, and the wordline's charge.

    The channel forms while the wordline rises, so its charge is taken as spread over the cell
    and the line by then.
    """
    full = charge_sharing(stored, line, p.cell_ff, p.bitline_ff)
    tau = time_constant(p.on_ohm, p.cell_ff, p.bitline_ff)
    return developed(full, p.development_s, tau) + charge_fc / (p.cell_ff + p.bitline_ff)


def read_signal(stored, p):
    """bl minus blb when iso falls, for a stored level; the dummy on blb starts where precharge left it."""
    shared = p.line_start + charge_sharing(stored, p.line_start, p.cell_ff, p.bitline_ff)
    bl = p.line_start + line_rise(stored, p.line_start, injection(shared, p), p)
    blb = p.reference_start + line_rise(p.dummy_start, p.reference_start, p.injection_reference_fc, p)
    return bl - blb


# droop of a stored one

def hold_times(volts, amps, cell_ff, stored):
    """Time to fall from stored to each level below it, from dV/dt = -I(V)/Cs.

    The time is integrated over voltage, dt = Cs dV / I(V), so a fast leak cannot make the
    integration unstable. Levels where the node no longer falls get an infinite time.
    """
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise MeasureError("the leakage sweep must rise in voltage")
    if not volts[0] <= stored <= volts[-1]:
        raise MeasureError(f"the stored level {stored:.3f} V lies outside the leakage sweep")
    levels = np.linspace(stored, volts[0], 2001)
    current = np.interp(levels, volts, amps)
    rate = np.where(current > 0, current / (cell_ff * 1e-15), 0.0)
    step = np.abs(np.diff(levels))
    with np.errstate(divide="ignore"):
        spans = np.where((rate[1:] > 0) & (rate[:-1] > 0), step * (1 / rate[1:] + 1 / rate[:-1]) / 2, np.inf)
    return levels, np.concatenate([[0.0], np.cumsum(spans)])


def stored_after(hold_s, p):
    levels, times = hold_times(p.leak_volts, p.leak_amps, p.cell_ff, p.stored_one)
    finite = np.isfinite(times)
    if hold_s >= times[finite][-1]:
        return float(levels[finite][-1])
    return float(np.interp(hold_s, times[finite], levels[finite]))


# offset and noise

def residual_offset(untrimmed_sigma, step_trim, step_corner, systematic_trim, systematic_corner):
    """Mean and sigma of the trimmed offset at the corner.

    The search at the trim condition leaves n = (Vos + o_t - q)/s_t with q uniform over one step,
    since the half unit lands it on the nearest code. At the corner the residual is
    Vos + o_c - n s_c, so with k = s_c/s_t its mean is o_c - k o_t and its variance
    (1 - k)^2 sigma^2 + k^2 s_t^2/12. The quantisation is then taken as Gaussian, which
    overstates its tails.
    """
    if step_trim <= 0 or step_corner <= 0:
        raise MeasureError("trim steps must be positive")
    ratio = step_corner / step_trim
    mean = systematic_corner - ratio * systematic_trim
    sigma = math.sqrt(((1 - ratio) * untrimmed_sigma) ** 2 + ratio ** 2 * step_trim ** 2 / 12)
    return mean, sigma


def noise_sigma(p):
    """Differential noise at the latch input, from .noise and kT/C (an estimate, see the module).

    Each line samples kT/Cbl when precharge ends and each latch node kT/C when iso falls. The
    cell's own kT/Cs from its write reaches the line through the charge-sharing ratio. The
    follower's noise is common to both lines while they are equalized, and is counted in full.
    """
    thermal = BOLTZMANN * (p.temp + 273.15)
    share = p.cell_ff / (p.cell_ff + p.bitline_ff)
    variance = (2 * thermal / (p.bitline_ff * 1e-15) + 2 * thermal / (p.latch_ff * 1e-15)
                + share ** 2 * thermal / (p.cell_ff * 1e-15) + p.follower_noise_v ** 2)
    return math.sqrt(variance)


# fail probability

def normal_tail_log10(margin):
    """log10 of P(N(0, 1) > margin); an asymptotic expansion where erfc underflows."""
    tail = 0.5 * math.erfc(margin / math.sqrt(2))
    if tail > 1e-300:
        return math.log10(tail)
    series = 1 - margin ** -2 + 3 * margin ** -4 - 15 * margin ** -6
    natural = -margin ** 2 / 2 - math.log(margin * math.sqrt(2 * math.pi)) + math.log(series)
    return natural / math.log(10)


def worst(values):
    return max(values)


def fail_log10(signal_one, signal_zero, offset_mean, offset_sigma, noise):
    """log10 of the probability that a read fails, the worse of a one and a zero.

    A read decides one when the signal and its noise exceed the offset. The offset's mean is
    taken with the sign that hurts each datum.
    """
    total = math.hypot(offset_sigma, noise)
    one = (signal_one - abs(offset_mean)) / total
    zero = (-signal_zero - abs(offset_mean)) / total
    return worst([normal_tail_log10(one), normal_tail_log10(zero)])


# whole read

@dataclass
class Prediction:
    hold_s: float
    stored: float
    signal_one: float
    signal_zero: float
    noise: float
    offset_mean: float
    offset_sigma: float
    fail_log10: float


def predict(hold_s, p):
    stored = stored_after(hold_s, p)
    one = read_signal(stored, p)
    zero = read_signal(0.0, p)
    mean, sigma = residual_offset(p.untrimmed_sigma_v, p.step_trim_v, p.step_corner_v,
                                  p.systematic_trim_v, p.systematic_corner_v)
    noise = noise_sigma(p)
    return Prediction(hold_s, stored, one, zero, noise, mean, sigma, fail_log10(one, zero, mean, sigma, noise))


def signal_error_pct(model_v, transistors_v):
    """|model - transistors|/transistors in percent, a magnitude."""
    return worst_error_pct([(model_v, transistors_v)])
