#!/usr/bin/env python3
"""Bitline signal of a read, from ngspice waveforms, and the charge-sharing estimate it is checked against."""

import math
import os
import pathlib
import sys


# the pedestal read's cell may stand this far from bl as its access starts
HELD_TOLERANCE = 1e-3


class MeasureError(Exception):
    pass


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file holding count vectors: time, then each vector."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {2 * count} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    columns = list(zip(*rows))
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: time does not increase")
    return [list(column) for column in columns]


def crossing(time, values, level, edge, start, stop):
    """First time in [start, stop] at which values cross level on the given edge ('rise' or 'fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    sign = 1 if edge == "rise" else -1
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = sign * (values[index - 1] - level[index - 1]), sign * (values[index] - level[index])
        if before < 0 <= after:
            at = time[index - 1] + (time[index] - time[index - 1]) * (-before) / (after - before)
            if start <= at <= stop:
                return at
    raise MeasureError(f"no {edge} through the level between {start:.4g} s and {stop:.4g} s")


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{at:.4g} s lies outside the waveform")


def signal_at_isolation(time, bl, blb, iso, vdd, start, stop):
    """bl minus blb when iso falls through half the supply, in volts."""
    half = [supply / 2 for supply in vdd]
    at = crossing(time, iso, half, "fall", start, stop)
    return value_at(time, bl, at) - value_at(time, blb, at)


def charge_sharing(stored, precharge, cell_ff, bitline_ff):
    """deltaV = (Vs - Vbl)/(1 + Cbl/Cs), equation 2 of High Speed DRAMs for ASIC Memory Applications."""
    if cell_ff <= 0 or bitline_ff <= 0:
        raise MeasureError("capacitances must be positive")
    return (stored - precharge) / (1 + bitline_ff / cell_ff)


def worst_error_pct(pairs):
    """Largest magnitude of (measured - expected)/expected over (measured, expected) pairs, in percent."""
    if not pairs:
        raise MeasureError("no pair to compare")
    errors = []
    for measured, expected in pairs:
        if expected == 0:
            raise MeasureError("an expected signal of zero can't be compared in percent")
        errors.append(abs(measured - expected) / abs(expected) * 100)
    return max(errors)


def read_window(path):
    """Start and end of one read, in seconds, from a file that the deck echoed."""
    window = pathlib.Path(path).read_text().split()
    if len(window) != 2:
        raise MeasureError(f"{pathlib.Path(path).name} must hold the read's start and end")
    start, stop = map(float, window)
    if not stop > start:
        raise MeasureError(f"{pathlib.Path(path).name} ends before it starts")
    return start, stop


def readout(folder):
    """The signal of the read of a one, and the pedestal: bl minus blb at isolation in a read whose
    active cell holds the precharge level, so that a positive pedestal favours a one."""
    folder = pathlib.Path(folder)
    one = read_window(folder / "readout_window.txt")
    pedestal = read_window(folder / "readout_pedestal_window.txt")
    time, bl, blb, iso, vdd = read_wrdata(folder / "readout_one.txt", 4)
    signal = signal_at_isolation(time, bl, blb, iso, vdd, *one)
    held_time, cell, line = read_wrdata(folder / "readout_pedestal.txt", 2)
    held = value_at(held_time, cell, pedestal[0]) - value_at(held_time, line, pedestal[0])
    if abs(held) > HELD_TOLERANCE:
        raise MeasureError(f"the pedestal read's cell starts {held * 1000:.2f} mV from bl, not at the precharge level")
    offset = signal_at_isolation(time, bl, blb, iso, vdd, *pedestal)
    print(f"signal_one_mv = {signal * 1000:.4f}")
    print(f"read_pedestal_mv = {offset * 1000:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] != "readout":
        raise SystemExit("usage: bitline_signal.py readout  (reads $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("bitline_signal.py: SIGNOFF_DIR is not set")
    try:
        readout(folder)
    except (MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"bitline_signal.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
