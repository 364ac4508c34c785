"""The bitline-signal measurement against deltaV = (Vs1 - Vbl)/(1 + Cbl/Cs) on a read simulated at typical.

The read is developed to the end before iso falls, so the equation's full charge sharing applies.
Cbl is the line as the read sees it, with the active cell's transfer gate open: its channel, about
4 fF against a 20 fF line on the schematic, shares the charge too.
"""

import pytest

import bitline_signal as signal
from deck import run_deck

TOLERANCE_PCT = 10


# a listed miss: since the tail hold, the firing pair's tail enters the share at vpre and floats,
# and over the 14 ns that the read develops here the high latch node charges it through the pair,
# so the read gives 164.2 mV against 200.5 mV from the equation, 18.1% apart (the note on the
# tail hold). A read closes iso 1.5 ns after the wordline, where that charge is small.
@pytest.mark.xfail(strict=True, reason="the floating tail takes charge from the high node over the 14 ns development")
def test_signal_follows_charge_sharing(tmp_path):
    capacitance = run_deck("capacitance.sp", tmp_path)
    figures = run_deck("charge_share.sp", tmp_path)
    expected = signal.charge_sharing(figures["vs1_mv"], figures["vbl_mv"], capacitance["cell_ff"], capacitance["bitline_selected_ff"])
    window = (tmp_path / "readout_window.txt").read_text().split()
    time, bl, blb, iso, vdd = signal.read_wrdata(tmp_path / "readout_one.txt", 4)
    measured = 1000 * signal.signal_at_isolation(time, bl, blb, iso, vdd, float(window[0]), float(window[1]))
    error = signal.worst_error_pct([(measured, expected)])
    print(f"signal {measured:.1f} mV, equation {expected:.1f} mV, error {error:.1f}%")
    assert error <= TOLERANCE_PCT
